* Isstune varactor C-V bench
*--------------------------------------------------------------------------------
* varactor_cv.sp   varactor pair C-V and Q, 0.3 to 1.5 V
*--------------------------------------------------------------------------------
* Differential C = Im(Y)/w with Y = I(tp)/V(tp - tn), so a capacitor from each of
* tp and tn to ground reads half its value, as it does across the tank.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/varactor.spice
.options num_threads=1
.temp 27
vdd vdd 0 1.8
vcm cm 0 0.9

* ---- one pair per vtune point ----
* vtune through 1 kOhm, tp / tn 0.5 V AC a side about 0.9 V, each pair its own
* 50 uA into ivb

* vtune = 0.3 V
vt0p3 vs0p3 0 0.3
rt0p3 vs0p3 vt0p3x 1k
vp0p3 tp0p3 cm dc 0 ac 0.5
vn0p3 tn0p3 cm dc 0 ac -0.5
ib0p3 0 ivb0p3 50u
rb0p3 ivb0p3 0 1meg
xv0p3 tp0p3 tn0p3 vt0p3x vdd 0 ivb0p3 varactor
* vtune = 0.4 V
vt0p4 vs0p4 0 0.4
rt0p4 vs0p4 vt0p4x 1k
vp0p4 tp0p4 cm dc 0 ac 0.5
vn0p4 tn0p4 cm dc 0 ac -0.5
ib0p4 0 ivb0p4 50u
rb0p4 ivb0p4 0 1meg
xv0p4 tp0p4 tn0p4 vt0p4x vdd 0 ivb0p4 varactor
* vtune = 0.5 V
vt0p5 vs0p5 0 0.5
rt0p5 vs0p5 vt0p5x 1k
vp0p5 tp0p5 cm dc 0 ac 0.5
vn0p5 tn0p5 cm dc 0 ac -0.5
ib0p5 0 ivb0p5 50u
rb0p5 ivb0p5 0 1meg
xv0p5 tp0p5 tn0p5 vt0p5x vdd 0 ivb0p5 varactor
* vtune = 0.6 V
vt0p6 vs0p6 0 0.6
rt0p6 vs0p6 vt0p6x 1k
vp0p6 tp0p6 cm dc 0 ac 0.5
vn0p6 tn0p6 cm dc 0 ac -0.5
ib0p6 0 ivb0p6 50u
rb0p6 ivb0p6 0 1meg
xv0p6 tp0p6 tn0p6 vt0p6x vdd 0 ivb0p6 varactor
* vtune = 0.7 V
vt0p7 vs0p7 0 0.7
rt0p7 vs0p7 vt0p7x 1k
vp0p7 tp0p7 cm dc 0 ac 0.5
vn0p7 tn0p7 cm dc 0 ac -0.5
ib0p7 0 ivb0p7 50u
rb0p7 ivb0p7 0 1meg
xv0p7 tp0p7 tn0p7 vt0p7x vdd 0 ivb0p7 varactor
* vtune = 0.8 V
vt0p8 vs0p8 0 0.8
rt0p8 vs0p8 vt0p8x 1k
vp0p8 tp0p8 cm dc 0 ac 0.5
vn0p8 tn0p8 cm dc 0 ac -0.5
ib0p8 0 ivb0p8 50u
rb0p8 ivb0p8 0 1meg
xv0p8 tp0p8 tn0p8 vt0p8x vdd 0 ivb0p8 varactor
* vtune = 0.9 V
vt0p9 vs0p9 0 0.9
rt0p9 vs0p9 vt0p9x 1k
vp0p9 tp0p9 cm dc 0 ac 0.5
vn0p9 tn0p9 cm dc 0 ac -0.5
ib0p9 0 ivb0p9 50u
rb0p9 ivb0p9 0 1meg
xv0p9 tp0p9 tn0p9 vt0p9x vdd 0 ivb0p9 varactor
* vtune = 1.0 V
vt1p0 vs1p0 0 1.0
rt1p0 vs1p0 vt1p0x 1k
vp1p0 tp1p0 cm dc 0 ac 0.5
vn1p0 tn1p0 cm dc 0 ac -0.5
ib1p0 0 ivb1p0 50u
rb1p0 ivb1p0 0 1meg
xv1p0 tp1p0 tn1p0 vt1p0x vdd 0 ivb1p0 varactor
* vtune = 1.1 V
vt1p1 vs1p1 0 1.1
rt1p1 vs1p1 vt1p1x 1k
vp1p1 tp1p1 cm dc 0 ac 0.5
vn1p1 tn1p1 cm dc 0 ac -0.5
ib1p1 0 ivb1p1 50u
rb1p1 ivb1p1 0 1meg
xv1p1 tp1p1 tn1p1 vt1p1x vdd 0 ivb1p1 varactor
* vtune = 1.2 V
vt1p2 vs1p2 0 1.2
rt1p2 vs1p2 vt1p2x 1k
vp1p2 tp1p2 cm dc 0 ac 0.5
vn1p2 tn1p2 cm dc 0 ac -0.5
ib1p2 0 ivb1p2 50u
rb1p2 ivb1p2 0 1meg
xv1p2 tp1p2 tn1p2 vt1p2x vdd 0 ivb1p2 varactor
* vtune = 1.3 V
vt1p3 vs1p3 0 1.3
rt1p3 vs1p3 vt1p3x 1k
vp1p3 tp1p3 cm dc 0 ac 0.5
vn1p3 tn1p3 cm dc 0 ac -0.5
ib1p3 0 ivb1p3 50u
rb1p3 ivb1p3 0 1meg
xv1p3 tp1p3 tn1p3 vt1p3x vdd 0 ivb1p3 varactor
* vtune = 1.4 V
vt1p4 vs1p4 0 1.4
rt1p4 vs1p4 vt1p4x 1k
vp1p4 tp1p4 cm dc 0 ac 0.5
vn1p4 tn1p4 cm dc 0 ac -0.5
ib1p4 0 ivb1p4 50u
rb1p4 ivb1p4 0 1meg
xv1p4 tp1p4 tn1p4 vt1p4x vdd 0 ivb1p4 varactor
* vtune = 1.5 V
vt1p5 vs1p5 0 1.5
rt1p5 vs1p5 vt1p5x 1k
vp1p5 tp1p5 cm dc 0 ac 0.5
vn1p5 tn1p5 cm dc 0 ac -0.5
ib1p5 0 ivb1p5 50u
rb1p5 ivb1p5 0 1meg
xv1p5 tp1p5 tn1p5 vt1p5x vdd 0 ivb1p5 varactor

