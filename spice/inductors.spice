* Isstune tank inductors: lumped models, outside the drawn core.
* Hand-written. The kit has no inductor model, so each inductor is an ideal L with
* a series R and a parallel R, each of Q = 24 at 1.45 GHz (mid band), which gives
*   1/Q = Rs/(w L) + w L/Rp = 1/12 at 1.45 GHz, and Q = 11.4 at 1.06 and 1.98 GHz.
* Rs = w L / 24 and Rp = 24 w L with w = 2 pi 1.45 GHz.

* L1: 4.0 nH differential between the tank nodes (both bands).
* w L = 36.44 Ohm: Rs = 1.518 Ohm, Rp = 874.6 Ohm.
.subckt ind_l1 a b
L1 a m 4.0n
Rs1 m b 1.518
Rp1 a b 874.6
.ends ind_l1

* One half of L2 (6.9 nH differential, two equal halves around the band switch). The
* plan's 6.6 nH left 18.7 MHz of band overlap at ff_cold on transistors; 6.9 nH lowers the
* high band about 1.5% against the low band.
* w L = 31.43 Ohm: Rs = 1.310 Ohm, Rp = 754.4 Ohm. The loss belongs to the whole
* 6.9 nH, while the DC blocks cancel part of its reactance in the high band: the
* branch Q there is about 7.5 (architecture plan, frequency plan).
.subckt ind_l2half a b
L1 a m 3.45n
Rs1 m b 1.310
Rp1 a b 754.4
.ends ind_l2half
