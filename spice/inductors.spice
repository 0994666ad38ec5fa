* Isstune tank inductors
*--------------------------------------------------------------------------------
* inductors.spice   lumped L1 and L2 halves, outside the drawn core
*--------------------------------------------------------------------------------
* The kit has no inductor model, so each inductor is an ideal L with a series R
* and a parallel R, each of Q = 24 at 1.45 GHz (mid band), which gives
*   1/Q = Rs/(w L) + w L/Rp = 1/12 at 1.45 GHz, and Q = 11.4 at 1.06 and 1.98 GHz.
* Rs = w L / 24 and Rp = 24 w L with w = 2 pi 1.45 GHz.

* ---- L1 ----
* 4.0 nH differential between the tank nodes, both bands
* w L = 36.44 Ohm: Rs = 1.518 Ohm, Rp = 874.6 Ohm
.subckt ind_l1 a b
L1 a m 4.0n
Rs1 m b 1.518
Rp1 a b 874.6
.ends ind_l1

* ---- L2 half ----
* 8.5 nH differential as two halves around the band switch. The drawn switch holds
* about 0.42 pF across it when off, which lands on the low band only; 8.5 nH lowers
* the high band enough to keep the band overlap at 29 MHz at the slow, low-MIM
* crossing and 55 MHz at ff_cold on the extracted blocks (6.9 nH left -18 MHz at
* ff_cold, 7.9 nH 9 MHz at the crossing).
* w L = 38.72 Ohm: Rs = 1.613 Ohm, Rp = 929.3 Ohm. The loss belongs to the whole
* 8.5 nH, while the DC blocks cancel part of its reactance in the high band.
.subckt ind_l2half a b
L1 a m 4.25n
Rs1 m b 1.613
Rp1 a b 929.3
.ends ind_l2half
