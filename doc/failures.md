# Design failures

Each failure met while designing Isstune: what failed, its cause, its fix. Figures are from
the schematic (transistors, no layout) at the typical corner unless a corner is named. They
come from the working runs of the same benches (the tune bench's point set, the start-up deck,
the block decks in benches/blocks) made before each fix was committed, not from the final run,
whose figures the README reports with its commit.

## First assembly: band edges at 1135 and 2348 MHz
- **Failed:** the first whole-macro transients (low band code 15 at vtune 1.5 V, high band code 0
  at 0.3 V, trim code 2) gave 1135 and 2348 MHz, against the plan's 1063 and 1968 MHz.
- **Cause:** the leaf cells added up to about 1.9 pF of the planned 2.71 pF C_min (differential):
  the plan's total includes a fixed part that no block had yet.
- **Fix:** the capbank's fixed capacitor cfix grew from 0.60 to 1.43 pF differential, later
  1.32 pF to balance the two end margins, and 1.22 pF with the longer L2 (see below).

## Stalled transients from a large initial kick
- **Failed:** a tune point with the tank held 0.7 V apart at the operating point did not finish
  a 0.2 ns transient in five minutes.
- **Cause:** L1 is a short at DC, so the forced 0.7 V drove about 0.46 A through its series
  resistance; released at t = 0 that current rang the tank to many volts.
- **Fix:** the tank starts 35 mV apart: L1 then carries about 23 mA, which rings up to about
  0.9 V differential, near the settled swing. The start-up bench uses 1 mV for a small kick.

## Band overlap of 19 MHz
- **Failed:** low band code 0 against high band code 15 overlapped by 19.4 MHz at tt (row: 20 MHz
  at every corner).
- **Cause:** the band switch was 800 um wide to meet its 1.7 Ohm on-resistance budget at ss_hot;
  its off-state capacitance (0.30 pF, against 0.10 to 0.20 pF planned) hangs on L2 in the low band
  only and pulls the low band down (the DR-1 mechanism). The varactor's 0.62 pF change left little
  tuning range per code.
- **Fix:** band switch 600 um (off C about 0.23 pF, Ron about 2 Ohm at ss_hot), varactor 1.25 times
  larger (0.77 pF change). Overlap 63 MHz at tt; f_max and f_min moved out to 1995 and 1049 MHz.

## Core PMOS gate stress in the high band
- **Failed:** at high band code 0 the core PMOS |Vgs| reached 2.08 V (kit rating 1.98 V) with a
  1.39 V differential swing.
- **Cause:** the PMOS gates sit at 0 V DC and swing with the opposite tank node, so |Vgs| peaks at
  top plus nearly the full swing a side; the high band's Rp at code 0 is the largest, and so is its
  swing.
- **Fix:** tail leg B 2.4 to 2.0 mA (2.01 V), then 1.7 mA: 1.97 V at tt, swing 0.95 to 1.29 V.

## Tail node pulled below ground at enable
- **Failed:** the start-up bench's device stress was 2.08 V at tt: tail leg A |Vds| as top went to
  -0.28 V for a few ns after en rose.
- **Cause:** when en releases the PMOS mirror gates, the gate-drain charge of legs A and B
  (1400 um of PMOS) couples a negative step onto top, which had only the core's source and well
  capacitance.
- **Fix:** a 4 pF MIM from top to vss in the tail (it also shunts the tail's noise at twice the
  oscillation frequency). Start-up stress 1.95 V, t90 34 ns at tt.

## Tail turn-on slowed by the buffer's bias
- **Failed:** with nbias taken from the iref diode's gate through a filter resistor, the tail's
  turn-on after en took 78 ns (block bench tail_op).
- **Cause:** the buffer sinks' gate capacitance (about 2 pF) hung on the same node that sets the
  tail's turn-on.
- **Fix:** nbias comes from its own NMOS diode fed by a small PMOS leg of the tail mirror; turn-on
  14 ns.

## Band overlap of 18.7 MHz at ff_cold
- **Failed:** after trim at ff_cold (trim code 5) low band code 0 and high band code 15 overlapped
  by 18.7 MHz (row: 20 MHz); 34.6 to 93.9 MHz at the other corners (first corner run).
- **Cause:** at the fast, cold corner the varactor's inversion edge moves and the off band switch
  and capacitor corner shift the two bands unequally; the 6.6 nH L2 of the plan left too little
  offset between the bands for that.
- **Fix:** L2 6.9 nH (two 3.45 nH halves), which lowers the high band about 1.5% against the low
  band, and cfix 1.22 pF to re-centre the trim. Band overlap 32.7 MHz at ff_cold; coverage after
  trim 1026 to 2014 MHz across the corners (tune bench at every corner, schematic).
