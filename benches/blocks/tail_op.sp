* Isstune tail bench
*--------------------------------------------------------------------------------
* tail_op.sp   tail current, turn-on time and the legs' headroom
*--------------------------------------------------------------------------------
* tt, 27 C, 1.8 V here; other corners swap the .lib section, .temp, vdd and vtop.
* top is held at vtop, 1.1 V; at 1.62 V and -40 C the core puts top at 1.25 V,
* so the slow, cold check uses that.
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vtop=1.1
.include build/xschem/tail.spice

* ---- tail, supplies and controls ----
xtail vdd 0 iref en band top nbias ivb fs tail
vdd vdd_s 0 dc {vdd}
rdd vdd_s vdd 0.1
vtop top 0 dc {vtop}
iref 0 iref dc 50u
rref iref 0 1meg
* en rises at 5 ns, 50 ps edge, through 1 kOhm
ven ens 0 dc 0 pulse(0 {vdd} 5n 50p 50p 1 2)
ren ens en 1k
vband bands 0 dc {vdd}
rband bands band 1k
* estimate: gates of the buffer's two 0.8 mA sinks (2 x 32 fingers, 4 x 0.5 um)
cnb nbias 0 2p
* loads: ivb into the varactor's bias resistor and MIM, fs into the band switch
xrv ivb 0 0 sky130_fd_pr__res_high_po W=1.41 L=1.4 mult=1
xcv ivb 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
cfs fs 0 20f

* ---- measurements ----
.control
set num_threads=1
* band 1 (legs A and B), then band 0 (leg A)
* current into top at 299 ns, after the shot; turn-on from en's edge to 90% of it
tran 0.05n 300n 0 0.1n
let itail = i(vtop)*1e3
meas tran ifin1 find itail at=299n
let i90 = 0.9*ifin1
meas tran t901 when itail=i90 rise=1
let ton1 = (t901 - 5.025e-9)*1e9
meas tran nbias_v find v(nbias) at=299n
echo "itail_ma_b1 = $&ifin1"
echo "tail_on_ns_b1 = $&ton1"
echo "nbias_v = $&nbias_v"
alter vband dc = 0
tran 0.05n 300n 0 0.1n
let itail = i(vtop)*1e3
meas tran ifin0 find itail at=299n
let i90 = 0.9*ifin0
meas tran t900 when itail=i90 rise=1
let ton0 = (t900 - 5.025e-9)*1e9
echo "itail_ma_b0 = $&ifin0"
echo "tail_on_ns_b0 = $&ton0"
* slower band's turn-on
let ton = tran1.ton1
if tran2.ton0 > tran1.ton1
  let ton = tran2.ton0
end
echo "tail_on_ns = $&ton"
* headroom of legs A and B at this top, en and band held high: vdd - top against its Vdsat,
* at least 0.1 V wanted
let vddv = v(vdd)[0]
alter ven dc = $&vddv
alter vband dc = $&vddv
op
let lega_vsd = v(vdd) - v(top)
let lega_vdsat = @m.xtail.xmpa.msky130_fd_pr__pfet_01v8[vdsat]
let lega_margin = lega_vsd - lega_vdsat
echo "lega_vsd_v = $&lega_vsd"
echo "lega_vdsat_v = $&lega_vdsat"
echo "lega_margin_v = $&lega_margin"
* leg B's drain sits its switch's drop above top
let legb_vsd = v(vdd) - v(xtail.drain_b)
let legb_vdsat = @m.xtail.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
let legb_margin = legb_vsd - legb_vdsat
let ivb_v = v(ivb)
echo "legb_vsd_v = $&legb_vsd"
echo "legb_vdsat_v = $&legb_vdsat"
echo "legb_margin_v = $&legb_margin"
echo "ivb_v = $&ivb_v"
.endc
.end
