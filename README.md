# Isstune

Isstune is a 1.1 to 1.9 GHz LC voltage-controlled oscillator hard macro on SKY130 (sky130A)
for the frequency synthesizer of a sub-2 GHz transceiver. Its main figure is a Kvco spread
within 4 to 1 across the whole range, which it gets by resonator switching: an nfet at the
virtual ground of L2, behind two DC-blocking MIM capacitors, places L2 across L1 for the high
band, so the low band runs on L1 alone and the high band on L1 in parallel with L2. Both bands
share a 4-bit binary MIM array, a 3-bit production trim and a PMOS varactor pair; a
complementary cross-coupled core, a PMOS tail mirror and a common-drain buffer complete the
analog part. A band-select search in SystemVerilog sets band and code for the synthesizer,
and a Python model built from block simulations at each corner carries the trim and the
phase-noise estimate. The core, varactor, capacitor array and band switch are drawn in Magic
and simulated from their extracted netlists; the tail, buffer and inductors are schematic.

## Block diagram

```
 vdd ──┬───────────────────────────────────┬────────────────────────────────┐
 iref ─┤ tail: NMOS diode, x8 pre-mirror → │                                │
 en  ──┤  PMOS diode → 150 kOhm / 20.4 pF  ├── top (4 pF to vss)            │
 band ─┘  gate line, bypassed by a one-shot│     │                          │ buffer: 2 NMOS followers,
          (fs) after each en or band edge; │  core: PMOS pair, MIM-coupled  │  gates MIM-coupled, biased
          leg A always, leg B in the high  │                                │  from a replica; nfet sinks
          band, leg C after a band rise;   │                                │  outp, outn → 100 fF each
          ivb 50 uA to the varactor; nbias │                                │
   L1 4.0 nH (Q 12) ═════════════ tp ══════╪═════════════════════ tn        │
   L2a 4.25 nH ─ la ─ Cb ─ bandsw ─ Cb ─ lb ─ L2b 4.25 nH                   │
   (the switch at L2's virtual ground; fs pulls its off nodes to mid-rail)  │
                                           │  core: NMOS pair, DC-coupled   │
   capbank: 4-bit binary + 3-bit trim + cfix, MIM - nfet - MIM units, MSB in two gate groups
   varactor: PMOS pair, n-well at vdd through 10 kOhm, S/D at vtune, gates MIM-coupled,
             fed through 2.1 kOhm from vb (ivb in 600 Ohm, about 30 mV)

   bandsel (RTL): clk_ref, rst_n, en, start, target[11:0], div_clk ──► band, code[3:0], busy, done, error
   (div_clk is the synthesizer's VCO / 16, counted over 256 clk_ref cycles)
```

## Results

The figures below come from one run: `.ci/run` (`make test`) in a fresh clone of commit
96a9727 with an empty HOME, on 2026-12-25. Every configuration ended SIGNOFF PASS or SIGNOFF
OPEN except the macro's, which ended SIGNOFF FAIL on one planted-fault check: with the
varactor's n-well tied to vtune the model bench stopped at the equal-reach vtune, which a C-V
that does not fall with vtune leaves undefined, before it printed its C-V row, so the fault
was not counted as caught. The model bench of the next commit leaves that figure out in such a
case and prints the row (the fault's model bench at tt then misses cv_monotonic, a scratch
run); nothing else changed in the design or its benches, and `.ci/run` of that commit had not
ended when this was written. In every whole-macro transistor figure the
core, varactor, capacitor array and band switch are their extracted layouts (capacitance
only, fingers merged) and the tail, buffer and inductors are schematic, so signoff calls these
netlists "schematic of tail, buffer"; the Source column says "extracted blocks". "Model" is
the Python model that each bench builds at its corner from that corner's block simulations
(of the same extracted blocks). "Worst" is the worst of the five corners (tt; ss_cold and
ss_hot at 1.62 V, -40 and 85 C; ff_cold and ff_hot at 1.98 V), after one trim at 27 C and
1.8 V.

