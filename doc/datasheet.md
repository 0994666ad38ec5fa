# Isstune datasheet

Isstune is a 1.1 to 1.9 GHz LC voltage-controlled oscillator hard macro on SKY130 (sky130A,
1.8 V devices) for the frequency synthesizer of a sub-2 GHz transceiver. Resonator switching
holds its Kvco spread within 4 to 1 across the whole range. The low band runs on L1 alone and
the high band on L1 in parallel with L2, switched by an nfet at L2's virtual ground behind two
DC-blocking MIM capacitors. Both bands share one 4-bit binary MIM array, a 3-bit production
trim and one PMOS varactor pair. A band-select search in SystemVerilog sets the band and code
for the synthesizer, and a Python model built from block simulations carries the trim and the
phase-noise estimate.

The core, varactor, capacitor array and band switch are drawn in Magic and simulated from their
extracted netlists (capacitance only, parallel fingers merged); the tail, buffer and inductors
are schematic. Every result names its source and the run that made it.

## 1. Ports

The macro's ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |
| iref | in | 50 uA into the pin from a current source (the tail's NMOS diode sinks it) |
| en | in | 1 = oscillate; 0 = tail, pre-mirror and buffer off, band switch nodes held at vdd/20 |
| band | in | 1 = high band (L1 in parallel with L2), 0 = low band (L1) |
| b3..b0 | in | capacitance code, b3 = MSB; more code gives more C and a lower frequency |
| t2..t0 | in | trim code, nominal 4, 0.12 pF differential a step; more code gives a lower frequency |
| vtune | in | 0.3 to 1.5 V; more vtune gives a lower frequency (Kvco is negative) |
| outp, outn | out | source-follower outputs, DC about 0.75 V, each into a 100 fF AC-coupled divider input |

## 2. Operating conditions

The macro is specified over the conditions below; the corners of the results combine them.

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Tuning voltage | 0.3 to 1.5 V (0.9 V during band selection) |
| Reference current | 50 uA, source resistance at least 1 MOhm |
| Digital inputs | 0 / vdd |
| Inductors | lumped, Q = 12 at 1.45 GHz, outside the drawn core |
| Corners | tt (1.8 V, 27 C); ss_cold, ss_hot (1.62 V, -40 and 85 C, MIM and poly high); ff_cold, ff_hot (1.98 V, -40 and 85 C, MIM and poly low) |
| Trim | once, at 27 C and 1.8 V |

## 3. Blocks

Each block is one leaf cell (xschem/), and the reason for each size is given beside its
device. The table gives the blocks and their main sizes.

| Block | Description | Main sizes |
|---|---|---|
| core | NMOS pair DC cross-coupled; PMOS pair cross-coupled through MIM, gates biased at 0 V through 25 kOhm, n-well at top; ABBA quads with end dummies and guard rings | NMOS and PMOS 160/0.15 um, 1.6 pF coupling; 72 x 53 um drawn |
| tail | iref into an NMOS diode, x8 pre-mirror (0.4 mA) into a PMOS diode; PMOS leg A 2.6 mA always, leg B 1.7 mA in the high band; nbias for the buffer | legs L = 0.5 um, 840 and 550 um wide |
| varactor | inversion-mode pfet pair, n-well at vdd, S/D at vtune, gates MIM-coupled (10.5 pF a side) and biased at 0.1 V; halves mirrored | 5 x 132/0.5 um a side; 166 x 160 um drawn |
| capbank | 15 LSB units and 7 trim units (MIM, nfet, MIM, switch at the virtual ground), fixed cfix 0.20 pF; switch nodes at vdd/20 on and vdd/2 off; common-centroid array in a ring of dummy units | LSB 0.143 pF, trim step 0.12 pF; 117,000 um2 drawn |
| bandsw | the resonator switch between the L2 halves through two 25 pF DC blocks; 20 um pull-downs to vdd/20 when on; off-state nodes at vdd/2 | 600/0.15 um, about 0.42 pF across it when off; 260 x 162 um drawn |
| buffer | two NMOS source followers, gates MIM-coupled and biased from a replica, nfet sinks of 0.8 mA mirrored from nbias | 48/0.15 um followers |
| bandsel | band-select search, synchronous to clk_ref, counter in the div_clk domain | 1277 cells of sky130_fd_sc_hd, 205 x 205 um routed |

The assembly (spice/isstune.spice) joins the leaf cells with L1 (4.0 nH differential) and
L2 (8.5 nH differential, two 4.25 nH halves), and adds 30 fF of estimated tank wiring a side.
No block has a feedback amplifier and none is self-biased (the tail is fed from iref), so the
oscillator's own start-up is the only start-up row.

## 4. Band plan

The two bands and their overlap at the typical corner after trim are given below, from the
tune bench on transistors and from the model at every code.

| | Low band (L1) | High band (L1 in parallel with L2) |
|---|---|---|
| Lowest frequency: code 15, vtune 1.5 V | 1048.5 MHz | 1359.4 MHz |
| Highest frequency: code 0, vtune 0.3 V | 1463.5 MHz | 1994.4 MHz |
| Average Kvco over 0.3 to 1.5 V, sampled codes | -63.4 to -124.8 MHz/V | -85.3 to -199.3 MHz/V |
| Least overlap of adjacent codes, every code (model) | 60.7 MHz | 82.9 MHz |

Low band code 0 and high band code 15 overlap by 102.3 MHz on transistors and 106.2 MHz on the
model. All figures are at trim code 3, from the tune bench (extracted blocks) and the model
bench at tt in the run of section 8.

## 5. Model

isstune/model.py builds the tank of one corner from the block simulations that the same run
makes at that corner (isstune/blocks.py): the core, tail and buffer driven at tp and tn by a
sine of 0.5 to 1.7 V at two frequencies a band, the varactor at 13 vtune points and the same
amplitudes, each reduced to its admittance at the fundamental and its third-harmonic current;
the capacitor array with each bit on alone (.ac); the tank's passive part (L1, the L2 branch
with its DC blocks and band switch, the wiring) by .ac from 0.8 to 7.2 GHz; and the core's
differential noise current at its operating point (.noise). The oscillator runs where

    Y_tank(f) + Y_active(A, f) + Y_varactor(vtune, A, f) + Y_array(code, trim, f) = 0

