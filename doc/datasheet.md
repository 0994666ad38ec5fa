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
| iref | in | 50 uA into the pin from a current source (the tail's NMOS diode sinks it); the tail mirrors it into the core, the buffer's bias and the varactor's gate bias |
| en | in | 1 = oscillate; 0 = tail, pre-mirror and buffer off, band switch nodes held at vdd/20; each edge starts the tail's one-shot |
| band | in | 1 = high band (L1 in parallel with L2), 0 = low band (L1); each edge starts the tail's one-shot |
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
| Tuning voltage | 0.3 to 1.5 V; V_cal = 1.10 V, held during band selection (section 7) |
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
| tail | iref into an NMOS diode, x8 pre-mirror (0.4 mA) into a PMOS diode; the legs' gate line filtered (150 kOhm, 20.4 pF of MIM to vdd) and bypassed by a one-shot (108 to 148 ns over the corners) after each edge of en and band, and fs, a pulse after a band fall for the band switch, with a 1.0 mA boost leg in its first half; PMOS leg A 2.6 mA always, leg B 1.7 mA in the high band (switched in its drain, held about 60 ns after a band fall), leg C 3.4 mA for about 60 ns after a band rise; ivb 50 uA for the varactor's bias; nbias for the buffer | legs L = 0.5 um, 840, 550 and 1100 um wide |
| varactor | inversion-mode pfet pair, n-well at vdd through 10 kOhm and 1.9 pF, S/D at vtune, gates MIM-coupled (10.5 pF a side), each fed through 1.47 kOhm from vb = ivb x 600 Ohm, about 30 mV (about 30 ns); halves mirrored | 5 x 132/0.5 um a side; 32,600 um2 drawn |
| capbank | 15 LSB units and 7 trim units (MIM, nfet, MIM, switch at the virtual ground), fixed cfix 0.20 pF; switch nodes at vdd/20 on and vdd/2 off (3 kOhm a side divider, low-threshold selectors); the MSB in two gate groups, the second behind 100 kOhm; common-centroid array in a ring of dummy units | LSB 0.143 pF, trim step 0.12 pF; 117,000 um2 drawn |
| bandsw | the resonator switch between the L2 halves through two 25 pF DC blocks; 20 um pull-downs to vdd/20 when on; off-state nodes at vdd/2, pulled there through 1.47 kOhm dividers while fs is high after a band fall | 600/0.15 um, about 0.42 pF across it when off; 44,400 um2 drawn |
| buffer | two NMOS source followers, gates MIM-coupled and biased from a replica, nfet sinks of 0.8 mA mirrored from nbias | 48/0.15 um followers |
| bandsel | band-select search, synchronous to clk_ref, counter in the div_clk domain | 1272 cells (11,567 um2) of sky130_fd_sc_hd, 204 x 204 um routed |

The assembly (spice/isstune.spice) joins the leaf cells with L1 (4.0 nH differential) and
L2 (8.5 nH differential, two 4.25 nH halves), and adds 30 fF of estimated tank wiring a side.
No block has a feedback amplifier and none is self-biased (the tail is fed from iref), so the
oscillator's own start-up is the only start-up row.

## 4. Band plan

The two bands and their overlap at the typical corner after trim are given below, from the
tune bench on transistors and from the model at every code.

| | Low band (L1) | High band (L1 in parallel with L2) |
|---|---|---|
| Lowest frequency: code 15, vtune 1.5 V | 1046.8 MHz | 1357.1 MHz |
| Highest frequency: code 0, vtune 0.3 V | 1462.3 MHz | 2001.7 MHz |
| Average Kvco over 0.3 to 1.5 V, sampled codes | -64.4 to -127.1 MHz/V | -89.2 to -211.2 MHz/V |
| Least overlap of adjacent sampled codes (transistors) | 64.3 MHz | 88.9 MHz |

Low band code 0 and high band code 15 overlap by 105.2 MHz on transistors; the model's least
overlap over every adjacent code and the two bands is 63.4 MHz. All figures are at trim code
3, from the tune bench (extracted blocks) and the model bench at tt in the run of section 8.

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
This is the specification's estimate (pn_low_dbc, pn_high_dbc). The model bench also adds every
path into the frequency (pn_low_total_dbc, pn_high_total_dbc): each source's one-sided noise
density at 1 MHz from .noise of its own block (flicker included) times the frequency's
sensitivity to it, S_f = n v^2 |df/dx|^2 and L = 10 log10(sum S_f / (2 (1 MHz)^2)), for

- the core's differential noise current, as above;
- the tail's output current, through the tank directly and through the tank's common mode
  that it moves (the varactor's gates follow the common mode), the two paths added in
  amplitude with their signs, from the model solved at iref and 5% above it;
- the tank's common-mode noise, through the varactor's gates (df/dV_cm = -Kvco times the
  gates' mean response to the common mode at 1 MHz);
- each gate feed (two independent sources, -Kvco/2 each), vb (-Kvco) and the vtune source's
  1 kOhm as the benches drive it (Kvco),

at each band's top and at code 0's vtune of largest local Kvco; the worse point is the total.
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
| tt | 3 | 3 | 1036.3 / 1954.5 MHz | 4.90 / 5.44% |
| ss_cold | 1 | 1 | 997.9 / 1891.6 MHz | 6.37 / 8.06% |
| ss_hot | 1 | 1 | 994.3 / 1894.6 MHz | 6.70 / 8.22% |
| ff_cold | 5 | 5 | 1083.5 / 2011.1 MHz | 2.41 / 3.83% |
| ff_hot | 5 | 5 | 1081.4 / 2033.7 MHz | 2.73 / 4.54% |

The tune bench takes its readings on transistors at 27 C and 1.8 V and the model's edges from
its own corner; the model bench takes both from its model at 27 C and 1.8 V. Every corner
leaves a code in reserve at both ends.

## 7. Band-select logic

rtl/bandsel.sv sets band and code for a target frequency while the synthesizer holds vtune.
V_cal, the vtune to hold, is 1.10 V: where the typical model's reach up and down from a setting
are equal (the median over the 32 settings, 1.079 to 1.109 V; model bench, v_equal_reach_v).
The search's thresholds are still those fitted at 0.9 V (REACH_WEIGHT below); moving them to
V_cal is open (signoff/pending, bandsel_vcal). Its ports are listed below.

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
1. It waits until en has been high for EN_WAIT clk_ref cycles.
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
| EN_WAIT | 53 cycles | 1.02 us | at least 1 us after en; 1.5 times the enable settling (367 ns at ss_cold) is less |
| BAND_WAIT | 37 cycles | 0.71 us | after a band change: 1.5 times the band-step settling (469 ns at ss_cold) |
| CODE_WAIT | 25 cycles | 0.48 us | after a code change: 1.5 times the MSB-step settling (315 ns at ss_cold); a band change that also moves the code waits the longer of the two |
| CLOSE_TIMEOUT | 32 cycles | 0.62 us | a window with no closed flag ends the search with done and error |
| REACH_WEIGHT | 57 / 256 | | 256 r_up / (r_up + r_down) of the typical model: low band code 0 reaches 24 MHz up, high band code 15 84 MHz down (58 / 256 from the table of section 8's run) |

A search takes at most 7 count windows, about 35 us at 52 MHz. The waits are counted in
clk_ref cycles at the fastest reference, so a slower reference only lengthens them.

## 8. Results

The results below come from one run, `.ci/run` in a fresh clone of commit 96a9727 with an
empty HOME (2026-12-25), the run that the README names; in it the macro's configuration ended
SIGNOFF FAIL on one planted-fault check (the varactor's n-well tied to vtune, not caught; the
README tells why and what changed), and every row below was measured. Min, typical and max are over the five
corners, typical at tt; the whole-macro transistor figures use the extracted core, varactor,
capacitor array and band switch with the schematic tail, buffer and inductors ("extracted
blocks"). The specification's rows on transistors come first.

| Parameter | Min (corner) | Typical | Max (corner) | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency after trim | 1027.1 MHz (ss_hot) | 1046.8 MHz | 1073.4 MHz (ff_cold) | <= 1100 MHz | extracted blocks |
| Highest frequency after trim | 1969.3 MHz (ff_cold) | 2001.7 MHz | 2054.9 MHz (ss_hot) | >= 1900 MHz | extracted blocks |
| Least overlap, sampled adjacent codes and the bands | 59.5 MHz (ss_cold) | 64.3 MHz | 68.6 MHz (ff_hot) | >= 20 MHz | extracted blocks |
| Kvco spread over 0.3 to 1.5 V | 2.87 (ff_cold) | 3.28 | 3.75 (ss_hot) | <= 4.0 (stretch 3.4) | extracted blocks |
| Least differential swing, peak | 0.658 V (ff_hot) | 0.875 V | 0.961 V (ff_cold) | >= 0.6 V | extracted blocks |
| Largest differential swing, peak | 0.978 V (ff_hot) | 1.180 V | 1.285 V (ss_cold) | <= 1.6 V | extracted blocks |
| Least buffer output, peak a side into 100 fF | 0.246 V (ff_hot) | 0.331 V | 0.374 V (ff_cold) | >= 0.2 V | extracted blocks |
| Start-up to 90%, code 15 | 80.5 ns (ff_cold) | 112.5 ns | 166.1 ns (ss_hot) | <= 200 ns | extracted blocks |
| Supply current | | 6.70 mA | | <= 9 mA at tt | extracted blocks |
| Model against transistors, 24 points | 0.16% (tt) | 0.16% | 0.28% (ss_cold) | <= 1% | model and extracted blocks |
| MSB overlap under mismatch, 8 samples at tt | 82.5 MHz | | 82.8 MHz | >= 20 MHz | extracted blocks |
| Device stress, tune points (project row) | 1.927 V (ss_hot) | 1.929 V | 1.983 V (ff_hot) | <= 1.98 V | extracted blocks |
| Device stress, enable and start-up (project row) | 1.821 V (ss_hot) | 1.874 V | 2.001 V (ff_cold) | <= 1.98 V | extracted blocks |

The two device-stress rows miss at the fast corners and stand in signoff/pending after three
recorded attempts (section 12).

The model's rows, built at each corner from that corner's block simulations, follow.

| Parameter | Min (corner) | Typical | Max (corner) | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency after trim, every code | 1026.3 MHz (ss_hot) | 1046.1 MHz | 1073.5 MHz (ff_cold) | <= 1100 MHz | model |
| Highest frequency after trim, every code | 1972.7 MHz (ff_cold) | 2003.4 MHz | 2056.1 MHz (ss_hot) | >= 1900 MHz | model |
| Least overlap, every adjacent code and the bands | 58.0 MHz (ss_cold) | 63.4 MHz | 68.7 MHz (ff_hot) | >= 20 MHz | model |
| Kvco spread, every code | 2.98 (ff_cold) | 3.34 | 3.79 (ss_hot) | quoted | model |
| Phase noise at 1 MHz, low band top, core and tank (estimate) | -126.6 dBc/Hz (ff_cold) | -125.4 dBc/Hz | -122.7 dBc/Hz (ff_hot) | <= -108 dBc/Hz (stretch -114) | model |
| Phase noise at 1 MHz, high band top, core and tank (estimate) | -123.8 dBc/Hz (ff_cold) | -122.7 dBc/Hz | -120.7 dBc/Hz (ff_hot) | <= -108 dBc/Hz (stretch -114) | model |
| Phase noise at 1 MHz, low band, every path (estimate, project row) | -117.7 dBc/Hz (tt) | -117.7 dBc/Hz | -116.7 dBc/Hz (ss_hot) | <= -108 dBc/Hz (stretch -114) | model |
| Phase noise at 1 MHz, high band, every path (estimate, project row) | -114.7 dBc/Hz (ff_cold) | -114.2 dBc/Hz | -112.9 dBc/Hz (ss_hot) | <= -108 dBc/Hz (stretch -114) | model |
| V_cal, equal reach up and down, median of 32 settings | 1.020 V (ss_hot) | 1.100 V | 1.180 V (ff_cold) | quoted | model |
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
| Setup / hold slack, slow corner (ss, 100 C, 1.60 V) | 1.271 / 0.333 ns | >= 0 ns | stock flow |
| Setup / hold slack, fast corner (ff, -40 C, 1.95 V) | 6.309 / 0.157 ns | >= 0 ns | stock flow |
| Cells and area after synthesis | 1272 cells (11,567 um2) | | stock flow |
| Die | a 204 x 204 um die at 36% utilisation | | stock flow |

The 284 searches include one with en dropped during a count window, the search after it, one
with div_clk stopped and the search after that. The logic bench also runs four tables of the
project's own making (tests/cases); their 43 misses are printed on their own and listed in
signoff/pending.

## 9. Settling, band steps and noise

What the synthesizer sees over time and in noise, from the same run.

Settling and swing through steps (bandswitch bench, extracted blocks, vtune at V_cal, code 0 or
8, trim code 4): each case is one ngspice run ending 1 us after its step. settle_ns is the
time until the frequency stays within 1 MHz of its value over the run's last 100 ns;
amp_ratio is the least swing over 1.5-cycle windows through the step over the settled swing.

| Step | settle_ns tt | settle_ns ss_cold | amp_ratio tt | amp_ratio ss_cold | Settled f tt |
|---|---|---|---|---|---|
| en 0 to 1, low band code 0 | 234 | 367 | | | 1356.4 MHz |
| band 0 to 1, code 0 | 98 | 469 | 0.721 | 0.678 | 1816.4 MHz |
| band 1 to 0, code 0 | 168 | 224 | 0.653 | 0.695 | 1356.8 MHz |
| b3 0 to 1, high band | 186 | 269 | 0.692 | 0.666 | 1546.4 MHz |
| b3 1 to 0, high band | 246 | 315 | 0.685 | 0.666 | 1816.4 MHz |
| Project row | <= 1000 ns: 246 | 469 | >= 0.5: 0.653 | 0.666 | |

The band select waits 1.5 times the slowest of these (section 7). In a scratch run at ss_cold
of an earlier commit (3b9d8b5) the en and MSB-down cases run to 3.1 us moved 0.12 and 0.08 MHz
between 1 and 3 us after their step, so a 1 us run reads a settled frequency. The band-up case
at ss_cold is the slowest: its frequency steps by about 1 MHz a few hundred ns after the step and
settles again. A probe of this case at an earlier state of the tail found the varactor gates'
mean wandering by about 3 mV with a period near 80 ns (about 1 MHz at a local Kvco near
380 MHz/V); its cause is not found. It is inside the waits.

Slow paths in their own decks: the tail alone (tail_noise; the legs' gate line has a 3 us
time constant, bypassed by its one-shot after every edge) and the varactor alone
(varactor_settle; gate feeds about 30 ns, well about 45 ns).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|---|
| Tail output current noise at 1 MHz, high band, nA/rtHz | 0.090 | 0.076 | 0.075 | 0.113 | 0.108 | <= 0.15 at tt | schematic tail |
| Tail current error 1 us after a band edge, % | 0.021 | 0.097 | | | | <= 1 (tt, ss_cold) | schematic tail |
| One-shot after a band edge, ns | 128 | 148 | 146 | 108 | 119 | | schematic tail |
| fs after a band fall, ns | 88 | 117 | 107 | 71 | 69 | | schematic tail |
| Varactor gate error 1 us after a step, mV | 0.010 | 0.010 | | | | <= 5 (tt, ss_cold) | extracted varactor |
| vb, mV | 30.0 | 33.1 | | | | | extracted varactor |

Phase noise at 1 MHz of every path at tt (model bench, estimate): each term's density, the
frequency's sensitivity and its dBc/Hz, at each band's top (code 0, vtune 0.3 V) and at code
0's vtune of largest local Kvco (1.10 V in both bands at tt), where the total is worse.

| High band term | Density (at the top) | Sensitivity at the top (vtune 0.3 V) | dBc/Hz | Sensitivity at vtune 1.10 V | dBc/Hz |
|---|---|---|---|---|---|
| core differential current | 0.0243 nA/rtHz | 42.8 MHz/mA | -122.7 | 36.6 MHz/mA | -124.0 |
| tail current, both paths | 0.0888 nA/rtHz | -8.96 MHz/mA | -125.0 | -8.77 MHz/mA | -125.2 |
| tank's common mode | 5.25 nV/rtHz | 2.67 MHz/V | -160.1 | 68.7 MHz/V | -131.9 |
| each gate feed (two) | 4.9 nV/rtHz | 7.37 MHz/V | -148.8 | 190 MHz/V | -120.6 |
| vb | 3.68 nV/rtHz | 14.7 MHz/V | -148.3 | 380 MHz/V | -120.1 |
| vtune source, 1 kOhm | 4.07 nV/rtHz | -14.7 MHz/V | -147.4 | -380 MHz/V | -119.2 |
| Total | | local Kvco -14.7 MHz/V | -120.6 | local Kvco -380.3 MHz/V | -114.2 |

| Low band term | Density (at the top) | Sensitivity at the top (vtune 0.3 V) | dBc/Hz | Sensitivity at vtune 1.10 V | dBc/Hz |
|---|---|---|---|---|---|
| core differential current | 0.0201 nA/rtHz | 38 MHz/mA | -125.4 | 34.4 MHz/mA | -126.2 |
| tail current, both paths | 0.0559 nA/rtHz | -6.76 MHz/mA | -131.5 | -7.31 MHz/mA | -130.8 |
| tank's common mode | 5.29 nV/rtHz | 0.998 MHz/V | -168.6 | 45.6 MHz/V | -135.4 |
| each gate feed (two) | 4.9 nV/rtHz | 2.75 MHz/V | -157.4 | 126 MHz/V | -124.2 |
| vb | 3.68 nV/rtHz | 5.51 MHz/V | -156.9 | 252 MHz/V | -123.7 |
| vtune source, 1 kOhm | 4.07 nV/rtHz | -5.51 MHz/V | -156.0 | -252 MHz/V | -122.8 |
| Total | | local Kvco -5.5 MHz/V | -124.4 | local Kvco -252.3 MHz/V | -117.7 |

Supply pushing and the varactor's local Kvco at tt (sweep bench, extracted blocks):

| Setting | Local Kvco over 50 mV | Reach from V_cal up / down | Pushing, vdd 1.7 to 1.9 V |
|---|---|---|---|
| Low band code 15 | 4.8 to 116.9 MHz/V | 41.8 / 33.2 MHz | 25.8 MHz/V |
| High band code 0 | 24.2 to 326.4 MHz/V | 130.5 / 107.3 MHz | 67.4 MHz/V |

kvco_local_ratio (largest over least local Kvco of the two) is 24.5, reach_ratio 1.26 and
pushing_mhz_per_v 67.4 MHz/V. The tail's path into the frequency at the high band's top at tt
is -8.9 MHz/mA in the model and -12.5 MHz/mA on transistors (the tune deck at iref 47.5, 50
and 52.5 uA: 2004.29, 2001.62 and 1998.91 MHz with 4.30 mA of tail current at 50 uA; a scratch
run of this commit's netlists): the model's tail term is about 3 dB optimistic (open).

## 10. Curves

The curves below are drawn by `make plots` from the run of section 8.

![Frequency against vtune](f_vtune.png)

Frequency against vtune for every code of both bands at tt after trim, from the model, with
the tune bench's transistor points as markers.

![Kvco against code](kvco_code.png)

Average Kvco over 0.3 to 1.5 V against code for both bands at tt, from the model and from the
tune bench's transistor points.

![Start-up envelopes](startup_ss_cold.png)

Start-up envelopes at ss_cold (t90 147 ns; ss_hot is the slowest corner, 166 ns), from the start-up bench on transistors:
low band at vtune 0.9 and 1.5 V and high band at 1.5 V, code 15, with 90% of each final
amplitude marked.

![Phase-noise estimate](phase_noise.png)

Phase-noise estimate at the top of each band at every corner, from the core's .noise current
density and the tank's Q (model).

![Band steps at tt](band_step_tt.png)

Frequency and swing, cycle by cycle, through the band steps 0 to 1 and 1 to 0 at tt, from the
bandswitch bench on transistors (extracted blocks), with settle_ns and the least swing marked.

![Tune bench points at tt](tune_tt.png)

Frequency against code at both tuning ends, both bands, after trim, from the tune bench's
transistor points at tt; the dotted lines are 1.1 and 1.9 GHz.

## 11. Layout

![Drawn core](layout_core.png)

The core as drawn by layout/core.tcl: the two coupling MIMs mirrored about the tank straps,
the PMOS quad in its n-well ring and the NMOS quad in its substrate ring below.

![Drawn capacitor array](layout_capbank.png)

The capacitor array as drawn by layout/capbank.tcl: the common-centroid array in its ring of
dummy units, the tp and tn lines on metal5, the drivers and the vmid divider at the left.

## 12. Open items and limits

Each row below stands in signoff/pending, is still run and printed, and has its figure from
the run of section 8 unless it names another run.

1. Device stress, tune points (project row): 1.983 V at ff_hot and 1.982 V at ff_cold against
   1.98 V at a 1.98 V supply: in the high band the band switch's bandb, held low by a 1 um
   nfet, is pulled about 3 mV below vss by the switch nodes' ripple through the off-state
   divider. Three recorded attempts (design failures: device stress at the fast corners).
2. Device stress through enable (project row): 2.001 V at ff_cold and 1.993 V at ff_hot: the en
   edge takes the tail's en inverter output (xtail.xmpi1) about 20 mV below vss. Three
   recorded attempts.
3. Device stress at the high-supply crossings: 1.9812 V (ss_cold_hv), 1.9813 V (ss_caplo_hv)
   and 1.9826 V (ff_caphi_hv), the same residue (the crossings configuration in the same run).
4. Band switch Ron at ss_hot: 1.852 Ohm against 1.7 Ohm. A 675 um switch with L2 at 8.9 nH
   met it in scratch runs and is not adopted yet.
5. The core's gmn + gmp at 5.0 mA at the crossing ff_hot_lv: 36.25 mS against 37 mS.
6. The LSB step at the crossing ff_caphi_lv: 0.1661 pF against 0.1644 pF.
7. The varactor's gate-to-well voltage reaches 2.54 V at ff_cold (high band code 0, vtune
   0.3 V; a probe of the tune deck on commit 4dbfe1e's netlists), which the stress rows do not
   count; to be judged against the kit's gate-to-bulk rating.
8. The band select still reads its table at vtune 0.9 V with one reach weight (57/256), while
   the synthesizer holds V_cal = 1.10 V; V_cal itself moves from 1.02 to 1.18 V over the corners
   in the model.
9. The model's df/dI_tail at the high band's top: -8.9 MHz/mA against -12.5 MHz/mA on
   transistors, so its tail term is about 3 dB optimistic.
10. The logic bench's own tables miss 43 of their searches (a linear varactor with a 20 MHz
    band overlap, a skewed one and a drawn-like one with its overlap cut to 20 MHz): listed
    misses, not a row.
11. The length of CI: 68 minutes and 417 CPU-minutes on 8 cores, about 210 minutes on 2 cores
    against the 120 allowed.
12. Wire resistance (a tool limit): the drawn blocks are extracted for capacitance only, so the
    band switch's Ron and the array's Q carry no wire or contact resistance.

Not checked at all: antenna and density rules of the drawn blocks (signoff's DRC says so), the
tail's, buffer's and inductors' layout (schematic only), and the wiring between the blocks
(30 fF a side estimated).
