* Isstune tail noise bench
*--------------------------------------------------------------------------------
* tail_noise.sp   tail current noise at 1 MHz, band-step settling
*--------------------------------------------------------------------------------
* top is held by vtop at the core's DC top for the high band at this corner: a second
* tail drives a core with tp and tn shorted (L1's DC short), and the op of that pair sets
* vtop. The band-step transient keeps that voltage in both band states.
.options num_threads=1
* Gear integration: with top held by an ideal source the trapezoidal rule rings
* point to point in the legs' drain currents, by 4% at ff_hot.
.options method=gear

* ---- supply and reference ----
vsup   vdd_s  0      {vdd}
rsup   vdd_s  vdd    0.1
iref   0      iref   dc 50u ac 1
rref   iref   0      1meg

* ---- controls ----
* en high throughout; band falls at 0.1 us and rises at 3.1 us, 50 ps edges
ven    en_s   0      dc {vdd}
ren    en_s   en     1k
vband  band_s 0      dc {vdd} pwl(0 {vdd} 100n {vdd} 100.05n 0 3100n 0 3100.05n {vdd})
rband  band_s band   1k

* ---- tail under test ----
xtail  vdd 0 iref en band top nbias ivb fs tail
vtop   top    0      dc 1.1
* noiseless 1 Ohm transresistance: the noise output is the tail current in A
htop   itail_v 0     vtop 1
* estimate: gates of the buffer's two 0.8 mA sinks
cnb    nbias  0      2p
* varactor's bias resistor (about 600 Ohm) and its MIM
xrv    ivb    0 0    sky130_fd_pr__res_high_po W=1.41 L=1.4 mult=1
xcv    ivb    0      sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
* estimate: the band switch's fs gates and wiring
cfs    fs     0      20f

* ---- top of the core ----
iref2  0      iref2  50u
rref2  iref2  0      1meg
ren2   en_s   en2    1k
vband2 band2_s 0     dc {vdd}
rband2 band2_s band2 1k
xtail2 vdd 0 iref2 en2 band2 topc nbias2 ivb2 fs2 tail
xcore  tpc tnc topc 0 core
vl1    tpc    tnc    0
cnb2   nbias2 0      2p
xrv2   ivb2   0 0    sky130_fd_pr__res_high_po W=1.41 L=1.4 mult=1
cfs2   fs2    0      20f

.control
set num_threads=1

* ---- top of the core, high band ----
op
let vdd_v = v(vdd_s)
set vdd_v = $&vdd_v
let vtop_v = v(topc)
alter vtop dc = $&vtop_v
echo "vtop_v = $&vtop_v"

* ---- settled currents of both band states ----
op
let itail_band1_ma = i(vtop)*1e3
let ivb_v = v(ivb)
echo "itail_band1_ma = $&itail_band1_ma"
set band1_ma = $&itail_band1_ma
echo "ivb_v = $&ivb_v"
alter vband dc = 0
op
let itail_band0_ma = i(vtop)*1e3
echo "itail_band0_ma = $&itail_band0_ma"
set band0_ma = $&itail_band0_ma
alter vband dc = $vdd_v

* ---- noise at 1 MHz, band 1 ----
noise v(itail_v) iref lin 1 1meg 1meg
let tail_noise_na = onoise_spectrum*1e9
echo "tail_noise_na = $&tail_noise_na"

* ---- band steps ----
* The error is read 1 us after each edge against the op of the new state; the gate
* line's own time constant is about 3 us, so a transient final value would need 15 us.
save i(vtop) v(xtail.shot) v(fs)
tran 1n 4.2u
let itail = i(vtop)*1e3
let shot_high = v(xtail.shot) gt $vdd_v/2
let fs_high = v(fs) gt $vdd_v/2
meas tran i_after_fall find itail at=1.1u
meas tran i_after_rise find itail at=4.1u
meas tran shot_fall integ shot_high from=100n to=1000n
meas tran shot_rise integ shot_high from=3100n to=4000n
meas tran fs_fall integ fs_high from=100n to=1000n
meas tran fs_rise integ fs_high from=3100n to=4000n
let err_fall = abs(i_after_fall - $band0_ma)/$band0_ma*100
let err_rise = abs(i_after_rise - $band1_ma)/$band1_ma*100
let tail_settle_pct = (err_fall + err_rise + abs(err_fall - err_rise))/2
let pulse_ns = shot_fall*1e9
let pulse_rise_ns = shot_rise*1e9
let fs_fall_ns = fs_fall*1e9
let fs_rise_ns = fs_rise*1e9
echo "settle_fall_pct = $&err_fall"
echo "settle_rise_pct = $&err_rise"
echo "tail_settle_pct = $&tail_settle_pct"
echo "pulse_ns = $&pulse_ns"
echo "pulse_rise_ns = $&pulse_rise_ns"
echo "fs_fall_ns = $&fs_fall_ns"
echo "fs_rise_ns = $&fs_rise_ns"
.endc
.end