Re Y = 0 sets the amplitude A. The frequency is where the imaginary part, plus the third
harmonic's reactive power 3 B(3f) |V3/A|^2, is zero; without that term the model reads up to
1.3% high where the varactor's swing is largest. The phase noise at 1 MHz is an estimate:

    L = 10 log10(S_i Rp^2 (f0 / (2 Q df))^2 / A^2),  S_i = core noise + 4 k T / Rp

at the top of each band (code 0, vtune 0.3 V), with Rp and Q from the tank's admittance at f0.
The model bench prints the model's figures at every corner, and the tune bench holds the model
of its own corner to its 24 transistor points (model_err_pct).

## 6. Production trim

The trim reads the buffer frequency at the two coverage edges at 27 C and 1.8 V at the nominal
trim code 4: the low band's bottom (code 15, vtune 1.5 V) and the high band's top (code 0, vtune
0.3 V). isstune/trim.py predicts both edges at every trim code from the model's own edges,
f(code) = f_read f_model(code) / f_model(4), and takes the code that maximises the smaller margin
to 1.1 and 1.9 GHz; ties go to the code nearer nominal. It rejects a missing, non-finite or
non-positive reading and edges in the wrong order. The first-order step (df/f = -dC/2C) stands
in only when no model is given. The codes chosen at the corners follow.

| Corner | Trim code, tune bench | Trim code, model bench | Edges before trim (transistors) | Margins after trim, low / high edge (model) |
|---|---|---|---|---|
| tt | 3 | 3 | 1037.9 / 1947.7 MHz | 4.59 / 5.01% |
| ss_cold | 1 | 1 | 1000.0 / 1884.7 MHz | 6.00 / 7.38% |
| ss_hot | 1 | 1 | 995.4 / 1890.8 MHz | 6.51 / 7.89% |
| ff_cold | 5 | 5 | 1086.5 / 2000.0 MHz | 1.76 / 3.10% |
| ff_hot | 5 | 5 | 1083.3 / 2028.8 MHz | 2.45 / 4.30% |

The tune bench takes its readings on transistors at 27 C and 1.8 V and the model's edges from
its own corner; the model bench takes both from its model at 27 C and 1.8 V. Every corner
leaves a code in reserve at both ends.

## 7. Band-select logic

rtl/bandsel.sv sets band and code for a target frequency with vtune held at 0.9 V. Its ports
are listed below.

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | reference clock, up to 52 MHz |
| rst_n | in | asynchronous reset of both clock domains, active low |
| en | in | the VCO's enable; low ends a search with done and error |
| start | in | a rising edge while idle begins a search |
| target[11:0] | in | the target as a count of div_clk over 256 clk_ref cycles |
| div_clk | in | VCO / 16, asynchronous to clk_ref |
| band, code[3:0] | out | to the macro; held between searches |
| busy | out | high from start to the end of the search |
| done, error | out | done high from the end of a search to the next start; error with done when the search was aborted or a window got no closed flag |

