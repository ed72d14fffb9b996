model: ota1 noise in the integrating phase of int1
* ----------------------------------------------------------------------------
* ota1_noise.spice  ota1 output noise in its phi2 network
* ----------------------------------------------------------------------------
.include cells/bias.spice

* The network is int1 in phi2: Cs1 from the reference to the summing node,
* Cint1 in feedback, the CMFB's sense and sampling capacitors on the outputs
* (its 200 fF reset-boost capacitors are left out). An ideal common-mode loop
* stands for the CMFB, as in the DC curves.

* ------------------------------------------------------------- supplies -----
vsup   vsup  0     {vdd}
rsup   vsup  avdd  1
vpd    pd    0     0
vpdb   pdb   0     {vdd}
vvcm   vcm   0     1.5
vrefp  nrefp 0     dc 2.3 ac 1
rrefp  nrefp vrefp 100
vrefn  nrefn 0     0.7
rrefn  nrefn vrefn 100
von    on    0     {vdd}
voff   off   0     0

* ---------------------------------------------------------- bias ------------
* The bias cell's own VCM output goes to a node of its own, so the bench's
* VCM source alone sets vcm. The spare outputs sink from avdd.
xbias  vrefp vrefn vcm_bias ib    avdd  avdd  pd    pdb   avdd  0     bias

* ------------------------------------------------------------- circuit ------
xota   sump  sumn  outp  outn  cmc   vbc   ib    pd    pdb   avdd  0     ota1
eocm   ocm   0     poly(2) outp 0 outn 0 0 0.5 0.5
bcmc  cmc  0     v = max(0, min(1.5, 0.8 + 100 * (v(ocm) - 1.5)))

* Cs1 on the reference, decision +1
xcsp   topp  botp  cap_cmim w=18.3u l=18.3u
xcsn   topn  botn  cap_cmim w=18.3u l=18.3u
xs2tp  topp  sumn  on    off   avdd  0     tgate
xs2tn  topn  sump  on    off   avdd  0     tgate
xsrpp  botp  vrefp on    off   avdd  0     tgate
xsrpn  botn  vrefn on    off   avdd  0     tgate

* Cint1, four units a side
xcip1  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip2  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip3  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip4  sumn  outp  cap_cmim w=18.3u l=18.3u
xcin1  sump  outn  cap_cmim w=18.3u l=18.3u
xcin2  sump  outn  cap_cmim w=18.3u l=18.3u
xcin3  sump  outn  cap_cmim w=18.3u l=18.3u
xcin4  sump  outn  cap_cmim w=18.3u l=18.3u

* CMFB sense and sampling capacitors, which phi2 puts in parallel
xccp   outp  cmc   cap_cmim w=8.2u l=8.2u
xccn   outn  cmc   cap_cmim w=8.2u l=8.2u
xcfp   outp  cmc   cap_cmim w=5.8u l=5.8u
xcfn   outn  cmc   cap_cmim w=5.8u l=5.8u

* The summing nodes hold charge only. Noiseless 1 Gohm resistors across
* Cint1 close the loop at DC without adding noise of their own; their pole
* lies near 80 Hz, far below the noise band.
rfbp   outp  sumn  1e9 noisy=0
rfbn   outn  sump  1e9 noisy=0

.nodeset v(outp)=1.5 v(outn)=1.5 v(sump)=1.5 v(sumn)=1.5

.control
set num_threads=1
op
let ycm = (v(outp) + v(outn)) / 2
print ycm
noise v(outp,outn) vrefp dec 20 1k 10g 1
setplot noise2
print all
.endc
.end
