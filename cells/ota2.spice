* ----------------------------------------------------------------------------
* ota2.spice  second integrator OTA, folded cascode
* ----------------------------------------------------------------------------
.subckt ota2 inp inn outp outn cmc vbc ib pd pdb avdd avss

* ---------------------------------------------------------------- bias ------
* 10 uA diode at ib, 5 uA branches
xpb    ib    ib    avdd  avdd sg13_hv_pmos w=8u   l=1u   ng=1
xpbn   vbc   ib    avdd  avdd sg13_hv_pmos w=4u   l=1u   ng=1
xpcn   vcn   ib    avdd  avdd sg13_hv_pmos w=4u   l=1u   ng=1

* wide-swing NMOS reference at 5 uA
xnbc   vbc   vcn   vbcd2 avss sg13_hv_nmos w=5u   l=1u   ng=1
xnb    vbcd2 vbc   avss  avss sg13_hv_nmos w=5u   l=1u   ng=1
xnvcn  vcn   vcn   avss  avss sg13_hv_nmos w=1u   l=3u   ng=1

* PMOS cascode gate
xpcp   vcp   vcp   avdd  avdd sg13_hv_pmos w=1.5u l=1u   ng=1
xnbcp  vcp   vbc   avss  avss sg13_hv_nmos w=5u   l=1u   ng=1

* ---------------------------------------------------------------- core ------
* tail 50 uA
xptail tail  ib    avdd  avdd sg13_hv_pmos w=40u  l=1u   ng=5

* input pair, 25 uA each
xpin1  foldn inp   tail  tail sg13_hv_pmos w=30u  l=0.5u ng=3
xpin2  foldp inn   tail  tail sg13_hv_pmos w=30u  l=0.5u ng=3

* folding sinks, 31 uA fixed and 31 uA from cmc each side
xnfp   foldp vbc   avss  avss sg13_hv_nmos w=31u  l=1u   ng=4
xnfn   foldn vbc   avss  avss sg13_hv_nmos w=31u  l=1u   ng=4
xncp   foldp cmc   avss  avss sg13_hv_nmos w=31u  l=1u   ng=4
xncn   foldn cmc   avss  avss sg13_hv_nmos w=31u  l=1u   ng=4

* NMOS cascodes, 37.5 uA
xnkp   outp  vcn   foldp avss sg13_hv_nmos w=40u  l=1u   ng=4
xnkn   outn  vcn   foldn avss sg13_hv_nmos w=40u  l=1u   ng=4

* PMOS sources and cascodes, 37.5 uA
xpsp   srcp  ib    avdd  avdd sg13_hv_pmos w=30u  l=1u   ng=4
xpsn   srcn  ib    avdd  avdd sg13_hv_pmos w=30u  l=1u   ng=4
xpkp   outp  vcp   srcp  avdd sg13_hv_pmos w=60u  l=0.5u ng=6
xpkn   outn  vcp   srcn  avdd sg13_hv_pmos w=60u  l=0.5u ng=6

* ---------------------------------------------------------- power-down ------
xpdib  ib    pdb   avdd  avdd sg13_hv_pmos w=2u   l=0.45u ng=1
xpdcp  vcp   pdb   avdd  avdd sg13_hv_pmos w=2u   l=0.45u ng=1
xpdbc  vbc   pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
xpdcn  vcn   pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
xpdcm  cmc   pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1

* The tail, folding and source nodes sit between off devices in power-down,
* so they are tied to avss rather than left to leakage.
xpdtl  tail  pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
xpdfp  foldp pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
xpdfn  foldn pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
xpdsp  srcp  pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
xpdsn  srcn  pd    avss  avss sg13_hv_nmos w=1u   l=0.45u ng=1
.ends ota2
