* ----------------------------------------------------------------------------
* clkgen.spice  non-overlapping two-phase clock with delayed phases
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* delay stage
* ----------------------------------------------------------------------------
* The delays are chains of this stage and never an RC ramp into a gate. A
* slow ramp lets ngspice's step grow until one step spans the whole cascade
* behind the threshold, and Newton fails there. The load is MOS gate rather
* than cmim because it tracks the oxide of the pair that drives it: a stage
* slows 1.9 times from ff, 3.6 V, -40 C to ss, 3.0 V, 105 C, against 2.4
* times with cmim. The load sets edges of about 0.3 ns at slow.
.subckt clkgen_stage in out avdd avss
xn    out  in   avss avss sg13_hv_nmos w=0.5u l=0.45u
xp    out  in   avdd avdd sg13_hv_pmos w=1u   l=0.4u
xcn   avss out  avss avss sg13_hv_nmos w=1u   l=1u
xcp   avdd out  avdd avdd sg13_hv_pmos w=2u   l=1u
.ends clkgen_stage

.subckt clkgen clk en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db avdd avss

* ----------------------------------------------------------------------------
* clock and clear buffers
* ----------------------------------------------------------------------------
xckbn ckb  clk  avss avss sg13_hv_nmos w=1u   l=0.45u
xckbp ckb  clk  avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xckpn ckp  ckb  avss avss sg13_hv_nmos w=1u   l=0.45u
xckpp ckp  ckb  avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xclrn clr  en   avss avss sg13_hv_nmos w=1u   l=0.45u
xclrp clr  en   avdd avdd sg13_hv_pmos w=2.5u l=0.4u

* ----------------------------------------------------------------------------
* enable retiming
* ----------------------------------------------------------------------------
* The enable is sampled on the rising clock edge, half a cycle away from
* the falling edge on which it changes, and then passed on at the falling
* edge. The first phase after enable is therefore phi2 and starts earlier
* than a running phi2 would. en low clears both flops at once.

* flop a, master (rising edge)
xa1n  en   ckb  am1  avss sg13_hv_nmos w=0.5u l=0.45u
xa1p  en   ckp  am1  avdd sg13_hv_pmos w=1u   l=0.4u
xa2n1 am2  am1  ax   avss sg13_hv_nmos w=1u   l=0.45u
xa2n2 ax   en   avss avss sg13_hv_nmos w=1u   l=0.45u
xa2p1 am2  am1  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xa2p2 am2  en   avdd avdd sg13_hv_pmos w=1u   l=0.4u
xa3n  am3  am2  avss avss sg13_hv_nmos w=0.5u l=0.45u
xa3p  am3  am2  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xa4n  am3  ckp  am1  avss sg13_hv_nmos w=0.5u l=0.45u
xa4p  am3  ckb  am1  avdd sg13_hv_pmos w=1u   l=0.4u

* flop a, slave
xa5n  am2  ckp  as1  avss sg13_hv_nmos w=0.5u l=0.45u
xa5p  am2  ckb  as1  avdd sg13_hv_pmos w=1u   l=0.4u
xa6n1 qa   as1  avss avss sg13_hv_nmos w=0.5u l=0.45u
xa6n2 qa   clr  avss avss sg13_hv_nmos w=0.5u l=0.45u
xa6p1 ay   as1  avdd avdd sg13_hv_pmos w=2u   l=0.4u
xa6p2 qa   clr  ay   avdd sg13_hv_pmos w=2u   l=0.4u
xa7n  as3  qa   avss avss sg13_hv_nmos w=0.5u l=0.45u
xa7p  as3  qa   avdd avdd sg13_hv_pmos w=1u   l=0.4u
xa8n  as3  ckb  as1  avss sg13_hv_nmos w=0.5u l=0.45u
xa8p  as3  ckp  as1  avdd sg13_hv_pmos w=1u   l=0.4u

