* Isstune band switch Ron, Coff and enable stress bench
*--------------------------------------------------------------------------------
* bandsw_ron.sp   band switch Ron, Coff and enable stress
*--------------------------------------------------------------------------------
* The stress transient binds at ff, 1.98 V, -40 C: run it there with the ff
* section, vsup 1.98 and .temp -40. Ron includes both Cb's series loss.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bandsw.spice
.options num_threads=1
.temp 27
* supply: 1.8 V at tt; 1.62 V at ss, 1.98 V at ff
.param vsup = 1.8
vdd vdd 0 {vsup}
vhi hi 0 {vsup}
vcm cm 0 0.7

* ---- on: band = 1, en = 1 ----
rband_on hi band_on 1k
ren_on hi en_on 1k
rfs_on 0 fs_on 1k
vpa_on la_on cm dc 0 ac 0.5
vpb_on lb_on cm dc 0 ac -0.5
xon la_on lb_on band_on en_on fs_on vdd 0 bandsw

* ---- off: band = 0, en = 1 ----
rband_off 0 band_off 1k
ren_off hi en_off 1k
rfs_off 0 fs_off 1k
vpa_off la_off cm dc 0 ac 0.5
vpb_off lb_off cm dc 0 ac -0.5
xoff la_off lb_off band_off en_off fs_off vdd 0 bandsw

* ---- enable transient, band = 0 ----
* en rises at 10 ns as the la / lb common mode ramps to 0.7 V, under a 0.5 V
* peak 1.1 GHz swing a side in antiphase
rband_tr 0 band_tr 1k
ven_tr en_src 0 pulse(0 {vsup} 10n 50p 50p 1 2)
ren_tr en_src en_tr 1k
rfs_tr 0 fs_tr 1k
vcm_tr cm_tr 0 pwl(0 0 10n 0 12n 0.7)
vsa_tr sa_tr cm_tr dc 0 sin(0 0.5 1.1e9 10n)
vsb_tr sb_tr cm_tr dc 0 sin(0 -0.5 1.1e9 10n)
rla_tr sa_tr la_tr 1
rlb_tr sb_tr lb_tr 1
xtr la_tr lb_tr band_tr en_tr fs_tr vdd 0 bandsw

* ---- measurements ----
.control
set num_threads=1
save v(xtr.sa) v(xtr.sb) v(xtr.gsw) i(vpa_on) i(vpa_off)
* Ron and Coff at 1.7 GHz
ac lin 1 1.7e9 1.7e9
let zon = 1/(-i(vpa_on))
let ron = real(zon)
let coff = imag(-i(vpa_off))/(2*pi*1.7e9)*1e12
echo "bandsw_ron_ohm = $&ron"
echo "bandsw_coff_pf = $&coff"
* switch stress over 3 us
tran 50p 3u 0 50p
let vgd = abs(v(xtr.gsw) - v(xtr.sa))
let vgs = abs(v(xtr.gsw) - v(xtr.sb))
let vds = abs(v(xtr.sa) - v(xtr.sb))
let mgd = vecmax(vgd)
let mgs = vecmax(vgs)
let mds = vecmax(vds)
let mall = max(max(mgd, mgs), mds)
* lowest switch node: a junction forward-biases below about -0.4 V
let sdmin = min(vecmin(v(xtr.sa)), vecmin(v(xtr.sb)))
echo "bandsw_vgd_v = $&mgd"
echo "bandsw_vgs_v = $&mgs"
echo "bandsw_vds_v = $&mds"
echo "bandsw_stress_v = $&mall"
echo "bandsw_sd_min_v = $&sdmin"
.endc
.end
