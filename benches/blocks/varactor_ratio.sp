* Isstune varactor tuning ratio bench
*--------------------------------------------------------------------------------
* varactor_ratio.sp   differential C at vtune 0.3 and 1.5 V
*--------------------------------------------------------------------------------

.options num_threads=1

* supply and tank common mode
vdd    vdd    0      {vdd}
vcm    cm     0      0.9

* differential C = Im(I(tp) / V(tp - tn)) / w, so a capacitor from each of tp
* and tn to ground counts as half its value, as it does across the tank

* vtune 0.3 V
vtlo   vslo   0      0.3
rtlo   vslo   vtlo   1k
vplo   tplo   cm     dc 0 ac 0.5
vnlo   tnlo   cm     dc 0 ac -0.5
iblo   0      ivblo  50u
rblo   ivblo  0      1meg
xlo    tplo   tnlo   vtlo   vdd    0      ivblo  varactor

* vtune 1.5 V
vthi   vshi   0      1.5
rthi   vshi   vthi   1k
vphi   tphi   cm     dc 0 ac 0.5
vnhi   tnhi   cm     dc 0 ac -0.5
ibhi   0      ivbhi  50u
rbhi   ivbhi  0      1meg
xhi    tphi   tnhi   vthi   vdd    0      ivbhi  varactor

.control
set num_threads=1
ac lin 1 1.7e9 1.7e9
let c_min = imag(-i(vplo)) / (2 * pi * 1.7e9) * 1e12
let c_max = imag(-i(vphi)) / (2 * pi * 1.7e9) * 1e12
let ratio = c_max / c_min
echo "c_min_pf = $&c_min"
echo "c_max_pf = $&c_max"
echo "c_ratio = $&ratio"
.endc
.end
