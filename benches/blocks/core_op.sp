* core_op: operating point and small-signal admittance of the core
* The core is fed from a test current source at top (the tail's output) with 2.6 mA
* (low band, leg A) and 5.0 mA (high band, legs A and B). tp and tn are tied by a
* 0 V source (the DC short of L1, which carries the .ac test voltage) and loaded by
* 150 Ohm, the high band's tank loss. From Y between tp and tn at 1.7 GHz, with the
* load's 1/150 S taken out: negg_ms = -Re(Y) (the core's negative conductance) and
* cdiff_pf = Im(Y)/w (its differential capacitance). gmn_ms and gmp_ms are one NMOS
* and one PMOS of the pair.
* Corner: tt, 27 C here; the slow, hot check swaps the .lib section to ss and .temp to 85
* (the core has no supply pin: 1.62 V reaches it only through the tail).
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/xschem/core.spice

xcore tp tn top 0 core
itail 0 top dc 5.0m
vd tp tn dc 0 ac 1
rl tp tn 150

.control
set num_threads=1
foreach ima 2.6 5.0
  alter itail dc = $ima*1e-3
  if $ima = 2.6
    set tag = "2p6ma"
  else
    set tag = "5p0ma"
  end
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
