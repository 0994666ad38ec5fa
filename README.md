# Isstune

Isstune is a 1.1 to 1.9 GHz LC voltage-controlled oscillator hard macro on SKY130 (sky130A)
for the frequency synthesizer of a sub-2 GHz transceiver. Its main figure is a Kvco spread
within 4 to 1 across the whole range, which it gets by resonator switching: an nfet at the
virtual ground of L2, behind two DC-blocking MIM capacitors, places L2 across L1 for the high
band, so the low band runs on L1 alone and the high band on L1 in parallel with L2. Both bands
share a 4-bit binary MIM array, a 3-bit production trim and a PMOS varactor pair; a
complementary cross-coupled core, a PMOS tail mirror and a common-drain buffer complete it.
This is the first cut on transistors (xschem schematics, no layout yet); the Python model,
the band-select logic and the layouts are on the open list (signoff/pending).

## Block diagram

```
 vdd ──┬───────────────────────────────────┬────────────────────────────────┐
 iref ─┤ tail: NMOS diode, x8 pre-mirror → │                                │
 en  ──┤  PMOS diode; leg A always,        ├── top (4 pF to vss)            │
 band ─┘  leg B when band = 1; nbias       │     │                          │ buffer: 2 NMOS followers,
                                           │  core: PMOS pair, MIM-coupled  │  gates MIM-coupled, biased
   L1 4.0 nH (Q 12) ═════════════ tp ══════╪═════════════════════ tn        ├─ from a replica; nfet sinks
   L2a 3.45 nH ─ la ─ Cb ─ bandsw ─ Cb ─ lb ─ L2b 3.45 nH                   │  outp, outn → 100 fF each
   (the switch at L2's virtual ground)     │  core: NMOS pair, DC-coupled   │
   capbank: 4-bit binary + 3-bit trim + cfix, MIM - nfet - MIM units          │
   varactor: PMOS pair, n-well at vdd, S/D at vtune, gates MIM-coupled
```

## Results

All figures below are from the schematic (transistors, no layout extracted) and come from
one run: `make test` (`signoff run signoff/isstune.toml`) in a fresh clone of commit c87b961,
on 2026-12-24, which ended SIGNOFF OPEN with the planted fault caught. Nothing here comes
from the Python model or from a layout yet. "Worst" is the worst corner of the five (tt;
ss_cold and ss_hot at 1.62 V, -40 and 85 C; ff_cold and ff_hot at 1.98 V), after one trim
at 27 C and 1.8 V.

| Row (specification) | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Coverage, lowest frequency after trim | <= 1100 MHz | 1047.8 MHz | 1079.5 MHz (ff_cold) | met |
| Coverage, highest frequency after trim | >= 1900 MHz | 1980.2 MHz | 1974.1 MHz (ff_cold) | met |
| Overlap, adjacent sampled codes and the two bands | >= 20 MHz | 62.8 MHz | 31.8 MHz (ff_cold) | met |
| Kvco spread over 0.3 to 1.5 V (63 to 177 MHz/V at tt) | <= 4.0 (stretch 3.4) | 2.80 | 3.23 (ss_hot) | met, stretch met |
| Differential tank swing, least | >= 0.6 V | 0.917 V | 0.763 V (ff_hot) | met |
| Differential tank swing, largest | <= 1.6 V | 1.238 V | 1.331 V (ss_cold) | met |
| Buffer output into 100 fF, peak a side (main function) | >= 0.2 V | 0.351 V | 0.288 V (ff_hot) | met |
| Start-up to 90% after enable, code 15, both bands | <= 200 ns | 33.4 ns | 83.0 ns (ss_cold) | met |
| Supply current, largest over the sampled codes | <= 9 mA (tt) | 6.33 mA | | met |
| Monotonic: 32 settings at vtune 0.9 V, reversals | 0 (tt) | 0 | | met |
| MSB overlap under mismatch, 8 fixed-seed samples | >= 20 MHz (tt) | 86.5 MHz (least sample) | | met |
| Model agreement with transistors | <= 1% | not measured | | open: no model yet |
| Model coverage, overlap and phase noise rows | see limits | not measured | | open: no model bench yet |
| Band-select logic bench, reset test and flow slack | see limits | not measured | | open: no logic yet |
| Before trim, at trim code 2 (quoted) | none | 1057.0 to 2018.0 MHz | 1006.7 (ss_hot) to 2120.9 MHz (ff_hot) | printed |

The project's own rows, in signoff/isstune.toml:

| Row (project) | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Device stress, tune points: largest \|Vgs\|, \|Vgd\|, \|Vds\| | <= 1.98 V | 1.89 V | 2.08 V (ff_hot) | missed at ff_cold and ff_hot: open |
| Device stress through enable and start-up | <= 1.98 V | 1.95 V | 2.11 V (ff_hot) | missed at ff_cold and ff_hot: open |
| vtune monotonic, 7 points at each band end | 0 (tt) | 0 | | met |
| Frequency settling after a band or MSB step (stretch) | <= 1000 ns | 408 ns | | printed: 287 ns at ss_cold |

Trim codes picked by the trim procedure: 3 at tt, 0 at both slow corners, 6 at both fast
corners (the plan wanted a code in reserve at every corner: open). Each band settles on its
main mode in the start-up bench (1131 and 1501 MHz at tt, code 15). The datasheet
(doc/datasheet.md) has the ports, blocks and the trim procedure, and doc/tune_tt.png the tune
bench's points at tt. Every open item, with its reason, is in signoff/pending, which
`make test` prints.

## What it needs, and what counts as signed off

The project's sign-off is `signoff`, a tool that the project needs (on PATH), with ngspice 45,
xschem and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/isstune.toml` runs every
bench at the specification's corners and judges each figure against the locked limits; its
last line is the verdict, and only **SIGNOFF PASS** is signed off. While items stand in
signoff/pending, the run ends SIGNOFF OPEN.

From a fresh clone:

```
make run     # the main job: bench tune at the typical corner (band edges, overlap, Kvco spread, swing, current)
make test    # the tests: pytest, then signoff run on each configuration in signoff/, then the open list
```

`.ci/run` installs what the tests use and runs `make test`. On 8 cores it took 9 minutes
(7 for the benches at every corner, 2 for the planted fault's reruns of the start-up bench);
on 2 cores expect about four times that.

## Repository

- `xschem/` leaf cells (core, tail, varactor, capbank with its generator gen_capbank.py, bandsw, buffer)
- `spice/` the assembly (isstune.spice) and the inductor models
- `benches/` bench decks and scripts (tune, startup, sweep, msb, bandswitch) and block decks in blocks/
- `isstune/` Python: measurements (measure.py) and the production trim (trim.py)
- `signoff/` the configuration, the locked limits copy and the open list
- `tests/` pytest, test inputs in cases/, planted faults in faults/
- `doc/` datasheet, design review table, design failures
