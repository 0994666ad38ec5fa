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
 en  ──┤  PMOS diode; leg A always,        ├── top (4 pF to vss)            │
 band ─┘  leg B when band = 1; nbias       │     │                          │ buffer: 2 NMOS followers,
                                           │  core: PMOS pair, MIM-coupled  │  gates MIM-coupled, biased
   L1 4.0 nH (Q 12) ═════════════ tp ══════╪═════════════════════ tn        ├─ from a replica; nfet sinks
   L2a 4.25 nH ─ la ─ Cb ─ bandsw ─ Cb ─ lb ─ L2b 4.25 nH                   │  outp, outn → 100 fF each
   (the switch at L2's virtual ground)     │  core: NMOS pair, DC-coupled   │
   capbank: 4-bit binary + 3-bit trim + cfix, MIM - nfet - MIM units
   varactor: PMOS pair, n-well at vdd, S/D at vtune, gates MIM-coupled

   bandsel (RTL): clk_ref, rst_n, en, start, target[11:0], div_clk ──► band, code[3:0], busy, done, error
   (div_clk is the synthesizer's VCO / 16, counted over 256 clk_ref cycles)
```

## Results

The figures below come from one run: `.ci/run` (`make test`) in a fresh clone of commit
dfae48a with an empty HOME, on 2026-12-25, which ended with every configuration SIGNOFF PASS
or SIGNOFF OPEN and every planted fault caught. In every whole-macro transistor figure the
core, varactor, capacitor array and band switch are their extracted layouts (capacitance
only, fingers merged) and the tail, buffer and inductors are schematic, so signoff calls these
netlists "schematic of tail, buffer"; the Source column says "extracted blocks". "Model" is
the Python model that each bench builds at its corner from that corner's block simulations
(of the same extracted blocks). "Worst" is the worst of the five corners (tt; ss_cold and
ss_hot at 1.62 V, -40 and 85 C; ff_cold and ff_hot at 1.98 V), after one trim at 27 C and
1.8 V.

| Row (specification) | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Coverage, lowest frequency after trim | <= 1100 MHz | 1048.5 MHz | 1076.4 MHz (ff_cold) | met | extracted blocks |
| Coverage, highest frequency after trim | >= 1900 MHz | 1994.4 MHz | 1958.8 MHz (ff_cold) | met | extracted blocks |
| Overlap, adjacent sampled codes and the two bands | >= 20 MHz | 63.0 MHz | 55.1 MHz (ff_cold) | met | extracted blocks |
| Kvco spread over 0.3 to 1.5 V | <= 4.0 (stretch 3.4) | 3.14 | 3.67 (ss_hot) | met; stretch missed at ss_hot | extracted blocks |
| Differential tank swing, least | >= 0.6 V | 0.909 V | 0.703 V (ff_hot) | met | extracted blocks |
| Differential tank swing, largest | <= 1.6 V | 1.218 V | 1.316 V (ss_cold) | met | extracted blocks |
| Buffer output into 100 fF, peak a side | >= 0.2 V | 0.346 V | 0.264 V (ff_hot) | met | extracted blocks |
| Model agreement, 24 sampled points | <= 1% | 0.43% | 0.62% (ff_cold) | met | model and extracted blocks |
| Start-up to 90% after enable, code 15, both bands | <= 200 ns | 55.5 ns | 96.3 ns (ss_cold) | met | extracted blocks |
| Supply current, largest over the sampled codes | <= 9 mA (tt) | 6.40 mA | | met | extracted blocks |
| Monotonic: 32 settings at vtune 0.9 V, reversals | 0 (tt) | 0 | | met | extracted blocks |
| MSB overlap under mismatch, 8 fixed-seed samples | >= 20 MHz (tt) | 80.0 MHz (least sample) | | met | extracted blocks |
| Model coverage, lowest frequency after trim, every code | <= 1100 MHz | 1049.6 MHz | 1080.6 MHz (ff_cold) | met | model |
| Model coverage, highest frequency after trim, every code | >= 1900 MHz | 1995.1 MHz | 1958.9 MHz (ff_cold) | met | model |
| Model overlap, every adjacent code and the two bands | >= 20 MHz | 60.7 MHz | 52.7 MHz (ff_cold) | met | model |
| Phase noise at 1 MHz, top of the low band (estimate) | <= -108 dBc/Hz (stretch -114) | -125.8 dBc/Hz | -123.5 dBc/Hz (ff_hot) | met, stretch met | model |
| Phase noise at 1 MHz, top of the high band (estimate) | <= -108 dBc/Hz (stretch -114) | -123.2 dBc/Hz | -121.5 dBc/Hz (ff_hot) | met, stretch met | model |
| Band-select bench: searches that missed | 0 | 0 of 284 | | met | RTL in Icarus, model table at tt |
| Band-select bench: targets across 1.1 to 1.9 GHz | >= 64 | 140 | | met | RTL in Icarus |
| Reset test: unknown outputs | 0 | 0 | | met | RTL in Icarus |
| Stock flow: routing and antenna violations | 0 | 0 | | met | OpenROAD, sky130hd |
| Stock flow: setup / hold slack, slow corner, 5% derate | >= 0 ns | 1.236 / 0.330 ns | | met | OpenROAD, sky130hd |
| Stock flow: setup / hold slack, fast corner, 5% derate | >= 0 ns | 6.401 / 0.158 ns | | met | OpenROAD, sky130hd |
| Before trim, at the nominal trim code 4 (quoted) | none | 1037.9 to 1947.7 MHz | 995.4 (ss_hot) to 2028.8 MHz (ff_hot) | printed | extracted blocks |

The trim procedure, with the model's sensitivities, picks code 1 at both slow corners, 3 at
tt and 5 at both fast corners, on transistors and on the model alike, so a code stays in
reserve at both ends; coverage after trim keeps at least 1.76% at the low edge and 3.10% at the
high edge at every corner on the model (both at ff_cold). The project's own rows, in signoff/isstune.toml, are
listed next.

| Row (project) | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Device stress, tune points: largest \|Vgs\|, \|Vgd\|, \|Vds\| | <= 1.98 V | 1.867 V | 1.981 V (ff_hot) | missed at ff_cold and ff_hot by under 1 mV: open, three attempts | extracted blocks |
| Device stress through enable and start-up | <= 1.98 V | 1.817 V | 1.996 V (ff_cold) | missed at ff_cold and ff_hot: open, three attempts | extracted blocks |
| vtune monotonic, 7 points at each band end | 0 (tt) | 0 | | met | extracted blocks |
| Varactor large-signal C-V, reversals over 13 vtune points | 0 | 0 | 0 | met | block simulation |
| Band-select bench against each corner's model table | 0 | 0 of 284 | 0 at every corner | met | RTL in Icarus, model |
| Frequency settling after a band or MSB step (stretch) | <= 1000 ns | 432 ns | | printed: 386 ns at ss_cold | extracted blocks |

Each drawn block also has its own configuration (kind analog), signed off on its extracted
layout at tt, ss_hot and ff_cold with DRC (KLayout and Magic) and LVS (netgen), in the same run.

| Block | Size | Row | Limit | Worst (corner) | Verdict |
|---|---|---|---|---|---|
| core | 72 x 53 um | gmn + gmp at 5.0 mA | >= 37 mS | 38.4 mS (ss_hot) | PASS |
| varactor | 166 x 160 um | C at 1.5 V over C at 0.3 V | >= 3.27 | 3.364 (ff_cold) | PASS |
| capbank | 117,000 um2 | LSB step | 0.1216 to 0.1644 pF | 0.1248 to 0.1631 pF | PASS |
| bandsw | 260 x 162 um | Ron with both DC blocks at 1.7 GHz | <= 1.7 Ohm | 1.835 Ohm (ss_hot) | OPEN |

The band-select logic synthesises to 1277 cells (11,629 um2) and is placed and routed by the
stock flow on a 205 x 205 um die at 36% utilisation. Four planted faults are each caught in
that run: the core's PMOS gate-bias resistors 100 times too long (start-up row), the
varactor's n-well tied to vtune (the model bench's C-V row), the capacitor array's MSB drawn
one unit short (LVS of the array) and the successive approximation's comparison reversed
(band-select bench).

signoff/crossings.toml keeps the cases that failed at the corner crossings as rows; the
crossings' results are in "Isstune at the corner crossings". The Isstune datasheet has the ports,
blocks, model, trim procedure, band-select logic and the curves. Every open item, with its
reason, is in signoff/pending, which `make test` prints.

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

`.ci/run` installs what the tests use and runs `make test`. The run of commit dfae48a on
8 cores took 26 minutes of wall time and 144 CPU-minutes (`time` of the whole run). The macro's
configuration takes most of it: its benches (18 minutes on 8 cores with the other
configurations running beside it) and then its three planted faults one after another
(7 minutes). The tune bench's 26 transistor points of about 10 s each at 5 corners and
4 crossings, the model bench's block decks (two sets at each corner but tt), the start-up and
sweep benches, the flow (about 7 minutes on one core) and the faults' reruns make up the CPU
count. On 2 cores expect about 80 minutes.
The last run, of commit 8eca86c (one more drive amplitude for the model, 0.4 V, so that the
crossings' tune bench solves at ff_caphi_hv), was green with the same verdicts and every fault
caught; it took 49 minutes and 195 CPU-minutes because the machine was shared with other
simulation work at the time. Its model rows moved by under 1 MHz and 0.1 dB from the table
above, and the model agreed with the transistors within 0.21% to 0.61%.

## Repository

- `xschem/` leaf cells (core, tail, varactor, capbank with its generator gen_capbank.py, bandsw, buffer)
- `layout/` Magic Tcl scripts of the drawn blocks (core, varactor, capbank, bandsw)
- `spice/` the assembly (isstune.spice) and the inductor models
- `benches/` bench decks and scripts (tune, startup, sweep, msb, bandswitch, model, logic, flow) and block decks in blocks/
- `isstune/` Python: block simulations (blocks.py) and the model (model.py), measurements (measure.py), the production trim (trim.py), the band-select bench runner (logicsim.py), flow report reading (flowreport.py), finger merging of extracted netlists (netlist.py)
- `rtl/` the band-select search, `tb/` its self-checking bench and reset test, `flow/` its stock-flow configuration and constraints
- `signoff/` the configurations (macro, crossings, four blocks), the locked limits copy and the open list
- `tests/` pytest, test inputs in cases/, planted faults in faults/
- `doc/` datasheet, crossings, design review table, design failures, plots and their scripts
