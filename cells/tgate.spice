* ----------------------------------------------------------------------------
* tgate.spice  transmission gate, sg13_hv
* ----------------------------------------------------------------------------
* One size serves every switch: Ron stays below 0.65 kohm over 0.7 to 2.3 V
* at ss, 3.0 V, -40 C, with most of it from the PMOS near 2 V.
.subckt tgate a b en enb avdd avss
xn a en  b avss sg13_hv_nmos w=6u  l=0.45u ng=2
xp a enb b avdd sg13_hv_pmos w=16u l=0.4u  ng=4
.ends tgate
