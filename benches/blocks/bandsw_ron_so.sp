* Isstune band switch on-resistance bench
*--------------------------------------------------------------------------------
* bandsw_ron_so.sp   on-branch resistance at 1.7 GHz, band 1
*--------------------------------------------------------------------------------

.options num_threads=1

* supply, logic high, tank common mode
vdd    vdd    0      {vdd}
vhi    hi     0      {vdd}
vcm    cm     0      0.7

* band = 1, en = 1 and fs = 0 through 1 kOhm
rband  hi     band   1k
ren    hi     en     1k
rfs    0      fs     1k

* la and lb driven in antiphase
vpa    la     cm     dc 0 ac 0.5
vpb    lb     cm     dc 0 ac -0.5
xsw    la     lb     band   en     fs     vdd    0      bandsw

.control
set num_threads=1
ac lin 1 1.7e9 1.7e9
let z = 1 / (-i(vpa))
let r = real(z)
echo "ron = $&r"
.endc
.end
