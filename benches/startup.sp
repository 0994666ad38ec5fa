* Isstune start-up: enable with a small differential kick, low band and high band at code 15
* Hand-written. Code 15 is the lowest-swing code of each band (most C, least Rp in the
* high band). The tank starts 50 mV apart (25 mV a side about the enable-off level); en
* rises at 1 ns through 1 kOhm with a 50 ps edge, and the transient runs 300 ns. The post
* script (benches/startup_post.py) takes the envelope from the zero crossings: t90_ns is
* the later of the two bands' 90% times after the en edge, and the settled frequencies
* show that the tank settles on its main mode, not the L1 / L2 + Cb mode near 0.44 GHz.
* The largest |Vgs|, |Vgd|, |Vds| of every MOSFET through enable and start-up is taken in
* ngspice by build/stress/measure.inc, which benches/vcosim.py writes from the netlists
* (make netlist): the first transient is the low-band enable, when the tank's common-mode
* step reaches the off band switch through its DC blocks.
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/isstune.spice

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.1
iref 0 iref 50u
rref iref 0 1meg
xdut vdd 0 iref en band b3 b2 b1 b0 t2 t1 t0 vtune outp outn isstune
* Each buffer output drives a 100 fF divider input.
cdivp outp 0 100f
cdivn outn 0 100f

ven en_s 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_s en 1k
* band = bandv x vdd: 0 for the first transient, 1 for the second.
.param bandv=0
vband band_s 0 {bandv*vdd}
rband band_s band 1k
* Code 15, trim code 2 (nominal), vtune mid-range.
vb3 b3_s 0 {vdd}
rb3 b3_s b3 1k
vb2 b2_s 0 {vdd}
rb2 b2_s b2 1k
vb1 b1_s 0 {vdd}
rb1 b1_s b1 1k
vb0 b0_s 0 {vdd}
rb0 b0_s b0 1k
vt2 t2_s 0 0
rt2 t2_s t2 1k
vt1 t1_s 0 {vdd}
rt1 t1_s t1 1k
vt0 t0_s 0 0
rt0 t0_s t0 1k
vvtune vtune_s 0 0.9
rvtune vtune_s vtune 1k

.ic v(xdut.tp)=0.0005 v(xdut.tn)=-0.0005

.control
set num_threads=1
set wr_vecnames
option numdgt=12
* Every MOSFET terminal node of the macro, for the device stress through enable.
.include $ROOT/build/stress/save.inc
save v(xdut.tp) v(xdut.tn) v(xdut.top)
tran 5p 300n 0 5p
wrdata startup_lb.txt v(xdut.tp) v(xdut.tn) v(xdut.top)
.include $ROOT/build/stress/measure.inc
echo stress_lb_v = $&stress_v
echo stress_lb_pair $&stress_k
destroy all
alterparam bandv=1
reset
tran 5p 300n 0 5p
wrdata startup_hb.txt v(xdut.tp) v(xdut.tn) v(xdut.top)
.include $ROOT/build/stress/measure.inc
echo stress_hb_v = $&stress_v
echo stress_hb_pair $&stress_k
.endc
.end
