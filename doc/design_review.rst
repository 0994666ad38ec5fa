Design review
=============

The block budgets were reviewed before circuit work by reviewers who had no part in them
and who had only the requirements and the budgets; they worked concrete cases through them
by hand arithmetic, and each fault below came with a failing case. A second round of cases,
also found by reading, follows as R2-1 to R2-3, and a third, on the corners, the layout and
the logic's interfaces, as DR-11 to DR-16. A review of the whole first macro's netlists
and waveforms found DR-17 to DR-20 (DR-21 to DR-24 concern the band select, trim and model
and are not yet built), and a review of the plan to repair them, by reading and by short
decks of the tail and the varactor alone, found DR-25 to DR-29. The
table gives the failing case, its severity, the fix (or why there is none), and the test
or run of this project that covers it; "pending" names the open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Low band code 0 against high band code 15: budgeted 55 MHz overlap falls to +13 to
       -21 MHz, because L2 in series with its two DC blocks is dispersive and the off L2
       branch adds 0.10-0.20 pF to the low band only.
     - serious
     - Frequency plan solved at f with both effects: L2 6.6 nH, C_min 2.71 pF, LSB
       0.143 pF, varactor swing 0.60 pF, 3.5% end margins. On transistors L2 became 6.9 nH
       and the varactor swing 0.77 pF (design failures: band overlap).
     - tune overlap_mhz at every corner (band overlap included); the model bench's tank
       .ac (L2 branch with its DC blocks and band switch, on and off) solved at f, and
       model overlap_mhz at every corner, every code.
   * - DR-2
     - Varactor gates DC-coupled with the well on S/D: C-V U-shaped over 0.3-1.5 V, or
       its edge outside the window when cold.
     - serious
     - Inversion-mode pair, n-well at vdd, S/D at vtune, gates MIM-coupled and biased
       near 0.25 V.
     - sweep vtune_reversals (project row vtune_monotonic) at tt; model bench
       cv_reversals at 13 vtune points at every corner (project row cv_monotonic), and the
       planted fault that ties the n-well to vtune.
   * - DR-3
     - ss_cold, 1.62 V: NMOS + PMOS DC-coupled stack needs about 1.7 V; tail in triode.
     - serious
     - PMOS pair cross-coupled through MIM, gates biased low; tail headroom at ss_cold.
     - startup t90_ns and tune idd_ma, swing_min_v at ss_cold.
   * - DR-4
     - en at ss: mirror gates slew on 50 uA for 60-180 ns before the tail conducts.
     - moderate
     - x8 NMOS pre-mirror (0.4 mA) into the PMOS diode.
     - startup t90_ns at every corner; the planted fault on the pre-mirror.
   * - DR-5
     - Off switches with S/D at vdd: \|Vgd\| 2.6 V (capbank) and 2.8 V (band switch) at
       ff_cold.
     - serious
     - Off-state S/D at mid-rail through res_high_po.
     - tune stress_max_v (project row device_stress) at every corner.
   * - DR-6
     - On band switch S/D held only through res_high_po x 25 pF: Ron triples for a
       microsecond after enable or a band change.
     - moderate
     - Pull-down nfets when on (1 kOhm first, 20 um and about 40 Ohm since they also damp
       the nodes' second-harmonic resonance); the logic waits 1.5 times the measured
       settling after a band or code change (37 and 25 clk_ref cycles at 52 MHz).
     - bandswitch settle_ns at tt and ss_cold; logic bench with a 470 ns band and 320 ns
       code lag (the settling at ss_cold), which fails a search whose count window opens
       less than 1.5 times the settling after a change.
   * - DR-7
     - One reading at low band code 0 sends targets between 1.407 and 1.436 GHz to the
       high band, which cannot reach them.
     - serious
     - Read low band code 0 and high band code 15; a weighted threshold between them (R2-3);
       check the neighbour code after the search. The nearer-count neighbour rule missed 18
       targets at ss_cold, where a code reaches 16 MHz up and 132 MHz down from 0.9 V: the
       neighbour choice now uses the same reach weighting (design failures: band select).
     - logic bench at tt and the model bench's bandsel_failures at every corner, one target
       every 2 MHz across the boundary.
   * - DR-8
     - ss_hot, high band code 15: Rp 135-166 Ohm, swing near 0.6 V.
     - serious
     - Leg B 2.4 mA, gmn + gmp >= 37 mS at ss_hot, Ron budgeted at ss_hot. On transistors
       leg B is 1.7 mA (core PMOS gate stress) and the core's gmn + gmp is 32 mS at ss_hot;
       the swing rows hold at every corner.
     - tune swing_min_v and out_min_v at every corner.
   * - DR-9
     - Follower gates at 1.1 V: output at 0.2-0.38 V, sink out of saturation at the
       negative peak.
     - moderate
     - Gates biased at vdd - 0.35 V from a replica; output near 0.75 V.
     - tune out_min_v at ss_cold and ff_cold.
   * - DR-10
     - With DR-1's dispersion the top margin fell to 2.2% and the trim hit its end stops.
     - serious
     - 3.5% end margins, 0.10 pF trim step, nominal code 2 (range -0.2/+0.5 pF).
     - tune trim_code and coverage rows at every corner; the model bench's trim code and
       both margins before and after trim at every corner.
   * - R2-1
     - ff_cold, band 0: en 0 -> 1 lifts the tank's common mode about 0.7 V, Cb passes the
       step to the off switch's S/D, and the swing adds to it: \|Vgd\| near 2.2 V at every
       enable, which no bench measured.
     - serious
     - bandsw takes en and holds its off-state S/D low while en = 0 (at vss first, at vlow,
       vdd/20, since the stress fixes), so the step only lifts them towards mid-rail.
     - startup stress_max_v (project row device_stress_startup) at every corner. A scratch
       run of the start-up deck at ff_cold (schematic, commit 04e1882, not a committed
       bench), its stress include cut down to the band switch's main device, gave 1.29 V
       through the low-band enable (1.99 V in the high band, where the switch is on
       and its gate sits at the 1.98 V supply). After three attempts (design failures:
       device stress) the row still misses at ff_hot by 16 mV, at a capacitor-array driver
       output: pending, with its best figure.
   * - R2-2
     - Band search starts while the oscillator is still starting: the first reading
       counts short and can send a target to a band that cannot reach it.
     - serious
     - Band select takes en and holds its search until en has been high for a settling
       time measured on transistors (at least 1 us); the logic bench starts before en and
       models start-up.
     - bandsel waits 53 clk_ref cycles (1.02 us at 52 MHz) after en; the logic bench starts
       before en, models a 370 ns start-up (the enable settling at ss_cold), and fails any
       search whose first window opens less than 1 us after en.
   * - R2-3
     - The nearer-reading rule takes the high band for a target inside the overlap when
       the low band tunes farther; committed tables can hide a cut overlap.
     - serious
     - Threshold between the two readings weighted by each setting's tuning reach, so that
       it falls mid-overlap; every CI run makes the corner tables from the current model
       and fails if one is missing.
     - REACH_WEIGHT 57 (of 256) from the typical model's table; the logic and model benches
       make their tables from their own block simulations in every run; own tables in
       tests/cases (one with a symmetric varactor) print their misses separately.
   * - DR-11
     - Drawn straps across the off switches eat the band overlap: about 30 fF across the
       600 um band switch and 4.7 fF across each array switch, some 22 MHz at ff_cold.
     - serious
     - Estimated coupling (0.05 fF/um of strap) put across each switch in the schematics
       before drawing. Drawn, the kit's own finger metal couples three times that (109 fF
       on the band switch, 17.6 fF on an array switch); the array's MIMs were resized for
       its 0.143 pF step, and L2 (8.5 nH) and cfix (0.20 pF) re-centred on the extracted
       blocks and the crossings (design failures: strap coupling, failures at the
       crossings).
     - tune overlap_mhz at every corner on the extracted blocks (final CI run, README);
       "Isstune at the corner crossings".
   * - DR-12
     - The logic bench cannot make its corner tables: with no corners it has no header for
       the blocks, and ff_cold's narrow band overlap is never searched.
     - serious
     - The logic bench makes its own table at tt from its own block simulations; the model
       bench runs the same bench against each corner's table and prints bandsel_failures.
     - logic.failures at tt; model.bandsel_failures (project row bandsel_corners) at every
       corner.
   * - DR-13
     - Extracted netlists keep every finger as a device and may triple a tune point's time,
       taking CI past 120 minutes on two cores.
     - serious
     - One extracted point timed first: 28 s against 9 s on the schematic (scratch runs of
       the tune bench at ff_cold). The
       whole-macro benches simulate the extracted blocks with parallel fingers merged
       (isstune/netlist.py, signoff's extracted key): about 11 s a point, within 0.16% in
       frequency of the unmerged netlist at three points.
     - .ci/run wall time on 8 cores and the CPU count in the README; tests/test_netlist.py.
   * - DR-14
     - The count has no reference frequency: at a 26 MHz reference a 1500 MHz target ends
       at low band code 15.
     - serious
     - The target is a count of div_clk over the window, computed by the synthesizer from
       its own reference.
     - logic bench at 26 and 52 MHz reference clocks, each target given as its count.
   * - DR-15
     - A trim code in reserve cannot fit with a 0.10 pF step: the slow corners take code 0
       and the fast code 6.
     - moderate
     - Trim step 0.12 pF (0.1205 pF extracted at tt) from a nominal code of 4, with cfix
       re-centred: slow corners trim to 1, tt to 3, fast corners to 5, and coverage after
       trim keeps at least 2.0% at each edge at every corner.
     - tune trim_code at every corner (final CI run, README) and at the crossings
       ("Isstune at the corner crossings").
   * - DR-16
     - The search hangs when en falls during a count: div_clk stops, the window flag never
       comes and later starts are ignored.
     - moderate
     - en low aborts the search; a clk_ref timeout ends a window that gets no flag, with
       done and an error flag.
     - logic bench: en dropped during a count window, then a new start; a search with
       div_clk stopped, which must end with done and error within the timeout.
   * - DR-17
     - High band code 0, vtune 0.3 V, tt: the tail's output current noise at 1 MHz is
       1.30 nA/rtHz, 98% of it from the unfiltered reference chain; the tank turns it into
       frequency (about -60 MHz per ln I), about -98 dBc/Hz, while the specification's
       estimate prints -123 dBc/Hz.
     - serious
     - The legs' gate line filtered (150 kOhm, 20.4 pF of MIM to vdd), bypassed by a
       one-shot for 108 to 148 ns after each edge of en and band: 0.090 nA/rtHz at tt. The
       model prints the estimate of every path beside the specification's: the core, the
       tail (directly and through the tank's common mode, added in amplitude), the tank's
       common mode, the gate feeds, vb and the vtune source, at each band's top and at its
       vtune of largest local Kvco.
     - tail_noise_na (project row tail_noise at tt, tail_noise_corners printed at every
       corner); the planted fault with the filter's MIM at a hundredth; model
       pn_low_total_dbc and pn_high_total_dbc (project rows, every corner); the model's
       df/dI_tail held once to the tune deck at iref +-5% (datasheet).
   * - DR-18
     - The varactor's gate bias (100 kOhm with 10.5 pF, 1.05 us) stores the tank's common
       mode: after enable low band code 15 runs 37 MHz off for microseconds, and after band
       0 -> 1 the frequency still falls 4.2 MHz from 150 to 680 ns.
     - serious
     - The plan's fast-settle switch was built and measured, then replaced by the review's
       other fix, a short feed: at full swing each gate carries about 2 uA of gate current,
       so any large feed sets an offset that follows the amplitude (75 mV and a 26 MHz drift
       after the switch opened, with 35 kOhm). Each gate is fed through 1.47 kOhm from a node
       held at RF ground and tied to vb (about 30 ns, 5 mV); vb comes from the tail's
       50 uA in 600 Ohm with a MIM; the n-well through 10.9 kOhm with a MIM. The band
       switch's and the capacitor array's off-state bias were found slow as well and made
       fast (design failures): settle_ns 246 ns at tt and 469 ns at ss_cold.
     - varactor_settle gate_settle_mv (project row, tt and ss_cold: common-mode steps and a
       swing step); bandswitch settle_ns (project row band_settle, tt and ss_cold); the
       planted fault with the gate feed 100 times too long.
   * - DR-19
     - Band 0 -> 1 at tt: leg B's gate switch shares its 4 pF with leg A's gate line, the
       tail current falls from 4.8 to 0.7 mA and the oscillation stops for 15 to 20 ns.
     - serious
     - Leg B's gate always on the filtered line, leg B switched by a PMOS in its drain,
       joining at a band rise at once, after enable once en_late has risen, and leaving
       about 60 ns after a band fall; leg C, 3.4 mA, for about 60 ns after a band rise
       while the band switch closes; the MSB switched in two gate groups (design failures:
       swing through a band step).
     - bandswitch amp_ratio_min (project row band_step_amplitude, tt and ss_cold): 0.653 at
       tt and 0.666 at ss_cold.
   * - DR-20
     - The varactor's C-V edge sits near 1.13 to 1.19 V: local Kvco 15 to 329 MHz/V within
       high band code 0, reach from 0.9 V 49.5 MHz up and 175 MHz down, supply pushing 60 to
       80 MHz/V through vb = vdd/18 and the well at vdd.
     - moderate
     - vb from iref (about 30 mV), the well filtered; V_cal, the vtune of equal reach in the
       typical model, is 1.10 V (its median over the 32 settings). Moving the band-select
       search to V_cal is open (pending bandsel_vcal).
     - sweep kvco_local_ratio, reach_ratio, pushing_mhz_per_v at low band code 15 and high
       band code 0 (quoted); model v_equal_reach_v at every corner. At tt: reach 130.5 MHz up
       and 107.3 MHz down from V_cal at high band code 0 (reach_ratio 1.26), but the local
       Kvco still spans 24 to 326 MHz/V there and the pushing is 67.4 MHz/V: the edge moved
       with vb, the spread and the pushing did not, and both stay quoted without a limit.
   * - DR-25
     - 150 kOhm and 10 pF, leg B switched in its drain: the gate line jumps 10 mV at a band
       edge and the tail current is still 5 to 7% off 1 us later.
     - serious
     - The one-shot fires on every edge of en and band and shorts the filter resistor for
       108 to 148 ns over the corners; leg B is switched in its drain.
     - tail_noise tail_settle_pct (project row tail_settle, tt and ss_cold): the current
       1 us after each band edge against that state's operating point.
   * - DR-26
     - 150 kOhm and 10 pF miss the noise budget (0.175 nA/rtHz), and a larger filter slows
       the enable.
     - serious
     - 20.4 pF with 150 kOhm; a boost pre-mirror leg of 1.0 mA with its own diode while the
       one-shot's first half lasts.
     - tail_noise at tt (0.090 nA/rtHz); startup t90_ns at every corner.
   * - DR-27
     - No single reach weight serves every corner; with vb >= 0 the C-V edge cannot come
       below about 1.13 V.
     - serious
     - vb near 0 V (about 30 mV) and V_cal chosen at 1.10 V; the weight ranges, the search
       at V_cal and the tables of the extreme corners are not built yet.
     - pending (bandsel_vcal).
   * - DR-28
     - Listing the drawn assembly in place of the leaves breaks the faults and the model.
     - serious
     - Not built yet: no drawn assembly exists, and the macro lists leaves only.
     - the configuration's cell list.
   * - DR-29
     - Settling runs of five 1.9 us time constants and pushing at every setting would take
       CI past 30 minutes.
     - serious
     - Slow relaxations are read in decks without the tank (tail alone, varactor alone);
       the whole-macro step runs end 1 us after each step and run as five one-thread ngspice
       processes; pushing at two codes.
     - .ci/run wall time and CPU count in the README.

