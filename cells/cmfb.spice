* ----------------------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
.subckt cmfb outp outn cmc vcm vbc phia phiab phib phibb rst rstb avdd avss

* ------------------------------------------------------------ capacitors ----
* Cc 100 fF and Cs 50 fF each side
xccp   outp  cmc   cap_cmim w=8.2u l=8.2u
xccn   outn  cmc   cap_cmim w=8.2u l=8.2u
xcsp   topp  botp  cap_cmim w=5.8u l=5.8u
xcsn   topn  botn  cap_cmim w=5.8u l=5.8u

* ------------------------------------------------------- refresh on phia ----
xnap   topp  phia  vcm   avss sg13_hv_nmos w=1u l=0.45u ng=1
xpap   topp  phiab vcm   avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnan   topn  phia  vcm   avss sg13_hv_nmos w=1u l=0.45u ng=1
xpan   topn  phiab vcm   avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnbp   botp  phia  vbc   avss sg13_hv_nmos w=1u l=0.45u ng=1
xnbn   botn  phia  vbc   avss sg13_hv_nmos w=1u l=0.45u ng=1

* ------------------------------------------------------ share on phib -------
xnop   topp  phib  outp  avss sg13_hv_nmos w=1u l=0.45u ng=1
xpop   topp  phibb outp  avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnon   topn  phib  outn  avss sg13_hv_nmos w=1u l=0.45u ng=1
xpon   topn  phibb outn  avdd sg13_hv_pmos w=2u l=0.45u ng=1
xncp   botp  phib  cmc   avss sg13_hv_nmos w=1u l=0.45u ng=1
xncn   botn  phib  cmc   avss sg13_hv_nmos w=1u l=0.45u ng=1

* ------------------------------------------------ reset boost, Cr 200 fF ----
* The cmc node carries about 350 fF of sink gates besides Cc, so Cs alone
* removes only a sixth of a charge error each cycle, and a leakage state left
* over from power-down is still tens of mV out at reset release. Cr shares with
* Cc on every phib but is refreshed only while rst is high, through a second
* switch in series, so the error falls by about half each reset cycle and Cr
* then holds the settled charge. No switch that rst drives touches cmc or the
* outputs, so the release itself injects nothing into the loop.
xcrp   toprp botrp cap_cmim w=11.5u l=11.5u
xcrn   toprn botrn cap_cmim w=11.5u l=11.5u
xnrap  toprp phia  midp  avss sg13_hv_nmos w=1u l=0.45u ng=1
xprap  toprp phiab midp  avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnran  toprn phia  midn  avss sg13_hv_nmos w=1u l=0.45u ng=1
xpran  toprn phiab midn  avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnrtp  midp  rst   vcm   avss sg13_hv_nmos w=1u l=0.45u ng=1
xprtp  midp  rstb  vcm   avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnrtn  midn  rst   vcm   avss sg13_hv_nmos w=1u l=0.45u ng=1
xprtn  midn  rstb  vcm   avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnrbp  botrp phia  midb  avss sg13_hv_nmos w=1u l=0.45u ng=1
xnrbn  botrn phia  midb  avss sg13_hv_nmos w=1u l=0.45u ng=1
xnrbs  midb  rst   vbc   avss sg13_hv_nmos w=1u l=0.45u ng=1
xnrop  toprp phib  outp  avss sg13_hv_nmos w=1u l=0.45u ng=1
xprop  toprp phibb outp  avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnron  toprn phib  outn  avss sg13_hv_nmos w=1u l=0.45u ng=1
xpron  toprn phibb outn  avdd sg13_hv_pmos w=2u l=0.45u ng=1
xnrcp  botrp phib  cmc   avss sg13_hv_nmos w=1u l=0.45u ng=1
xnrcn  botrn phib  cmc   avss sg13_hv_nmos w=1u l=0.45u ng=1
.ends cmfb