* flop b, master (falling edge)
xb1n  qa   ckp  bm1  avss sg13_hv_nmos w=0.5u l=0.45u
xb1p  qa   ckb  bm1  avdd sg13_hv_pmos w=1u   l=0.4u
xb2n1 bm2  bm1  bx   avss sg13_hv_nmos w=1u   l=0.45u
xb2n2 bx   en   avss avss sg13_hv_nmos w=1u   l=0.45u
xb2p1 bm2  bm1  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xb2p2 bm2  en   avdd avdd sg13_hv_pmos w=1u   l=0.4u
xb3n  bm3  bm2  avss avss sg13_hv_nmos w=0.5u l=0.45u
xb3p  bm3  bm2  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xb4n  bm3  ckb  bm1  avss sg13_hv_nmos w=0.5u l=0.45u
xb4p  bm3  ckp  bm1  avdd sg13_hv_pmos w=1u   l=0.4u

* flop b, slave
xb5n  bm2  ckb  bs1  avss sg13_hv_nmos w=0.5u l=0.45u
xb5p  bm2  ckp  bs1  avdd sg13_hv_pmos w=1u   l=0.4u
xb6n1 run  bs1  avss avss sg13_hv_nmos w=0.5u l=0.45u
xb6n2 run  clr  avss avss sg13_hv_nmos w=0.5u l=0.45u
xb6p1 by   bs1  avdd avdd sg13_hv_pmos w=2u   l=0.4u
xb6p2 run  clr  by   avdd sg13_hv_pmos w=2u   l=0.4u
xb7n  bs3  run  avss avss sg13_hv_nmos w=0.5u l=0.45u
xb7p  bs3  run  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xb8n  bs3  ckp  bs1  avss sg13_hv_nmos w=0.5u l=0.45u
xb8p  bs3  ckb  bs1  avdd sg13_hv_pmos w=1u   l=0.4u

xstn  stop run  avss avss sg13_hv_nmos w=1u   l=0.45u
xstp  stop run  avdd avdd sg13_hv_pmos w=2.5u l=0.4u

* ----------------------------------------------------------------------------
* phase 1
* ----------------------------------------------------------------------------
* non-overlap gate
xn1a  n1   ckb  avss avss sg13_hv_nmos w=1u   l=0.45u
xn1b  n1   g2   avss avss sg13_hv_nmos w=1u   l=0.45u
xn1c  n1   stop avss avss sg13_hv_nmos w=1u   l=0.45u
xp1a  n1t  stop avdd avdd sg13_hv_pmos w=4u   l=0.4u
xp1b  n1u  g2   n1t  avdd sg13_hv_pmos w=4u   l=0.4u
xp1c  n1   ckb  n1u  avdd sg13_hv_pmos w=4u   l=0.4u
xa1n_ a1   n1   avss avss sg13_hv_nmos w=1u   l=0.45u
xa1p_ a1   n1   avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xp1n  p1   a1   avss avss sg13_hv_nmos w=1u   l=0.45u
xp1p  p1   a1   avdd avdd sg13_hv_pmos w=2.5u l=0.4u

* fall delay of phi1d, eight stages for 1.1 ns at ff, 3.6 V, -40 C
xf1_1  p1    f1_1  avdd avss clkgen_stage
xf1_2  f1_1  f1_2  avdd avss clkgen_stage
xf1_3  f1_2  f1_3  avdd avss clkgen_stage
xf1_4  f1_3  f1_4  avdd avss clkgen_stage
xf1_5  f1_4  f1_5  avdd avss clkgen_stage
xf1_6  f1_5  f1_6  avdd avss clkgen_stage
xf1_7  f1_6  f1_7  avdd avss clkgen_stage
xf1en  dl1   f1_7  avss avss sg13_hv_nmos w=0.5u l=0.45u  $ unloaded, the NOR input is its load
xf1ep  dl1   f1_7  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xd1an nd1  p1   avss avss sg13_hv_nmos w=1u   l=0.45u
xd1bn nd1  dl1  avss avss sg13_hv_nmos w=1u   l=0.45u
xd1ap nd1t p1   avdd avdd sg13_hv_pmos w=4u   l=0.4u
xd1bp nd1  dl1  nd1t avdd sg13_hv_pmos w=4u   l=0.4u
xd1cn pd1  nd1  avss avss sg13_hv_nmos w=1u   l=0.45u
xd1cp pd1  nd1  avdd avdd sg13_hv_pmos w=2.5u l=0.4u

