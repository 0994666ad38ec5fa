# Design failures

Each failure met while designing Isstune: what failed, its cause, its fix. Up to the device
stress entry the figures are from the schematic; from there on the core, varactor, capacitor
array and band switch are drawn, and a figure is from their extracted netlists unless it says
schematic. A figure is at the typical corner unless a corner is named. Figures come from the
working runs of the same benches (the tune bench's point set, the start-up deck, the block
decks and the blocks' own configurations) made before each fix was committed, not from the
final run, whose figures the README reports with its commit.

## First assembly: band edges at 1135 and 2348 MHz
- **Failed:** the first whole-macro transients (low band code 15 at vtune 1.5 V, high band code 0
  at 0.3 V, trim code 2) gave 1135 and 2348 MHz, against the budgeted 1063 and 1968 MHz.
- **Cause:** the leaf cells added up to about 1.9 pF of the budgeted 2.71 pF C_min (differential):
  the budget's total includes a fixed part that no block had yet.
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
  its off-state capacitance (0.30 pF, against 0.10 to 0.20 pF budgeted) hangs on L2 in the low band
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
  and capacitor corner shift the two bands unequally; the first 6.6 nH L2 left too little
  offset between the bands for that.
- **Fix:** L2 6.9 nH (two 3.45 nH halves), which lowers the high band about 1.5% against the low
  band, and cfix 1.22 pF to re-centre the trim. Band overlap 32.7 MHz at ff_cold; coverage after
  trim 1026 to 2014 MHz across the corners (tune bench at every corner, schematic).

## Device stress at the fast corners: three attempts
- **Failed:** the project's stress rows missed at ff_cold and ff_hot, where the supply itself is
  1.98 V: 2.05 and 2.08 V over the tune points, 2.11 V through enable (first corner run).
- **Cause:** every switch that is on has its gate at vdd and its diffusion at 0 V, so any ripple
  passes the rating. In the high band the band switch's nodes sa/sb sat in a series resonance of
  each 3.95 nH L2 half with their 0.5 pF to ground near twice the oscillation frequency: the tank's
  42 mV common-mode ripple became 74 mV there, taking them below ground. The small drivers of the
  switch gates rode the ripple that the gates pick up from the diffusions, above vdd and below
  vss. At enable the fast en edge kicked the tail's en inverter output above vdd, and the tail
  gates' fall coupled top below ground.
- **Attempt 1:** band switch pull-downs 1 to 20 um (damping the resonance: 74 to 28 mV at sa, a
  scratch probe of the ff_cold tune deck); on-state diffusion level vlow = vdd/20 in the band switch
  and the capacitor array; 10 and 20 kOhm gate resistors with small MIMs between every driver and
  its gate line. Tune 2.084 to 1.981 V (ff_hot, ff_cold), but start-up 2.155 V: the isolated gate
  lines bootstrap with the enable step and lifted the bias selector's gate.
- **Attempt 2:** the bias selector's gate on the driver side; tail leg B's off gate held by an
  8 um pull-up and then a 4 pF MIM. Tune 1.9804 V at ff_hot (tail transmission gate, 0.4 mV over
  the supply); start-up 2.071 V (tail en inverter).
- **Attempt 3:** en slowed by 100 kOhm and 0.2 pF in the tail; a 20 um long PMOS holding top one
  threshold up while disabled. Start-up 2.009 then 1.9955 V at ff_hot (a capbank driver output,
  16 mV over, from the enable step through its gate resistor). Still open: after the
  re-centring the final run gives 1.9810 V over the tune points (ff_hot) and 1.996 V through
  start-up (ff_cold); the residue sits within a few mV of the supply at the 1.98 V corners
  only.

## Strap coupling three times the estimate
- **Failed:** drawn, the band switch held 0.42 pF across it when off against 0.16 pF on the
  schematic, and the capacitor array's LSB step read 0.118 pF at ff_cold against a 0.122 to
  0.164 pF window; the band overlap at ff_cold fell to -22 MHz (L2 6.9 nH, cfix 1.22 pF, all four
  blocks extracted, scratch run of the tune bench) and every corner trimmed to code 0.
- **Cause:** the kit generator's full-length local-interconnect and metal1 on every source and
  drain finger couple about 0.16 fF/um of device width across the switch (109 fF on the 600 um
  switch, 17.6 fF on each 94 um array switch), against the 0.05 fF/um of strap allowed for.
- **Fix:** the array's MIMs 12.8 to 13.1 um (LSB) and 11.71 to 12.0 um (trim), which restores the
  0.143 pF step as extracted; L2 7.9 nH and cfix 0.38 pF, which gave 26.9 MHz of band overlap at
  ff_cold with every block extracted and every corner trimming to a code in 1..6 (variant runs of
  the tune bench at the five corners before the change was committed). The crossings then asked
  for more (see below): L2 8.5 nH and cfix 0.20 pF.

## Extracted tune points three times slower
- **Failed:** with the core, varactor and band switch extracted, a tune point took 28 s against
  9 s on the schematic (ff_cold, scratch runs of the tune bench), which would have put CI near two hours on two cores.
- **Cause:** Magic's extraction gives every finger its own device, so the core's four devices
  became 88 and the varactor's ten became 120.
- **Fix:** the whole-macro benches simulate the extracted netlists with parallel fingers merged
  (isstune/netlist.py, signoff's extracted key): 8 to 11 s a point. At three points (ff_cold) the
  merged and unmerged netlists agree within 0.16% in frequency and 3% in swing.

## Varactor ratio at ff_cold
- **Failed:** the drawn varactor's ratio of C at 1.5 V to C at 0.3 V read 3.215 at ff_cold
  against 3.27 (its own configuration).
- **Cause:** 141 fF of fixed capacitance on each gate node, 81 fF of it to the vtune bars that
  ran over the fingers.
- **Fix:** gate bars stacked up to metal4 only at their centres, one vtune bar a row: about
  100 fF a gate node, 3.364 at ff_cold.

## Core gm below its budget
- **Failed:** the drawn core's gmn + gmp at 5.0 mA read 36.7 mS at tt and 32.8 mS at ss_hot
  against the 37 mS that a margin of 2.5 on the high band's lowest Rp needs (its own
  configuration). Fast and hot at the low supply (ff_hot_lv) it still reads 36.25 mS.
- **Cause:** 80 um PMOS gave little gmp (7.4 mS at ss_hot), and 120 um NMOS near weak inversion
  little more than 25 mS. Fast and hot, gm at a fixed current is lowest.
- **Attempts:** the second and third from scratch copies of the tree at commit 520bb88, drawn and
  extracted (core_gm of the core's and the crossings' configurations, the macro's tune bench).
  1. Both pairs 160 um (a schematic sweep of 80/120 to 160/160 um at ss_hot gave 32.0 to
     37.5 mS, for 0.14 pF more differential C): 38.4 mS at ss_hot, adopted; 36.25 mS at
     ff_hot_lv.
  2. Both pairs 180 um: 37.79 mS at ff_hot_lv and 40.08 mS at ss_hot. The added C lowers the
     high edge to 1934.9 MHz at ff_cold (from 1958.8) with the band overlap at 51.1 MHz, and the
     tune rows hold at ss_hot and ff_cold.
  3. NMOS 200 um with the PMOS at 160 um, and cfix cut from 0.20 to 0.14 pF to give back the
     added C: 38.46 mS at ff_hot_lv and 40.75 mS at ss_hot, and the tune bench meets its rows at tt, ss_cold, ss_hot, ff_cold and ff_hot and at the ff_hot_lv,
     ss_caplo_hv (band overlap 29.9 MHz) and ss_cold_hv crossings; the least swing is 0.672 V at
     ff_hot_lv.
- **Still open:** best figure 36.25 mS at ff_hot_lv on the core as signed off. The third attempt
  meets the row in these scratch runs and is the candidate fix, not adopted yet because the
  model, start-up, sweep and MSB benches and the faults were not rerun with it.

## Failures at the crossings
- **Failed:** the first crossings run (commit cdfb77d) gave a band overlap of 8.8 MHz with slow
  transistors and low MIM at 1.98 V, and 2.04 V of core PMOS |Vgs| with slow transistors at
  -40 C and 1.98 V.
- **Cause:** low MIM raises high band code 15 (the most MIM) more than low band code 0; slow PMOS
  at the high supply have the largest Vsg and the largest swing, and |Vgs| peaks at their sum.
- **Fix:** the 160 um core pairs (PMOS Vsg 0.15 V lower), L2 8.5 nH and cfix 0.20 pF: 29.1 MHz
  and 1.9804 V there ("Isstune at the corner crossings"). The core PMOS drains rise at most 36 mV above top, their
  n-well, at the largest swing (ff_cold, high band code 0, a probe of the tune deck), so the drain
  junction never forward-biases.

## Band switch on-resistance at ss_hot
- **Failed:** Ron plus both DC blocks' loss reads 1.835 Ohm at ss_hot on the drawn switch
  (2.06 Ohm on the schematic) against 1.7 Ohm.
- **Cause:** the switch was cut from 800 to 600 um for band overlap (see above), and at ss_hot its
  gate drive is 1.62 V less the 69 mV on-state level of its source and drain.
- **Attempts:** figures from scratch copies of the tree at commit 520bb88, drawn and extracted,
  run with `signoff sim` (bench ron of the band switch's own configuration, the macro's tune and
  start-up benches, the crossings' tune bench).
  1. The width: about 700 um would meet 1.7 Ohm but add to the off branch and cost band overlap
     (estimate, not drawn).
  2. More gate drive when on: the pull-downs' sources on vss instead of vlow, layout and
     schematic. A forced scan of the on-state level at ss_hot gave 1.835, 1.795, 1.763 and
     1.733 Ohm at 69, 40, 20 and 0 mV, so even vss does not reach 1.7 Ohm at 600 um. Drawn: 1.733
     Ohm at ss_hot. The device stress got worse (2.007 V on the tune bench at ff_hot, 2.026 V on
     the start-up bench at ff_cold), from a pull-down's gate-to-drain voltage once its drain
     ripples below ground, which vlow prevents. Rejected.
  3. A 675 um switch (a ninth 75 um device drawn above the other eight) meets the row: 1.651 Ohm
     at ss_hot, 1.157 at tt, 0.619 at ff_cold. Its off branch gains 34 to 38 fF, which took the
     band overlap at the slow, low-MIM, high-supply crossing from 29.1 to 14.7 MHz with L2 at
     8.5 nH. With L2 at 8.9 nH (two 4.45 nH halves, the same Q) the overlap is 31.5 MHz there,
     38.7 MHz at the low-supply twin and 50.9 MHz at ff_cold; coverage after trim is 1023.6 to
     2033.4 MHz at ss_hot and 1071.5 to 1941.9 MHz at ff_cold (the high edge's margin falls from
     3.1% to 2.2%); the Kvco spread is 3.72 at ss_hot; the stress figures move by under 0.5 mV.
- **Still open:** best figure 1.835 Ohm on the macro as signed off. The third attempt meets the
  row in these scratch runs but is not adopted yet: its model, sweep, MSB and band-switch settling
  benches and the remaining crossings were not run with it, and it moves L2, the layout and the
  band plan that every other figure rests on.

## Model 1.3% above the transistors at ff_cold
- **Failed:** the first model, with every block reduced to its admittance at the fundamental
  under a 1.5 GHz sine drive, read 0.63% high at tt and up to 1.26% high at ff_cold (low band
  code 0, vtune 1.5 V) against the tune bench's transistor points (model_agreement: 1%). These
  and the figures below are from the model's block decks run by hand on the tune bench's own
  header and netlists of each corner (commit 6cb93a3), held to that run's tune points.
- **Cause:** the error fell as array capacitance rose and was largest where the tank voltage
  carried the most third harmonic (up to 7% of the fundamental, most of it from the varactor's
  nonlinear charge). Reactive power at the third harmonic pulls the oscillator below the
  frequency at which the fundamental alone balances (Groszkowski), which a fundamental-only
  model cannot see.
- **Attempts and fix:** (1) the core's susceptance, which is not a capacitor's at large swing
  (0.58 pF at 1.1 GHz, 0.50 pF at 1.9 GHz, at 1.3 V), taken at two drive frequencies a band
  and the array's and varactor's loss scaled with f: no better, 1.29% at ff_cold. (2) A scratch
  run at ff_cold driving the array and the tank's passive part (L1, the L2 branch and the band
  switch) with a 1.08 V sine gave capacitances within 0.003 pF of their .ac values, so the
  residue is not in their large-signal behaviour. (3) The third harmonic's reactive power added to the frequency balance,
  with V3 from the core's and varactor's third-harmonic currents under the same sine drive and
  the tank's admittance at 3f: 0.42% at tt, 0.54% at ss_cold, 0.34% at ss_hot, 0.67% at ff_cold
  and 0.23% at ff_hot, the model bench's form.

## Band select at ss_cold: 18 targets out of reach
- **Failed:** the model bench at ss_cold ran the band-select bench against its own table and
  missed 18 of 328 searches: each ended on the code whose count at 0.9 V was nearer the target,
  but that code could not tune up to it (scratch run of the model bench at ss_cold).
- **Cause:** the varactor's C-V is flat below 0.9 V, so from mid tuning a code reaches 16 MHz
  up and 132 MHz down at ss_cold (24 and 84 MHz for the band settings at tt). The nearer count
  leaves a target just above a lower-frequency code's reach.
- **Fix:** the neighbour choice uses the same reach weighting as the band threshold: the
  lower-frequency code takes the target only within REACH_WEIGHT / 256 (57 / 256, from the
  typical model's table) of the gap above it. The same table then gave no miss at ss_cold or tt.

## Model without a start-up at one crossing
- **Failed:** with the drive amplitudes cut to 0.6 to 1.6 V to save CI time, the crossings' tune
  bench stopped at ff_caphi_hv (fast, high MIM, 85 C, 1.98 V): the model found the tank's net
  conductance still positive at 0.6 V for a setting of its trim sweep, so it had no amplitude to
  solve and the bench gave no figure (CI run of commit dfae48a, crossings configuration).
- **Cause:** at the top of a trim sweep the tank's loss at 2.2 GHz nearly matches the core's
  negative conductance, and the swing the model must find lies below the lowest drive amplitude.
- **Fix:** a drive amplitude of 0.4 V added below the others: the bench then runs there, with
  the model 0.27% from the transistors and the stress figure that the open list names (scratch
  `signoff sim` of the crossings' tune bench at ff_caphi_hv, commit 520bb88 with the change).

## LSB step at the fast, high-MIM crossings
- **Failed:** the capacitor array's LSB step reads 0.1661 pF at ff_caphi_lv and 0.1666 pF at
  ff_caphi_hv against 0.1216 to 0.1644 pF, the 0.143 pF step plus or minus 15%. Over the corners
  and crossings it runs from 0.1218 pF (ss_caplo_lv) to 0.1666 pF, -14.8% to +16.5%. These and
  the figures below are from scratch copies of the tree at commit 520bb88 (bench capbank_lsb at
  the array's three corners and the six crossings, the macro's tune and start-up benches, all on
  the extracted blocks).
- **Cause:** a 13.1 um MIM moves +13.1% and -12.3% with the MIM corner, its plate growth
  included. The switch's off capacitance, about 0.040 pF at tt in series with the two MIMs (about
  0.012 pF of it finger metal), does not follow the MIM corner and widens that to a high-over-low
  ratio of about 1.34, and slow switches add about 2% more. The whole spread, 1.368, is wider than
  the window's 1.352, so no MIM size holds both ends. The on-resistance does not move the step.
- **Attempts:**
  1. The first design, 13.1 um MIMs and a 94 um switch, meets the array's own corners and misses
     at both ff_caphi crossings.
  2. 13.0 um MIMs bring the high end to 0.1637 pF at ff_caphi_hv, but the low end falls to
     0.1195 pF at ss_caplo_lv and 0.1201 pF at ss_caplo_hv.
  3. A 56 um LSB switch with 12.62 um MIMs, and cfix raised from 0.20 to 0.38 pF for the off
     capacitance the array loses, holds the step at 0.1221 to 0.1639 pF everywhere, and the tune
     bench meets its rows at ss_hot, ff_cold, ff_hot and ss_caplo_hv. The switch's Ron rises from
     about 10 to 17 Ohm, and the least swing at ff_caphi_lv (low band code 15, vtune 1.5 V, trim
     code 1, a probe on transistors) falls from 0.612 to 0.591 V, under 0.6 V. A 66 um switch
     holds the step within 0.1% of both limits and gives 0.600 V there.
- **Still open:** Ron times off capacitance sets both the step's spread and the array's loss, and
  no switch width holds the window and 0.6 V of swing at ff_caphi_lv together. The array keeps
  its 94 um switches; best figure 0.1661 pF at ff_caphi_lv.

## Oscillation stopped at every low-to-high band step
- **Failed:** the first run of the enable, band and MSB step bench (bandswitch, tt, on the first
  tail) gave amp_ratio_band_up = 0.0007: the differential swing fell to zero about 10 ns after
  band rose and the oscillator restarted from noise (scratch `signoff sim` at commit 5c53214's
  parent with the new bench).
- **Cause:** leg B's gate switch shared its 4 pF, held at vdd while off, with the legs' gate
  line, which rose 0.5 V and nearly cut the tail off.
- **Fix:** the tail of this release: leg B's gate always on the filtered gate line and leg B
  switched by a PMOS in its drain (the next entry).

## Tail gate-line filter, one-shot and leg B switching
- **Failed:** several cuts of the filtered tail, each run with the tail-alone deck
  (tail_noise) and the start-up bench in a scratch copy of the tree:
  1. The filter's bypass closed only at enable: the tail reached 90% 86 ns after en, the diodes
     on pg taking most of the boost current. A 30 um switch across the filter resistor while
     the boost lasts gave 51 ns.
  2. One timer with two inverter thresholds left only 18 to 26 ns between the end of the boost
     and the opening of the bypass: the tail current was 0.63% (tt) and 1.5% (ss_cold) off 1 us
     after a band edge. Two timers in series give at most 0.13%.
  3. Resistor-timed pulses spread from 84 to 160 ns over the corners; timers charged by a copy
     of iref give 110 to 152 ns.
  4. The boost diode's switch opening before the boost leg's let pg fall and the legs overshoot
     23% at ss_cold; driven one inverter later, 6%.
  5. Leg B's drain switch driven by band alone let the gate line's fall pull leg B's drain to
     -0.1 V at enable (2.09 V across leg B at ff_hot); it now waits for en_late.
  6. The boost leg's drain held at vdd while en was low rode 23 mV above a 1.98 V supply at
     enable (start-up bench, ff_cold); the boost switch now closes only while en is high and the
     drain is held at vss while en is low (1.996 V from another node, as before).
  7. Leg B held off until the boost ended (about 65 ns after a band edge) let the high band run
     on leg A alone: amp_ratio_band_up 0.105 at tt (bandswitch, extracted blocks). Leg B now
     joins at a band rise at once: 0.365.
  8. At a band fall leg B left with band_late, 7 ns after band, while the band switch was still
     opening: amp_ratio_band_down 0.525 at tt with vtune at V_cal. Leg B now follows band_hold,
     which falls about 60 ns after band (Swing through a band step, below): 0.642.
- **Cause:** the gate line's filter (150 kOhm, 20.4 pF, about 3 us) must be bypassed for every
  edge, and the bypass, the boost and leg B's switching must follow each other in a fixed order.
- **Fix:** as listed; the tail's noise at 1 MHz is 0.103 nA/rtHz at tt.

## Amplitude through an MSB step
- **Failed:** amp_ratio_msb_up 0.43 and amp_ratio_msb_down 0.46 at tt (bandswitch, extracted
  blocks, first tail); with the gate isolation resistor at 2 kOhm instead of 20 kOhm, 0.39, and
  with the bias resistors at 20 kOhm instead of 200 kOhm, 0.38 (schematic array, scratch runs).
- **Cause:** the MSB's eight switches pass through their lossy region together: near a
  resistance of 1/(w C) the MSB presents up to 6.8 mS across the tank, about the tank's own loss,
  and the current-limited swing follows within a few ns.
- **Fix:** the MSB in two gate groups, the second behind 100 kOhm (about 80 ns): 0.68 at tt and
  0.66 at ss_cold. Per-unit graded gate resistors gave 0.59 (24 um steps) and 0.68 (48 um
  steps, 1.3 mm of resistor) on the schematic.

## Varactor gates drifting after the settling pulse
- **Failed:** the first redesigned varactor held each gate at vb through a switch for about
  150 ns after an edge and then through 35 kOhm; whole-macro band steps at tt showed the gates'
  average sliding from 25 mV to -48 mV after the pulse and the frequency falling 26 MHz over
  0.8 us (a probe of the bandswitch deck). With the switch held on, the gates stayed within 5 mV
  of vb, but the n-well, fed through 100 kOhm, sagged from 1.80 to 1.68 V and moved the frequency
  9 MHz.
- **Cause:** at full swing each gate carries about 2 uA of gate current, and the n-well about
  1.2 uA; through a large feed these set an offset that follows the amplitude and relaxes with
  the feed's time constant after every step.
- **Fix:** a gate feed of 1.47 kOhm to a node held at RF ground and tied to vb (2.1 kOhm in all,
  about 30 ns, 5 mV of offset) and the well fed through 10.9 kOhm (about 45 ns). The switch and
  its pulse were removed. At 1 MHz the short feed adds less noise (4.9 nV/rtHz a gate) than the
  35 kOhm feed would (about 9 nV/rtHz).

## Band switch's off-state bias
- **Failed:** after band 1 -> 0 the band switch's nodes moved from vlow to mid-rail through
  20 kOhm while charging the two 25 pF DC blocks: 0.04 V at 150 ns, 0.52 V at 1.08 us, and the
  low band's frequency still rising at the end of the run (a probe of the bandswitch deck, tt).
- **Cause:** a time constant of about 0.9 us, set by the off-state bias resistors and the DC
  blocks.
- **Fix:** while the tail's settling pulse (fs) is high, band is low and en is high, each node
  is pulled to mid-rail through its own switched 1.47 kOhm divider (about 19 ns): settle_band_down
  168 ns at tt. The pull adds about 22 fF to each switch node. fs was first the tail's one-shot, which fires
  at enable as well (Start-up slowed by the mid-rail pull, below).

## Model of the tail's frequency path
- **Failed:** the tail current's path into the frequency through the tank's common mode, read by
  interpolating the common mode over drive amplitude, came out with the wrong sign (-3.6 or
  +24.5 V/A against +44 V/A), because the common mode bends sharply near the operating swing.
- **Fix:** the common mode and the tail current are read from a short deck run at the two
  solved states (iref as is and 5% up).
- **Still open:** the model's df/dI_tail at the high band's top is -8.46 MHz/mA against
  -12.28 MHz/mA on transistors (tune deck at iref 47.5, 50 and 52.5 uA, tt, a scratch run), so the
  tail term is about 3 dB optimistic; the cause has not been found.

## Swing through a band step
- **Failed:** with leg B joining at a band rise at once, amp_ratio_band_up was 0.365 at tt and
  0.344 at ss_cold (bandswitch, extracted blocks, vtune 0.9 V), against 0.5. Three attempts on
  the band switch's gate drive, each a scratch run of the band-up case at tt with the extracted
  band switch's netlist edited (differential peak in 1 ns windows over its value at 190 to
  200 ns; 0.38 as drawn):
  1. Gate resistor 10 kOhm to 1 kOhm and the final driver four times wider: 0.144. The switch
     closes in about 1 ns and the swing falls further, though for a shorter time.
  2. Gate resistor at 30 kOhm: 0.342.
  3. The pull-downs' gate resistor five times longer, so sa and sb are pulled to vlow only after
     the switch has closed: 0.356.
- **Cause:** the closing switch passes through a resistance near the reactance of its off
  capacitance, where the L2 branch presents several times the tank's own loss, and the
  current-limited swing follows within a few ns; a faster edge trades that loss for the charge
  of the off capacitance, dumped at once. An ideal 1.7, 2.6 and 3.4 mA added to the core's top
  for 40 ns from the step (same scratch run) gave 0.52, 0.58 and 0.64: the swing needs current
  while the switch closes, not a different edge.
- **Fix:** leg C in the tail, 3.4 mA of leg A's unit on the filtered gate line, switched in its
  drain for about 60 ns after a band rise (band through 70 kOhm and 0.85 pF), and leg B held
  through band_hold for about 60 ns after a band fall. With 2.6 mA, 0.59 at tt and 0.50 at
  ss_cold (vtune at V_cal); with 3.4 mA and band_hold, amp_ratio_min 0.642 at tt and 0.665 at
  ss_cold (bandswitch, extracted blocks).

## Capacitor array's off-state bias after an MSB step
- **Failed:** settle_msb_down 649 ns at tt (bandswitch, extracted blocks, on the tree of the
  design review entries' commit), and a run of the same case to 3 us found the frequency still
  moving until 1050 to 1125 ns: the 1 us run read its settling on a moving trace. After enable
  the frequency drifted about 0.2 MHz every 100 ns.
- **Cause:** vmid, from 40 kOhm a side with 5 pF, takes the charge of every switch node that
  turns off (44 nodes of about 0.4 pF behind 200 kOhm), a time constant near 450 ns; and MNM,
  a 1 um standard nfet with its source at mid-rail, was below threshold at ss_cold (6.8 kOhm at
  16 um), so the MSB line rose 0.44 V above vmid after enable.
- **Fix:** the divider at 3 kOhm a side (0.3 mA, res_high_po 2.85 um wide) and MNM a
  low-threshold nfet of 4 um a finger, one finger for every two units (0.8 kOhm for the MSB);
  MNP 2 um. settle_msb_down 241 ns at tt and 319 ns at ss_cold, settle_en 230 and 327 ns.

## Device stress at the drain switches' gate drivers
- **Failed:** the tune points' stress reached 1.9955 V at ff_cold, 1.9949 V at ff_hot and 1.996 V
  at the crossing ss_caplo_hv, across the pull-up of leg B's switch driver (xtail.xmpg1, drain
  to source; the CI run of the commit before this fix).
- **Cause:** MPBS, 300 um, couples top's ripple at twice the oscillation (about 70 mV peak to
  peak at ff) into its gate, which the NAND held only through its own transistors: the gate
  swung from -15 to +20 mV, and leg C's off gate rode 4 mV above vdd. A 2 pF MIM on the gate
  left -3 mV (1.982 V; scratch run of one high-band tune point at ff_cold).
- **Fix:** each driver reaches its switch's gate through about 5 kOhm, with a 0.52 pF MIM on the
  driver's output, as the band switch's gate is isolated: 1.9803 V at the same point, where the
  band switch's own residue is again the largest (scratch run, ff_cold).

## Start-up slowed by the mid-rail pull
- **Failed:** t90 of the low band's start-up 193 ns at tt, 222 ns at ss_cold and 230 ns at ss_hot
  against 200 ns (start-up bench, extracted blocks; the CI run of the leg C commit), where it had
  been under 100 ns.
- **Cause:** fs was the tail's one-shot, high for about 130 ns after enable as well as after a
  band edge, so the band switch pulled its off nodes to mid-rail through 1.47 kOhm while the low
  band started: about 25 Ohm in series with the off L2 branch, near half the tank's own loss.
  With fs held low t90 was 99 ns at tt (scratch run).
- **Fix:** fs is now a pulse of its own, about 90 to 130 ns after a band fall only (band through
  150 kOhm and 0.85 pF); after enable the off nodes are lifted close to mid-rail by the tank's
  common-mode step, as before the pull: settle_en 235 ns at tt, t90 127 to 147 ns at ss_cold
  and 74 to 80 ns at ff_cold.

## Band switch logic kicked over vdd at enable
- **Failed:** the start-up stress reached 2.047 V at ff_cold, across the gate of the band
  switch's driver (bandb) and, 2.010 V, of its mid-pull inverter (pullb) (start-up bench, the
  same CI run).
