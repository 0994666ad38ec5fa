* Isstune core operating point bench
*--------------------------------------------------------------------------------
* core_op.sp   core bias and admittance at two tail currents
*--------------------------------------------------------------------------------
* tt, 27 C here; the slow, hot check swaps the .lib section to ss and .temp to 85.
* The core has no supply pin: 1.62 V reaches it only through the tail.
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/xschem/core.spice

* ---- core, tail current and tank ----
xcore tp tn top 0 core
itail 0 top dc 5.0m
* L1's DC short, which also carries the .ac test voltage
vd tp tn dc 0 ac 1
* the high band's tank loss, taken out of Y below
rl tp tn 150

* ---- measurements ----
.control
set num_threads=1
* test currents 2.6 mA (leg A alone) and 5.0 mA
foreach ima 2.6 5.0
  alter itail dc = $ima*1e-3
  if $ima = 2.6
    set tag = "2p6ma"
  else
    set tag = "5p0ma"
  end
  * bias, PMOS headroom, gm of one NMOS and one PMOS
  op
  let top_v = v(top)
  let tp_v = v(tp)
  let tn_v = v(tn)
  let gmn = @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gmp = @m.xcore.xmp1.msky130_fd_pr__pfet_01v8[gm]*1e3
  let vsd_p = v(top) - v(tp)
  let vdsat_p = @m.xcore.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
  echo "top_v_$tag = $&top_v"
  echo "tp_v_$tag = $&tp_v"
  echo "tn_v_$tag = $&tn_v"
  echo "pmos_vsd_v_$tag = $&vsd_p"
  echo "pmos_vdsat_v_$tag = $&vdsat_p"
  echo "gmn_ms_$tag = $&gmn"
  echo "gmp_ms_$tag = $&gmp"
  * core admittance at 1.7 GHz, load taken out
  ac lin 1 1.7e9 1.7e9
  let ycore = -i(vd) - 1/150
  let negg = -real(ycore)*1e3
  let cdiff = imag(ycore)/(2*pi*1.7e9)*1e12
  echo "negg_ms_$tag = $&negg"
  echo "cdiff_pf_$tag = $&cdiff"
  destroy all
end
.endc
.end
