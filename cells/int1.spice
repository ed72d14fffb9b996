* ----------------------------------------------------------------------------
* int1.spice  first integrator, Cs1 0.5 pF, Cint1 2 pF
* ----------------------------------------------------------------------------
.subckt int1 inp inn vrefp vrefn vcm outp outn phi1 phi1b phi1d phi1db
+ phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb ib pd pdb avdd avss

* ------------------------------------------------------------------ OTA -----
xota   sump  sumn  outp  outn  cmc   vbc   ib    pd    pdb   avdd  avss  ota1
xcmfb  outp  outn  cmc   vcm   vbc   phi1  phi1b phi2  phi2b rst   rstb  avdd  avss  cmfb

* ----------------------------------------------------- sampling, p side -----
xcsp   topp  botp  cap_cmim w=18.3u l=18.3u
xs1tp  topp  vcm   phi1  phi1b avdd  avss  tgate
xs1bp  botp  inp   phi1d phi1db avdd avss  tgate
xs2tp  topp  sumn  phi2  phi2b avdd  avss  tgate
xsrpp  botp  vrefp selp  selpb avdd  avss  tgate
xsrnp  botp  vrefn seln  selnb avdd  avss  tgate

* ----------------------------------------------------- sampling, n side -----
xcsn   topn  botn  cap_cmim w=18.3u l=18.3u
xs1tn  topn  vcm   phi1  phi1b avdd  avss  tgate
xs1bn  botn  inn   phi1d phi1db avdd avss  tgate
xs2tn  topn  sump  phi2  phi2b avdd  avss  tgate
xsrpn  botn  vrefn selp  selpb avdd  avss  tgate
xsrnn  botn  vrefp seln  selnb avdd  avss  tgate

* ----------------------------------------------------- integrating caps -----
* Cint1 is four units of Cs1, so the 0.25 weight is a count of units
xcip1  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip2  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip3  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip4  sumn  outp  cap_cmim w=18.3u l=18.3u
xcin1  sump  outn  cap_cmim w=18.3u l=18.3u
xcin2  sump  outn  cap_cmim w=18.3u l=18.3u
xcin3  sump  outn  cap_cmim w=18.3u l=18.3u
xcin4  sump  outn  cap_cmim w=18.3u l=18.3u
xrstp  sumn  outp  rst   rstb  avdd  avss  tgate
xrstn  sump  outn  rst   rstb  avdd  avss  tgate

.ends int1
