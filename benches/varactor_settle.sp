* Isstune varactor gate settling bench
*--------------------------------------------------------------------------------
* varactor_settle.sp   gate and well settling after tank steps
*--------------------------------------------------------------------------------

.options num_threads=1

* supply, vtune and vb current
vsup   vdd_s  0      {vdd}
rsup   vdd_s  vdd    0.1
vtun   vtun_s 0      0.9
rtun   vtun_s vtune  1k
rtunb  vtun_s vtuneb 1k
rtuns  vtun_s vtunes 1k
ivb    0      ivb    50u
rivb   ivb    0      1meg
ivbb   0      ivbb   50u
rivbb  ivbb   0      1meg
ivbs   0      ivbs   50u
rivbs  ivbs   0      1meg

* Each common-mode source's dc value is its final state, which the op below
* solves; the transient starts from the pwl's value at 0.

* enable: tank common mode 0 to 0.65 V at 100 ns
vcm    cm     0      dc 0.65 pwl(0 0 100n 0 101n 0.65)
rtp    cm     tp     10
rtn    cm     tn     10
xvar   tp     tn     vtune  vdd    0      ivb    varactor

* band step: 0.65 to 0.75 V at 100 ns
vcmb   cmb    0      dc 0.75 pwl(0 0.65 100n 0.65 101n 0.75)
rtpb   cmb    tpb    10
rtnb   cmb    tnb    10
xband  tpb    tnb    vtuneb vdd    0      ivbb   varactor

* swing step: 1.9 GHz about 0.6 V, 0.45 to 0.6 V peak a side at 100 ns
vamp   amp    0      pwl(0 0.45 100n 0.45 101n 0.6)
btps   tps_s  0      v = 0.6 + v(amp) * sin(2 * pi * 1.9e9 * time)
btns   tns_s  0      v = 0.6 - v(amp) * sin(2 * pi * 1.9e9 * time)
rtps   tps_s  tps    10
rtns   tns_s  tns    10
xswing tps    tns    vtunes vdd    0      ivbs   varactor

.control
set num_threads=1

* settled gates of the two common-mode steps: the final state's operating point
op
let vb_mv = 1000 * v(ivb)
let gp_a = v(xvar.gp)
let gn_a = v(xvar.gn)
let gp_b = v(xband.gp)
let gn_b = v(xband.gn)
set gp_a_dc = "$&gp_a"
set gn_a_dc = "$&gn_a"
set gp_b_dc = "$&gp_b"
set gn_b_dc = "$&gn_b"
echo "vb_mv = $&vb_mv"

* steps
* The swing case needs about 26 points a cycle; its averages run over 190 whole
* cycles (100 ns), 1 us after the step and at the end.
save v(xvar.gp) v(xvar.gn) v(xband.gp) v(xband.gn) v(xswing.gp) v(xswing.gn) v(xswing.vw)
tran 20p 2.1u 0 20p
meas tran gp_a_1u find v(xvar.gp) at=1100n
meas tran gn_a_1u find v(xvar.gn) at=1100n
meas tran gp_b_1u find v(xband.gp) at=1100n
meas tran gn_b_1u find v(xband.gn) at=1100n
meas tran gp_s_1u avg v(xswing.gp) from=1100n to=1200n
meas tran gn_s_1u avg v(xswing.gn) from=1100n to=1200n
meas tran vw_s_1u avg v(xswing.vw) from=1100n to=1200n
meas tran gp_s_end avg v(xswing.gp) from=2000n to=2100n
meas tran gn_s_end avg v(xswing.gn) from=2000n to=2100n
meas tran vw_s_end avg v(xswing.vw) from=2000n to=2100n

* largest gate error 1 us after the step
let err_gp_a = 1000 * abs(gp_a_1u - $gp_a_dc)
let err_gn_a = 1000 * abs(gn_a_1u - $gn_a_dc)
let err_gp_b = 1000 * abs(gp_b_1u - $gp_b_dc)
let err_gn_b = 1000 * abs(gn_b_1u - $gn_b_dc)
let err_gp_s = 1000 * abs(gp_s_1u - gp_s_end)
let err_gn_s = 1000 * abs(gn_s_1u - gn_s_end)
compose err_a values $&err_gp_a $&err_gn_a
compose err_b values $&err_gp_b $&err_gn_b
compose err_s values $&err_gp_s $&err_gn_s
compose err_all values $&err_gp_a $&err_gn_a $&err_gp_b $&err_gn_b $&err_gp_s $&err_gn_s
let settle_enable_mv = vecmax(err_a)
let settle_band_mv = vecmax(err_b)
let settle_swing_mv = vecmax(err_s)
let gate_settle_mv = vecmax(err_all)
let well_settle_mv = 1000 * abs(vw_s_1u - vw_s_end)
echo "settle_enable_mv = $&settle_enable_mv"
echo "settle_band_mv = $&settle_band_mv"
echo "settle_swing_mv = $&settle_swing_mv"
echo "gate_settle_mv = $&gate_settle_mv"
echo "well_settle_mv = $&well_settle_mv"
.endc
.end
