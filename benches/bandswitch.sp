* Isstune enable, band and MSB step bench
*--------------------------------------------------------------------------------
* bandswitch.sp   settling and amplitude through en, band and MSB steps
*--------------------------------------------------------------------------------
* bandswitch.py types one case's .param line and stop time into a copy of this
* deck for each step and runs the copies at once, one thread each.

* ---- macro, supply and loads ----
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/isstune.spice

vsup   vdd_s  0      {vdd}
rsup   vdd_s  vdd    0.1
iref   0      iref   50u
rref   iref   0      1meg
xdut vdd 0 iref en band b3 b2 b1 b0 t2 t1 t0 vtune outp outn isstune
* divider inputs, 100 fF each
cdivp  outp   0      100f
cdivn  outn   0      100f

* ---- case ----
* step time, en, band and b3 before (0) and after (1) it, and the .ic about cm
*CASE

* ---- controls ----
ven    en_s   0      pwl(0 {en0*vdd} {tstep} {en0*vdd} {tstep+50p} {en1*vdd})
ren    en_s   en     1k
vband  band_s 0      pwl(0 {band0*vdd} {tstep} {band0*vdd} {tstep+50p} {band1*vdd})
rband  band_s band   1k
vb3    b3_s   0      pwl(0 {msb0*vdd} {tstep} {msb0*vdd} {tstep+50p} {msb1*vdd})
rb3    b3_s   b3     1k
* code 0 or 8, trim code 4 (nominal), vtune at V_cal (1.10 V), where the synthesizer
* holds it while the band and code are chosen
vb2    b2_s   0      0
rb2    b2_s   b2     1k
vb1    b1_s   0      0
rb1    b1_s   b1     1k
vb0    b0_s   0      0
rb0    b0_s   b0     1k
vt2    t2_s   0      {vdd}
rt2    t2_s   t2     1k
vt1    t1_s   0      0
rt1    t1_s   t1     1k
vt0    t0_s   0      0
rt0    t0_s   t0     1k
vvtune vtune_s 0     1.10
rvtune vtune_s vtune 1k

* A running case starts near its swing (17.5 mV a side about 0.6 V); the enable
* case from 0.5 mV about 0 V, as the start-up bench does.
.ic v(xdut.tp)={cm+kick} v(xdut.tn)={cm-kick}

* ---- transient ----
.control
set num_threads=1
set wr_vecnames
option numdgt=12
save v(xdut.tp) v(xdut.tn)
*TRAN
wrdata bandswitch.txt v(xdut.tp) v(xdut.tn)
.endc
.end
