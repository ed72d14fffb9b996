* ----------------------------------------------------------------------------
* int2.spice  second integrator, Cs2a Cs2b 0.25 pF, Cint2 0.5 pF
* ----------------------------------------------------------------------------
.subckt int2 inp inn vrefp vrefn vcm outp outn phi1 phi1b phi1d phi1db
+ phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb ib pd pdb avdd avss

* ------------------------------------------------------------------ OTA -----
xota   sump  sumn  outp  outn  cmc   vbc   ib    pd    pdb   avdd  avss  ota2
xcmfb  outp  outn  cmc   vcm   vbc   phi1  phi1b phi2  phi2b rst   rstb  avdd  avss  cmfb

* ------------------------------------------------ Cs2a, reference branch ----
xcap   tapp  bapp  cap_cmim w=12.9u l=12.9u
xcan   tapn  bapn  cap_cmim w=12.9u l=12.9u
xa1tp  tapp  vcm   phi1  phi1b avdd  avss  tgate
xa1tn  tapn  vcm   phi1  phi1b avdd  avss  tgate
xa1bp  bapp  inp   phi1d phi1db avdd avss  tgate
xa1bn  bapn  inn   phi1d phi1db avdd avss  tgate
xa2tp  tapp  sumn  phi2  phi2b avdd  avss  tgate
xa2tn  tapn  sump  phi2  phi2b avdd  avss  tgate
xarpp  bapp  vrefp selp  selpb avdd  avss  tgate
xarnp  bapp  vrefn seln  selnb avdd  avss  tgate
xarpn  bapn  vrefn selp  selpb avdd  avss  tgate
xarnn  bapn  vrefp seln  selnb avdd  avss  tgate

* ------------------------------------------------- Cs2b, shorted branch -----
xcbp   tbpp  bbpp  cap_cmim w=12.9u l=12.9u
xcbn   tbpn  bbpn  cap_cmim w=12.9u l=12.9u
xb1tp  tbpp  vcm   phi1  phi1b avdd  avss  tgate
xb1tn  tbpn  vcm   phi1  phi1b avdd  avss  tgate
xb1bp  bbpp  inp   phi1d phi1db avdd avss  tgate
xb1bn  bbpn  inn   phi1d phi1db avdd avss  tgate
xb2tp  tbpp  sumn  phi2  phi2b avdd  avss  tgate
xb2tn  tbpn  sump  phi2  phi2b avdd  avss  tgate
xbsh   bbpp  bbpn  phi2d phi2db avdd avss  tgate

* ------------------------------------------------------ power-down levels ---
* The top plates rest at vcm through the phi1 switches, which the modulator
* holds closed in power-down, and the bottom plates join them here, so the
* sampling capacitors hold no charge when the first phase starts.
xpdbap bapp  pd    vcm   avss  sg13_hv_nmos w=1u l=0.45u ng=1
xpdban bapn  pd    vcm   avss  sg13_hv_nmos w=1u l=0.45u ng=1
xpdbbp bbpp  pd    vcm   avss  sg13_hv_nmos w=1u l=0.45u ng=1
xpdbbn bbpn  pd    vcm   avss  sg13_hv_nmos w=1u l=0.45u ng=1

* ----------------------------------------------------- integrating caps -----
xcip   sumn  outp  cap_cmim w=18.3u l=18.3u
xcin   sump  outn  cap_cmim w=18.3u l=18.3u
xrstp  sumn  outp  rst   rstb  avdd  avss  tgate
xrstn  sump  outn  rst   rstb  avdd  avss  tgate

* ---------------------------------------------------- estimated wire load ---
cwsp   sump  avss  20f
cwsn   sumn  avss  20f
cwop   outp  avss  30f
cwon   outn  avss  30f
cwtap  tapp  avss  10f
cwtan  tapn  avss  10f
cwtbp  tbpp  avss  10f
cwtbn  tbpn  avss  10f
cwbap  bapp  avss  10f
cwban  bapn  avss  10f
cwbbp  bbpp  avss  10f
cwbbn  bbpn  avss  10f
.ends int2
