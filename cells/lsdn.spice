* ----------------------------------------------------------------------------
* lsdn.spice  AVDD to DVDD level shifter
* ----------------------------------------------------------------------------
* The AVDD-level input sits on sg13_hv gates, so two DVDD inverters suffice.
.subckt lsdn in out dvdd avss
xan   mid  in   avss avss sg13_hv_nmos w=1u   l=0.45u
xap   mid  in   dvdd dvdd sg13_hv_pmos w=3u   l=0.4u
xbn   out  mid  avss avss sg13_hv_nmos w=2u   l=0.45u
xbp   out  mid  dvdd dvdd sg13_hv_pmos w=6u   l=0.4u
.ends lsdn