- **Cause:** bandb ran beside en in the lower channel (15 fF), and bandb sits at 1.87 V behind
  its 2 um inverter, which also feeds the off-state divider; pullb, held by two 2 um pull-ups,
  took MP7's gate-drain charge at every en edge.
- **Fix:** the lower channel reordered so that en runs beside band (bandb to en 5.4 fF), and a
  0.22 pF MIM on pullb: 2.0008 V, now at the tail's en inverter (xtail.xmpi1), the residue the
  open stress row already names. In the low band the tune points then found pull 3 mV below
  vss (1.983 V across MP8 at ff_hot, the CI run of that fix): the MNDs' drains follow sa and
  sb through RD. A second 0.22 pF MIM on pull: 1.9815 V at the same point, at the band switch's
  own gate (scratch run).

## Model bench cut by ngspice's notes
- **Failed:** the model bench stopped at ff_cold with "no line 'noise_vtune_node0_10 = value'"
  (the same CI run).
- **Cause:** ngspice's notes, on standard error, went into the same log file as its printed
  values and landed inside one of them ("noise_vtuNote: Starting dynamic gmin stepping").
- **Fix:** every ngspice run writes its notes to a .err file beside its log; both are searched
  for errors, and only the log is read for values.

## Varactor-well fault not caught
- **Failed:** in the CI run of commit 96a9727 the planted fault that ties the varactor's n-well
  to vtune was not caught: the model bench exited at three corners with "equal reach: the
  frequency must fall with vtune", so the C-V row gave no value instead of failing.
- **Cause:** the equal-reach vtune, added to the model bench with V_cal, raised on a C-V that is
  not monotonic, before the bench printed its rows.
- **Fix:** where a setting's frequency does not fall with vtune the bench leaves the equal-reach
  figure out, says so, and prints its rows: the fault's model bench at tt then misses
  cv_monotonic (1 reversal; scratch run).
