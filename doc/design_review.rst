Design review of scdac9
=======================

The plan of the slice went through one review round with ten findings (DR1 to DR10 of
*Design review of the scdac9 plan*) and a second review whose case 1 changed TOP's reset
level. The table keeps, for each, the failing case, how much it hurts, what we did about
it and the test or run in this project that covers it. Where nothing covers a finding
yet, the row says so and names the issue that brings the cover.

Severity is one of three words. *Blocks a row* means a row of the specification fails
(or passes for the wrong reason) if the case is left as it is. *Degrades a margin* means
a row still passes but with less room. *Process only* means the product is unchanged and
only a check, a fault or the budget of CI is at stake.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **DR1.** A P/N pair with exchanged references gives Q_diff from 0 to 16 Cu dV, so at code 4
       the loop sees a constant full-scale input.
     - Blocks a row (sndr)
     - Both slices sit on the same references, P at code k and N at 8 - k, each with its
       own DWA pointer (*Rimtile architecture*, section 2.1). The ``cm`` bench drives the
       pair that way, and the loop's DAC (``loop.PairDac``) is half the difference of the
       two slices' selected weights.
     - ``test_ideal_pair_gives_nine_levels_and_zero_at_code_4`` and
       ``test_pair_takes_k_on_p_and_8_minus_k_on_n``; the ``loop`` bench in every
       ``signoff run``.
   * - **DR2.** The settling sample at PH2 rise + 150 ns lands on PH2's falling edge, where TGP's
       gate charge (about 2 fC) is ten times what the row allows.
     - Blocks a row (settling_error)
     - Clocks are PWL sources timed from ramp starts, and the settle bench holds PH2
       high for 5 us and compares Q(150 ns) with Q(5 us), so no edge enters either value.
       The charge is integrated by the simulator (a current-controlled source into 1 F).
     - The ``settle`` bench and the ``settling_error`` row in every ``signoff run``;
       ``tests/test_settle_power.py`` runs the same measurement on an ideal RC at errors of
       0.011%, 0.009% and 0.003% and reads each within 0.0001% of e^(-150 ns/tau).
   * - **DR3.** The window spreads DC into bins 1 to 3, so a 4% weight offset reads about
       -27 dBFS as noise, and the DAC step is undefined.
     - Blocks a row (sndr, spur)
     - Weights are normalised to their own mean, and bins 0 to 3 belong to neither signal
       nor noise (*Rimtile architecture*, section 2.5). The window is the periodic
       4-term Blackman-Harris, so a coherent tone stays within 3 bins of its own.
     - ``test_gain_errors_change_nothing_and_slice_differences_show`` (the ideal set and the same set times 1.04
       give the same SNDR), ``test_dc_falls_outside_signal_and_noise``, and the planted
       tones and known-noise SNDR of ``tests/test_spectrum.py``.
   * - **DR4.** Weights spread at the 0.2% limit leave about -115 dBFS of shaped DAC error in
       band, so the sndr row lands between 69 and 74 dB.
     - Degrades a margin (sndr)
     - The layout aims at a spread of 0.05% or less, and the loop bench prints the
       ideal-DAC SNDR beside the extracted one. The extracted spread is 0.0138% at tt,
       0.0120% at ss_hot and 0.0160% at ff_cold, so the target is met with a margin of
       three. In the reconstructed loop the extracted weights give 78.6 to 79.4 dB at
       -45 dBFS against 80.35 dB with an ideal DAC. Synthetic sets of 0.2% spread give
       76.1 dB at worst over 20 seeds, milder than the finding's estimate, and 0.05% sets
       78.9 dB.
     - The ``weights`` bench and the ``unit_weight_spread`` row in every ``signoff run``,
       with the fault ``unit_cap_1pct_large`` caught on that row; the ``loop`` bench and
       the ``sndr`` row. Reports *Extracted unit weights of scdac9* and *Reconstruction
       of the paper's loop* (``python -m rimtile loop --budget``).
   * - **DR5.** A unit's plate sees TOP metal inside the core and VSS on a dummy, an edge term of
       about 0.1 to 0.15% that quad symmetry does not cancel.
     - Degrades a margin (unit_weight_spread)
     - Every unit cell carries its own met4 VSS shield. The matched router keeps BOT metal
       out from under TOP metal everywhere except a unit's own plate: BOT wires run in the
       channels between the met5 spines, under the shield, and join outside the grid. Every
       element gets the same drawn length on met1 and met2 and the same via count.
       Extracted by position, the edge term with the shield is 0.0109 fF a unit (0.021%
       of a sub-unit) in the two side columns only. With the shield removed over the
       core it grows on every edge and the spread reaches 0.14%, the size the finding
       estimated.
     - ``test_no_bot_metal_under_top_metal`` and
       ``test_every_element_has_the_same_drawn_length_and_vias`` on the generator, for the
       default design and another placement. ``benches/weights_position.py`` (report
       *Extracted unit weights of scdac9*, run once, not in CI). The GDS check of equal
       overlap comes with issue 5.
   * - **DR6.** Check 5 of the layout checks cannot find "the trunk" in a merged GDS region, and
       at 7.5 um pitch there is no met3 track between plates.
     - Process only
     - No BOT wire uses met3. Each unit's via2 sits in a lower corner of its plate, outside
       capm, and a met2 stub takes it into the channel beside its column. The channel holds
       one met2 slot per core row at 0.28 um pitch. The met1 tracks lie below the guard ring.
       ``rimtile check-layout`` takes the windows as the pitch cells of the capm grid it
       finds in the GDS. It compares TOP per active window (area and perimeter per layer,
       cuts per via layer) and, per element, the BOTi metal outside and inside the windows
       (drawn length as area over drawn width, cuts) and its area under TOP metal.
     - signoff's drc and lvs pass on ``scdac9_array`` and ``scdac9`` in every ``signoff
       run``, and ``test_unit_wires_stay_in_the_channels`` holds the wires to the channels.
       ``make check-layout`` runs in ``make test`` before signoff, and
       ``tests/test_check_layout.py`` fails it one grid step off in both orders on a drawn
       fixture.
   * - **DR7.** Dividing a switch sized on its merits by ten does not fail settling (tau under
       9 ns at 4.2 um and 230 fF), and a minimum switch cut tenfold has no model.
     - Process only
     - None in the design: the switch and Cu are sized on their own merits, never to catch
       the fault (reasons beside the sizes in ``designs/scdac9.py``). The default switch
       settles with tau 0.88 ns at ss_hot. Cut tenfold it is 0.1 um wide, which the
       description refuses, and cut to the kit's minimum (0.42 um) it still settles with
       tau 4.4 ns against the 16.3 ns the row would need.
     - The fault ``switch_width_div10`` is listed and not caught; pending row
       ``scdac9:faults:switch_width_div10`` carries the analysis and three attempts.
   * - **DR8.** D clocked on PH2's fall changes inside PH2's ramp, NAND(PH2, D) glitches and TGP
       turns on while TGN is still on.
     - Blocks a row (inl, current)
     - D moves only inside PH1, 2 ns clear of both ramps. The driver is ENP = PH2 & D and
       ENN = PH1 | !D. In the slice each Di enters its own switch cell at the row's lower
       edge and goes only to that cell's two NAND2 gates. The layout cannot enforce the
       timing itself, which stays the DWA logic's constraint.
     - Partly. signoff's lvs on ``scdac9`` matches each Di to its own switch. The ``power``
       bench moves every D at both ends of PH1's window on alternate cycles
       (``rimtile.stimulus``) and the ``current`` row holds at every corner. A
       break-before-make fault would add a VREFP-to-VREFN current to both references
       alike, which the current figure includes but cannot tell apart from the BOT nets'
       own charge. The INL bench comes with issue 9.
   * - **DR9.** Nine levels on seven units are accepted, code 8 selects an element twice and both
       DWA models agree on the wrong answer.
     - Blocks a row (sndr)
     - The description refuses units below levels - 1 and checks the OSR bounds of the
       paper's equations 4 and 6 (``check_elements``): odd levels need OSR above
       (N + k)/2, even levels above N + k, and k = 0 is accepted as the conventional DWA.
       Both DWA models also refuse a code above M.
     - ``test_element_count_and_osr_bound`` on (9, 7), (9, 8), (9, 9) at OSR 4 and 5 and
       (8, 7), (8, 8) at OSR 8 and 9, ``test_garbled_osr`` and
       ``test_codes_outside_the_range_are_refused``.
   * - **DR10.** ``make test`` may take more than 60 minutes on a 2-core CI machine once the INL
       bench's 33 runs are in.
     - Process only
     - Every bench's deck caps the time step explicitly (without it ngspice steps at
       tstep, 0.1 ns), and the accuracy options were chosen against a tighter run: the
       INL deck at reltol 1e-3 takes 38 s for its 83 cycles on one core and moves no code's
       error by more than 0.0010% of full scale. The INL bench kept its 83 cycles until four
       blocks had to share CI (CR3 below), and then became 14 cycles of one-hot charges with
       the 83-cycle bench as its second simulation. Layout faults build with ``make layout``.
     - The timed 2-core ``.ci/run`` in the README and the budget table in
       ``doc/budget.rst``, each bench's ``minutes`` from a timed run.
   * - **Second review, case 1.** A P/N pair selects 8 units every cycle, so with TOP reset to vcm each integrator
       input takes a constant common-mode charge and climbs to 1.3 V.
     - Blocks a row (input_common_mode)
     - TOP is reset in PH1 to vcm - (levels - 1)/(2 units)(VREFP - VREFN) = 0.5 V
       (``Description.top_reset_level``).
     - ``test_top_reset_level_cancels_the_pairs_common_mode_charge``, and the ``cm`` bench
       with the project's ``input_common_mode`` row in every ``signoff run``. Report
       *Common-mode case of the slice pair*.
   * - **Issue 40.** An integrator switch opening after PH2 starts to fall takes turn-off
       charge set by which elements are selected together (L4), unshaped by DWA.
     - Blocks a row (sndr)
     - The README and the datasheet's TOP pin state the order.
     - None

