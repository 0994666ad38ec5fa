# Isstune datasheet

Isstune is a 1.1 to 1.9 GHz LC voltage-controlled oscillator hard macro on SKY130 (sky130A,
1.8 V devices) for the frequency synthesizer of a sub-2 GHz transceiver. Resonator switching
keeps its Kvco spread within 4 to 1 across the whole range: the low band runs on L1 alone,
the high band on L1 in parallel with L2, switched by an nfet at L2's virtual ground behind two
DC-blocking MIM capacitors. Both bands share one 4-bit binary MIM array, a 3-bit production
trim and one PMOS varactor pair. The core, varactor, capacitor array and band switch are
drawn in Magic and simulated from their extracted netlists; the tail, buffer and inductors
are schematic.

Every figure below names the run that made it and whether it comes from the schematic, the
model or an extracted layout. No figure here comes from a model yet.

## Ports

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |
| iref | in | 50 uA into the pin from a current source (the tail's NMOS diode sinks it) |
| en | in | 1 = oscillate; 0 = tail, pre-mirror and buffer off, band switch nodes held at vlow (vdd/20); about 1.5 uA still holds top near one threshold |
| band | in | 1 = high band (L1 in parallel with L2), 0 = low band (L1) |
| b3..b0 | in | capacitance code, b3 = MSB; more code = more C = lower frequency |
| t2..t0 | in | trim code, nominal 4 (0.12 pF differential a step); more code = lower frequency |
| vtune | in | 0.3 to 1.5 V; more vtune = lower frequency (Kvco is negative) |
| outp, outn | out | source-follower outputs, DC about 0.75 V, each into a 100 fF divider input (AC-coupled) |

Conditions: supply 1.62 to 1.98 V, temperature -40 to 85 C, tuning voltage 0.3 to 1.5 V.
Digital inputs are 0 / vdd. Inductors: lumped models of Q = 12 (spice/inductors.spice),
outside the drawn core.

## Blocks (xschem/, one leaf cell a file; sizes and their reasons beside the devices)

| block | what it is | main sizes |
|---|---|---|
| core | NMOS pair DC cross-coupled; PMOS pair cross-coupled through MIM, gates biased at 0 V through 25 kOhm, n-well at top; drawn as ABBA quads with end dummies and guard rings | NMOS 160/0.15 um, PMOS 160/0.15 um, 1.6 pF coupling |
| tail | iref into an NMOS diode, x8 pre-mirror (0.4 mA) into a PMOS diode; PMOS leg A 2.6 mA always, leg B 1.7 mA in the high band; nbias for the buffer; 4 pF MIM on top; en slowed by 100 kOhm and 0.2 pF; 4 pF holding leg B's off gate; a 20 um long PMOS holding top up while disabled | L = 0.5 um legs, 840 and 550 um |
| varactor | inversion-mode pfet pair, n-well at vdd, S/D at vtune, gates MIM-coupled (nine 24.07 um MIMs a side, 10.5 pF) and biased at 0.1 V; halves mirrored | 5 x 132/0.5 um a side |
| capbank | 15 LSB units (MIM - nfet - MIM, switch at the virtual ground), 7 trim units, fixed cfix 0.20 pF; switch nodes at vdd/20 on, vdd/2 off; inverter drivers behind 20 kOhm gate resistors; common-centroid array in a ring of dummy units | LSB 0.143 pF, trim step 0.12 pF (extracted, tt: the array's own configuration in the CI run of 6cb93a3) |
| bandsw | the resonator switch between the L2 halves through two 25 pF DC blocks (sixteen 27.8 um MIMs each); 20 um pull-downs to vdd/20 on when band = 1 or en = 0; off-state nodes at vdd/2; drivers behind RC gate isolation | 600/0.15 um switch, about 0.42 pF across it off (extracted, tt: a block run of the off branch with the DC blocks taken out) |
| buffer | two NMOS source followers, gates MIM-coupled and biased from a replica, nfet sinks of 0.8 mA mirrored from nbias | 48/0.15 um followers |

No block has a feedback amplifier and none is self-biased (the tail is fed from iref), so no
stability or bias start-up row applies; the oscillator's own start-up is the start-up row, and
the start-up bench prints the frequency each band settles on, which shows that the tank settles
on its main mode and not on the L1 / L2 + Cb mode near 0.44 GHz.

The assembly spice/isstune.spice joins them with L1 (4.0 nH differential) and L2 (8.5 nH
differential, two 4.25 nH halves) and adds 30 fF of estimated tank wiring a side.

## Production trim

isstune/trim.py reads the buffer frequency at the two coverage edges at 27 C and 1.8 V, at
the nominal trim code 4: the low band's bottom (code 15, vtune 1.5 V) and the high band's top
(code 0, vtune 0.3 V). From first-order tank sensitivities (df/f = -dC/2C at each edge, with
C_max 5.9 pF and C_min 2.5 pF taken from the edges' slopes in the tune bench at tt, and a
0.12 pF trim step) it predicts both edges at
each trim code and takes the code that maximises the smaller margin to 1.1 and 1.9 GHz; ties
go to the code nearer nominal. It rejects a missing, non-finite or non-positive reading and
edges in the wrong order. The tune bench runs it at every corner (readings at 27 C and 1.8 V
on that corner's process) and then measures the corner after trim.

## Band-select logic (not built yet)

A band-select search in SystemVerilog for the synthesizer is part of the deliverables and is
on the open list. Its rules, from the plan and its two reviews:
- It counts div_clk (VCO / 16) over 256 clk_ref cycles with vtune held at 0.9 V, a counter in
  the div_clk domain behind a two-flop synchroniser, read after a synchronised window flag.
- It reads low band code 0 and high band code 15 first; a target at or below the first takes
  the low band, at or above the second the high band. Between them the threshold is weighted by
  each setting's tuning reach (low band code 0 tunes about 1.7 times as far as high band code
  15), so that it falls in the middle of the overlap and not at the midpoint of the readings.
- Then a 4-step successive approximation of the code in that band and one reading of the
  neighbour code, keeping the nearer.
- It takes en, and holds its search until en has been high for a start-up time measured on
  transistors, at least 1 us; it waits at least 1 us after a band change and 0.2 us after a
  code change (bandswitch bench: settle_ns).
- Its bench starts before en, models the oscillator's start-up and a settling lag after band
  and code changes, and reads corner tables that every CI run makes from the current model; a
  missing table fails the bench.
- The logic bench lists its blocks and runs at tt, making its own table from its own block
  simulations; the model bench at every corner runs the same self-checking bench against its
  own corner's table and prints bandsel_failures, a row at every corner, so the narrowest band
  overlap (ff_cold) is searched too.
- The target is given as a count of div_clk over the window, computed by the synthesizer from
  its own reference, so the logic needs no reference frequency; the bench runs at 26 and
  52 MHz reference clocks.
- en low aborts a search at once; a window whose closed flag does not arrive within a clk_ref
  timeout (div_clk stopped) ends the search with done and an error flag, so a later start is
  never ignored.

## Results

The README's table lists each row with its corner, its source and the run that made it; the
whole-macro figures come from the extracted core, varactor, capacitor array and band switch
with the tail, buffer and inductors from their schematics. Results at the corner crossings are
in doc/crossings.md, and open items are in signoff/pending.

![Tune bench points at tt](tune_tt.png)

Frequency against capacitance code at both tuning ends, both bands, after trim (code 3), from
the tune bench's points at tt in the run that the README names; the dotted lines are 1.1 and
1.9 GHz.

![Drawn core](layout_core.png)

The core as drawn by layout/core.tcl: the two coupling MIMs mirrored about the tank straps,
the PMOS quad in its n-well ring and the NMOS quad in its substrate ring below.

![Drawn capacitor array](layout_capbank.png)

The capacitor array as drawn by layout/capbank.tcl: the common-centroid array in its ring of
dummy units, the tp and tn lines on metal5, the drivers and the vmid divider at the left.
