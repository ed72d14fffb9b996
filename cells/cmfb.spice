* ----------------------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
.subckt cmfb outp outn cmc vcm vbc phia phiab phib phibb avdd avss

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
.ends cmfb