Review of the slice layout
--------------------------

The laid-out slice (matched router, top cell, schematic, LEF) went to one reviewer who
had no part in it, with the plan's sections 2 and 3 and findings DR5, DR6 and DR8. The
reviewer traced the GDS with ``klayout.db`` and extracted the slice again with Magic,
including a copy with each unit's plate labelled on its own. Nothing found blocks a row.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **L1.** Units in the core's outer columns couple 2.2578 fF to TOP and all others
       2.2687 fF (the reviewer's extraction with each plate labelled), because the met5 TOP spines run over the dummy rows but not over the
       dummy columns. Elements 0, 3 and 6 read 9.040 to 9.046 fF of coupling against 9.078
       to 9.086 fF, a spread of 0.0138% of the 209 fF weight.
     - Degrades a margin (unit_weight_spread)
     - None. The spread is under a third of the 0.05% target. TOP spines over the dummy
       columns bring it to 0.0029% in the reviewer's run but add 36 fF from TOP to VSS.
       By the hand formula of ``Description.top_reset_level`` that moves the input common
       mode at tt from 25 to 32 mV, against the 50 mV row.
     - The ``weights`` bench in every ``signoff run``. The position study of the report
       *Extracted unit weights of scdac9* gives 2.2559 against 2.2668 fF a unit.
   * - **L2.** Check 5 as the plan defines it measures the BOT metal outside the unit
       windows only. The windows tile the whole grid, so the channel wires (about 75% of
       an element's met2) are never measured.
     - Process only
     - The generator's test measures the whole route of every element as merged area
       over drawn width. ``rimtile check-layout`` measures each element's BOT metal inside
       the windows too, on every layer (met2 119.04 um inside and 43.48 um outside on the
       default slice).
     - ``test_every_element_has_the_same_drawn_length_and_vias`` and ``make check-layout``.
   * - **L3.** A description whose core column holds more wires than its channel (16 units
       at 7.5 um pitch) passed validation and failed only in the router.
     - Process only
     - The description now refuses such a pitch on ``pitch``, naming the channel it needs.
       Rectangular cores (the eight-level variant's 4 x 8) are not routed yet, since the
       description holds square cores only.
     - ``test_pitch_must_hold_a_columns_bot_wires``
   * - **L4.** BOT nets of one column couple up to 14.8 fF to each other through the
       neighbouring channel slots, and each element's BOT load is 50 to 67 fF.
     - Process only
     - None in the layout. The weights are unchanged by it, but a selected element's step
       kicks its unselected neighbours, so the settle and INL benches must run on the
       slice's extracted netlist rather than on the array's.
     - Issue 8 (settle) and issue 9 (INL).
   * - **L5.** The reference and clock pins sat 2.4 um inside the cell's edge, so a P and an
       N slice could not share them by abutment.
     - Process only
     - VREFP, VREFN, PH1, PH2 and the VSS rail now run to both side edges, with their pins
       at the left edge. VDD stays on the row's rail inside the VSS straps.
     - ``test_references_and_clocks_reach_both_side_edges``, signoff's lef check.

Review of a second design
-------------------------

A user's route to a design of its own was tried with ten variants of the default design
(100 and 400 fF units, two dummy rings, a 1.5 um guard ring, two-finger switches, 16 units,
9 units for 8 levels). Each variant that built passed ``rimtile check-layout``, drc and
lvs. The route there failed in several places, and a review draw of the layout and a second
loop model found three weaknesses. The rows follow the items of that repair.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **S0.** The lock gained the next release's specifications (sc2to1, dwa_logic, scdac8),
       so ``signoff run`` failed its lock check on the project's old copy.
     - Process only
     - The lock was copied before anything else. The next release's rows stay pending
       under ``brief:next:*``.
     - signoff's lock check in every ``signoff run`` (LOCK PASS, 0 of 4 locked files
       missing or changed).
   * - **S1.** ``make DESIGN=designs/x.py`` kept NAME at scdac9, wrote the variant's cells into
       ``build/scdac9/``, extracted the stale slice and stopped with "no subcircuit".
     - Process only
     - ``make`` reads NAME from the description before it builds anything and refuses a
       NAME that differs. A design without a configuration under ``signoff/`` gets one
       written beside its views (``rimtile variant-config``), with its own limits copied
       from the locked specification with the same number of levels. The README has a
       section on a design of one's own.
     - ``tests/test_variant.py`` (the name, the refusal, a garbled and a missing design
       file, the written configuration for 9, 8 and 5 levels and for a locked name, and
       ``signoff validate`` on it). Report *Two designs of one's own* (``make``,
       ``make check-layout`` and ``make signoff`` of both variants: check-layout, drc and
       lvs pass).
   * - **S2.** A 100 fF unit at 6.0 um pitch was accepted and failed in the router, and 400 fF
       needed two rounds of pitch errors (9.02 um, then the channel).
     - Process only
     - ``pitch`` is optional. Left out, it is the least pitch that holds the plate and the
       column's wires and lets the switch row's drops clear the channels (6.2, 7.43 and
       9.5 um at 100, 200 and 400 fF). A pitch that is too small is refused for its first
       failing reason with that least pitch in the message. The units refusal lists the
       counts that can be drawn, and a multi-finger driver, which the generator cannot
       draw, is refused by the description.
     - ``test_pitch_left_out_is_the_least_that_can_be_drawn`` (10 nm under the least
       refused, for each reason), ``test_too_small_pitch_names_the_least``,
       ``test_pitch_search_that_finds_nothing_fails``,
       ``test_units_must_fill_an_even_square``, ``test_multi_finger_driver_is_refused``.
   * - **S3.** The loop fixed nine levels and OSR 64, so a variant's datasheet printed the
       nine-level loop's SNDR, and one weight vector for both slices hid the independent
       mismatch of two arrays.
     - Blocks a row (sndr of a variant)
     - Levels, units and OSR come from the description, with the mid-rise quantiser for
       even levels. What the loop cannot serve (levels other than 8 and 9, an OSR whose
       band does not hold the signal) is refused, and the bench prints no figure.
       ``PairDac`` takes a vector for each slice with one step for the pair. The bench
       keeps one vector for both slices for the extracted weights (one layout) and for
       each spur set (the harsher reading). At the project's seeds the two readings give
       -127.5 and -128.7 dBFS, inside the figure's repeatability.
     - ``test_bench_follows_the_description``, ``test_refused_with_the_field_named``,
       ``test_bench_refuses_what_the_loop_cannot_serve``,
       ``test_one_slice_heavier_is_an_offset``, ``test_eight_levels_against_the_planning_probe``
       and the nine-level figures of ``test_bench_prints_its_figures``;
       ``benches/loop_repeatability.py`` (run once, not in CI).
   * - **S4.** The worst-of-20 spur moves by about 3 dB when the weights change in their 13th
       digit, yet it was printed to 0.001 dB. The SNDR moves by 1.8 dB in the same way.
     - Process only
     - The bench prints spurs and SNDR to 0.1 dB, and the README states the measured
       spread (worst spur -129.8 to -126.8 dBFS, extracted SNDR 78.9 to 80.7 dB).
     - ``test_bench_prints_its_figures`` (the one-decimal format);
       ``benches/loop_repeatability.py``.
   * - **S5.** Without a sign-off run the datasheet held no figure at all, named no command, and
       its scale bar had no length.
     - Process only
     - The datasheet gives the area from the GDS, TOP's capacitance and its part outside the
       elements with the feedback factor, each BOTi's capacitance outside its element, the
       switches' on-resistance at each reference from a DC operating point at tt, and the
       kT/C noise as a hand figure. Each row of the specification names the command that
       measures it, and the ruler carries its length.
     - ``tests/test_datasheet.py``: the sums on a hand-written netlist, the on-resistance
       against the time constant of a known capacitor (3.068 against 3.070 kohm for TGP),
       the kT/C formula by hand, a design without limits, a garbled netlist.
   * - **S6.** A ring with its licon and mcon cuts removed along one side passed check 4,
       because the tap stays closed and reaches VSS through the other sides. With TOP or a
       BOTi shorted to VSS the checks said "no element to compare".
     - Process only
     - Check 4 bounds the spacing of licon and mcon cuts to VSS on every side by the
       description's contact pitch, a side's ends included, and fails a side without
       them or a run without a pitch. The generator's rows now start half the ring's width
       in from each end, so a narrow ring at the least pitch keeps its ends within a pitch.
       Every invariant that reads a shorted label names the shorted nets. Not bounded: the
       step across a corner between a side's row and the next side's (about 1.05 um on the
       default ring).
     - ``test_contact_gap_at_the_pitch_and_one_grid_step_over``,
       ``test_widest_gap_on_either_side_in_both_orders``, ``test_side_without_contacts``,
       ``test_missing_or_garbled_contact_pitch_is_not_decided``,
       ``test_slice_with_one_side_of_the_ring_uncontacted`` (patch
       ``guard_ring_side_uncontacted``), ``test_label_shorted_to_vss``,
       ``test_ring_contacts_reach_each_side_end_within_a_pitch``.

Review of the repair
--------------------

The repair above went to one reviewer who had no part in it, with the requirements, the
plan and the issue's text. The reviewer built and checked probe designs in a folder of its
own (drc and lvs by ``signoff``, ``rimtile check-layout``, small ngspice and Python runs).
V2 was reproduced here by a drc run before the fix; the other failing cases are the
reviewer's runs. Each fix was checked here by the tests or runs named.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **V1.** 25 units (any pitch) and 16 units at 100 fF (its least pitch, 6.53 um) were
       accepted and drawn with shorted BOT nets: a drop 1.6 um from a channel landed on
       another element's fan-out, which spreads 1.68 um (8 rows) or 2.16 um (10 rows).
     - Blocks a row (lvs)
     - The drop's clearance grows with the fan-out's half width, and the router refuses any
       route in which two elements' met1 or met2 come closer than the layer's spacing, so
       the description takes or asks for another pitch. scdac9's layout is unchanged, byte
       for byte.
     - ``test_drops_clear_a_wide_fan_out`` (the old clearance raises the clash),
       ``test_clearance_between_elements`` (140 nm passes, 135 nm fails, both orders);
       16 units at 100 fF and 25 units at 200 fF built here: check-layout, drc and lvs
       pass.
   * - **V2.** Units from 12 to 48 fF were accepted but break Magic's mimcc contact rule
       under the top plate's via4 (and lvs below 30 fF).
     - Blocks a row (drc)
     - Sub-units under 2.32 um are refused, with the least unit capacitance (48.7 fF) in
       the message: 2.30 um fails drc, 2.32 um passes drc and lvs (runs of 48 and 49 fF
       units).
     - ``test_unit_too_small_to_draw``
   * - **V3.** Slits across the guard ring's li and met1 near both ends of every side, with
       every cut kept, still passed check 4: nets were traced through the p+ tap.
     - Degrades a margin (latch-up margin of the ring)
     - Contacts count only where their li and met1 reach the VSS label by metal alone; the
       line names the pieces joined only through the tap. The dummy ring's plates are still
       traced through the tap.
     - ``test_slits_near_both_ends_of_every_side_keeping_every_cut``,
       ``test_slits_near_both_ends_of_one_side``,
       ``test_slits_bridged_by_one_grid_step_and_cut_through``,
       ``test_second_vss_label_on_a_strap_joined_only_through_the_tap``.
   * - **V4.** A variant was held only to the rows its own benches measure, so a 700 fF variant
       (about 26 uA by the hand formula, limit 20 uA) reached SIGNOFF PASS.
     - Blocks a row (current, settling_error, inl of a variant)
     - The written limits hold every row of the locked file of the same level count. The
       rows whose decks still name scdac9's cells fail for want of a bench, so a variant's
       verdict is SIGNOFF FAIL until those decks take the cell from the description.
     - ``test_variant_configuration_lists_its_cells_and_benches``; report *Two designs of
       one's own*.
   * - **V5.** Shorts between labels that no invariant reads (VREFP and VREFN, PH1 and PH2,
       D0 and D1) passed check-layout.
     - Process only
     - A labels line names every group of labels on one net.
     - ``test_short_between_labels_no_other_line_reads``, ``test_every_shorted_group_named``.
   * - **V6.** ``make clean all`` built with an empty NAME, an exported NAME stopped every
       make, and a design file's own output became part of NAME.
     - Process only
     - The name is read unless clean is the only goal, only a NAME given on the command
       line is compared, and the name is the last word the command prints.
     - ``test_make_all_after_clean_keeps_the_name``,
       ``test_a_name_from_the_environment_is_ignored``,
       ``test_a_design_that_prints_keeps_its_name``.
   * - **V7.** A copy of the default design left named scdac9 was built over the default
       design's views and signed off with benches that read ``designs/scdac9.py``.
     - Process only
     - A design whose name has a configuration under ``signoff/`` must be that design's
       own file.
     - ``test_a_copy_that_keeps_the_projects_name_is_refused``
   * - **V8.** A pitch that was left out is stored, so ``dataclasses.replace`` with another unit
       keeps the old pitch; at 50 fF, pitches from 5.22 to 6.19 um are refused with a least
       pitch (5.07 um) below the one given.
     - Process only
     - The README says to give ``pitch=None`` again. A refused pitch above the least also
       names the next pitch above it that can be drawn.
     - ``test_a_refused_pitch_above_the_least_names_the_next``
   * - **V9.** The written limits kept the locked rows' wording (nine elements, OSR 64) for any
       variant, and the datasheet of a variant named like a locked specification named a
       configuration that does not exist.
     - Process only
     - Each row's text says whose wording it is and gives the variant's units, levels and
       OSR. ``make`` passes the configuration it uses to the datasheet.
     - ``test_variant_configuration_lists_its_cells_and_benches``
   * - **V10.** The kT/C figure took the selected elements' capacitance, although every element
       is switched in both phases, and compared an rms charge with a peak full scale
       without saying so.
     - Process only
     - The noise charge is sqrt(k T C_TOP) on TOP's whole capacitance, and the datasheet
       gives it against the full-scale charge and against a full-scale sine's rms.
     - ``test_ktc_noise_against_the_hand_sum``
   * - **V11.** The guard ring's contact pitch has no upper bound (100 um gives one cut a side
       and passes), and a ring without contacts in its corner squares reads 0.62 um at a
       0.5 um pitch; the step across a corner is not bounded either.
     - Process only
     - None yet. The pitch is the description's own choice, and the generator contacts its
       corner squares; both are listed as weaknesses in the issue's closing note.
     - Not covered.