* gap delay into phase 2, twelve stages for 2.2 ns at ff, 3.6 V, -40 C
xg1in  g1_0  phi1d avss avss sg13_hv_nmos w=1u   l=0.45u  $ twice the drive, phi1d's own edge is 0.8 ns at slow
xg1ip  g1_0  phi1d avdd avdd sg13_hv_pmos w=2u   l=0.4u
xg1cn  avss  g1_0  avss avss sg13_hv_nmos w=1u   l=1u
xg1cp  avdd  g1_0  avdd avdd sg13_hv_pmos w=2u   l=1u
xg1_1  g1_0  g1_1  avdd avss clkgen_stage
xg1_2  g1_1  g1_2  avdd avss clkgen_stage
xg1_3  g1_2  g1_3  avdd avss clkgen_stage
xg1_4  g1_3  g1_4  avdd avss clkgen_stage
xg1_5  g1_4  g1_5  avdd avss clkgen_stage
xg1_6  g1_5  g1_6  avdd avss clkgen_stage
xg1_7  g1_6  g1_7  avdd avss clkgen_stage
xg1_8  g1_7  g1_8  avdd avss clkgen_stage
xg1_9  g1_8  g1_9  avdd avss clkgen_stage
xg1_10 g1_9  g1_10 avdd avss clkgen_stage
xg1en  g1    g1_10 avss avss sg13_hv_nmos w=0.5u l=0.45u  $ unloaded, the NOR input is its load
xg1ep  g1    g1_10 avdd avdd sg13_hv_pmos w=1u   l=0.4u

* drivers, 0.5 pF each
xo1an o1a  p1   avss avss sg13_hv_nmos w=1u   l=0.45u
xo1ap o1a  p1   avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo1bn phi1 o1a  avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo1bp phi1 o1a  avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo2an o2a  a1   avss avss sg13_hv_nmos w=1u   l=0.45u
xo2ap o2a  a1   avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo2bn phi1b o2a avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo2bp phi1b o2a avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo3an o3a  pd1  avss avss sg13_hv_nmos w=1u   l=0.45u
xo3ap o3a  pd1  avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo3bn phi1d o3a avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo3bp phi1d o3a avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo4an o4a  nd1  avss avss sg13_hv_nmos w=1u   l=0.45u
xo4ap o4a  nd1  avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo4bn phi1db o4a avss avss sg13_hv_nmos w=4u  l=0.45u ng=2
xo4bp phi1db o4a avdd avdd sg13_hv_pmos w=10u l=0.4u  ng=2

* ----------------------------------------------------------------------------
* phase 2
* ----------------------------------------------------------------------------
* non-overlap gate
xn2a  n2   ckp  avss avss sg13_hv_nmos w=1u   l=0.45u
xn2b  n2   g1   avss avss sg13_hv_nmos w=1u   l=0.45u
xn2c  n2   stop avss avss sg13_hv_nmos w=1u   l=0.45u
xp2a  n2t  stop avdd avdd sg13_hv_pmos w=4u   l=0.4u
xp2b  n2u  g1   n2t  avdd sg13_hv_pmos w=4u   l=0.4u
xp2c  n2   ckp  n2u  avdd sg13_hv_pmos w=4u   l=0.4u
xa2n_ a2   n2   avss avss sg13_hv_nmos w=1u   l=0.45u
xa2p_ a2   n2   avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xp2n  p2   a2   avss avss sg13_hv_nmos w=1u   l=0.45u
xp2p  p2   a2   avdd avdd sg13_hv_pmos w=2.5u l=0.4u

