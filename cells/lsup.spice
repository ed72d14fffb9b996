* ----------------------------------------------------------------------------
* lsup.spice  DVDD to AVDD level shifter, mirror type
* ----------------------------------------------------------------------------
* A mirror shifter is used in place of a cross-coupled pair because at ss,
* -40 C and DVDD 1.08 V the input NMOS has about 0.25 V of overdrive. Its
* reference branch is cut by the output once the output is high, and the
* keeper is weak, so neither edge fights a fully-on PMOS.
.subckt lsup in out outb dvdd avdd avss

* input inverter, DVDD
xinn  inb  in   avss avss sg13_hv_nmos w=2u   l=0.45u
xinp  inb  in   dvdd dvdd sg13_hv_pmos w=4u   l=0.4u

* reference branch
xmp1  ref  ref  avdd avdd sg13_hv_pmos w=4u   l=0.4u
xmp3  ref  cut  mid  avdd sg13_hv_pmos w=4u   l=0.4u
xmn1  mid  in   avss avss sg13_hv_nmos w=8u   l=0.45u ng=2

* output branch
xmp2  x    ref  avdd avdd sg13_hv_pmos w=8u   l=0.4u  ng=2   $ mirror 2:1
xmn2  x    inb  avss avss sg13_hv_nmos w=8u   l=0.45u ng=2
xkeep x    y    avdd avdd sg13_hv_pmos w=0.5u l=2u           $ weak keeper

* restore and drive
xyn   y    x    avss avss sg13_hv_nmos w=1u   l=0.45u
xyp   y    x    avdd avdd sg13_hv_pmos w=2u   l=0.4u
xcn   cut  y    avss avss sg13_hv_nmos w=1u   l=0.45u
xcp   cut  y    avdd avdd sg13_hv_pmos w=2u   l=0.4u
xbn   outb cut  avss avss sg13_hv_nmos w=2u   l=0.45u
xbp   outb cut  avdd avdd sg13_hv_pmos w=5u   l=0.4u
xon   out  outb avss avss sg13_hv_nmos w=2u   l=0.45u
xop   out  outb avdd avdd sg13_hv_pmos w=5u   l=0.4u
.ends lsup
