* Isstune buffer bench
*--------------------------------------------------------------------------------
* buffer_ac.sp   buffer swing, level, current and input C
*--------------------------------------------------------------------------------
* tt, 27 C, 1.8 V here; other corners swap the .lib section, .temp and vdd.
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 f0=1.97e9
.include build/xschem/buffer.spice

* ---- buffer, bias and loads ----
xbuf tp tn nbias outp outn vdd 0 buffer
vdd vdd 0 dc {vdd}
* nbias as the tail makes it: a copy of its diode unit (two 4 x 0.5 um fingers)
* at 50 uA, the same current density
iref 0 nbias dc 50u
xnd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725
* tank drive: 0.5 V peak a side about 0.6 V
vtp tp 0 dc 0.6 ac 1 sin(0.6 0.5 {f0})
vtn tn 0 dc 0.6 sin(0.6 -0.5 {f0})
* divider inputs
clp outp 0 100f
cln outn 0 100f

* ---- measurements ----
.control
set num_threads=1
* last 20 periods of 30 ns
tran 2p 30n 0 2p
let t0 = 30n - 20/1.97e9
meas tran pmax max v(outp) from=$&t0 to=30n
meas tran pmin min v(outp) from=$&t0 to=30n
meas tran nmax max v(outn) from=$&t0 to=30n
meas tran nmin min v(outn) from=$&t0 to=30n
meas tran pavg avg v(outp) from=$&t0 to=30n
meas tran iavg avg i(vdd) from=$&t0 to=30n
* smaller side's peak
let pk_p = (pmax - pmin)/2
let pk_n = (nmax - nmin)/2
let out_peak = pk_p
if pk_n < pk_p
  let out_peak = pk_n
end
* lowest output: the sinks' Vds at the negative peak
let out_min = pmin
if nmin < pmin
  let out_min = nmin
end
* supply current, bias stack included
let idd = -iavg*1e3
echo "out_peak_v = $&out_peak"
echo "out_dc_v = $&pavg"
echo "out_min_v = $&out_min"
echo "idd_buffer_ma = $&idd"
* input C into tp at 1.97 GHz
ac lin 1 1.97e9 1.97e9
let cin = imag(-i(vtp))/(2*pi*1.97e9)*1e15
echo "cin_ff = $&cin"
.endc
.end
