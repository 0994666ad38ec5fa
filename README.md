# Isstune

Isstune is a 1.1 to 1.9 GHz LC voltage-controlled oscillator hard macro on SKY130 (sky130A)
for the frequency synthesizer of a sub-2 GHz transceiver. Its main figure is a Kvco spread
within 4 to 1 across the whole range, which it gets by resonator switching: an nfet at the
virtual ground of L2, behind two DC-blocking MIM capacitors, places L2 across L1 for the high
band, so the low band runs on L1 alone and the high band on L1 in parallel with L2. Both bands
share a 4-bit binary MIM array, a 3-bit production trim and a PMOS varactor pair; a
complementary cross-coupled core, a PMOS tail mirror and a common-drain buffer complete it.
The core, varactor, capacitor array and band switch are drawn in Magic and simulated from
their extracted netlists; the tail, buffer and inductors are schematic. The Python model and
the band-select logic are on the open list (signoff/pending).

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
   capbank: 4-bit binary + 3-bit trim + cfix, MIM - nfet - MIM units          │
   varactor: PMOS pair, n-well at vdd, S/D at vtune, gates MIM-coupled
```

## Results

The figures below come from one run: `.ci/run` (`make test`) in a fresh clone of commit
6cb93a3 with an empty HOME, on 2026-12-25, which ended with every configuration SIGNOFF PASS
or SIGNOFF OPEN and the planted faults caught. In every whole-macro figure the core, varactor,
capacitor array and band switch are their extracted layouts (capacitance only, fingers
merged), while the tail, buffer and inductors are schematic, so signoff calls these netlists
"schematic of tail, buffer"; the Source column says "extracted blocks" for them. "Worst" is
the worst of the five corners (tt; ss_cold and ss_hot at 1.62 V, -40 and 85 C; ff_cold and
ff_hot at 1.98 V), after one trim at 27 C and 1.8 V. Nothing here comes from the Python
model, which is not built yet.

| Row (specification) | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Coverage, lowest frequency after trim | <= 1100 MHz | 1048.5 MHz | 1076.4 MHz (ff_cold) | met | extracted blocks |
| Coverage, highest frequency after trim | >= 1900 MHz | 1994.4 MHz | 1958.8 MHz (ff_cold) | met | extracted blocks |
| Overlap, adjacent sampled codes and the two bands | >= 20 MHz | 63.0 MHz | 55.1 MHz (ff_cold) | met | extracted blocks |
| Kvco spread over 0.3 to 1.5 V | <= 4.0 (stretch 3.4) | 3.14 | 3.67 (ss_hot) | met; stretch missed at ss_hot | extracted blocks |
| Differential tank swing, least | >= 0.6 V | 0.909 V | 0.703 V (ff_hot) | met | extracted blocks |
| Differential tank swing, largest | <= 1.6 V | 1.218 V | 1.316 V (ss_cold) | met | extracted blocks |
| Buffer output into 100 fF, peak a side | >= 0.2 V | 0.346 V | 0.264 V (ff_hot) | met | extracted blocks |
| Start-up to 90% after enable, code 15, both bands | <= 200 ns | 55.5 ns | 96.3 ns (ss_cold) | met | extracted blocks |
| Supply current, largest over the sampled codes | <= 9 mA (tt) | 6.40 mA | | met | extracted blocks |
| Monotonic: 32 settings at vtune 0.9 V, reversals | 0 (tt) | 0 | | met | extracted blocks |
| MSB overlap under mismatch, 8 fixed-seed samples | >= 20 MHz (tt) | 80.0 MHz (least sample) | | met | extracted blocks |
| Model agreement with transistors | <= 1% | not measured | | open: no model yet | not run |
| Model coverage, overlap and phase noise rows | see limits | not measured | | open: no model bench yet | not run |
| Band-select logic bench, reset test and flow slack | see limits | not measured | | open: no logic yet | not run |
| Before trim, at the nominal trim code 4 (quoted) | none | 1037.9 to 1947.7 MHz | 995.4 (ss_hot) to 2028.8 MHz (ff_hot) | printed | extracted blocks |

Coverage after trim keeps at least 2.1% at the low edge and 3.1% at the high edge at every
corner. The trim procedure picks code 1 at both slow corners, 3 at tt and 5 at both fast
corners, so a code stays in reserve at both ends. The project's own rows, in
signoff/isstune.toml, are listed next.

| Row (project) | Limit | tt | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| Device stress, tune points: largest \|Vgs\|, \|Vgd\|, \|Vds\| | <= 1.98 V | 1.867 V | 1.981 V (ff_hot) | missed at ff_cold and ff_hot by under 1 mV: open, three attempts | extracted blocks |
| Device stress through enable and start-up | <= 1.98 V | 1.817 V | 1.996 V (ff_cold) | missed at ff_cold and ff_hot: open, three attempts | extracted blocks |
| vtune monotonic, 7 points at each band end | 0 (tt) | 0 | | met | extracted blocks |
| Frequency settling after a band or MSB step (stretch) | <= 1000 ns | 432 ns | | printed: 386 ns at ss_cold | extracted blocks |

Each drawn block also has its own configuration (kind analog), signed off on its extracted
layout at tt, ss_hot and ff_cold with DRC (KLayout and Magic) and LVS (netgen), in the same run.

| Block | Size | Row | Limit | Worst (corner) | Verdict |
|---|---|---|---|---|---|
| core | 72 x 53 um | gmn + gmp at 5.0 mA | >= 37 mS | 38.4 mS (ss_hot) | PASS |
| varactor | 166 x 160 um | C at 1.5 V over C at 0.3 V | >= 3.27 | 3.364 (ff_cold) | PASS |
| capbank | 117,000 um2 | LSB step | 0.1216 to 0.1644 pF | 0.1248 to 0.1631 pF | PASS |
| bandsw | 260 x 162 um | Ron with both DC blocks at 1.7 GHz | <= 1.7 Ohm | 1.835 Ohm (ss_hot) | OPEN |

signoff/crossings.toml keeps the cases that failed at the corner crossings as rows; the
crossings' results are in doc/crossings.md. The datasheet (doc/datasheet.md) has the ports,
blocks, trim procedure and band-select rules; doc/layout_core.png and doc/layout_capbank.png
show the drawn core and array. Every open item, with its reason, is in signoff/pending, which
`make test` prints.

## What it needs, and what counts as signed off

The project's sign-off is `signoff`, a tool that the project needs (on PATH), with ngspice 45,
xschem, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. `signoff run
signoff/isstune.toml` runs every bench at the specification's corners and judges each figure
against the locked limits; its last line is the verdict, and only **SIGNOFF PASS** is signed
off. While items stand in signoff/pending, the run ends SIGNOFF OPEN.

From a fresh clone:

```
make run        # the main job: bench tune at the typical corner, with its progress in points
make test       # the tests: pytest, then signoff run on each configuration in signoff/, then the open list
make crossings  # every bench of signoff/crossings.toml at every crossing (outside CI, about 40 minutes)
make plots      # datasheet plots from the last signoff run and the drawn core and array
```

`make run` prints every figure of the tune bench and then ends with make's Error 1: the bench
has no model_agreement figure until the Python model exists, so `signoff sim` exits non-zero.

`.ci/run` installs what the tests use and runs `make test`. On 8 cores it took 19 minutes
of wall time (1110 s; 1228 s in an earlier run of the same benches). The CPU count is about 90 minutes, from the file times of that run:
the tune bench runs 26 points of about 10 s each at 5 corners and 4 crossings (about
39 minutes); the start-up bench runs three 300 ns transients of about 1 minute each at
5 corners, and again for the planted fault (about 32 minutes); the sweep (46 points) and MSB
benches (8 samples of 8 points) take about 17 minutes; layout, extraction and the four
blocks' DRC, LVS and benches take about 3 minutes. On 2 cores expect about 50 minutes.

## Repository

- `xschem/` leaf cells (core, tail, varactor, capbank with its generator gen_capbank.py, bandsw, buffer)
- `layout/` Magic Tcl scripts of the drawn blocks (core, varactor, capbank, bandsw)
- `spice/` the assembly (isstune.spice) and the inductor models
- `benches/` bench decks and scripts (tune, startup, sweep, msb, bandswitch) and block decks in blocks/
- `isstune/` Python: measurements (measure.py), the production trim (trim.py), finger merging of extracted netlists (netlist.py)
- `signoff/` the configurations (macro, crossings, four blocks), the locked limits copy and the open list
- `tests/` pytest, test inputs in cases/, planted faults in faults/
- `doc/` datasheet, crossings, design review table, design failures, plots and their scripts
