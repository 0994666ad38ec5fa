* Isstune capacitor array C and Q bench
*--------------------------------------------------------------------------------
* capbank_c.sp   switched-MIM array C, Q and steps
*--------------------------------------------------------------------------------
* Differential C = Im(Y)/w with Y = I(tp)/V(tp - tn), so a capacitor from each of
* tp and tn to ground reads half its value, as it does across the tank.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/capbank.spice
.options num_threads=1
.temp 27
vdd vdd 0 1.8
vcm cm 0 0.9

* ---- codes 0, 1, 7, 8, 15 at trim code 2 ----
* bits through 1 kOhm, tp / tn 0.5 V AC a side about 0.9 V

* code0: b = 0, t = 2
rb3_code0 0 b3_code0 1k
rb2_code0 0 b2_code0 1k
rb1_code0 0 b1_code0 1k
rb0_code0 0 b0_code0 1k
rt2_code0 0 t2_code0 1k
rt1_code0 vdd t1_code0 1k
rt0_code0 0 t0_code0 1k
vp_code0 tp_code0 cm dc 0 ac 0.5
vn_code0 tn_code0 cm dc 0 ac -0.5
xcode0 tp_code0 tn_code0 b3_code0 b2_code0 b1_code0 b0_code0 t2_code0 t1_code0 t0_code0 vdd 0 capbank

* code1: b = 1, t = 2
rb3_code1 0 b3_code1 1k
rb2_code1 0 b2_code1 1k
rb1_code1 0 b1_code1 1k
rb0_code1 vdd b0_code1 1k
rt2_code1 0 t2_code1 1k
rt1_code1 vdd t1_code1 1k
rt0_code1 0 t0_code1 1k
vp_code1 tp_code1 cm dc 0 ac 0.5
vn_code1 tn_code1 cm dc 0 ac -0.5
xcode1 tp_code1 tn_code1 b3_code1 b2_code1 b1_code1 b0_code1 t2_code1 t1_code1 t0_code1 vdd 0 capbank

* code7: b = 7, t = 2
rb3_code7 0 b3_code7 1k
rb2_code7 vdd b2_code7 1k
rb1_code7 vdd b1_code7 1k
rb0_code7 vdd b0_code7 1k
rt2_code7 0 t2_code7 1k
rt1_code7 vdd t1_code7 1k
rt0_code7 0 t0_code7 1k
vp_code7 tp_code7 cm dc 0 ac 0.5
vn_code7 tn_code7 cm dc 0 ac -0.5
xcode7 tp_code7 tn_code7 b3_code7 b2_code7 b1_code7 b0_code7 t2_code7 t1_code7 t0_code7 vdd 0 capbank

* code8: b = 8, t = 2
rb3_code8 vdd b3_code8 1k
rb2_code8 0 b2_code8 1k
rb1_code8 0 b1_code8 1k
rb0_code8 0 b0_code8 1k
rt2_code8 0 t2_code8 1k
rt1_code8 vdd t1_code8 1k
rt0_code8 0 t0_code8 1k
vp_code8 tp_code8 cm dc 0 ac 0.5
vn_code8 tn_code8 cm dc 0 ac -0.5
xcode8 tp_code8 tn_code8 b3_code8 b2_code8 b1_code8 b0_code8 t2_code8 t1_code8 t0_code8 vdd 0 capbank

* code15: b = 15, t = 2
rb3_code15 vdd b3_code15 1k
rb2_code15 vdd b2_code15 1k
rb1_code15 vdd b1_code15 1k
rb0_code15 vdd b0_code15 1k
rt2_code15 0 t2_code15 1k
rt1_code15 vdd t1_code15 1k
rt0_code15 0 t0_code15 1k
vp_code15 tp_code15 cm dc 0 ac 0.5
vn_code15 tn_code15 cm dc 0 ac -0.5
xcode15 tp_code15 tn_code15 b3_code15 b2_code15 b1_code15 b0_code15 t2_code15 t1_code15 t0_code15 vdd 0 capbank

* ---- trim codes 0 to 7 at code 0 ----

