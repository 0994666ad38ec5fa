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

RESULTS_TABLE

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

`.ci/run` installs what the tests use and runs `make test`. On 8 cores it takes about 25
minutes (about 15 for the benches at every corner, the rest for the planted fault's reruns).

## Repository

- `xschem/` leaf cells (core, tail, varactor, capbank with its generator gen_capbank.py, bandsw, buffer)
- `spice/` the assembly (isstune.spice) and the inductor models
- `benches/` bench decks and scripts (tune, startup, sweep, msb, bandswitch) and block decks in blocks/
- `isstune/` Python: measurements (measure.py) and the production trim (trim.py)
- `signoff/` the configuration, the locked limits copy and the open list
- `tests/` pytest, test inputs in cases/, planted faults in faults/
- `doc/` datasheet, design review table, design failures
