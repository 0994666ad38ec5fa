* Isstune assembly
*--------------------------------------------------------------------------------
* isstune.spice   the macro: leaf cells joined with the inductors
*--------------------------------------------------------------------------------
* Hand-written. It joins the leaf cells (xschem schematics, netlisted into
* build/xschem/) and the inductors (spice/inductors.spice); it redefines no leaf.
*
* ports
*   vdd vss      supply, 1.62 to 1.98 V
*   iref         50 uA reference current into the pin (sunk by the tail's NMOS diode)
*   en           1 = oscillate, 0 = tail off
*   band         1 = high band (L1 || L2 through the band switch), 0 = low band (L1)
*   b3..b0       capacitance code, b3 = MSB; more code = more C = lower frequency
*   t2..t0       trim code, nominal 4; more code = lower frequency
*   vtune        0.3 to 1.5 V; more vtune = more C = lower frequency
*   outp outn    buffer outputs, each into a 100 fF divider input
*
* Resonator switching: L2 is split into two halves, tp-L2a-la and lb-L2b-tn, and the
* band switch sits between la and lb, at L2's virtual ground, behind its DC blocks.
.subckt isstune vdd vss iref en band b3 b2 b1 b0 t2 t1 t0 vtune outp outn
xl1  tp tn ind_l1
xl2a tp la ind_l2half
xl2b lb tn ind_l2half
xsw  la lb band en vdd vss bandsw
xcore tp tn top vss core
xtail vdd vss iref en band top nbias tail
xvar tp tn vtune vdd vss varactor
xcap tp tn b3 b2 b1 b0 t2 t1 t0 vdd vss capbank
xbuf tp tn nbias outp outn vdd vss buffer
* Estimated wiring from the drawn core to the inductor ports and along the tank bus,
* until the core is drawn: 2 x 150 um of met4/met5, about 0.1 fF/um a side.
Cw_tp tp vss 30f
Cw_tn tn vss 30f
.ends isstune
