* Isstune core gm bench
*--------------------------------------------------------------------------------
* core_gm.sp   core gm and admittance at 5.0 mA of tail
*--------------------------------------------------------------------------------

* supply and tail
vsup    vdd_s  0      {vdd}
itail   vdd_s  top    dc 5.0m

* core under test
xcore   tp     tn     top    sub    core
vsub    sub    0      dc 0   ac 0

* port drives
* Each port has its own source to a common node held by 1 F: at DC tp and tn are
* shorted (as by L1), for AC every port is driven or held alone.
vtp     tp     tank   dc 0   ac 0
vtn     tn     tank   dc 0   ac 0
ctank   tank   0      1
vtop    top    hold   dc 0   ac 0
chold   hold   0      1

.control
set num_threads=1
op
let top_v = v(top)
let tank_v = v(tp)
echo "top_v = $&top_v"
echo "tank_v = $&tank_v"

* NMOS gm
* Only tn moves; at 100 Hz the PMOS gates stay on vss through their resistors.
alter @vtn[acmag] = 1
ac lin 1 100 100
let gmn = real(-i(vtp))*1e3
set gmn_ms = $&gmn
destroy all

* PMOS gm
* vss carries the PMOS gates with it through their resistors; only the PMOS
* sources reach top.
alter @vtn[acmag] = 0
alter @vsub[acmag] = 1
ac lin 1 100 100
let gmp = real(i(vtop))/2*1e3
set gmp_ms = $&gmp
destroy all

* differential admittance
alter @vsub[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = -0.5
ac lin 1 1.7e9 1.7e9
let ydiff = -i(vtp)
let negg = -real(ydiff)*1e3
let cdiff = imag(ydiff)/(2*pi*1.7e9)*1e12
let gmsum = $gmn_ms + $gmp_ms
echo "gmn_ms = $gmn_ms"
echo "gmp_ms = $gmp_ms"
echo "gm_sum_ms = $&gmsum"
echo "negg_ms = $&negg"
echo "cdiff_pf = $&cdiff"
.endc
.end
