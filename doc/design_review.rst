==============================
orogen-ramp design review
==============================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it, and
again later from the plan and the specification alone. Each finding below gives
the failing case, its severity, the fix, the test or run that covers it and its
status. Figures come from the CI run of commit 8cc4313 (configuration
signoff/ramp.toml), which simulates the extracted array and every other block
from its schematic, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The comparator compared V(OUTN) - V(OUTP) at all-on, which never
       reaches the threshold, so the search railed at code 31.
     - Blocks full-scale trim
     - The decision compares the change of Vd from all-off to all-on (+FS)
       with 1.031 V(REF).
     - comparator bench: sign_above and sign_below at threshold +-20 mV, with
       both reference placements, every corner; run and trim rows
     - Covered: right sign at all three corners
   * - 2
     - No host mode reached the index-40, F = 5 pass without over 1 ms of
       simulation, and index 0 never wraps past unit 63.
     - Blocks every run row
     - Inputs start_index and start_fraction and a one-pass mode in the
       controller.
     - run bench, one pass at index 40 and F = 5, every corner; logic bench
       around the model in every mode (full test, one index, one pass,
       range only)
     - Covered: steps 0.941 to 1.014 LSB over the corners; no logic failure
       in 143,539 checks (CI run)
   * - 3
     - The trim bench mixed F = 7 and F = 0 levels and read +1.37 % too much.
     - Risks full_scale_trimmed_mismatch
     - Full scale from two settled levels at one code and one fraction code,
       now those of the delivered code (case R1).
     - trim bench prints level_off_v and level_on_v of the delivered code;
       the run bench prints shown_fs_excess_pct from the same levels beside
       fs_excess_pct from the pass
     - Covered: +4.22 % shown and +4.17 % from the pass at tt (run bench,
       CI run)
   * - 4
     - Half the load mismatch went into the landing when only OUTN was
       compared.
     - Risks full_scale_trimmed_mismatch
     - The two-state comparison measures FS itself. Loads are 1.41 um wide.
     - full_scale_trimmed_mismatch, 8 samples with load mismatch
     - Covered: +3.01 % to +5.10 % (CI run)
   * - 5
     - The offset budget assumed a front-end gain of 2, and a passive front
       end gives at most 1.31.
     - Risks full_scale_trimmed_mismatch
     - Offset referred to FS through the real gain (0.63 at tt). The input
       pair was widened to 12/1 um.
     - comparator bench, 16 samples (comparator_offset); trim mismatch row
     - Covered: sigma 1.75 mV referred to FS from rest (CI run of commit
       b5147d2), 1.88 mV as the worst error in the search sequence (CI run
       of commit 8cc4313)
   * - 6
     - With REFP = REFN the search ended at code 0 and nothing was flagged.
     - Minor
     - range_fault whenever the search ends at code 0 or no code reaches the
       threshold.
     - ``make refshort``: one transistor run with REFP = REFN; logic bench
       cases for a missing reference, a missing IREF, a reference out of range
       and REFP = REFN
     - Covered, section 3 and the logic bench (CI run)
   * - 7
     - The CI estimate counted too few devices and left out faults and
       builds.
     - Risks the CI time aim
     - Recounted; CI prints its wall time and the README records each bench's
       CPU time.
     - .ci/run wall time; README section 6
     - Met: 20.1 minutes on 8 cores and 109 CPU minutes in the CI run of
       commit bdc59cd; the same CI took up to 53.8 minutes on slower days
       of the machine (case R3, design notes 4.5)
   * - 8
     - Dead time and gate delays put the output step about 5 ns after the
       falling edge at ss.
     - Minor
     - Dead time 0.5 to 1.5 ns; step within 4.5 ns at ss.
     - run bench prints step_delay_ns at every corner (row step_delay, edge
       to a tenth of the step)
     - Covered: 3.73 ns at ss (CI run), read up to about 0.2 ns late
       (case R13)
   * - 9
     - The code-16 full scale sat 0.12 % under the threshold at tt and the
       trim range was off-centre.
     - Minor
     - Unit current 1.69 uA at t = 1.
     - run bench prints trim_code at every corner
     - Covered: codes 13, 8 and 20 at tt, ss and ff (CI run)
   * - 10
     - Equation 7 of the DDEM paper, as printed in the copy used here, does not
       match the averaged-output spread.
     - Risks averaged_spread
     - The derived form of the architecture's section 8.
     - pytest test_spread_matches_closed_form_on_synthetic_draws (4,000
       draws, sigma of the ratio within 0.05 of 1); averaged_spread row over
       40 samples of the model
     - Covered: sigma 0.974 over 40 samples (model bench, CI run)
   * - 11
     - The reset for the next pass started on the edge at which the host
       samples level 64, so that level fell within the host's aperture.
     - Moves every code-density count near full scale
     - sr_reset acts through the master stage, so level 64 holds until the
       falling edge after it is sampled.
     - run bench: hold_error_lsb, the largest movement of any sampled level
       within 3 ns after its edge (row sample_hold); shift_register bench:
       hold_after_reset_ns (row ring_hold_after_reset)
     - Fixed: hold of 25.9 ns to 27.9 ns after the edge over the corners and
       crossings (shift_register bench, schematic)
   * - 12
     - Nothing disconnected the comparator after the search, so Cs loaded the
       outputs during the passes, and array_settle left it out.
     - Risks array_settling at ss
     - Input cmp_enable opens PMOS series switches after the search. The
       array_settle deck holds the comparator in its pass state.
     - array_settle bench with the comparator instance
     - Fixed: 0.087 LSB at ss and 0.053 LSB at ff (CI run, extracted array)
   * - 13
     - The reference's absolute levels were undefined, and a ground-referred
       1.0 V reference might not be passed at ss, 1.62 V, -40 C.
     - Risks full_scale_trimmed at ss
     - The reference range is stated in the README: V(REFN) from 0 V to
       0.3 V with V(REFP) = V(REFN) + 1.0 V. The Cr switches are lvt
       transmission gates.
     - comparator bench at both ends of the range (offset_mv with REFN = 0 V,
       offset_mid_mv with REFN = 0.3 V) at every corner; trim bench with
       REFN = 0 V at ss_1v62_m40C (row full_scale_trimmed_ground_reference)
     - Fixed: -1.41 mV and -1.09 mV at ss in the search sequence; +4.17 %
       landing (CI run)
   * - 14
     - The fraction code for a new pass changed on the rising edge at which
       the host samples level 64 of the previous pass, with the same hazard
       as case 11.
     - Moves counts near full scale
     - The controller changes the fraction one cycle later, while the units
       are held off.
     - logic bench around the model: the fraction code is checked at every
       conversion of every pass, level 64 included, over a full test
     - Covered: 0 failures in 143,539 checks (logic bench, CI run)