| Row (specification) | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Coverage, lowest frequency after trim | <= 1100 MHz | 1046.8 MHz | 1073.4 MHz (ff_cold) | met | extracted blocks |
| Coverage, highest frequency after trim | >= 1900 MHz | 2001.7 MHz | 1969.3 MHz (ff_cold) | met | extracted blocks |
| Overlap, adjacent sampled codes and the two bands | >= 20 MHz | 64.3 MHz | 59.5 MHz (ss_cold) | met | extracted blocks |
| Kvco spread over 0.3 to 1.5 V | <= 4.0 (stretch 3.4) | 3.28 | 3.75 (ss_hot) | met; stretch missed at ss_cold and ss_hot | extracted blocks |
| Differential tank swing, least | >= 0.6 V | 0.875 V | 0.658 V (ff_hot) | met | extracted blocks |
| Differential tank swing, largest | <= 1.6 V | 1.180 V | 1.285 V (ss_cold) | met | extracted blocks |
| Buffer output into 100 fF, peak a side | >= 0.2 V | 0.331 V | 0.246 V (ff_hot) | met | extracted blocks |
| Model agreement, 24 sampled points | <= 1% | 0.16% | 0.28% (ss_cold) | met | model and extracted blocks |
| Start-up to 90% after enable, code 15, both bands | <= 200 ns | 112.5 ns | 166.1 ns (ss_hot) | met | extracted blocks |
| Supply current, largest over the sampled codes | <= 9 mA (tt) | 6.70 mA | | met | extracted blocks |
| Monotonic: 32 settings at vtune 0.9 V, reversals | 0 (tt) | 0 | | met | extracted blocks |
| MSB overlap under mismatch, 8 fixed-seed samples | >= 20 MHz (tt) | 82.5 MHz (least sample) | | met | extracted blocks |
| Model coverage, lowest frequency after trim, every code | <= 1100 MHz | 1046.1 MHz | 1073.5 MHz (ff_cold) | met | model |
| Model coverage, highest frequency after trim, every code | >= 1900 MHz | 2003.4 MHz | 1972.7 MHz (ff_cold) | met | model |
| Model overlap, every adjacent code and the two bands | >= 20 MHz | 63.4 MHz | 58.0 MHz (ss_cold) | met | model |
| Phase noise at 1 MHz, top of the low band (the specification's estimate: core and tank) | <= -108 dBc/Hz (stretch -114) | -125.4 dBc/Hz | -122.7 dBc/Hz (ff_hot) | met, stretch met | model |
| Phase noise at 1 MHz, top of the high band (the specification's estimate: core and tank) | <= -108 dBc/Hz (stretch -114) | -122.7 dBc/Hz | -120.7 dBc/Hz (ff_hot) | met, stretch met | model |
| Band-select bench: searches that missed | 0 | 0 of 284 | | met | RTL in Icarus, model table at tt |
| Band-select bench: targets across 1.1 to 1.9 GHz | >= 64 | 140 | | met | RTL in Icarus |
| Reset test: unknown outputs | 0 | 0 | | met | RTL in Icarus |
| Stock flow: routing and antenna violations | 0 | 0 | | met | OpenROAD, sky130hd |
| Stock flow: setup / hold slack, slow corner, 5% derate | >= 0 ns | 1.271 / 0.333 ns | | met | OpenROAD, sky130hd |
| Stock flow: setup / hold slack, fast corner, 5% derate | >= 0 ns | 6.309 / 0.157 ns | | met | OpenROAD, sky130hd |
| Before trim, at the nominal trim code 4 (quoted) | none | 1036.3 to 1954.5 MHz | 994.3 (ss_hot) to 2033.7 MHz (ff_hot) | printed | extracted blocks |

The trim procedure, with the model's sensitivities, picks code 1 at both slow corners, 3 at
tt and 5 at both fast corners, on transistors and on the model alike, so a code stays in
reserve at both ends. The project's own rows, in signoff/isstune.toml, are listed next; the
phase-noise totals, unlike the specification's estimate, add every path into the frequency
(the core, the tail's current, the tank's common mode, the varactor's gate feeds and vb, and
the vtune source) at each band's top and at its vtune of largest local Kvco, and are an
estimate too.

| Row (project) | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Device stress, tune points: largest \|Vgs\|, \|Vgd\|, \|Vds\| | <= 1.98 V | 1.929 V | 1.983 V (ff_hot) | missed at the fast corners by under 4 mV: open, three attempts | extracted blocks |
| Device stress through enable and start-up | <= 1.98 V | 1.874 V | 2.001 V (ff_cold) | missed at ff_cold and ff_hot: open, three attempts | extracted blocks |
| vtune monotonic, 7 points at each band end | 0 (tt) | 0 | | met | extracted blocks |
| Varactor large-signal C-V, reversals over 13 vtune points | 0 | 0 | 0 | met | block simulation |
| Band-select bench against each corner's model table | 0 | 0 of 284 | 0 at every corner | met | RTL in Icarus, model |
| Frequency settling after en, band and MSB steps, either way, to 1 MHz | <= 1000 ns (tt, ss_cold) | 246 ns | 469 ns (ss_cold) | met | extracted blocks |
| Least swing through a band or MSB step over the settled swing | >= 0.5 (tt, ss_cold) | 0.653 | 0.653 (tt); 0.666 at ss_cold | met | extracted blocks |
| Tail output current noise at 1 MHz, high band | <= 0.15 nA/rtHz (tt) | 0.090 nA/rtHz | 0.113 nA/rtHz (ff_cold, printed) | met | schematic tail |
| Tail current error 1 us after a band edge | <= 1% (tt, ss_cold) | 0.021% | 0.097% (ss_cold) | met | schematic tail |
| Varactor gate error 1 us after a common-mode or swing step | <= 5 mV (tt, ss_cold) | 0.010 mV | 0.010 mV (tt); 0.0096 mV at ss_cold | met | extracted varactor |
| Phase noise at 1 MHz, every path, low band (estimate) | <= -108 dBc/Hz (stretch -114) | -117.7 dBc/Hz | -116.7 dBc/Hz (ss_hot) | met, stretch met | model |
| Phase noise at 1 MHz, every path, high band (estimate) | <= -108 dBc/Hz (stretch -114) | -114.2 dBc/Hz | -112.9 dBc/Hz (ss_hot) | met; stretch missed at ss_cold, ss_hot and ff_hot | model |

Quoted, with no limit: the sweep bench at tt (extracted blocks) reads a local Kvco (over
50 mV) that varies 24.5 times within low band code 15 and high band code 0 together
(kvco_local_ratio; 4.8 to 117 MHz/V and 24 to 326 MHz/V), reach up over reach down from
V_cal = 1.10 V of 1.26 at worst (reach_ratio; low band code 15: 41.8 MHz up, 33.2 MHz down;
high band code 0: 130.5 MHz up, 107.3 MHz down),
and supply pushing of 67.4 MHz/V at high band code 0 and 25.8 MHz/V at low band code 15
(pushing_mhz_per_v, vdd 1.7 to 1.9 V). V_cal is where the typical model's reach up and down
are equal: 1.100 V, the median over the 32 settings (1.079 to 1.109 V); at the other corners
the model puts it at 1.020 (ss_hot) to 1.180 V (ff_cold). The tail's path into the frequency,
df/dI_tail at the high band's top at tt, is -8.9 MHz/mA in the model and -12.5 MHz/mA on
transistors (the tune deck at iref 47.5, 50 and 52.5 uA, a scratch run of this commit's
netlists), so the model's tail term is about 3 dB optimistic; this stands open
(signoff/pending, model_tail_path).

Each drawn block also has its own configuration (kind analog), signed off on its extracted
layout at tt, ss_hot and ff_cold with DRC (KLayout and Magic) and LVS (netgen), in the same run.

| Block | Size | Row | Limit | Worst (corner) | Verdict |
|---|---|---|---|---|---|
| core | 72 x 53 um | gmn + gmp at 5.0 mA | >= 37 mS | 38.4 mS (ss_hot) | PASS |
| varactor | 32,600 um2 | C at 1.5 V over C at 0.3 V | >= 3.27 | 3.475 (ff_cold) | PASS |
| capbank | 117,000 um2 | LSB step | 0.1216 to 0.1644 pF | 0.1248 to 0.1631 pF | PASS |
| bandsw | 44,400 um2 | Ron with both DC blocks at 1.7 GHz | <= 1.7 Ohm | 1.852 Ohm (ss_hot) | OPEN |

The band-select logic synthesises to 1272 cells (11,567 um2) and is placed and routed by the
stock flow on a 204 x 204 um die at 36% utilisation. Five of the six planted faults are caught
in that run: the core's PMOS gate-bias resistors 100 times too long (start-up row), the
capacitor array's MSB drawn one unit short (LVS of the array), the successive approximation's
comparison reversed (band-select bench), the tail filter's MIM at a hundredth of its size
(tail_noise row) and the varactor's gate feed 100 times too long (varactor_settle row); the
sixth, the varactor's n-well tied to vtune (the model bench's C-V row), is described above.

signoff/crossings.toml keeps the cases that failed at the corner crossings as rows; the
crossings' results are in "Isstune at the corner crossings". The Isstune datasheet has the ports,
blocks, model, trim procedure, band-select logic, settling, band steps and noise, the curves and
the open items. Every open item, with its reason, is in signoff/pending, which `make test`
prints.

## What it needs, and what counts as signed off

The project's sign-off is `signoff`, a tool that the project needs (on PATH), with ngspice 45,
xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. `signoff run
signoff/isstune.toml` runs every bench at the specification's corners and judges each figure
against the locked limits; its last line is the verdict, and only **SIGNOFF PASS** is signed
off. While items stand in signoff/pending, the run ends SIGNOFF OPEN.

From a fresh clone:

```
make run        # the main job: bench tune at the typical corner, with its progress in points
make test       # the tests: pytest, then signoff run on each configuration in signoff/, then the open list
make model      # the model bench at the typical corner
make logic      # the band-select bench, reset test and own cases at the typical corner
make flow       # the band-select logic through the stock OpenROAD flow
make crossings  # every bench of signoff/crossings.toml at every crossing (outside CI)
make plots      # datasheet plots from the last signoff run and the drawn core and array
```

`make run` prints every figure of the tune bench at tt and ends with status 0 when every row
at tt is met.

`.ci/run` installs what the tests use and runs `make test`. The run of commit 96a9727 on
8 cores took 68 minutes of wall time and 417 CPU-minutes (`time` of the whole run), well over
the 30 minutes aimed at; on 2 cores that is about 210 minutes, over the 120 that CI allows, so
the run's length is an open item (signoff/pending, ci_time). The macro's
configuration takes most of it: its benches, with the other configurations running beside
it, and then its five planted faults of its own one after another. The tune bench's 26
transistor points at 5 corners and 6 crossings, the model bench's block decks (two sets at
each corner but tt, and the noise decks of every path), the start-up, sweep and MSB benches,
the five parallel one-thread step transients of the bandswitch bench at tt and ss_cold (about
3.5 minutes each on 5 cores), the tail and varactor decks, the flow (about 7 minutes on one
core) and the faults' reruns make up the CPU count; the macro's benches took 42 minutes and its
faults 25 more, the varactor-well fault alone rerunning the model bench at five corners on one
process.

## Repository

- `xschem/` leaf cells (core, tail, varactor, capbank with its generator gen_capbank.py, bandsw, buffer)
- `layout/` Magic Tcl scripts of the drawn blocks (core, varactor, capbank, bandsw)
- `spice/` the assembly (isstune.spice) and the inductor models
- `benches/` bench decks and scripts (tune, startup, sweep, msb, bandswitch, tail_noise, varactor_settle, model, logic, flow) and block decks in blocks/
- `isstune/` Python: block simulations (blocks.py) and the model (model.py), measurements (measure.py), the production trim (trim.py), the band-select bench runner (logicsim.py), flow report reading (flowreport.py), finger merging of extracted netlists (netlist.py)
- `rtl/` the band-select search, `tb/` its self-checking bench and reset test, `flow/` its stock-flow configuration and constraints
- `signoff/` the configurations (macro, crossings, four blocks), the locked limits copy and the open list
- `tests/` pytest, test inputs in cases/, planted faults in faults/
- `doc/` datasheet, crossings, design review table, design failures, plots and their scripts
