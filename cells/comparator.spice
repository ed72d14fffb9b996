* ----------------------------------------------------------------------------
* comparator.spice  preamplifier, StrongARM latch and SR latch
* ----------------------------------------------------------------------------
.subckt comparator inp inn clk q qb ib pd pdb avdd avss

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
xb0   ib   ib   avdd avdd sg13_hv_pmos w=4u   l=2u             $ 10 uA diode
xb1   nb   ib   avdd avdd sg13_hv_pmos w=4u   l=2u
xb2   nb   nb   avss avss sg13_hv_nmos w=4u   l=2u
xbpd  ib   pdb  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xbnd  nb   pd   avss avss sg13_hv_nmos w=1u   l=0.45u

* ----------------------------------------------------------------------------
* preamplifier, gain about 4
* ----------------------------------------------------------------------------
xtail tail nb   avss avss sg13_hv_nmos w=8u   l=2u             $ 20 uA
xin1  pm   inp  tail avss sg13_hv_nmos w=8u   l=1u  ng=2
xin2  pn   inn  tail avss sg13_hv_nmos w=8u   l=1u  ng=2
xld1  pm   pm   avdd avdd sg13_hv_pmos w=2u   l=1u
xld2  pn   pn   avdd avdd sg13_hv_pmos w=2u   l=1u

* Each load keeps a 2 uA bleed, so that the side cut off by a large input
* still has a defined level. Without it the StrongARM's precharge kicks that
* output 0.7 V above AVDD, where it floats on the load's drain junction.
xbl1  pm   nb   avss avss sg13_hv_nmos w=0.8u l=2u             $ 2 uA
xbl2  pn   nb   avss avss sg13_hv_nmos w=0.8u l=2u

* ----------------------------------------------------------------------------
* StrongARM latch, evaluates while clk is high
* ----------------------------------------------------------------------------
xst   st   clk  avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xi1   xa   pn   st   avss sg13_hv_nmos w=4u   l=0.45u ng=2
xi2   xb   pm   st   avss sg13_hv_nmos w=4u   l=0.45u ng=2
xc1   oa   ob   xa   avss sg13_hv_nmos w=2u   l=0.45u
xc2   ob   oa   xb   avss sg13_hv_nmos w=2u   l=0.45u
xc3   oa   ob   avdd avdd sg13_hv_pmos w=2u   l=0.4u
xc4   ob   oa   avdd avdd sg13_hv_pmos w=2u   l=0.4u
xr1   oa   clk  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xr2   ob   clk  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xr3   xa   clk  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xr4   xb   clk  avdd avdd sg13_hv_pmos w=1u   l=0.4u

* ----------------------------------------------------------------------------
* SR latch and outputs
* ----------------------------------------------------------------------------
* The inverters trip low, so the common-mode dip of oa and ob at the start
* of evaluation does not set and reset the latch together.
xsan  sa   oa   avss avss sg13_hv_nmos w=2u   l=0.45u
xsap  sa   oa   avdd avdd sg13_hv_pmos w=1u   l=0.8u
xsbn  sb   ob   avss avss sg13_hv_nmos w=2u   l=0.45u
xsbp  sb   ob   avdd avdd sg13_hv_pmos w=1u   l=0.8u
* pd clears the latch to q = 0. The symmetric latch otherwise powers up at
* its metastable point, where both NOR gates and the output stages conduct.
xl1n1 l1   sb   avss avss sg13_hv_nmos w=1u   l=0.45u
xl1n2 l1   l2   avss avss sg13_hv_nmos w=1u   l=0.45u
xl1n3 l1   pd   avss avss sg13_hv_nmos w=1u   l=0.45u
xl1p3 l1w  pd   avdd avdd sg13_hv_pmos w=4u   l=0.4u
xl1p1 l1x  sb   l1w  avdd sg13_hv_pmos w=4u   l=0.4u
xl1p2 l1   l2   l1x  avdd sg13_hv_pmos w=4u   l=0.4u
xl2n1 l2   sa   avss avss sg13_hv_nmos w=1u   l=0.45u
xl2n2 l2   l1   avss avss sg13_hv_nmos w=1u   l=0.45u
xl2p1 l2x  sa   avdd avdd sg13_hv_pmos w=4u   l=0.4u
xl2p2 l2   l1   l2x  avdd sg13_hv_pmos w=4u   l=0.4u
xqn   q    l2   avss avss sg13_hv_nmos w=2u   l=0.45u
xqp   q    l2   avdd avdd sg13_hv_pmos w=5u   l=0.4u
xqbn  qb   l1   avss avss sg13_hv_nmos w=2u   l=0.45u
xqbp  qb   l1   avdd avdd sg13_hv_pmos w=5u   l=0.4u
.ends comparator
