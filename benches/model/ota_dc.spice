model: ota1 and ota2 DC transfer with the common mode held
* ----------------------------------------------------------------------------
* ota_dc.spice  OTA DC transfer curves for the model
* ----------------------------------------------------------------------------
.include cells/bias.spice

* The switched CMFB has no DC path, so an ideal common-mode loop stands for it
* here: cmc follows the output common mode with a gain of 100, which holds
* the outputs at 1.5 V as the CMFB does once it has settled.

* ------------------------------------------------------------- supplies -----
vsup   vsup  0     {vdd}
rsup   vsup  avdd  1
vpd    pd    0     0
vpdb   pdb   0     {vdd}
vvcm   vcm   0     1.5
vrefp  nrefp 0     2.3
rrefp  nrefp vrefp 100
vrefn  nrefn 0     0.7
rrefn  nrefn vrefn 100

* ---------------------------------------------------------- bias ------------
* The bias cell's own VCM output goes to a node of its own, so the bench's
* VCM source alone sets vcm. The spare output sinks from avdd.
xbias  vrefp vrefn vcm_bias ib1   ib2   avdd  pd    pdb   avdd  0     bias

* ------------------------------------------------------------- input --------
vid    nid   0     0
einp   inp   vcm   nid   0     0.5
einn   inn   vcm   nid   0     -0.5

* -------------------------------------------------------------- OTAs --------
xota1  inp   inn   o1p   o1n   cmc1  vbc1  ib1   pd    pdb   avdd  0     ota1
eocm1  ocm1  0     poly(2) o1p 0 o1n 0 0 0.5 0.5
bcmc1  cmc1  0     v = max(0, min(1.5, 0.8 + 100 * (v(ocm1) - 1.5)))

xota2  inp   inn   o2p   o2n   cmc2  vbc2  ib2   pd    pdb   avdd  0     ota2
eocm2  ocm2  0     poly(2) o2p 0 o2n 0 0 0.5 0.5
bcmc2  cmc2  0     v = max(0, min(1.5, 0.8 + 100 * (v(ocm2) - 1.5)))

.nodeset v(o1p)=1.5 v(o1n)=1.5 v(o2p)=1.5 v(o2n)=1.5

.control
set num_threads=1
op
let u = v(nid)
let y1 = v(o1p) - v(o1n)
let y2 = v(o2p) - v(o2n)
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
print cm1 cm2 v(cmc1) v(cmc2)

* fine sweep for the linear region, coarse one for the saturation
set wr_singlescale
set wr_vecnames
dc vid -4m 4m 4u
let u = v(nid)
let y1 = v(o1p) - v(o1n)
let y2 = v(o2p) - v(o2n)
wrdata ota_fine.dat u y1 y2
dc vid -0.3 0.3 1m
let u = v(nid)
let y1 = v(o1p) - v(o1n)
let y2 = v(o2p) - v(o2n)
wrdata ota_coarse.dat u y1 y2
.endc
.end