The synthesizer computes the target from its own reference, so the logic needs no reference
frequency: at 52 MHz, 1.9 GHz is about 584 counts, and at 26 MHz about 1169. A search runs as
follows:
1. It waits until en has been high for 64 clk_ref cycles.
2. It counts low band code 0, then high band code 15. A target at or below the first takes the
   low band and at or above the second the high band. Between them the threshold lies
   REACH_WEIGHT / 256 of the way from the first, so that it falls inside the overlap of the two
   settings' tuning ranges.
3. In the chosen band, a 4-step successive approximation finds the code c whose count is the
   least at or above the target.
4. One reading of the neighbour not yet counted; c + 1 takes the target only within its weighted
   share of the gap between the two counts, because from 0.9 V a code reaches far less up than
   down.
A count window is 256 clk_ref cycles; the counter runs in the div_clk domain behind a two-flop
synchroniser and is read after a synchronised closed flag. The parameters are given below.

| Parameter | Value | At 52 MHz | Reason |
|---|---|---|---|
| EN_WAIT | 64 cycles | 1.23 us | at least 1 us after en, 13 times the slowest start-up to 90% (96 ns) |
| BAND_WAIT | 64 cycles | 1.23 us | after a band change: 2.8 times the 432 ns settling of the bandswitch bench |
| CODE_WAIT | 16 cycles | 0.31 us | after a code change: 2.7 times the 112 ns MSB settling at ss_cold |
| CLOSE_TIMEOUT | 32 cycles | 0.62 us | a window with no closed flag ends the search with done and error |
| REACH_WEIGHT | 57 / 256 | | 256 r_up / (r_up + r_down) of the typical model: low band code 0 reaches 24 MHz up, high band code 15 84 MHz down (58 / 256 from the table of section 8's run) |

A search takes at most 7 count windows, about 35 us at 52 MHz. The waits are counted in
clk_ref cycles at the fastest reference, so a slower reference only lengthens them.

## 8. Results

The results below come from one run, `.ci/run` in a fresh clone of commit dfae48a with an
empty HOME (2026-12-25), the run that the README names. Min, typical and max are over the five
corners, typical at tt; the whole-macro transistor figures use the extracted core, varactor,
capacitor array and band switch with the schematic tail, buffer and inductors ("extracted
blocks"). The specification's rows on transistors come first.

| Parameter | Min (corner) | Typical | Max (corner) | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency after trim | 1028.4 MHz (ss_hot) | 1048.5 MHz | 1076.4 MHz (ff_cold) | <= 1100 MHz | extracted blocks |
| Highest frequency after trim | 1958.8 MHz (ff_cold) | 1994.4 MHz | 2050.0 MHz (ss_hot) | >= 1900 MHz | extracted blocks |
| Least overlap, sampled adjacent codes and the bands | 55.1 MHz (ff_cold) | 63.0 MHz | 68.4 MHz (ff_hot) | >= 20 MHz | extracted blocks |
| Kvco spread over 0.3 to 1.5 V | 2.68 (ff_cold) | 3.14 | 3.67 (ss_hot) | <= 4.0 (stretch 3.4) | extracted blocks |
| Least differential swing, peak | 0.703 V (ff_hot) | 0.909 V | 0.995 V (ff_cold) | >= 0.6 V | extracted blocks |
| Largest differential swing, peak | 1.021 V (ff_hot) | 1.218 V | 1.316 V (ss_cold) | <= 1.6 V | extracted blocks |
| Least buffer output, peak a side into 100 fF | 0.264 V (ff_hot) | 0.346 V | 0.391 V (ff_cold) | >= 0.2 V | extracted blocks |
| Start-up to 90%, code 15 | 43.5 ns (ff_cold) | 55.5 ns | 96.3 ns (ss_cold) | <= 200 ns | extracted blocks |
| Supply current | | 6.40 mA | | <= 9 mA at tt | extracted blocks |
| Model against transistors, 24 points | 0.22% (ff_hot) | 0.43% | 0.62% (ff_cold) | <= 1% | model and extracted blocks |
| MSB overlap under mismatch, 8 samples at tt | 80.0 MHz | | 81.0 MHz | >= 20 MHz | extracted blocks |
| Device stress, tune points (project row) | 1.867 V (tt) | 1.867 V | 1.981 V (ff_hot) | <= 1.98 V | extracted blocks |
| Device stress, enable and start-up (project row) | 1.660 V (ss_hot) | 1.817 V | 1.996 V (ff_cold) | <= 1.98 V | extracted blocks |

The two device-stress rows miss at the fast corners by 1 and 16 mV and stand in
signoff/pending after three recorded attempts.

The model's rows, built at each corner from that corner's block simulations, follow.

| Parameter | Min (corner) | Typical | Max (corner) | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency after trim, every code | 1028.4 MHz (ss_hot) | 1049.6 MHz | 1080.6 MHz (ff_cold) | <= 1100 MHz | model |
| Highest frequency after trim, every code | 1958.9 MHz (ff_cold) | 1995.1 MHz | 2049.9 MHz (ss_hot) | >= 1900 MHz | model |
| Least overlap, every adjacent code and the bands | 52.7 MHz (ff_cold) | 60.7 MHz | 67.0 MHz (ff_hot) | >= 20 MHz | model |
| Kvco spread, every code | 2.87 (ff_cold) | 3.26 | 3.72 (ss_hot) | quoted | model |
| Phase noise at 1 MHz, low band top (estimate) | -127.0 dBc/Hz (ff_cold) | -125.8 dBc/Hz | -123.5 dBc/Hz (ff_hot) | <= -108 dBc/Hz (stretch -114) | model |
| Phase noise at 1 MHz, high band top (estimate) | -124.4 dBc/Hz (ff_cold) | -123.2 dBc/Hz | -121.5 dBc/Hz (ff_hot) | <= -108 dBc/Hz (stretch -114) | model |
| Varactor C-V reversals, 13 points (project row) | 0 | 0 | 0 | 0 | block simulation |
| Band-select misses against the corner's table (project row) | 0 | 0 | 0 | 0 | RTL in Icarus, model |

The band-select logic's rows and the stock OpenROAD flow (sky130hd, slow and fast corners,
5% derate, clk_ref at 52 MHz) follow.

| Parameter | Value | Limit | Source |
|---|---|---|---|
| Searches that missed, typical table, 26 and 52 MHz references | 0 of 284 | 0 | RTL in Icarus, model table at tt |
| Targets across 1.1 to 1.9 GHz | 140 | >= 64 | RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Routing and antenna violations | 0 | 0 | stock flow |
| Setup / hold slack, slow corner (ss, 100 C, 1.60 V) | 1.236 / 0.330 ns | >= 0 ns | stock flow |
| Setup / hold slack, fast corner (ff, -40 C, 1.95 V) | 6.401 / 0.158 ns | >= 0 ns | stock flow |
| Cells and area after synthesis | 1277 cells, 11,629 um2 | | stock flow |
| Die | 205 x 205 um, 36% utilisation | | stock flow |

The 284 searches include one with en dropped during a count window, the search after it, one
with div_clk stopped and the search after that. The logic bench also runs four tables of the
project's own making (tests/cases); their 43 misses are printed on their own and listed in
signoff/pending.

Items not met stand in signoff/pending with their best figures and reasons. The crossings of
the corners are in "Isstune at the corner crossings".

## 9. Curves

The curves below are drawn by `make plots` from the run of section 8.

![Frequency against vtune](f_vtune.png)

Frequency against vtune for every code of both bands at tt after trim, from the model, with
the tune bench's transistor points as markers.

![Kvco against code](kvco_code.png)

Average Kvco over 0.3 to 1.5 V against code for both bands at tt, from the model and from the
tune bench's transistor points.

![Start-up envelopes](startup_ss_cold.png)

Start-up envelopes at ss_cold, the slowest corner, from the start-up bench on transistors:
low band at vtune 0.9 and 1.5 V and high band at 1.5 V, code 15, with 90% of each final
amplitude marked.

![Phase-noise estimate](phase_noise.png)

Phase-noise estimate at the top of each band at every corner, from the core's .noise current
density and the tank's Q (model).

![Tune bench points at tt](tune_tt.png)

Frequency against code at both tuning ends, both bands, after trim, from the tune bench's
transistor points at tt; the dotted lines are 1.1 and 1.9 GHz.

## 10. Layout

![Drawn core](layout_core.png)

The core as drawn by layout/core.tcl: the two coupling MIMs mirrored about the tank straps,
the PMOS quad in its n-well ring and the NMOS quad in its substrate ring below.

![Drawn capacitor array](layout_capbank.png)

The capacitor array as drawn by layout/capbank.tcl: the common-centroid array in its ring of
dummy units, the tp and tn lines on metal5, the drivers and the vmid divider at the left.
