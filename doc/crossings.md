# Isstune at the corner crossings

The five locked corners pair slow transistors with high MIM and poly and a low supply, and
fast ones with low MIM and poly and a high supply. The crossings below take the other
combinations that the specification's ranges allow: slow and cold at the high supply, fast
and hot at the low supply, and the MIM and poly corners against the transistor corners in
both directions at both supply ends. They are defined in signoff/crossings.toml, and
`make crossings` runs each block's shortest bench and the whole-macro tune bench once at
each of them. Every figure here comes from the extracted core, varactor, capacitor array and
band switch (capacitance only, fingers merged) with the tail, buffer and inductors from
their schematics.

## 1. Crossings

The six crossings are listed in the table below.

| Crossing | Transistors | Supply | Temperature | MIM and poly |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ss_caplo_lv | ss | 1.62 V | -40 C | low |
| ss_caplo_hv | ss | 1.98 V | -40 C | low |
| ff_caphi_lv | ff | 1.62 V | 85 C | high |
| ff_caphi_hv | ff | 1.98 V | 85 C | high |

## 2. Whole macro, tune bench

The results below come from `make crossings` at commit 2af0205 on 2026-12-25, run as six
copies of the tree with one crossing each (`make crossings CROSSINGS=name`). The trim is taken
at 27 C and 1.8 V on the crossing's process, as at the locked corners.

| Crossing | Trim code | f_min (MHz) | f_max (MHz) | Overlap (MHz) | Kvco spread | Swing (V) | Output (V) | Stress (V) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 1 | 1041.2 | 2044.1 | 51.2 | 3.17 | 1.025 to 1.378 | 0.405 | 1.9804 |
| ff_hot_lv | 5 | 1070.6 | 1979.1 | 64.9 | 3.02 | 0.646 to 0.976 | 0.239 | 1.824 |
| ss_caplo_lv | 5 | 1071.4 | 1945.7 | 36.7 | 2.68 | 0.989 to 1.287 | 0.377 | 1.861 |
| ss_caplo_hv | 5 | 1078.8 | 1945.6 | 29.1 | 2.55 | 1.055 to 1.351 | 0.411 | 1.9804 |
| ff_caphi_lv | 1 | 1033.4 | 2087.2 | 62.1 | 3.85 | 0.612 to 1.011 | 0.230 | 1.853 |
| ff_caphi_hv | 1 | 1036.1 | 2096.9 | 61.9 | 3.82 | 0.669 to 1.056 | 0.256 | 1.9809 |

Every crossing trims to a code in 1..5, so a code stays in reserve at both ends. Coverage
after trim keeps at least 1.9% at the low edge (ss_caplo_hv) and 2.4% at the high edge. The
narrowest case of the overlap row is the band overlap at ss_caplo_hv, where low MIM moves high
band code 15 (the most MIM) up against low band code 0. The least swing, 0.612 V at
ff_caphi_lv, is 2% above its 0.6 V row. The stress figures above 1.98 V are the same residue
as at the locked fast corners, a band switch node about 1 mV past the 1.98 V supply.

## 3. Blocks, shortest benches

The same run gives the block benches below, each on its extracted block.

| Crossing | Core gmn + gmp at 5 mA (mS) | Varactor C ratio | Band switch Ron (Ohm) | LSB step (pF) | Trim step (pF) |
|---|---|---|---|---|---|
| ss_cold_hv | 50.5 | 3.449 | 1.054 | 0.1643 | 0.1384 |
| ff_hot_lv | 36.3 | 3.372 | 1.601 | 0.1240 | 0.1041 |
| ss_caplo_lv | 50.5 | 3.289 | 1.300 | 0.1218 | 0.1024 |
| ss_caplo_hv | 50.5 | 3.343 | 1.052 | 0.1224 | 0.1029 |
| ff_caphi_lv | 36.3 | 3.484 | 1.623 | 0.1661 | 0.1398 |
| ff_caphi_hv | 36.3 | 3.580 | 1.409 | 0.1666 | 0.1402 |

The limits are the blocks' own rows: gm at least 37 mS, C ratio at least 3.27, Ron at most
1.7 Ohm, LSB step 0.1216 to 0.1644 pF. Two miss. The core's gm is lowest fast and hot
(36.3 mS), a corner that its own configuration (tt, ss_hot, ff_cold) does not hold. The LSB
step reaches 0.1666 pF with fast switches and high MIM, 16.3% above the design step. Both are
kept as rows of signoff/crossings.toml and stand on the open list.

## 4. Failures found at the crossings and their mends

The first `make crossings` ran at commit cdfb77d (L2 7.9 nH, cfix 0.38 pF, core pairs 120 and
80 um), and it failed in three places:
- Band overlap at ss_caplo_hv was 8.8 MHz, and at ss_caplo_lv 17.2 MHz (row: 20 MHz).
- Device stress at ss_cold_hv was 2.039 V. This was the core PMOS |Vgs|, which peaks at its Vsg
  plus the swing a side and was largest with slow transistors at the high supply.
- Device stress at ss_caplo_hv was 2.020 V, from the same device.

Two changes mended them. The core pairs were widened to 160 um each (commit e8928ac), which
lowers the PMOS Vsg by 0.15 V. L2 went to 8.5 nH and cfix to 0.20 pF (commit 169abe0), which
moves the high band against the low band. Both were chosen from variant runs of the tune bench
at ss_cold, ff_cold and ss_caplo_hv before they were committed. The crossing rows of
signoff/crossings.toml (band overlap at both ss_caplo crossings, device stress at the three
high-supply crossings) keep these cases in every CI run.
