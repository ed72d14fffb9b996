* ----------------------------------------------------------------------------
* dacsel.spice  feedback reference select from phi2d and decision
* ----------------------------------------------------------------------------
* Each select can rise only while the other's complement is high, so the
* two reference switches never close together even if q moves in phi2d.
.subckt dacsel q phi2d selp selpb seln selnb avdd avss

* decision complement
xqn   qn   q     avss avss sg13_hv_nmos w=1u   l=0.45u
xqp   qn   q     avdd avdd sg13_hv_pmos w=2.5u l=0.4u

* interlocked gates
xpan  np   phi2d pa   avss sg13_hv_nmos w=2u   l=0.45u
xpbn  pa   q     pb   avss sg13_hv_nmos w=2u   l=0.45u
xpcn  pb   selnb avss avss sg13_hv_nmos w=2u   l=0.45u
xpap  np   phi2d avdd avdd sg13_hv_pmos w=1.5u l=0.4u
xpbp  np   q     avdd avdd sg13_hv_pmos w=1.5u l=0.4u
xpcp  np   selnb avdd avdd sg13_hv_pmos w=1.5u l=0.4u
xnan  nn   phi2d na   avss sg13_hv_nmos w=2u   l=0.45u
xnbn  na   qn    nb   avss sg13_hv_nmos w=2u   l=0.45u
xncn  nb   selpb avss avss sg13_hv_nmos w=2u   l=0.45u
xnap  nn   phi2d avdd avdd sg13_hv_pmos w=1.5u l=0.4u
xnbp  nn   qn    avdd avdd sg13_hv_pmos w=1.5u l=0.4u
xncp  nn   selpb avdd avdd sg13_hv_pmos w=1.5u l=0.4u
xspn  sp   np    avss avss sg13_hv_nmos w=1u   l=0.45u
xspp  sp   np    avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xsnn  sn   nn    avss avss sg13_hv_nmos w=1u   l=0.45u
xsnp  sn   nn    avdd avdd sg13_hv_pmos w=2.5u l=0.4u

* drivers, 0.5 pF each
xo1an o1a  sp    avss avss sg13_hv_nmos w=1u   l=0.45u
xo1ap o1a  sp    avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo1bn selp o1a   avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo1bp selp o1a   avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo2an o2a  np    avss avss sg13_hv_nmos w=1u   l=0.45u
xo2ap o2a  np    avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo2bn selpb o2a  avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo2bp selpb o2a  avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo3an o3a  sn    avss avss sg13_hv_nmos w=1u   l=0.45u
xo3ap o3a  sn    avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo3bn seln o3a   avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo3bp seln o3a   avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
xo4an o4a  nn    avss avss sg13_hv_nmos w=1u   l=0.45u
xo4ap o4a  nn    avdd avdd sg13_hv_pmos w=2.5u l=0.4u
xo4bn selnb o4a  avss avss sg13_hv_nmos w=4u   l=0.45u ng=2
xo4bp selnb o4a  avdd avdd sg13_hv_pmos w=10u  l=0.4u  ng=2
.ends dacsel