* trim0: b = 0, t = 0
rb3_trim0 0 b3_trim0 1k
rb2_trim0 0 b2_trim0 1k
rb1_trim0 0 b1_trim0 1k
rb0_trim0 0 b0_trim0 1k
rt2_trim0 0 t2_trim0 1k
rt1_trim0 0 t1_trim0 1k
rt0_trim0 0 t0_trim0 1k
vp_trim0 tp_trim0 cm dc 0 ac 0.5
vn_trim0 tn_trim0 cm dc 0 ac -0.5
xtrim0 tp_trim0 tn_trim0 b3_trim0 b2_trim0 b1_trim0 b0_trim0 t2_trim0 t1_trim0 t0_trim0 vdd 0 capbank

* trim1: b = 0, t = 1
rb3_trim1 0 b3_trim1 1k
rb2_trim1 0 b2_trim1 1k
rb1_trim1 0 b1_trim1 1k
rb0_trim1 0 b0_trim1 1k
rt2_trim1 0 t2_trim1 1k
rt1_trim1 0 t1_trim1 1k
rt0_trim1 vdd t0_trim1 1k
vp_trim1 tp_trim1 cm dc 0 ac 0.5
vn_trim1 tn_trim1 cm dc 0 ac -0.5
xtrim1 tp_trim1 tn_trim1 b3_trim1 b2_trim1 b1_trim1 b0_trim1 t2_trim1 t1_trim1 t0_trim1 vdd 0 capbank

* trim2: b = 0, t = 2
rb3_trim2 0 b3_trim2 1k
rb2_trim2 0 b2_trim2 1k
rb1_trim2 0 b1_trim2 1k
rb0_trim2 0 b0_trim2 1k
rt2_trim2 0 t2_trim2 1k
rt1_trim2 vdd t1_trim2 1k
rt0_trim2 0 t0_trim2 1k
vp_trim2 tp_trim2 cm dc 0 ac 0.5
vn_trim2 tn_trim2 cm dc 0 ac -0.5
xtrim2 tp_trim2 tn_trim2 b3_trim2 b2_trim2 b1_trim2 b0_trim2 t2_trim2 t1_trim2 t0_trim2 vdd 0 capbank

* trim3: b = 0, t = 3
rb3_trim3 0 b3_trim3 1k
rb2_trim3 0 b2_trim3 1k
rb1_trim3 0 b1_trim3 1k
rb0_trim3 0 b0_trim3 1k
rt2_trim3 0 t2_trim3 1k
rt1_trim3 vdd t1_trim3 1k
rt0_trim3 vdd t0_trim3 1k
vp_trim3 tp_trim3 cm dc 0 ac 0.5
vn_trim3 tn_trim3 cm dc 0 ac -0.5
xtrim3 tp_trim3 tn_trim3 b3_trim3 b2_trim3 b1_trim3 b0_trim3 t2_trim3 t1_trim3 t0_trim3 vdd 0 capbank

* trim4: b = 0, t = 4
rb3_trim4 0 b3_trim4 1k
rb2_trim4 0 b2_trim4 1k
rb1_trim4 0 b1_trim4 1k
rb0_trim4 0 b0_trim4 1k
rt2_trim4 vdd t2_trim4 1k
rt1_trim4 0 t1_trim4 1k
rt0_trim4 0 t0_trim4 1k
vp_trim4 tp_trim4 cm dc 0 ac 0.5
vn_trim4 tn_trim4 cm dc 0 ac -0.5
xtrim4 tp_trim4 tn_trim4 b3_trim4 b2_trim4 b1_trim4 b0_trim4 t2_trim4 t1_trim4 t0_trim4 vdd 0 capbank

* trim5: b = 0, t = 5
rb3_trim5 0 b3_trim5 1k
rb2_trim5 0 b2_trim5 1k
rb1_trim5 0 b1_trim5 1k
rb0_trim5 0 b0_trim5 1k
rt2_trim5 vdd t2_trim5 1k
rt1_trim5 0 t1_trim5 1k
rt0_trim5 vdd t0_trim5 1k
vp_trim5 tp_trim5 cm dc 0 ac 0.5
vn_trim5 tn_trim5 cm dc 0 ac -0.5
xtrim5 tp_trim5 tn_trim5 b3_trim5 b2_trim5 b1_trim5 b0_trim5 t2_trim5 t1_trim5 t0_trim5 vdd 0 capbank

