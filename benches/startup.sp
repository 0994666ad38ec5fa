* Isstune start-up bench
*--------------------------------------------------------------------------------
* startup.sp   enable from a small kick, both bands, code 15
*--------------------------------------------------------------------------------
* Code 15 at vtune 1.5 V is each band's slowest start (most C, least swing, and the
* high band's least Rp). The low band also starts at 0.9 V, where the tank's
* common-mode step at enable reaches the off band switch through its DC blocks.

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
* en rises at 1 ns
ven en_s 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_s en 1k
* band and vtune, set for each transient
.param bandv=0 vtunev=0.9
vband band_s 0 {bandv*vdd}
rband band_s band 1k
* code 15, trim code 4 (nominal)
vb3 b3_s 0 {vdd}
rb3 b3_s b3 1k
vb2 b2_s 0 {vdd}
rb2 b2_s b2 1k
vb1 b1_s 0 {vdd}
rb1 b1_s b1 1k
vb0 b0_s 0 {vdd}
rb0 b0_s b0 1k
vt2 t2_s 0 {vdd}
rt2 t2_s t2 1k
vt1 t1_s 0 0
rt1 t1_s t1 1k
vt0 t0_s 0 0
rt0 t0_s t0 1k
vvtune vtune_s 0 {vtunev}
rvtune vtune_s vtune 1k

* kick: tank nodes 1 mV apart
.ic v(xdut.tp)=0.0005 v(xdut.tn)=-0.0005

* ---- transients ----
.control
set num_threads=1
set wr_vecnames
option numdgt=12
* stress lines, typed in at run time by startup.py
*STRESS_SAVE
save v(xdut.tp) v(xdut.tn) v(xdut.top)
* low band, vtune 0.9 V
tran 5p 300n 0 5p
wrdata startup_lb.txt v(xdut.tp) v(xdut.tn) v(xdut.top)
*STRESS_MEASURE
echo stress_lb_v = $&stress_v
echo stress_lb_pair $&stress_k

destroy all
alterparam bandv=0
alterparam vtunev=1.5
reset

* low band, vtune 1.5 V
tran 5p 300n 0 5p
wrdata startup_lbl.txt v(xdut.tp) v(xdut.tn) v(xdut.top)
*STRESS_MEASURE
echo stress_lbl_v = $&stress_v
echo stress_lbl_pair $&stress_k

destroy all
alterparam bandv=1
alterparam vtunev=1.5
reset

* high band, vtune 1.5 V
tran 5p 300n 0 5p
wrdata startup_hbl.txt v(xdut.tp) v(xdut.tn) v(xdut.top)
*STRESS_MEASURE
echo stress_hbl_v = $&stress_v
echo stress_hbl_pair $&stress_k
.endc
.end
