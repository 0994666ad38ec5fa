* Isstune band and MSB switching bench
*--------------------------------------------------------------------------------
* bandswitch.sp   settling after a band step and an MSB step
*--------------------------------------------------------------------------------
* The tank starts near its settled swing (.ic) rather than from a kick, so no
* start-up runs into the step at 100 ns.

* ---- macro, supply and loads ----
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/isstune.spice

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.1
iref 0 iref 50u
rref iref 0 1meg
xdut vdd 0 iref en band b3 b2 b1 b0 t2 t1 t0 vtune outp outn isstune
* divider inputs, 100 fF each
cdivp outp 0 100f
cdivn outn 0 100f

* ---- controls ----
* mode 0: band steps 0 -> 1; mode 1: b3 steps, code 0 -> 8
.param mode=0
ven en_s 0 {vdd}
ren en_s en 1k
vband band_s 0 pwl(0 0 100n 0 100.05n {vdd*(1-mode)})
rband band_s band 1k
vb3 b3_s 0 pwl(0 0 100n 0 100.05n {vdd*mode})
rb3 b3_s b3 1k
* code 0 before the step, trim code 4 (nominal), vtune 0.9 V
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

* ---- transients ----
.control
set num_threads=1
set wr_vecnames
option numdgt=12
save v(xdut.tp) v(xdut.tn)
* band step
tran 10p 700n 0 10p
wrdata bandswitch_band.txt v(xdut.tp) v(xdut.tn)

* MSB step
destroy all
alterparam mode=1
reset
tran 10p 700n 0 10p
wrdata bandswitch_b3.txt v(xdut.tp) v(xdut.tn)
.endc
.end
