* Isstune assembly
*--------------------------------------------------------------------------------
* isstune.spice   the macro: leaf cells joined with the inductors
*--------------------------------------------------------------------------------
* It redefines no leaf cell: those come from the netlisted schematics or the
* extracted blocks.
* L2 is split in two halves, tp-L2a-la and lb-L2b-tn, so the band switch sits
* between la and lb at L2's virtual ground, behind its DC blocks.
.subckt isstune vdd vss iref en band b3 b2 b1 b0 t2 t1 t0 vtune outp outn
* ---- resonator ----
xl1  tp tn ind_l1
xl2a tp la ind_l2half
xl2b lb tn ind_l2half
xsw  la lb band en fs vdd vss bandsw
* ---- active blocks and tuning ----
* The tail feeds the varactor's gate bias (ivb) and the band switch's settling pulse (fs).
xcore tp tn top vss core
xtail vdd vss iref en band top nbias ivb fs tail
xvar tp tn vtune vdd vss ivb varactor
xcap tp tn b3 b2 b1 b0 t2 t1 t0 vdd vss capbank
xbuf tp tn nbias outp outn vdd vss buffer
* ---- tank wiring ----
* estimate, core to inductor ports and along the tank bus: 2 x 150 um of
* met4/met5, about 0.1 fF/um a side
Cw_tp tp vss 30f
Cw_tn tn vss 30f
.ends isstune