Review of the CACE datasheet
----------------------------

The CACE datasheet (report *The datasheet*, section *CACE*) went to one reviewer who had
no part in it, with the issue's text, the plan's row for the datasheet, the locked
specification and the change at commit a7800ac. The reviewer read CACE 2.13's source and
ran probes in a folder of its own: the comparison on a copy of CACE's run with its
corners relabelled, one-seed CACE runs, CACE's area on a variant and toy ngspice decks.
Each fix was checked here by the tests named, and by the CACE run and the ``.ci/run``
named in the report.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **C1.** The comparison allowed a factor of 1.5, wider than the step between corners
       of the current (1.23), the spread (1.33) and most INL figures, so a run whose corners
       were relabelled (tt for ff_cold, say) still agreed in 53 of 53 comparisons.
     - Degrades a margin (the second simulation of every row)
     - The deck figures, which CACE and the sign-off take from one netlist, must agree within
       1%, the one-hot spread within 5% and the loop's figures within 2.5 dB. Each run
       also echoes the supply and temperature it was simulated at, which must be those of
       the corner its own conditions name.
     - ``test_a_run_folder_that_simulated_another_corner_fails``,
       ``test_swapped_corners_of_the_figures_fail_the_comparison`` (every pair of corners),
       ``test_tolerances_are_tighter_than_a_factor_of_two_and_the_step_between_corners``
   * - **C2.** SNDR and spur were allowed 4 dB, but both are power ratios, so a factor of 2
       (3 dB) passed.
     - Degrades a margin
     - 2.5 dB, above the 1.8 dB the loop moves under a change in the weights' 13th digit.
     - ``test_agreement_in_decibels`` (2.5 dB passes, 2.6 dB fails, both orders)
   * - **C3.** The stretch row (spur) was written with ``fail: false``, and CACE checks a limit
       only where fail is true, so a missed spur would have read Pass.
     - Degrades a margin (a wrong verdict in CACE's document)
     - The row keeps its limit and is shown as "spur (stretch)". The comparison reads a
       failed row as well as a passed one; only an error or a skip stops it.
     - ``test_stretch_rows_keep_their_limit_in_cace``,
       ``test_a_stretch_row_cace_failed_is_still_read``
   * - **C4.** CACE's summary printed three decimals in the row's unit, so the settling error
       read 0.000 %, the INL 0.003 % and the spread 0.016 %, and no commit was named.
     - Process only
     - Rows in percent are shown in ppm (the INL 33.813 ppm against a limit of 500 ppm), and
       the description carries the commit, which CACE prints.
     - ``test_units_take_cace_prefixes``
   * - **C5.** The plot of INL by seed drew the fraction under the label "%", and the recorded
       run came from an earlier version of the generator than the one committed.
     - Process only
     - The plot takes the script's figure in percent, and ``make datasheet`` ran again on the
       tree with these fixes; its run is the one the report and the fixtures hold.
     - The CACE run named in report *The datasheet*; ``tests/fixtures/cace``
   * - **C6.** The project's own row ``input_common_mode`` was missing from CACE's datasheet,
       and its reason ("CACE simulates one netlist") was not accurate, since a template can
       include other netlists.
     - Process only
     - The reason now says that the deck takes the array and switch cells while CACE
       simulates the slice's extracted netlist alone, and CACE's description lists the row
       with that reason. Running the row under CACE would need both cells extracted on
       their own, which ``make`` does not do; it is not done.
     - ``test_a_row_whose_deck_takes_other_cells_says_so``,
       ``test_corners_are_described_with_their_conditions``
   * - **C7.** CACE's datasheet named the corners but not their conditions.
     - Process only
     - The corner condition's description gives each corner's process, VDD, temperature,
       passives and parameters, written from the limits file.
     - ``test_corners_are_described_with_their_conditions``
   * - **C8.** The pins were typed into a table in the generator, and the kit's name was fixed.
     - Process only
     - The pins come from the slice's port list (``slice_ports``, now in ``rimtile/blocks/scdac.py``) with the Python
       datasheet's meanings, and the kit from ``$PDK``.
     - ``test_corners_are_described_with_their_conditions``
   * - **C9.** CACE drops a condition's column from its table when the condition has one
       value, so a row of one sample would have lost its seed.
     - Process only
     - The corner, the seed and the mismatch switch of each run are read from its own
       ``conditions.yaml``; a sample run without the mismatch switch, or a corner run with
       it, stops the reading.
     - ``test_a_run_without_its_conditions_fails``, ``test_a_sample_run_without_mismatch_fails``,
       ``test_each_sample_is_compared_with_its_own``
   * - **C10.** A hand-typed unit table refused units CACE converts (``us`` of the next block's
       limits).
     - Process only
     - Units go through CACE's own prefix conversion.
     - ``test_units_take_cace_prefixes``
   * - **C11.** A corner with crossed passives was refused with "the kit pairs res and cap",
       which is false: the kit has ``res_high__cap_low`` and ``res_low__cap_high``.
     - Process only
     - ``weights.kit_header`` takes the capacitors' corner on its own, and a pair the kit does
       not have is refused by the missing file.
     - ``test_corner_header_names_the_passives``
   * - **C12.** ``rimtile cace`` copied the extracted netlist with a new time, so CACE's own
       check for an out-of-date netlist always passed, and a netlist older than the layout
       was simulated without a word outside ``make``.
     - Process only
     - A netlist older than any of the views' ``.mag`` files is refused.
     - ``test_a_netlist_older_than_the_layout_is_refused``
   * - **C13.** ``make datasheet`` compared CACE with whatever sign-off run lay in the tree,
       however old.
     - Process only
     - The slice's subcircuit in the sign-off run's benches must be CACE's, line for line;
       otherwise ``rimtile cace-compare`` fails and the datasheet shows CACE's figures alone
       and says why.
     - ``test_another_netlist_in_the_signoff_run_is_named``,
       ``test_a_signoff_run_without_its_cells_fails``
   * - **C14.** The commands took ``build/NAME`` while the Makefile's ``OUT`` could differ.
     - Process only
     - ``make`` passes its ``OUT`` to ``rimtile cace`` (``--views``, ``--out``), to
       ``cace-compare`` (``--out``) and to the datasheet (``--cace``).
     - The ``.ci/run`` named in the README.
   * - **C15.** Two rows agree by construction: the spur's 20 weight sets do not depend on the
       simulated weights, and the settling error is 0 in both runs.
     - Process only
     - None. The report says so; the settling error is compared at 10 ns as well.
     - Report *The datasheet*
   * - **C16.** No ``make datasheet`` on a clean clone and no timed ``.ci/run`` with CACE was
       recorded, and the datasheet said ``make datasheet`` made a run that ``make test``
       made.
     - Process only
     - The README records the ``.ci/run`` on a clean clone with CACE, and the datasheet names
       the run alone.
     - The ``.ci/run`` named in the README.
   * - **C17.** An aborted transient leaves ngspice's index vector 0, 1, 2 ... in the charges
       file, which is perfectly linear and would read an INL of 0 (ngspice then exits 1,
       which CACE reads as an error, so the case is closed today).
     - Process only
     - The INL script refuses charges of 1 nC or more.
     - ``test_inl_script_refuses_an_index_vector``
   * - **C18.** ``cace.worst`` was dead code with tests; CACE runs up to four parameters at
       once, so its scripts, xschem and Magic run beside the two ngspice jobs; ``echo``
       keeps six digits of each weight.
     - Process only
     - ``worst`` is gone. The other two are left: the ngspice jobs dominate the run's time,
       and six digits resolve the spread to 0.0005%.
     - ``tests/test_cace.py``

Review of the primitives and the converter
------------------------------------------

The move of the primitives onto their own parameters and the first drawing of sc2to1 went
to one reviewer who had no part in them, with the issue's text, the plan's sections 7.0 and
7.3, findings NR1 to NR10 and the locked specification of the converter. The reviewer built
the converter and its variants in a folder of its own, ran drc and lvs on them with
``signoff``, and simulated the extracted converter with a bench of its own (ideal clocks,
the specification's load, a 100 ohm load switch). That bench is review-only; the
converter's own benches come with the next issue. The figures after the fixes below are
that bench's on the extracted netlist of the fixed design.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **R1.** Efficiency failed on the extracted converter: 54.0 to 55.9% over the five
       corners against the 55% row, 74.7 to 77.4% at schematic level. The four driven clock
       nets cost about 11 points, because their met3 tracks run the whole row 0.7 um apart
       and PHxB lay next to PHxD, which swings the other way on the same edge; Cfly's plate
       capacitance to the substrate cost 4.6 points.
     - Blocks a row
     - The tracks are reordered PH1B, PH2B, PH1D, PH2D (+1.5 points), the switches halved and
       the second inverter made smaller (together +6): 61.6 to 62.9% at the five corners,
       droop at most 18.2 mV at ss_cold.
     - ``test_no_driven_track_beside_its_complement``; the efficiency row of the next issue
   * - **R2.** Magic counts the p-well to deep n-well junction at about 0.75 fF a hole, the
       kit's diode model at 5.2 fF; the difference costs about 0.5 point of efficiency. The
       kit's ``diode_pw2dn`` subcircuit gives false DC currents in ngspice.
     - Degrades a margin
     - None in the layout. The 6 points of margin hold it; a bench that adds the junction
       must use a capacitor, not that subcircuit.
     - The efficiency row of the next issue
   * - **R3.** Ripple depends on the bench's load switch and on the extraction: 15.0 mV with
       "c", 32.1 mV with "rc" at a 100 ohm switch, 12.6 mV with "rc" at 1 kohm (tt). The
       configuration's reason for "c" named only the switches' resistance.
     - Degrades a margin
     - The reason in ``signoff/sc2to1.toml`` names what each row reads and the ripple's
       sensitivity; the load bench must state its switch's resistance.
     - The ripple row of the next issue
   * - **R4.** scdac8's 4 x 8 core trips over the primitives: the router takes a square core
       only, and the slice's VSS mesh was drawn to the grid's height on the x axis, which on a
       wider grid would cover top plates and short TOP to VSS.
     - Process only
     - The mesh takes the grid's width and height (scdac9 unchanged by digest). The router
       stays square until scdac8's issue, which must generalise it; it refuses a rectangle
       with a message today.
     - ``tests/test_digest.py``; ``test_router`` of scdac8's issue
   * - **R5.** The description accepts a capacitor that does not fill its last column, and
       check-layout's units line fails a grid with an empty position; such a column keeps
       its full met3 plate (about 7 fF of swinging capacitance an empty window).
     - Process only
     - None now. The default design fills its columns; the partial column exists for the
       fault of Cfly with 3 units, which is judged on droop alone.
     - ``test_a_partial_column_is_left_empty_at_its_top``
   * - **R6.** ``make test OUT=D`` built sc2to1's views into D and judged stale ones;
       ``make test DESIGN=designs/sc2to1.py`` ran CACE on a converter; a failing
       ``rimtile kind`` skipped the datasheet silently.
     - Process only
     - ``test-sc2to1`` passes its own NAME and OUT, ``make test`` refuses a converter before
       building, and the Makefile stops when ``rimtile kind`` fails.
     - ``make -n`` runs of this change; the ``.ci/run`` named in the README
   * - **R7.** ``Converter.from_dict`` raised TypeError or KeyError without the field's name.
     - Process only
     - It builds field by field and names a missing, unknown or malformed field.
     - ``test_from_dict_names_the_bad_field``
   * - **R8.** S2's body is on CB, which is its higher terminal while it conducts (8 to 21 mV
       in steady state, 0.17 to 0.20 V during start-up); CB dips to -0.25 V at start-up.
     - Degrades a margin
     - None: every junction stays under diode turn-on and CB is coupled only through
       capacitors. The start-up bench should print max V(CB) - V(VMID) and min V(CB).
     - The startup row of the next issue
   * - **R9.** Two transmission gates and two drivers (the DAC's switch row and the
       converter's), rule values copied into several modules, and tgate's "rails" mode and
       the n+ guard ring drawn by no Magic or drc test.
     - Process only
     - The DAC's switch row is byte-identical by digest, so it keeps its own drawing. The n+
       ring now passes Magic's full rules in a test. tgate's "rails" mode drawn alone breaks
       nwell.4, LU.2 and LU.3 in Magic, because its taps are the block's; no block uses it
       yet, and the first that does must draw them.
     - ``test_n_guard_ring_is_clean_in_magic``
   * - **R10.** The README quoted a probe's efficiency that no run in the project made and
       that was wrong for the extracted block.
     - Process only
     - The README names the review bench and its netlist, and says these are not sign-off
       figures.
     - README section *The mid-rail converter sc2to1*

Review of the CI budget (CR3 and CR6)
-------------------------------------

CR3 and CR6 of *Design review of the scdac9 plan* (section *Review of the converter's first
layout*) found that the release could not fit 60 minutes on 2 cores. The change that
answers them (the INL bench from one-hot cycles and CACE at one corner and one sample in
``make test``) went to one reviewer who had no part in it, with the issue's text, sections
2.5 and 6.4 of *Rimtile architecture*, CR3 and CR6, the locked limits and the first
comparison figures. The reviewer ran its cases on a clone with ``signoff sim`` on copies of
the benches. B1 to B6 are its findings, each fixed and checked here by the runs and tests
named.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **CR3.** The shares of the release added to 68 minutes on 2 cores against 60, and CACE
       repeated the sign-off's 30 INL samples in ``make test``.
     - Process only
     - ``make test`` gives CACE the typical corner and the first sample
       (``rimtile cace --corners tt --samples 1``), and ``rimtile cace-compare`` reads from
       CACE's description which runs it was given and holds each to the sign-off's. ``make
       datasheet`` keeps every corner and all 30 samples. CACE took 36 s in CI.
     - The timed 2-core ``.ci/run`` of commit b167025 (639 s) in the README;
       ``test_a_narrowed_run_is_held_to_the_signoff_where_it_ran`` and
       ``test_a_run_the_narrowed_description_asked_for_and_cace_lacks_fails``
   * - **CR6.** Even with CACE cut to three corners and three samples the release stayed at
       about 59 minutes, because the INL bench's 33 runs of 83 cycles were two thirds of
       the spec check.
     - Process only
     - The INL bench simulates the empty cycle and each element alone and composes all 81
       charges (14 cycles with two checked codes, 0.17 of the 83-cycle deck's time on one
       core by ``farm-bench --vs``); the 83-cycle deck stays as ``inl_full``. scdac8's share
       comes from the slice-cycle, and the layout mutations have a line. The projected
       release is 38 minutes against 50.
     - ``doc/budget.rst``, section *Shares of the release*; the timed 2-core ``.ci/run``
       in the README
   * - **B1.** The 83-cycle bench had an error of its own: from cycle 23 on, every fourth
       cycle read about 0.005 fC of the next ramp's injection at the instant its window
       opened, and one more warm-up cycle moved its code steps by 0.0022% of full scale.
       That error, and not the composition, made most of the 0.0015 to 0.0024% between the
       two benches.
     - Degrades a margin
     - Both benches read each charge 0.5 ns before a falling ramp starts, where no switch
       moves. A probe of v(qint) at cycle 23 showed the step of 0.0011 fC landing exactly
       at the ramp's start and nothing 1 ps before it. With the new instant the two
       benches agree within 0.00008% at tt and 0.00063% at ss_hot, and the one-hot bench's
       code steps moved by 0.00024% at tt.
     - ``make inl-compare`` in every ``make test``; the comparison table in
       ``doc/budget.rst``, section *The INL bench from one-hot cycles*
   * - **B2.** With only one-hot cycles the sign-off no longer sees a charge that depends on
       the code: 10 kilohm planted on VREFN gave the 83-cycle bench 0.1006% (twice the
       limit), the one-hot bench 0.0087% and the settle bench 0.
     - Degrades a margin
     - The bench also simulates code 8 at pointer 0 and code 4 at pointer 8 as they are,
       and the post prints how far they lie from the composed table. The project's rows
       ``inl_composition`` and ``inl_composition_mismatch`` hold that within a tenth of the
       INL limit in every one of the 33 runs, inside the sign-off's verdict. They read at
       most 0.00047% (ss_hot). On copies of the new bench at tt the same plants read 0.597%
       (10 kilohm on VREFN) and 0.052% (6 kilohm on both references). With "c" extraction
       no layout change makes such a resistance, so there is no fault entry for it.
     - The two rows in every ``signoff run``;
       ``test_composition_either_side_of_a_tenth_of_the_limit``;
       ``test_checked_codes_catch_a_resistance_shared_in_the_reset_reference``
   * - **B3.** ``make test`` left the INL comparison out without a word when the study
       configuration was missing.
     - Process only
     - ``make test`` runs ``make inl-compare`` for every design with a configuration of the
       project's, and the target stops with the missing file's name.
     - ``make -n test`` of this change
   * - **B4.** Two changes of ``rimtile inl-compare`` passed every test: dropping its INL
       criterion, and taking the loosest INL row's limit.
     - Process only
     - Tests of a table whose codes agree while its INL differs, of the verdict with
       unequal values in both orders, and of two INL rows of unequal limits in both
       orders.
     - ``test_compare_holds_the_inl_itself_where_every_code_agrees``,
       ``test_runs_agree_within_a_tenth_either_way``,
       ``test_tolerance_comes_from_the_tightest_inl_row``
   * - **B5.** ``rimtile inl-compare`` could compare a sign-off run of an earlier layout with a
       fresh ``inl_full`` run.
     - Process only
     - Each pair of runs must have simulated the same subcircuit of the slice, read from
       the ``cells.spice`` signoff leaves in each run folder, as ``cace-compare`` does.
     - ``test_compare_fails_on_runs_of_different_netlists``
   * - **B6.** The README, the budget, DR10 and the study configuration's first line still
       described the 83-cycle bench and the full CACE run in ``make test``.
     - Process only
     - Rewritten with this change.
     - None: the files were read again after the change, and no test reads their prose


The converter's repair (CR1, CR2, CR4, CR5, CR7 and CR9)
--------------------------------------------------------

The rest of *Design review of the scdac9 plan*, section *Review of the converter's first
layout*, was answered by one repair before the converter's benches. The converter's
generated views are byte-identical to those of commit 1192d84 before it, and scdac9's to
those of commit e5e1fe4 (``tests/test_digest.py``). CR2, CR7 and CR9 end in runs that need
the converter's benches. Until those exist, the rows say what stands now and what comes
with the benches, and ``brief:next:sc2to1`` stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **CR1.** The S1-on-PH2 fault was a switch in the product. The converter's
       description had a ``phases`` field whose only use was the fault, so a user could
       draw a converter that shorts VDD to VMID through S1 and S3 in PH2.
     - Process only
     - ``Phases`` and the field are gone. Each gate's clock is the topology, held in
       ``GATES`` of ``rimtile/blocks/sc2to1_switch.py``, which both the schematic and the
       layout read. ``Converter.from_dict`` refuses a table that names ``phases`` and names
       the field, and a design file that passes ``phases=`` fails to load with the
       keyword's name. The fault comes with the converter's benches as a patch of
       ``GATES`` in ``tests/faults/``, applied to a copy.
     - ``test_a_phase_assignment_is_refused_by_name``,
       ``test_s1_and_s2_conduct_in_ph1_s3_and_s4_in_ph2_in_both_views``,
       ``test_sc2to1_views_unchanged``; the fault's ``[[fault]]`` entry comes with the
       benches
   * - **CR2.** The ripple row was decided by the extraction and by a load switch that the
       plan did not size: 15.0 mV with "c" and 32.1 mV with "rc" at a 100 ohm load switch,
       over the 25 mV row.
     - Blocks a row
     - The load is one subcircuit, ``benches/sc2to1_load.sp``, with switches of 1 kilohm
       (the order of the modulator's own input switches) unless a sweep sets ``rsw``.
       ``signoff/sc2to1.toml`` says every converter bench takes it and that a miss of ripple
       under "rc" at 1 kilohm is mended in VMID's route from Cout and never in the load. A
       probe deck outside the project read 10.2 mV of ripple at tt with it on the "c"
       netlist (``signoff sim``, 20 us from VMID = 0.9 V).
     - ``test_spike_and_charge_of_the_switched_load`` (charge and spike against hand
       figures at 100 ohm, 1 kilohm and 10 kilohm); the ripple row at every corner and the
       ripple report's "rc" runs come with the converter's benches
   * - **CR4.** A converter of one's own stopped after its layout, because ``rimtile
       variant-config`` took only a DAC slice.
     - Process only
     - ``variant-config`` writes a converter's configuration (its one cell, the benches of
       ``signoff/sc2to1.toml`` moved to that cell and design) and limits (every locked
       sc2to1 row renamed to the cell, its words saying whose they are). The case
       ``tests/cases/designs/cvt.py`` (Cfly 8 and Cout 16 units on 4 rows) reaches
       ``make signoff`` with drc, lvs, pex, lef and area passing and SIGNOFF FAIL on the
       six rows without a bench. The README gives the route beside the DAC's.
     - ``test_a_converter_of_ones_own_reaches_its_verdict`` in every ``make test``;
       ``test_a_converter_takes_every_locked_converter_row``,
       ``test_a_converters_benches_move_to_its_cell_and_design``,
       ``test_make_builds_a_converter_of_ones_own_to_its_picture``
   * - **CR5.** Imports ran in circles: ``description.py`` imported ``blocks/sc2to1.py`` to
       load a design, which imported ``circuit.py``, which imported ``description.py``;
       ``cace.py`` and ``datasheet.py`` imported each other.
     - Process only
     - ``rimtile/design.py`` loads a design file from above the blocks. The slice's
       circuits moved from ``circuit.py`` to ``blocks/scdac.py``, so ``circuit.py`` holds
       only the netlist types. The slice's pin meanings moved to ``blocks/scdac.py`` and the
       commit to ``rimtile/revision.py``, below both ``cace.py`` and ``datasheet.py``.
     - ``test_no_import_circle_in_rimtile``, ``test_a_lower_layer_imports_no_upper_one``
       and the finder's own cases in ``tests/test_imports.py``; ``test_scdac9_views_unchanged``
   * - **CR7.** "rc" on the converter costs every run and moves ripple little at 1
       kilohm (about 2 mV of spike across the route's 4 ohm).
     - Process only
     - CI keeps the "c" netlist with the 1 kilohm load. The ripple report runs "rc" once
       outside CI at tt and ff_cold with the load switch from 100 ohm to 10 kilohm. An
       "rc" extraction of the converter takes 3.4 s on one core against 2.0 s for "c", and
       a start-up transient of 100 periods at tt 58 s against 28 s (a probe deck outside
       the project).
     - ``doc/budget.rst``, the sc2to1 row of *Shares of the release*; the ripple report
       comes with the converter's benches
   * - **CR9.** ff at 1.98 V and 125 C, where leakage at the highest supply sets the
       quiescent current and the offset (estimated 0.6 to 0.7 uA against 1 uA), was never
       run.
     - Degrades a margin
     - ``signoff/sc2to1_cross.toml`` holds the four extremes that the five corners leave
       out (ss at 1.98 V and 125 C, ff at 1.62 V and -40 C, ff at 1.98 V and 125 C, ss at
       1.98 V and -40 C). The converter's shortest bench runs there once outside CI when it
       exists. A probe deck outside the project (no load, 100 periods from VDD/2, "c")
       read the most quiescent current and offset of six corners at ff, 1.98 V, 125 C:
       0.528 uA and 1.96 mV, against 0.409 uA and 1.58 mV at ff_hot.
     - ``test_crossing_configuration_names_the_four_extremes_and_is_valid``; the crossing
       run's report comes with the converter's benches

Review of the converter's repair
--------------------------------

The repair above (commit 7b5fd31) went to one reviewer who had no part in it, with the
issue's text, sections 7.0 and 7.3 of *Rimtile architecture* and the plan's review. The
reviewer ran the user's routes with converter copies of other sizes and names on a clone of
its own, planted import circles and upward imports, and mutated the code to see which tests
hold it. P1 to P8 are its findings, each fixed and checked here by the tests named.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - **P1.** A copy of the converter named ``scdac8`` was held to the DAC's locked limits
       (``make signoff`` failed on unit_weight_spread, settling_error, inl, sndr, current
       and area at 15,000 um2) and never to the converter's rows; ``dwa_logic`` likewise.
     - Blocks a row
     - ``variant-config`` takes a locked limits file only for a design of the same kind
       and otherwise refuses the name.
     - ``test_a_locked_name_of_another_kind_is_refused`` (converter as scdac8 and
       dwa_logic, slice as sc2to1 and dwa_logic)
   * - **P2.** ``make check-layout`` failed the units line of every converter whose
       capacitors do not fill whole columns (Cfly 12 on 5 rows: "3 grid positions
       empty"), although the generator leaves those positions empty on purpose.
     - Process only
     - For a converter the check is given the positions its description leaves empty and
       holds the GDS to exactly those, including top rows left bare.
     - ``test_units_left_empty_are_held_to_the_description`` (seven cases either way);
       ``test_a_converter_whose_capacitors_leave_a_column_short_passes_its_units``
   * - **P3.** One start-up transient on one core was not timed.
     - Process only
     - Timed with a probe deck: 28 s with "c" and 58 s with "rc" at tt at steps of at most
       0.2 ns, against 7.2 s wall for the reviewer's deck with coarser steps.
     - ``doc/budget.rst``, the sc2to1 row of *Shares of the release*
   * - **P4.** The new paragraph on the phase field split the README's table of the
       converter's parts.
     - Process only
     - Moved below the table.
     - None: the README was read again after the change
   * - **P5.** The layer test missed an upward import to a module it did not list (a
       function-level ``check_layout`` import in ``blocks/sc2to1.py``, ``weights`` in
       ``primitives/unit_cap.py``) and calls of ``importlib.import_module``.
     - Process only
     - Every module of ``rimtile/`` has a layer, a module without one fails, and a call of
       ``import_module`` with a module's name counts as an import.
     - ``test_a_lower_layer_imports_no_upper_one``,
       ``test_an_upward_import_anywhere_in_a_module_is_found``,
       ``test_import_module_with_a_name_counts``
   * - **P6.** The test of the refused phase field passed with the refusal's reason removed,
       and a design file of the older form stopped with "cannot import name 'Phases'".
     - Process only
     - The test reads the reason ("topology"). ``Phases`` stays as a name whose use is
       refused with the field and the reason.
     - ``test_a_phase_assignment_is_refused_by_name``
   * - **P7.** A deck bench of ``signoff/sc2to1.toml`` copied to a variant would still
       instantiate ``sc2to1``, which the variant's library does not hold.
     - Blocks a row
     - ``variant-config`` writes a copy of each deck beside the variant's views with the
       variant's cell in place of the word sc2to1, and points the bench at it.
     - ``test_a_converters_benches_move_to_its_cell_and_design``
   * - **P8.** The 1 kilohm load was only a comment, and no configuration named the four
       extreme corners.
     - Process only
     - ``benches/sc2to1_load.sp`` and ``signoff/sc2to1_cross.toml`` (rows CR2 and CR9
       above).
     - ``test_spike_and_charge_of_the_switched_load``,
       ``test_crossing_configuration_names_the_four_extremes_and_is_valid``