* trim6: b = 0, t = 6
rb3_trim6 0 b3_trim6 1k
rb2_trim6 0 b2_trim6 1k
rb1_trim6 0 b1_trim6 1k
rb0_trim6 0 b0_trim6 1k
rt2_trim6 vdd t2_trim6 1k
rt1_trim6 vdd t1_trim6 1k
rt0_trim6 0 t0_trim6 1k
vp_trim6 tp_trim6 cm dc 0 ac 0.5
vn_trim6 tn_trim6 cm dc 0 ac -0.5
xtrim6 tp_trim6 tn_trim6 b3_trim6 b2_trim6 b1_trim6 b0_trim6 t2_trim6 t1_trim6 t0_trim6 vdd 0 capbank

* trim7: b = 0, t = 7
rb3_trim7 0 b3_trim7 1k
rb2_trim7 0 b2_trim7 1k
rb1_trim7 0 b1_trim7 1k
rb0_trim7 0 b0_trim7 1k
rt2_trim7 vdd t2_trim7 1k
rt1_trim7 vdd t1_trim7 1k
rt0_trim7 vdd t0_trim7 1k
vp_trim7 tp_trim7 cm dc 0 ac 0.5
vn_trim7 tn_trim7 cm dc 0 ac -0.5
xtrim7 tp_trim7 tn_trim7 b3_trim7 b2_trim7 b1_trim7 b0_trim7 t2_trim7 t1_trim7 t0_trim7 vdd 0 capbank

* ---- measurements ----
.control
set num_threads=1
* C and Q of every copy at 1.7 GHz, lowest Q
ac lin 1 1.7e9 1.7e9
let qmin = 1e9
foreach k code0 code1 code7 code8 code15 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
  let cpf = imag(-i(vp_$k))/(2*pi*1.7e9)*1e12
  let qk = imag(-i(vp_$k))/real(-i(vp_$k))
  echo "capbank_c_$k = $&cpf"
  echo "capbank_q_$k = $&qk"
  if qk lt qmin
    let qmin = qk
  end
end
* LSB, average LSB and trim steps, pF
let w17 = 2*pi*1.7e9
let lsb = (imag(-i(vp_code1)) - imag(-i(vp_code0)))/w17*1e12
let lsbavg = (imag(-i(vp_code15)) - imag(-i(vp_code0)))/w17*1e12/15
let tstep = (imag(-i(vp_trim7)) - imag(-i(vp_trim0)))/w17*1e12/7
echo "lsb_pf = $&lsb"
echo "lsb_avg_pf = $&lsbavg"
echo "trim_step_pf = $&tstep"
* smallest and largest adjacent trim step
let tmin = 1e9
let tmax = -1e9
set prev = trim0
foreach k trim1 trim2 trim3 trim4 trim5 trim6 trim7
  let st = (imag(-i(vp_$k)) - imag(-i(vp_$prev)))/w17*1e12
  if st lt tmin
    let tmin = st
  end
  if st gt tmax
    let tmax = st
  end
  set prev = $k
end
echo "trim_step_min_pf = $&tmin"
echo "trim_step_max_pf = $&tmax"
* b0 unit: current through its tp-side MIM is jwC (v(tp) - v(a)), so its off/on
* capacitance ratio is the ratio of Re(v(tp) - v(a)) off (code 0) and on (code 1)
let doff = real(v(tp_code0) - v(xcode0.b0u0a))
let don = real(v(tp_code1) - v(xcode1.b0u0a))
let ratio = doff/don
echo "off_on_ratio = $&ratio"
echo "q_min = $&qmin"
* Q of the switched steps at 1.9 GHz: LSB, MSB, trim LSB
ac lin 1 1.9e9 1.9e9
let dy1 = i(vp_code0) - i(vp_code1)
let dy8 = i(vp_code0) - i(vp_code8)
let dyt = i(vp_trim0) - i(vp_trim1)
let q1 = imag(dy1)/real(dy1)
let q8 = imag(dy8)/real(dy8)
let qt = imag(dyt)/real(dyt)
echo "unit_q_1p9 = $&q1"
echo "msb_q_1p9 = $&q8"
echo "trim_q_1p9 = $&qt"
.endc
.end