* fall delay of phi2d, eight stages for 1.1 ns at ff, 3.6 V, -40 C
xf2_1  p2    f2_1  avdd avss clkgen_stage
xf2_2  f2_1  f2_2  avdd avss clkgen_stage
xf2_3  f2_2  f2_3  avdd avss clkgen_stage
xf2_4  f2_3  f2_4  avdd avss clkgen_stage
xf2_5  f2_4  f2_5  avdd avss clkgen_stage
xf2_6  f2_5  f2_6  avdd avss clkgen_stage
xf2_7  f2_6  f2_7  avdd avss clkgen_stage
xf2en  dl2   f2_7  avss avss sg13_hv_nmos w=0.5u l=0.45u  $ unloaded, the NOR input is its load
xf2ep  dl2   f2_7  avdd avdd sg13_hv_pmos w=1u   l=0.4u
xd2an nd2  p2   avss avss sg13_hv_nmos w=1u   l=0.45u
xd2bn nd2  dl2  avss avss sg13_hv_nmos w=1u   l=0.45u
xd2ap nd2t p2   avdd avdd sg13_hv_pmos w=4u   l=0.4u
xd2bp nd2  dl2  nd2t avdd sg13_hv_pmos w=4u   l=0.4u
xd2cn pd2  nd2  avss avss sg13_hv_nmos w=1u   l=0.45u
xd2cp pd2  nd2  avdd avdd sg13_hv_pmos w=2.5u l=0.4u

* gap delay into phase 1, twelve stages for 2.2 ns at ff, 3.6 V, -40 C
xg2in  g2_0  phi2d avss avss sg13_hv_nmos w=1u   l=0.45u  $ twice the drive, phi2d's own edge is 0.8 ns at slow
xg2ip  g2_0  phi2d avdd avdd sg13_hv_pmos w=2u   l=0.4u
xg2cn  avss  g2_0  avss avss sg13_hv_nmos w=1u   l=1u
xg2cp  avdd  g2_0  avdd avdd sg13_hv_pmos w=2u   l=1u
xg2_1  g2_0  g2_1  avdd avss clkgen_stage
xg2_2  g2_1  g2_2  avdd avss clkgen_stage
xg2_3  g2_2  g2_3  avdd avss clkgen_stage
xg2_4  g2_3  g2_4  avdd avss clkgen_stage
xg2_5  g2_4  g2_5  avdd avss clkgen_stage
xg2_6  g2_5  g2_6  avdd avss clkgen_stage
xg2_7  g2_6  g2_7  avdd avss clkgen_stage
xg2_8  g2_7  g2_8  avdd avss clkgen_stage
xg2_9  g2_8  g2_9  avdd avss clkgen_stage
xg2_10 g2_9  g2_10 avdd avss clkgen_stage
xg2en  g2    g2_10 avss avss sg13_hv_nmos w=0.5u l=0.45u  $ unloaded, the NOR input is its load
xg2ep  g2    g2_10 avdd avdd sg13_hv_pmos w=1u   l=0.4u

* drivers, 0.5 pF each
xo5an o5a  p2   avss avss sg13_hv_nmos w=1u   l=0.45u
xo5ap o5a  p2   avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo5bn phi2 o5a  avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo5bp phi2 o5a  avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo6an o6a  a2   avss avss sg13_hv_nmos w=1u   l=0.45u
xo6ap o6a  a2   avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo6bn phi2b o6a avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo6bp phi2b o6a avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo7an o7a  pd2  avss avss sg13_hv_nmos w=1u   l=0.45u
xo7ap o7a  pd2  avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo7bn phi2d o7a avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo7bp phi2d o7a avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo8an o8a  nd2  avss avss sg13_hv_nmos w=1u   l=0.45u
xo8ap o8a  nd2  avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo8bn phi2db o8a avss avss sg13_hv_nmos w=4u  l=0.45u ng=2
xo8bp phi2db o8a avdd avdd sg13_hv_pmos w=10u l=0.4u  ng=2
.ends clkgen
