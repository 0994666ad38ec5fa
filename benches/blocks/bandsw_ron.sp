* bandsw_ron: the band switch's on resistance, off capacitance and off-state stress.
* xon  (band = 1, en = 1): la / lb driven differentially (+0.5 / -0.5 V AC about
*      0.7 V); bandsw_ron_ohm = Re(V(la - lb)/I) at 1.7 GHz: Ron plus both Cb's
*      series loss (the Cb reactance is the imaginary part).
* xoff (band = 0, en = 1): bandsw_coff_pf = Im(I/V(la - lb))/w at 1.7 GHz, the whole
*      off branch la - Cb - switch - Cb - lb, Cb bottom plates counted.
* xtr  (band = 0): transient of enable. en steps 0 -> 1 at 10 ns while the la / lb
*      common mode steps 0 -> 0.7 V (2 ns ramp) with a 0.5 V peak 1.1 GHz sine a side,
*      anti-phase, on top; la / lb through 1 Ohm. Prints the largest |Vgd|, |Vgs|,
*      |Vds| of the switch over 3 us (bandsw_vgd_v, bandsw_vgs_v, bandsw_vds_v, and
*      their largest, bandsw_stress_v), and the lowest switch-node voltage
*      (bandsw_sd_min_v, a junction forward-biases below about -0.4 V).
*      Its binding case is ff at 1.98 V and -40 C: run this deck with the library's
*      ff section, vdd 1.98 V and .temp -40 for it.
* Digital pins are driven as 0 / vdd through 1 kOhm with 50 ps edges.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bandsw.spice
.options num_threads=1
.temp 27
* supply: 1.8 V at tt; 1.62 V at ss, 1.98 V at ff
.param vsup = 1.8
vdd vdd 0 {vsup}
vhi hi 0 {vsup}
vcm cm 0 0.7

* on
rband_on hi band_on 1k
ren_on hi en_on 1k
vpa_on la_on cm dc 0 ac 0.5
vpb_on lb_on cm dc 0 ac -0.5
xon la_on lb_on band_on en_on vdd 0 bandsw

* off
rband_off 0 band_off 1k
ren_off hi en_off 1k
vpa_off la_off cm dc 0 ac 0.5
vpb_off lb_off cm dc 0 ac -0.5
xoff la_off lb_off band_off en_off vdd 0 bandsw

* enable transient, band = 0
rband_tr 0 band_tr 1k
ven_tr en_src 0 pulse(0 {vsup} 10n 50p 50p 1 2)
ren_tr en_src en_tr 1k
vcm_tr cm_tr 0 pwl(0 0 10n 0 12n 0.7)
vsa_tr sa_tr cm_tr dc 0 sin(0 0.5 1.1e9 10n)
vsb_tr sb_tr cm_tr dc 0 sin(0 -0.5 1.1e9 10n)
rla_tr sa_tr la_tr 1
rlb_tr sb_tr lb_tr 1
xtr la_tr lb_tr band_tr en_tr vdd 0 bandsw

.control
set num_threads=1
save v(xtr.sa) v(xtr.sb) v(xtr.gsw) i(vpa_on) i(vpa_off)
ac lin 1 1.7e9 1.7e9
let zon = 1/(-i(vpa_on))
let ron = real(zon)
let coff = imag(-i(vpa_off))/(2*pi*1.7e9)*1e12
echo "bandsw_ron_ohm = $&ron"
echo "bandsw_coff_pf = $&coff"
tran 50p 3u 0 50p
let vgd = abs(v(xtr.gsw) - v(xtr.sa))
let vgs = abs(v(xtr.gsw) - v(xtr.sb))
let vds = abs(v(xtr.sa) - v(xtr.sb))
let mgd = vecmax(vgd)
let mgs = vecmax(vgs)
let mds = vecmax(vds)
let mall = max(max(mgd, mgs), mds)
let sdmin = min(vecmin(v(xtr.sa)), vecmin(v(xtr.sb)))
echo "bandsw_vgd_v = $&mgd"
echo "bandsw_vgs_v = $&mgs"
echo "bandsw_vds_v = $&mds"
echo "bandsw_stress_v = $&mall"
echo "bandsw_sd_min_v = $&sdmin"
.endc
.end
