* Isstune capbank LSB step bench
*--------------------------------------------------------------------------------
* capbank_lsb.sp   differential LSB and trim steps of the array
*--------------------------------------------------------------------------------
.options num_threads=1

* supply and tank common mode
vdd      vdd      0        {vdd}
vcm      cm       0        {vdd/2}

* code 0, trim code 2
rb3_c0   0        b3_c0    1k
rb2_c0   0        b2_c0    1k
rb1_c0   0        b1_c0    1k
rb0_c0   0        b0_c0    1k
rt2_c0   0        t2_c0    1k
rt1_c0   vdd      t1_c0    1k
rt0_c0   0        t0_c0    1k
vp_c0    tp_c0    cm       dc 0 ac 0.5
vn_c0    tn_c0    cm       dc 0 ac -0.5
xc0 tp_c0 tn_c0 b3_c0 b2_c0 b1_c0 b0_c0 t2_c0 t1_c0 t0_c0 vdd 0 capbank

* code 1, trim code 2
rb3_c1   0        b3_c1    1k
rb2_c1   0        b2_c1    1k
rb1_c1   0        b1_c1    1k
rb0_c1   vdd      b0_c1    1k
rt2_c1   0        t2_c1    1k
rt1_c1   vdd      t1_c1    1k
rt0_c1   0        t0_c1    1k
vp_c1    tp_c1    cm       dc 0 ac 0.5
vn_c1    tn_c1    cm       dc 0 ac -0.5
xc1 tp_c1 tn_c1 b3_c1 b2_c1 b1_c1 b0_c1 t2_c1 t1_c1 t0_c1 vdd 0 capbank

* code 0, trim code 0
rb3_t0   0        b3_t0    1k
rb2_t0   0        b2_t0    1k
rb1_t0   0        b1_t0    1k
rb0_t0   0        b0_t0    1k
rt2_t0   0        t2_t0    1k
rt1_t0   0        t1_t0    1k
rt0_t0   0        t0_t0    1k
vp_t0    tp_t0    cm       dc 0 ac 0.5
vn_t0    tn_t0    cm       dc 0 ac -0.5
xt0 tp_t0 tn_t0 b3_t0 b2_t0 b1_t0 b0_t0 t2_t0 t1_t0 t0_t0 vdd 0 capbank

* code 0, trim code 7
rb3_t7   0        b3_t7    1k
rb2_t7   0        b2_t7    1k
rb1_t7   0        b1_t7    1k
rb0_t7   0        b0_t7    1k
rt2_t7   vdd      t2_t7    1k
rt1_t7   vdd      t1_t7    1k
rt0_t7   vdd      t0_t7    1k
vp_t7    tp_t7    cm       dc 0 ac 0.5
vn_t7    tn_t7    cm       dc 0 ac -0.5
xt7 tp_t7 tn_t7 b3_t7 b2_t7 b1_t7 b0_t7 t2_t7 t1_t7 t0_t7 vdd 0 capbank

* differential C = Im(I(tp) / V(tp - tn)) / w, with V(tp - tn) = 1 V
.control
ac lin 1 1.7e9 1.7e9
let w = 2*pi*1.7e9
let lsb = (imag(-i(vp_c1)) - imag(-i(vp_c0)))/w*1e12
let trim = (imag(-i(vp_t7)) - imag(-i(vp_t0)))/w*1e12/7
echo "lsb_pf = $&lsb"
echo "trim_step_pf = $&trim"
.endc
.end
