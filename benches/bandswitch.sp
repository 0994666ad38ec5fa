* Isstune band and MSB switching bench
*--------------------------------------------------------------------------------
* bandswitch.sp   settling after a band step and an MSB step
*--------------------------------------------------------------------------------
* Code 0 (b3 low), trim code 4 (nominal), vtune 0.9 V; the oscillator runs from an
* initial differential condition near its settled swing. At 100 ns one control input
* steps through 1 kOhm with a 50 ps edge: in the first transient band (0 -> 1, low to high
* band), in the second b3 (code 0 -> 8, low band). Each runs 700 ns. The post script
* (benches/bandswitch_post.py) takes the frequency of every cycle from the zero crossings
* and prints settle_ns: the later of the two times after the step after which the
* frequency stays within 1 MHz of its final value (mean of the last 100 ns).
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

* mode = 0: band steps; mode = 1: b3 steps.
.param mode=0
ven en_s 0 {vdd}
ren en_s en 1k
vband band_s 0 pwl(0 0 100n 0 100.05n {vdd*(1-mode)})
rband band_s band 1k
vb3 b3_s 0 pwl(0 0 100n 0 100.05n {vdd*mode})
rb3 b3_s b3 1k
vb2 b2_s 0 0
rb2 b2_s b2 1k
vb1 b1_s 0 0
rb1 b1_s b1 1k
vb0 b0_s 0 0
rb0 b0_s b0 1k
vt2 t2_s 0 {vdd}
rt2 t2_s t2 1k
vt1 t1_s 0 0
rt1 t1_s t1 1k
vt0 t0_s 0 0
rt0 t0_s t0 1k
vvtune vtune_s 0 0.9
rvtune vtune_s vtune 1k

.ic v(xdut.tp)=0.6175 v(xdut.tn)=0.5825

.control
set num_threads=1
set wr_vecnames
option numdgt=12
save v(xdut.tp) v(xdut.tn)
tran 10p 700n 0 10p
wrdata bandswitch_band.txt v(xdut.tp) v(xdut.tn)
destroy all
alterparam mode=1
reset
tran 10p 700n 0 10p
wrdata bandswitch_b3.txt v(xdut.tp) v(xdut.tn)
.endc
.end