Case 14 was found while the controller was written.

2 Review of the first circuit
=============================

The cases below were found in the netlists of the first whole circuit, in
short block runs at one corner and at the crossings, and in one CI run. Each
gives the failing case, its severity, the fix, the test or run that covers it
and its status. A CI run simulates the extracted array and every other block
from its schematic. Other runs are schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The trim figure was read from the sixth decision, whose trial code is
       one below the delivered code when the confirmation fails. One mismatch
       sample printed +1.53 % for code 0 while code 1 was delivered.
     - Risks full_scale_trimmed_mismatch
     - The search ends by showing the delivered code all off for two cycles
       and all on for two, and trim_valid rises 37 cycles after the reset
       release. The trim figure is read from those levels, and the sixth
       decision's trial code is printed as confirm_code.
     - pytest test_failed_confirmation_reads_the_delivered_code; trim and run
       benches
     - Fixed: trim_valid at 37 cycles at every corner; landing +3.01 % to
       +5.10 % over 8 samples (trim bench, CI run, extracted array)
   * - R2
     - Devices copied with m in ramp_bias got one mismatch draw with a single
       device's sigma, so the untrimmed full scale spread from -9 % to +31 %
       over 8 samples.
     - Risks full_scale_trimmed_mismatch
     - Every copied device carries mult beside m. The trim bits deliver into
       vbn, a grounded-gate copy switch gives the PMOS diode the cells' drain
       voltage, and the reference mirror is self-cascoded with its lower
       devices lifted out of the knee.
     - bias bench, 8 samples at tt (rows trim_headroom_top_mismatch and trim_headroom_bottom_mismatch); trim bench, 8 samples
     - Fixed: untrimmed error +5.2 % to +12.2 % over 8 samples at tt
       (sigma 2.2 % of full scale), against -18 % to +49 % before (bias
       bench, schematic)
   * - R3
     - The run bench took 24 to 26 CPU minutes a corner against its 40-minute
       wall limit, and timed out on a loaded machine.
     - Risks every run row in CI
     - The ring fell from 1,024 to 720 devices and the clock from 40 to 28.
       The run and trim decks set chgtol to 1 pC, so the truncation-error
       control no longer chases the charge of femtofarad nodes at every clock
       edge.
     - CPU time of each run (ngspice's own count at tt_1v80_27C); README
       section 9 for the CI run
     - Fixed: the whole of ``make run`` at tt_1v80_27C took 443 CPU seconds
       on a quiet machine in a fresh clone of commit f92d029 (design notes,
       4.2). Before, ngspice's own count gave 37,010 Newton iterations and 694
       CPU seconds (11.6 minutes) at tt_1v80_27C on a shared machine, under half of the 40-minute
       limit, against 85,597 and 1,630 before (extracted array). Reset and the
       search now run at trtol 7 and the pass at trtol 1, which the step delay
       needs (design notes, 4.2). Every figure moved by less than 0.001 LSB.
       Two thirds of the cost of an iteration is the extracted array's, and
       two thirds of the timepoints are the pass's
   * - R4
     - At ss_1v62_m40C the steering pair broke before it made when a unit
       turned on, because the first inverter pulled down through a short
       device. The common source fell by 0.21 V and the output moved the
       wrong way by 0.28 mV.
     - Risks array_settling
     - Cross-coupled NAND drive in every unit and fraction cell. On the
       drawn array, a met2 plate tied to VDD over the driver, switches and
       common source, on tracks moved clear of the common-source jump,
       1.26 um driver PMOS and 0.4 um NAND stacks.
     - array_settle at every corner, row switch_crossing_dip (at most 50 mV),
       with the dip resolved to 10 ps
     - Fixed: 33.1 mV, 31.1 mV and 36.4 mV at tt, ss and ff (CI run,
       extracted array), against 49.3 mV, 51.6 mV and 48.2 mV before.
       array_settling 0.071 to 0.088 LSB
   * - R5
     - The ring unit had 16 transistors where two-phase six-transistor units
       were asked for, so the ring held 1,024 devices.
     - Risks the run bench's time, departs from the plan
     - An 11-device unit: a PMOS master and an lvt NMOS slave pass device,
       two inverters, a keeper and four control devices, with the reset and
       preset rails shared by the ring. A six-device unit with its controls
       failed at ss_1v62_m40C (design notes, 2.4 to 2.6).
     - shift_register bench at every corner and crossing; run bench
     - Fixed with 11 devices: no fill, preset or reset error at the three
       corners and seven crossings, hold of 25.9 ns to 27.9 ns after a reset
       (shift_register bench, schematic)
   * - R6
     - The trim range ran out at ss, 1.62 V, -40 C with low resistors, where
       code 31 stood only 2.8 % above the threshold, because the mirrors ran
       at unequal drain voltages.
     - Risks full_scale_trimmed and range_fault at a crossing
     - The trim cells run at the diode's drain voltage (see R2), so the
       mirror ratio holds within 0.6 % at every corner.
     - bias bench at every corner and crossing (trim headroom at both ends)
     - Fixed: at least 7.2 % of top and 6.6 % of bottom headroom at every
       corner and crossing (bias bench, schematic), codes 4 to 26
   * - R7
     - The array rows were judged only at trim code 16, while the least
       headroom lies at the ends of the trim.
     - Risks array_settling and array_inl
     - array_settle and array_inl take the trim code as a parameter and run
       at codes 0 and 31, printing the worse end as the row's figure.
     - array_settle and array_inl at every corner
     - Fixed: array_settle 0.053 LSB to 0.087 LSB and array_inl 0.0031 LSB
       to 0.0077 LSB, worse end, every corner (CI run, extracted array)
   * - R8
     - The dead time was measured between ph1 and ph2 only, while ph1b and
       ph2b moved one stage later, and the ring's wrap net had no wire load.
     - Risks a race in the ring
     - The rebuilt unit uses PH1B and PH2 only, so the clock drives just those
       two lines and takes its feedback from them. The bench measures their
       gap in both orders at half supply. The wrap net has 80 fF and a
       two-inverter buffer.
     - shift_register bench at every corner and crossing
     - Fixed: dead time 0.55 ns to 1.33 ns over the corners and crossings
       (shift_register bench, rows ring_dead_time_min and ring_dead_time_max
       in CI)
   * - R9
     - The comparator's threshold error reached -6.5 mV (REFN = 0 V) and
       -7.0 mV (REFN = 0.3 V) at sf, 1.62 V, -40 C. At the strobe OUTP sits
       near VDD and OUTN about 0.5 V lower, so the two PMOS signal switches
       differed in resistance, and the strobe kickback recovered unevenly on
       the two top plates.
     - Risks full_scale_trimmed at a crossing
     - The signal switches are low-threshold PMOS of 32/0.35 um.
     - comparator bench at every corner and crossing (``make crossings``)
     - Fixed: -0.69 mV and -0.38 mV at sf, 1.62 V, -40 C, and within
       +-0.81 mV at every corner and crossing; offset sigma at tt 1.67 mV
       over 16 samples, from 3.22 mV
   * - R10
     - The tests of ramp_levels.py passed wrong implementations: a reversed
       bit order, range_fault stuck at 1, the delay of the last step, the
       hold error at the last edge only or over 6 ns, and a wrong power
       window. Bad inputs such as a wrong number of decisions, a missing reset
       release or trim_valid, time running backwards, a shorted reference and
       an unset SIGNOFF_VDD were not tested.
     - Risks every figure of the run and trim benches
     - Known-answer cases with unequal values in both orders, and a must-fail
       case for each bad input.
     - pytest, tests/test_ramp_levels.py. Each of the edits listed was applied
       to a copy of the module once, and the tests failed for each.
     - Fixed
   * - R11
     - Figures and claims without their run: the hold of case 11 came from a
       bench that CI does not run, case 14 was marked fixed through a row
       whose run never changes the fraction code, case 3's landing named no
       run, and the README's IREF level, common mode and full scale named no
       run.
     - Minor, misleads the reader
     - Every figure now names its run, and each case names only the test
       that exercises it.
     - README and this table
     - Fixed
   * - R12
     - ``make run`` needed matplotlib, which nothing installed.
     - Minor
     - ``make setup`` installs the Python packages, and ``make run`` and
       ``make test`` call it.
     - ``make run`` in a fresh clone
     - Fixed
   * - R13
     - The step delay is read where the ring and the unit drivers switch,
       which the run deck resolves only as far as its truncation control
       asks. Looser settings read it up to 0.26 ns early or 0.48 ns late at
       tt_1v80_27C, while the steps moved by under 0.001 LSB.
     - Risks step_delay
     - The pass runs at trtol 1, which reads it late (on the safe side).
     - Runs on a 0.1 ns step ceiling with the default chgtol to 2.65 us, at
       tt_1v80_27C and ss_1v62_m40C, against the run deck, first eight steps
       of the pass, extracted array (design notes, 4.2); not run at
       ff_1v98_85C
     - Covered: the run deck reads 0.00 ns to 0.08 ns late at tt and 0.04 ns
       to 0.21 ns late at ss

3 Range fault with a shorted reference
======================================

``make refshort`` runs the trim bench at tt_1v80_27C with V(REFP) = V(REFN)
= 0 V and nominal devices, with the extracted array and every other block from
its schematic. It was run with the final comparator (cases M1 and M3), and again with the
fraction divider drawn, with the same result.
Every decision reached the threshold, the confirming decision at code 0 did
too, and the search ended at code 0 with range_fault high, 37 cycles after the
reset release. The full scale of code 0, shown before trim_valid, was 0.814 V
(levels -0.412 V and +0.402 V), which a host would otherwise have taken as a
valid, undersized stimulus. The bench prints no full-scale error when the
reference is shorted, so signoff reports the ground-reference row of this deck
as not measured and ``make refshort`` ends with an error, as expected.

4 Review of the model landing
=============================

The cases below were found in the netlists and benches, in the waveforms of
the CI run of commit 892e0c1 in a fresh clone, and in short side runs. Each
gives the failing case, its severity, the fix, the test or run that covers it
and its status.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The comparator bench started every decision from rest, with the
       outputs already at the all-off level. In the search each output swings
       by about 0.5 V from the previous decision's all-on level when the ring
       resets, 75 ns before the top plates are released, and a copy of the
       bench with that swing gave +8.23 mV (REFN = 0 V) and +7.22 mV
       (REFN = 0.3 V) at ss_1v62_m40C. The search there delivered code 9
       (+6.00 %) where the bias bench puts the threshold at code 7.53.
     - Risks full_scale_trimmed at ss
     - An equalize switch of 4/0.35 um lvt settles the plates' difference
       before the release, with no cycle added. The comparator bench runs
       each decision in the search's own sequence, from rest and after the
       lowest and the highest preceding all-on level, and
       comparator_offset_ground and comparator_offset_mid hold it within
       +-8 mV. The signal switches were later lengthened to 16/0.7 um (case
       M3).
     - comparator bench at every corner (CI) and crossing (``make
       crossings``); run and trim (REFN = 0 V) benches at ss_1v62_m40C;
       ``make trim-ss``
     - Fixed: within 1.41 mV at every corner and crossing (design notes,
       3.6, 3.8 and 6); at ss_1v62_m40C the search delivers code 8 at +4.09 %, the bias
       bench's threshold being code 7.53, and every corner lands on the next
       whole code above that threshold (CI run of commit 8cc4313, extracted array); the 8
       samples of ``make trim-ss`` land at +3.39 % to +4.87 %
   * - M2
     - agree compared operating points with a model made from operating
       points, with the transistor staircase forced to the model's code. The
       model's levels differed from the run bench's sampled pass by 0.087,
       0.655 and 0.083 LSB at tt, ss and ff in the same CI run.
     - Hides a model error from model_agreement
     - agree runs the whole circuit through reset, the search and one pass
       at index 17 and F = 2, and the model through the same controller,
       held at the circuit's code. The model takes the loaded outputs'
       settling and the comparator's in-sequence threshold error from
       characterisations of its own, and IREF is fed as in the
       whole-circuit decks (design notes, 7.4 to 7.10).
     - agree at every corner (model_agreement and the project's
       model_code_agreement); pytest tests/test_agree.py
     - Fixed: 0.013, 0.018 and 0.015 LSB at tt, ss and ff, codes 13, 8 and
       20 on both sides, no code split (CI run of commit 8cc4313, extracted array)
   * - M3
     - Level 0 of every pass was read 100 ns after the full-scale fall and was
       still high by 0.04 to 0.07 LSB, so the first step read 0.956, 0.935
       and 0.930 LSB at tt, ss and ff (CI run of commit 892e0c1).
     - Takes two thirds of the ramp_step_min margin at ff
     - The tail was the comparator's Cs bottom plates, floating behind
       open 32/0.35 um lvt signal switches that leak at ff and 85 C. The
       switches are now 16/0.7 um lvt. array_settle reads level 0 in the
       whole circuit's three sequences against a level settled for 2 us.
     - array_settle at every corner (project row level0_settling, at most
       0.05 LSB); run bench at every corner
     - Fixed: level 0 within 0.018, 0.020 and 0.022 LSB at tt, ss and ff, and the
       smallest step 0.961, 0.941 and 0.973 LSB (CI run of commit 8cc4313, extracted
       array); the rest of the first step's shortfall is level 1's own
       settling residue (design notes, 5.7)
   * - M4
     - The dynamic ring had no stated minimum clock. With CLK held low at ff,
       1.98 V, 85 C the first unit past the fill boundary turned on 3.25 us
       after the falling edge.
     - Minor, undocumented limit of use
     - The datasheet states 1 MHz at 50 % duty, that CLK may be held high,
       and how the host recovers from a stop with CLK low.
     - ``make ring-clock`` at the three corners and the three hot
       crossings (design notes, 2.10)
     - Covered: hold with CLK low at least 3.06 us, with CLK high at
       least 1 ms, no fill error at 1 MHz (schematic)
   * - M5
     - ``make run CORNER=nokit`` emptied the last run's folder before signoff
       refused the corner. ``make layout`` failed on a fresh clone without
       gdstk. ``make run`` rewrote the datasheet's plots, with no corner in
       their titles. host_adc.read_levels accepted a file cut inside its last
       number and raised UnicodeDecodeError without the file's name. The
       output and the README disagreed on schematic and extracted, and on
       the run time.
     - Minor, misleads a new user
     - The corner is looked up in the limits first (benches/corners.py).
       Every target that needs a package calls ``make setup``. ``make run``
       plots into build/plots/ under the corner's name, and ``make figures``
       redraws the datasheet's plots from a signoff run. The level and
       waveform readers refuse a cut line and bytes that are not text with
       the file and line. ``make run`` says how long it takes and what
       schematic means in its table, and the README puts setup and use
       first.
     - pytest: tests/test_make.py (run, model and refshort with
       CORNER=nokit keep the last run's files), cut and binary level records
       and waveform files in tests/test_host_adc.py and
       tests/test_ramp_levels.py; ``make run`` in a fresh clone
     - Fixed

5 Review of the amendment
=========================

The amendment of the plan (exact fractions, test modes and figures from the
circuit in operation) was reviewed by one reviewer who had no part in it.
Its findings keep their numbers with an A.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - A11
     - agree as planned runs a whole circuit in a bench limited to 10
       minutes, and the CI budget mixed wall and CPU time.
     - Fails model_agreement by time-out
     - agree has the run bench's 40-minute limit, and the CI budget is the
       user time of the whole .ci/run.
     - agree at every corner; the user time of .ci/run
     - Met: agree took 7.1 to 7.5 CPU minutes a corner in the CI run of
       commit bdc59cd, which took 20.1 minutes and 109 CPU minutes in all.
       On slower days of the same machine agree took 19.9 to 21.0 and 20.0
       to 20.6 CPU minutes in the CI runs of commits 17499e1 and b5147d2,
       over half of its 40, and those runs took 307 and 296 CPU minutes
       (design notes, 4.5)
   * - A12
     - The divider's gates on vbc would slow its recovery after a
       full-scale step, and a divider gate at the cascode's voltage would
       raise the block's scale.
     - Fails array_settling at ff
     - The divider's gates sit on a line of their own, driven by a follower
       in the fraction block from a tap of rcas 33 mV below vbc, so that
       vbc carries none of their 5.6 pF and the sources' common drain sits
       within 30 mV of the unit source's drain (design notes, 1.13 to
       1.15). A line charged from the bias itself starved the units under
       the search's first decisions (design notes, 1.14), so the follower
       has a supply current of its own.
     - array_settle at every corner with the new block, extracted; the
       divider_buffer bench (phase margin and start-up) at every corner;
       agree prints the weights at every corner
     - Fixed: array_settling 0.071, 0.087 and 0.054 LSB and level 0 0.021, 0.022 and 0.025 LSB at tt,
       ss and ff, the follower's phase margin 78.7 to 83.0 degrees and its
       start-up 380 to 416 ns, and the largest weight error 0.073 % of a unit
       (CI run of commit bdc59cd); array_settle at the crossing ff, 1.98 V,
       85 C with high passives reads 0.102 LSB as before (design notes, 6)
   * - A13
     - A one-unit source at four times the unit's area cannot be built from
       the unit's W and L, and other geometries measured 11 % to 15 % off.
     - Misses the fraction budget
     - Eight exact unit sources, written with m = 8 beside mult = 8, feed
       128 divider devices of 0.42/16 um, 8, 4 and 2 of them to the three
       cells and the other 114 to a dump held at the half cell's common
       source.
     - the project's rows fraction_weights (agree, every corner) and
       fraction_half_sigma, fraction_quarter_sigma, fraction_eighth_sigma
       and fraction_scale_sigma (model, 40 samples)
     - Fixed: weights within 0.073 % of a unit at tt, ss and ff and within
       0.12 % at the crossings (model bench, ``make crossings``), sigmas of
       0.24, 0.47 and 0.87 % of a unit and a scale sigma of 1.68 % (CI run of
       commit bdc59cd, extracted array)
   * - A14
     - The search has three spare cycles, so a timing remedy fails
       trim_cycles, and a 10 mV systematic comparator error with the 1.1 %
       root sum of squares reaches 7.2 % at ss.
     - Fails full_scale_trimmed at ss
     - The remedy is in the front end (case M1), and trim_cycles stays 37.
       The in-sequence error is held within 8 mV.
     - comparator bench in the search sequence at every corner in CI and at
       the crossings (``make crossings``)
     - Fixed: within 1.41 mV at every corner and crossing, under the 3 mV
       aim (comparator bench, schematic)
   * - A15
     - Comparing trim codes lets a correct model fail model_agreement, and
       the running circuit's levels lag their static values.
     - Fails model_agreement for a reason other than the levels
     - Levels are compared with the model held at the circuit's code. Both
       codes, margins and decisions are printed at each strobe, and the
       project's row model_code_agreement counts a split as a failure only
       where the circuit's margin lies further than the characterised
       uncertainty from the threshold error at that strobe. The model gives
       each level its first-order settling up to the sampling edge.
     - agree at every corner; pytest tests/test_agree.py
     - Covered: the same decision at all six strobes at every corner, margins
       within 0.53, 0.25 and 0.20 mV of the circuit's at tt, ss and ff
       (CI run of commit 8cc4313)
