==============================
orogen-ramp design review
==============================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it, and
again later from the plan and the specification alone. Each finding below gives
the failing case, its severity, the fix, the test or run that covers it and its
status. Figures come from the CI run of the configuration signoff/ramp.toml
on the schematic with estimated wire loads; none comes from an extracted
layout yet.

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
     - run bench, one pass at index 40 and F = 5, every corner
     - Covered: steps 0.979 to 1.000 LSB over the corners
   * - 3
     - The trim bench mixed F = 7 and F = 0 levels and read +1.37 % too much.
     - Risks full_scale_trimmed_mismatch
     - Full scale from the sixth decision's two settled levels, at one code
       and one fraction code.
     - trim bench prints level_off_v and level_on_v of the sixth decision;
       run and trim agree at tt (+4.40 % and +4.41 %)
     - Covered
   * - 4
     - Half the load mismatch went into the landing when only OUTN was
       compared.
     - Risks full_scale_trimmed_mismatch
     - The two-state comparison measures FS itself. Loads are 1.41 um wide.
     - full_scale_trimmed_mismatch, 8 samples with load mismatch
     - Covered: +1.53 % to +4.77 %
   * - 5
     - The offset budget assumed a front-end gain of 2, and a passive front
       end gives at most 1.31.
     - Risks full_scale_trimmed_mismatch
     - Offset referred to FS through the real gain (0.63 at tt). The input
       pair was widened to 12/1 um.
     - comparator bench, 16 samples (comparator_offset); trim mismatch row
     - Covered: sigma 3.22 mV referred to FS
   * - 6
     - With REFP = REFN the search ended at code 0 and nothing was flagged.
     - Minor
     - range_fault whenever the search ends at code 0 or no code reaches the
       threshold.
     - ``make refshort``: one transistor run with REFP = REFN
     - Covered, section 2
   * - 7
     - The CI estimate counted too few devices and left out faults and
       builds.
     - Risks the CI time aim
     - Recounted; CI prints its wall time and the README records each bench's
       CPU time.
     - .ci/run wall time; README section 6
     - Covered: 32.0 minutes on 8 cores
   * - 8
     - Dead time and gate delays put the output step about 5 ns after the
       falling edge at ss.
     - Minor
     - Dead time 0.5 to 1.5 ns; step within 4.5 ns at ss.
     - run bench prints step_delay_ns at every corner (row step_delay, edge
       to a tenth of the step)
     - Covered: 2.80 ns at ss
   * - 9
     - The code-16 full scale sat 0.12 % under the threshold at tt and the
       trim range was off-centre.
     - Minor
     - Unit current 1.69 uA at t = 1.
     - run bench prints trim_code at every corner
     - Covered: codes 13, 11 and 18 at tt, ss and ff
   * - 10
     - Equation 7 of the DDEM paper, as printed in the copy used here, does not
       match the averaged-output spread.
     - Risks averaged_spread
     - The derived form of the architecture's section 8.
     - model tests and the averaged_spread row
     - Not built yet (model)
   * - 11
     - The reset for the next pass started on the edge at which the host
       samples level 64, so that level fell within the host's aperture.
     - Moves every code-density count near full scale
     - sr_reset acts through the master stage, so level 64 holds until the
       falling edge after it is sampled.
     - run bench: hold_error_lsb, the largest movement of any sampled level
       within 3 ns after its edge (row sample_hold); shift_register bench:
       hold_after_reset_ns
     - Fixed: 0.008 LSB at ss, hold of 26 ns to 27 ns
   * - 12
     - Nothing disconnected the comparator after the search, so Cs loaded the
       outputs during the passes, and array_settle left it out.
     - Risks array_settling at ss
     - Input cmp_enable opens PMOS series switches after the search. The
       array_settle deck holds the comparator in its pass state.
     - array_settle bench with the comparator instance
     - Fixed: 0.036 LSB at ss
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
     - Fixed: -3.23 mV and -3.38 mV at ss; +5.04 % landing
   * - 14
     - The fraction code for a new pass changed on the rising edge at which
       the host samples level 64 of the previous pass, with the same hazard
       as case 11.
     - Moves counts near full scale
     - The controller changes the fraction one cycle later, while the units
       are held off.
     - run bench hold_error_lsb; controller bench to come
     - Fixed

Case 14 was found while the controller was written.

2 Range fault with a shorted reference
======================================

``make refshort`` runs the trim bench at tt_1v80_27C with V(REFP) = V(REFN),
nominal devices, on the schematic. It was run once, in 8.5 CPU minutes. Every
decision reached the threshold, the confirming decision at code 0 did too, and
the search ended at code 0 with range_fault high, 33 cycles after the reset
release. The full scale at code 0 read from the sixth decision was 0.819 V
(levels -0.414 V and +0.404 V), which a host would otherwise have taken as a
valid, undersized stimulus.
