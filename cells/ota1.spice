* ----------------------------------------------------------------------------
* ota1.spice  first integrator OTA, folded cascode
* ----------------------------------------------------------------------------
.subckt ota1 inp inn outp outn cmc vbc ib pd pdb avdd avss

* ---------------------------------------------------------------- bias ------
* 10 uA diode at ib, PMOS unit 8u/1u
xpb    ib    ib    avdd  avdd sg13_hv_pmos w=8u   l=1u   ng=1
xpbn   vbc   ib    avdd  avdd sg13_hv_pmos w=8u   l=1u   ng=1
xpcn   vcn   ib    avdd  avdd sg13_hv_pmos w=8u   l=1u   ng=1

* wide-swing NMOS reference, unit 6u/1.5u at 10 uA
xnbc   vbc   vcn   vbcd2 avss sg13_hv_nmos w=4u   l=1u   ng=1
xnb    vbcd2 vbc   avss  avss sg13_hv_nmos w=6u   l=1.5u ng=1
xnvcn  vcn   vcn   avss  avss sg13_hv_nmos w=1u   l=2u   ng=1

* PMOS cascode gate
xpcp   vcp   vcp   avdd  avdd sg13_hv_pmos w=2u   l=1u   ng=1
xnbcp  vcp   vbc   avss  avss sg13_hv_nmos w=6u   l=1.5u ng=1

* ---------------------------------------------------------------- core ------
* tail 160 uA
xptail tail  ib    avdd  avdd sg13_hv_pmos w=128u l=1u   ng=16

* input pair, 80 uA each
xpin1  foldn inp   tail  tail sg13_hv_pmos w=60u  l=0.5u ng=6
xpin2  foldp inn   tail  tail sg13_hv_pmos w=60u  l=0.5u ng=6

* folding sinks, 90 uA fixed and 90 uA from cmc each side
xnfp   foldp vbc   avss  avss sg13_hv_nmos w=54u  l=1.5u ng=9
xnfn   foldn vbc   avss  avss sg13_hv_nmos w=54u  l=1.5u ng=9
xncp   foldp cmc   avss  avss sg13_hv_nmos w=54u  l=1.5u ng=9
xncn   foldn cmc   avss  avss sg13_hv_nmos w=54u  l=1.5u ng=9

* NMOS cascodes, 100 uA
xnkp   outp  vcn   foldp avss sg13_hv_nmos w=40u  l=1u   ng=4
xnkn   outn  vcn   foldn avss sg13_hv_nmos w=40u  l=1u   ng=4

* PMOS sources and cascodes, 100 uA
xpsp   srcp  ib    avdd  avdd sg13_hv_pmos w=80u  l=1u   ng=10
xpsn   srcn  ib    avdd  avdd sg13_hv_pmos w=80u  l=1u   ng=10
xpkp   outp  vcp   srcp  avdd sg13_hv_pmos w=40u  l=0.5u ng=4
xpkn   outn  vcp   srcn  avdd sg13_hv_pmos w=40u  l=0.5u ng=4

* ---------------------------------------------------------- power-down ------
xpdib  ib    pdb   avdd  avdd sg13_hv_pmos w=2u   l=0.45u ng=1
xpdcp  vcp   pdb   avdd  avdd sg13_hv_pmos w=2u   l=0.45u ng=1
xpdbc  vbc   pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
xpdcn  vcn   pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
xpdcm  cmc   pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
.ends ota1