* ---- measurements ----
.control
set num_threads=1
* 1.7 GHz: the C-V points, and reversals where C falls as vtune rises
ac lin 1 1.7e9 1.7e9
set prev = 0
set rev = 0
set first = 1
foreach k 0p3 0p4 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3 1p4 1p5
  let cpf = imag(-i(vp$k))/(2*pi*1.7e9)*1e12
  echo "cv_c_$k = $&cpf"
  if $first = 0
    let nrev = $rev + (cpf lt $prev)
    set rev = $&nrev
  end
  set first = 0
  set prev = $&cpf
end
* C change over the range
let cdelta = (imag(-i(vp1p5)) - imag(-i(vp0p3)))/(2*pi*1.7e9)*1e12
echo "cv_dc_pf = $&cdelta"
echo "cv_reversals = $rev"
* 1.9 GHz: Q at both ends and mid range, the lowest Q, and C at the three points
ac lin 1 1.9e9 1.9e9
let qmin = 1e9
foreach k 0p3 0p4 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3 1p4 1p5
  let qk = imag(-i(vp$k))/real(-i(vp$k))
  if qk < qmin
    let qmin = qk
  end
end
let q03 = imag(-i(vp0p3))/real(-i(vp0p3))
let q09 = imag(-i(vp0p9))/real(-i(vp0p9))
let q15 = imag(-i(vp1p5))/real(-i(vp1p5))
echo "q_0p3_1p9 = $&q03"
echo "q_1p9 = $&q09"
echo "q_1p5_1p9 = $&q15"
echo "q_min_1p9 = $&qmin"
let c03 = imag(-i(vp0p3))/(2*pi*1.9e9)*1e12
let c09 = imag(-i(vp0p9))/(2*pi*1.9e9)*1e12
let c15 = imag(-i(vp1p5))/(2*pi*1.9e9)*1e12
echo "c_0p3_1p9_pf = $&c03"
echo "c_0p9_1p9_pf = $&c09"
echo "c_1p5_1p9_pf = $&c15"
.endc
.end
