CI budget
=========

CI runs ``make test`` from a clean clone on a machine that may have only 2 cores, and it
must finish within 60 minutes. Almost all of that time is ngspice on the extracted cells,
so we plan each bench from a measured cost per simulated cycle of one slice, and we
choose the extraction of each cell by what its benches read.

The unit of cost is the *slice-cycle*, one clock period (390.6 ns) of one slice (one
``scdac9_array`` and nine ``scdac9_switch``, extracted) in one ngspice thread. A bench's
cost is its slice-cycles times that rate plus about 2.5 s of set-up per run.

Shares of the release
---------------------

The next release adds three blocks to ``make test`` (*Rimtile architecture*, section 7),
and the 60 minutes on 2 cores must hold all four with 10 minutes to spare, so the shares
add up to at most 50. scdac9's share is measured. The others are estimates until each
block's issue times its own run on 2 cores against its share.

.. list-table::
   :header-rows: 1
   :widths: 14 44 14 28

   * - Block
     - What CI runs for it
     - Share (2-core minutes)
     - Basis
   * - ``scdac9``
     - views, pytest (all blocks' tests), check-layout, ``signoff run`` with the 30 INL
       samples, the INL comparison with ``inl_full``, CACE at tt and the first sample and
       its comparison, the datasheet
     - 11
     - measured: about 620 s of the 639 s of ``make test`` in the timed 2-core ``.ci/run``
       of commit b167025 (the rest is ``make test-sc2to1``): pytest 160 s, spec check
       200 s, faults 16 s, ``make inl-compare`` 150 s, CACE 36 s
   * - ``sc2to1``
     - views, check-layout, drc, lvs, pex, lef and area now, and a copy of the converter
       (``tests/cases/designs/cvt.py``) through ``make`` and ``make signoff``; then the
       ``dc``, ``load`` and ``startup`` benches at five corners (15 transients) on the "c"
       netlist and two faults of one row each
     - 6
     - ``make test-sc2to1`` measured at about 20 s in the same run, and the copy's route at
       23 s and the load's test at 17 s in pytest (``make test`` took 698 s in the timed
       2-core ``.ci/run`` of commit 792d5ca, pytest 212 s of it); the benches estimated from a schematic-level probe of the converter,
       about 7 s a corner for a steady-state run with its start set by ``.ic``, so about 3
       CPU-minutes for the extracted benches with a start-up of 100 periods, and as much
       again for the faults. An "rc" extraction of the converter takes 3.4 s on one core
       against 2.0 s for "c" (``signoff extract -j 1``, two runs each, 2026-12-23). A
       start-up transient of 100 periods at tt takes 28 s on one core with "c" and 58 s
       with "rc" (a probe deck outside the project on the extracted converter: ideal clocks,
       the specification's load with 1 kilohm switches, steps of at most 0.2 ns; VMID ends
       at 0.886 V with both), so the five start-up runs alone are about 2.3 CPU-minutes. The
       review's own probe deck with coarser steps took 7.2 s wall under ``signoff sim``, so
       the bench's step limit decides most of this cost
   * - ``dwa_logic``
     - synthesis, placement and routing of about 400 cells in the flow, and the block
       sign-off (function bench of 20,000 cycles, mutants, gate-level runs, timing at three
       corners, drc and lvs)
     - 12
     - estimate: a few minutes of the flow on a design of this size and about as long
       again for 50 mutant runs of the bench
   * - ``scdac8``
     - views, check-layout, ``signoff run`` as for scdac9 with its two faults, the
       datasheet and Verilog-A model; no second CACE run
     - 7
     - estimate from scdac9's measured runs scaled by the slice-cycle (below): spec check
       165 s, its own ``inl_full`` comparison 100 s, views, cells and faults 60 s, tests
       30 s, about 6 minutes
   * - layout mutations
     - the fixed list of layout mutation kinds that ``rimtile check-layout`` must catch,
       on the slice and the converter
     - 2
     - estimate: a GDS edit and a 0.5 s layout check for each of about 17 kinds on two
       blocks, with a margin for kinds that rebuild a cell in Magic (about 10 s each)
   * - all four
     - everything above
     - 38
     - 12 minutes under the 50

The last timed run before these changes took 1994 s (commit 5036860), of which CACE was
15 minutes and the spec check 15.6. Three changes bring scdac9 from 33 to 11 minutes.
The INL bench simulates 14 cycles in place of 83 (section *The INL bench from one-hot
cycles*), which takes the spec check from 937 s to 200 s. On one core the 14-cycle deck
takes 0.17 of the time of the 83-cycle deck at tt (median ratio of three pairs by
``farm-bench --vs``, 8.7 s against 45.8 s, pinned to one core of the 8-core development
machine, 2026-12-23; 0.15 for the first 12-cycle version). CACE in ``make test`` runs
the typical corner and the first mismatch sample (``rimtile cace --corners tt --samples
1``) and ``rimtile cace-compare`` holds those runs to the sign-off's, while ``make
datasheet`` still gives CACE every corner and all 30 samples. The 83-cycle bench survives
as ``inl_full``, the INL's second simulation, at tt, ss_hot and three samples (150 s).

scdac8's estimate scales scdac9's measured runs. Its elements cost 8/9 of a slice-cycle
and its INL bench 13 cycles against 14 (two warm-up cycles, the empty cycle, eight
one-hot ones and two checked codes). From the CPU time of scdac9's runs in the timed run
of commit b167025 (cm 42 s, settle 41 s, power 14 s, inl 260 s for 33 runs, loop about
20 s, 377 s in all) this gives 320 CPU-seconds, 165 s on 2 cores. Its ``inl_full`` at 66
cycles would take about 100 s on 2 cores for the same five runs.

Where the time of the spec check went
-------------------------------------

The spec check of the timed CI runs grew from 811 s (commit b4e4367) to 978 s (e1816e6)
and 937 s (5036860), and reached 1230 s at commit 7f6b237 on a machine whose other cores
were busy. The project's work did not change over those commits, so the growth belongs to
the machines the runs had.

We checked this by building each of the four commits and running its spec check again on
one machine, two commits at a time on two cores each (``signoff run signoff/scdac9.toml
--only spec`` under ``taskset``, 2026-12-23). The four took 857, 884, 875 and 867 s, within
3% of each other and in no order of the commits. At every commit the extracted slice is
the same file (723 capacitors and 226 devices), the 48 decks that signoff writes for the
check (three corners of six benches and the 30 INL samples) have the same digest once the
clone's path is removed, and each bench makes the same number of runs. ngspice's own
counters, which do not depend on the machine, are identical at tt for every commit:

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 22 14

   * - Bench
     - Accepted time points
     - Rejected
     - Transient iterations
     - Equations
   * - ``inl`` (83 cycles)
     - 28061
     - 6667
     - 99334
     - 914
   * - ``power``
     - 2633
     - 0
     - 8990
     - 913
   * - ``settle``
     - 13056
     - 326
     - 29596
     - 914
   * - ``cm``
     - 3916
     - 112
     - 13240
     - 1827

The 83-cycle INL bench carried about 1600 of the 1700 CPU-seconds, so the CI figures
amount to 46, 56, 53 and 70 s for the same 99334 iterations of one INL run. One INL run
took 46 s alone on a core here and 50 to 53 s with three copies beside it on the
neighbouring cores, which shows that load elsewhere on a machine slows the same work,
though by less than the 40% of the busiest CI run. The CI machines themselves were not
measured again and their logs were not kept, so the cause is found by ruling out the
project's work, not by reading those machines. With the 14-cycle INL bench the spec check
took 200 s in the timed run of commit b167025, so such a swing now costs about a minute.

Benches
-------

Measured rows name their run. The rows marked *planned* are benches that do not exist
yet, projected from the probes described below. The 2-core column assumes that signoff
keeps both cores busy with independent runs, as it did in the timed ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 11 20 12 27 12 12

   * - Bench
     - Simulated
     - Runs
     - Minutes per run, one core
     - CPU minutes
     - 2-core minutes
   * - ``cm``
     - 13 cycles of two slices (26 slice-cycles)
     - 3 corners
     - 0.28 to 0.38, measured (17 to 23 s, ``signoff sim signoff/scdac9.toml cm -j 1
       --corner C``, 2026-12-22)
     - 1.0
     - 0.5
   * - ``weights``
     - none, reads the extracted netlist and runs one ngspice AC point per MIM device
     - 3 corners
     - 0.01, measured (0.44 s on one core, ``taskset -c 0``, 2026-12-22; the whole
       ``signoff sim signoff/scdac9.toml weights -j 1`` with its extraction 3.7 s)
     - under 0.1
     - under 0.1
   * - ``settle``
     - 2 cycles, then PH2 held for 5 us (about 15 cycle lengths, mostly quiet)
     - 3 corners
     - 0.25, measured (14 to 16 s a corner with its extraction, three corners side by
       side, ``signoff sim signoff/scdac9.toml settle -j 3``, 2026-12-22)
     - 0.8
     - 0.4
   * - ``inl``
     - 14 cycles: two warm-up cycles, no element, each element alone, two checked codes
     - 3 corners + 30 samples
     - 0.13, measured (7.6 s median of the 33 runs, two side by side on 2 cores, in the
       timed ``.ci/run`` of commit b167025)
     - 4.3 (260 CPU-seconds for the 33 runs)
     - 2.2
   * - ``inl_full`` (``make inl-compare``)
     - 83 cycles: two warm-up cycles, every code at every pointer
     - tt, ss_hot and 3 samples
     - 0.75 to 0.87, measured (45 s alone on one core, 52 s with another run beside it)
     - 3.9
     - 2.5 (150 s in the timed ``.ci/run`` of commit b167025)
   * - ``power``
     - 20 cycles
     - 3 corners
     - 1.0, measured (61 s at tt alone with reltol 1e-3; 100 s with reltol 1e-4 and chgtol
       1e-18, three corners side by side on 8 cores, 2026-12-22)
     - 3.1
     - 1.6
   * - ``loop``
     - 2^16 + 2^12 samples of 22 weight sets in one pass, behavioural
     - 3 corners
     - 0.12, measured (about 7 s a corner, ``signoff sim signoff/scdac9.toml loop``,
       2026-12-22)
     - 0.4
     - 0.2

The other parts of ``make test``:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - 2-core minutes
   * - venv, pip install and every view (``make``)
     - 0.9, measured in the timed 2-core ``.ci/run`` of commit b167025 (40 s for the venv,
       about 15 s for the views; 20.4 s in all at commit debe39a)
   * - pytest
     - 2.7 (623 tests and one listed miss in 159.7 s, timed 2-core ``.ci/run`` of commit
       b167025; 608 tests took 126.5 s at 7b325f2 and 496 took 96.9 s at 5036860). Most of it is Magic builds of patched
       generators, the datasheet's ngspice runs and the loop at eight levels.
   * - signoff's spec check (weights, loop, cm, settle, power and inl at three corners, and
       inl's 30 samples)
     - 3.3, measured in the timed 2-core ``.ci/run`` of commit b167025 (200 s; 189 s with
       the first 12-cycle INL bench at 7b325f2, 937 s with the 83-cycle bench at 5036860)
   * - drc, lvs, pex and lef of the cells
     - 0.2 (the slice and its two subcells, drc 7 s), same run
   * - ``make check-layout`` on the slice
     - under 0.1 (0.5 s on one core)
   * - ``make inl-compare``: ``inl_full`` at tt, ss_hot and three samples, and ``rimtile
       inl-compare``
     - 2.5, same run (150 s)
   * - CACE in ``make test``: the weights, settle, inl and power decks at tt and the inl
       deck's first sample, its area, ``rimtile cace-compare`` and the Python datasheet
     - 0.8, same run (CACE 36 s). ``make datasheet`` runs CACE at every corner and on all
       30 samples outside CI: 4.0 and 4.2 minutes with the 12-cycle and the 14-cycle INL
       deck (239 s and 249 s under ``taskset -c 0,1`` in the working trees on commits
       7b325f2 and 620f25f, the second with four other cores busy, every figure agreeing
       with the sign-off run), 15.1 minutes with the 83-cycle deck (commit a7800ac). One
       ``.ci/run`` of commit b08e037 hung in CACE itself: CACE 2.13 swaps the process-wide
       ``sys.stdout`` into its logger while a parameter's post script runs, and another
       parameter's thread that logged then recursed through the logger (a Python stack of
       the hung process showed both). CACE now runs one parameter at a time
       (``--parallel-parameters 1``) under a 40-minute time-out, and ``make datasheet``
       took 4.0 minutes so (243 s, working tree on commit b08e037, 87 of 87 figures
       agreeing).
   * - the five faults of the specification
     - 0.3, four measured (16 s in the same run); the switch-width fault stops at its
       build, because the kit has no model for its cut (pending row
       ``scdac9:faults:switch_width_div10``)

The first projection assumed about 1.2 s of simulation per slice-cycle, and the first
settle and power decks ran at 3 to 5 s a cycle. The cause was ngspice's default step cap:
without an explicit one it limits every step to the deck's tstep (0.1 ns). With a 5 ns cap
the power deck went from 61 s to 4.5 s and the 83-cycle INL deck took about 0.46 s a
cycle. That deck ran in each of the 33 INL runs until four blocks had to share the 60
minutes, and then it became the second simulation of the 12-cycle bench (next section).
The timed CI runs are in the README.

The INL bench from one-hot cycles
---------------------------------

TOP sits on an ideal source at vcm, and every BOT net is driven through its switch at both
instants the charge is read, so an element's charge depends on its own switches and not on
which other elements are selected. Q(k, p) is then the charge of the cycle with no element
selected plus the excess charge of each element p..p+k-1 (mod 9) when it is selected
alone. The ``inl`` bench simulates those ten cycles after the two warm-up cycles, and
``rimtile inl`` composes the 81 charges and takes the endpoint INL as before. It also
simulates two codes as they are, code 8 at pointer 0 and code 4 at pointer 8, and prints
how far they lie from the composed table. The project's rows ``inl_composition`` and
``inl_composition_mismatch`` hold that within a tenth of the INL limit in every one of the
33 runs, so a charge that depends on the code (a resistance shared in a reference, say)
fails the sign-off and not only the comparison below. With 10 kilohm planted in series
with VREFN in a copy of the bench they read 0.597% at tt, where the composed INL alone
reads 0.009% (``test_checked_codes_catch_a_resistance_shared_in_the_reset_reference``). The
bench is 14 cycles in all.

The ``inl_full`` bench simulates all 81 codes and pointers in 83 cycles, and ``rimtile
inl-compare`` holds the two benches to a tenth of the INL limit (0.005% of full scale) in
two ways: the INL figure itself, and every code's step from code 0, Q(k, p) - Q(0, p), in
% of the pointer's full scale. Both runs must have simulated the same netlist of the
slice. Both decks share their measurement (``benches/inl_measure.sp``) and run in the
kit's compatibility mode, as signoff and CACE run ngspice. ``make test`` runs the
comparison at tt, ss_hot and the first three mismatch samples against the inl runs of the
sign-off run just made.

Each charge is read 0.5 ns before a falling ramp starts. At the start of the ramp itself
ngspice's value of the charge already holds part of the ramp's injection on every fourth
cycle from cycle 23 on (up to 0.006 fC), which the 83-cycle bench reaches and the short
bench does not; with those instants the two benches stood 0.0015 to 0.0024% of full scale
apart, half the comparison's tolerance. No switch moves in the last 0.5 ns before a ramp,
so the charge read there is the charge from the ramp's start. Outside CI the comparison
ran on every run the specification asks for (``rimtile inl-compare`` on the sign-off run
in the working tree after commit 620f25f and on ``inl_full`` runs of the same netlist by
``signoff sim signoff/scdac9_study.toml inl_full``, 2026-12-23):

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 22

   * - Runs
     - INL, ``inl`` bench (%)
     - INL, ``inl_full`` (%)
     - Largest code difference (% of full scale)
   * - tt
     - 0.00163
     - 0.00161
     - 0.00008
   * - ss_hot
     - 0.00141
     - 0.00145
     - 0.00063
   * - ff_cold
     - 0.00188
     - 0.00188
     - 0.00004
   * - 30 samples at tt
     - 0.0054 to 0.0217
     - 0.0054 to 0.0217
     - 0.0001 at most (sample 29); INL apart by 0.00005 at most (sample 21)

The checked codes lay within 0.000466% of the composed table at ss_hot and within
0.000078% at tt, ff_cold and every sample, against the 0.005% of the rows. Before the
instants moved, the same comparison gave 0.00148, 0.00240 and 0.00155% at the three
corners and up to 0.00235% on the samples (commit 7b325f2).

Extraction of each cell
-----------------------

Magic's "rc" extraction adds the wire resistance, which multiplies the nodes ngspice
solves for. On the whole slice ``signoff extract`` took 1.6 s with "c" and 4.1 s with
"rc", which gave 5177 resistors (8-core development machine, 2026-12-22); the cost that
matters is the simulation's. Over 6 cycles of the ``cm`` bench at tt it took 8 s with both cells "c",
14 s with the array "rc" and 37 s with the switch "rc", and the figure read 29.865 mV in
all three. We take "c" wherever a bench reads only capacitance or settled charge.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Figure
     - What wire resistance would change (hand estimate)
     - Setting
   * - ``weights.spread_pct``
     - Nothing. The figure sums capacitors, and "rc" only splits the same capacitance
       over a net's pieces.
     - "c" on the slice
   * - ``cm.vx_cm_dev_mv``
     - Nothing. The wire adds about 290 ohm to the switch path (the array's earlier BOT
       routes 30 to 42 ohm, the switch cell's BOT and reference wiring about 120 ohm
       each), which is 60 ps on a 200 fF unit against a 150 ns phase. Measured the same
       to 1 uV. The matched routes give each unit 32 to 50 ohm of its own wire and its
       element under 25 ohm of track and drop (drawn lengths at 0.125 ohm a square).
     - "c" on both cells
   * - ``settle.error_pct_fs``
     - The time constant is (R_TG + R_wire) Cu, so the 290 ohm add 4 to 15% to it
       against a transmission gate of about 2 to 8 kohm, and the same share to the
       exponent of the error. At the default sizes the error stays at the simulator's
       floor either way (settle probe at ss_hot: 2.9 ppm of the step with "c", 0 with the
       switch "rc"); under the switch-width fault it matters.
     - "c" on the slice. The settle bench reads 0 at every corner with "c"; on the
       switch cut to 0.42 um at ss_hot, "rc" gave tau 4.85 ns against 4.44 ns with "c"
       (9% more) but took 348 s against 14 s, and both left the error at the floor.
   * - ``inl.inl_pct_fs``
     - Where each switch's injection goes, slightly. The INL probe at tt gave per-code
       errors that differ by at most 0.0037% of full scale between the switch "c" and
       "rc", which is within the probe's own numerical scatter.
     - "c", planned for the whole slice
   * - ``power.i_total_ua``
     - Nothing. Mean currents are charge per cycle.
     - "c", planned

INL tolerances
--------------

The INL figure is a difference of charges of about 1.5 pC at full scale, and the limit is
0.05% of that (0.75 fC), so the simulator's charge error matters. ngspice's default
``chgtol`` (1e-14 C) is thirteen times the limit.

We ran an INL probe on one slice of the extracted cells (array and switches "c"): TOP on
an ideal source at vcm, two warm-up cycles (codes 0 and 8), then codes 0 to 8 at pointer 0,
charge integrated from the start of PH1's fall to the start of PH2's fall, and the
endpoint INL of those nine codes. The deck is not part of the project; the INL bench
replaces it. Runs of 2026-12-22 with ``signoff sim`` at tt, up to eight side by side
on the 8-core development machine, 11 cycles each:

.. list-table::
   :header-rows: 1
   :widths: 52 18 15

   * - Options
     - INL (% of full scale)
     - Wall time (s)
   * - ngspice defaults
     - 0.0908
     - 5.5
   * - reltol=1e-4 abstol=1e-15
     - 0.0147
     - 7.1
   * - reltol=1e-5 abstol=1e-16
     - 0.0036
     - 9.2
   * - reltol=1e-6 abstol=1e-17
     - 0.0037
     - 13.1
   * - reltol=1e-5 abstol=1e-15
     - 0.0021
     - 9.5
   * - **reltol=1e-4 abstol=1e-15 chgtol=1e-18** (chosen)
     - 0.0030
     - 15.1 (15.5 alone)
   * - reltol=1e-4 abstol=1e-15 chgtol=1e-18 trtol=1 (tighter)
     - 0.0018
     - 23.4
   * - chosen, with the switch extracted "rc"
     - 0.0017
     - 84.6
   * - reltol=1e-5 abstol=1e-15 chgtol=1e-18, and four tighter sets
     - stopped: timestep too small
     -

The defaults put code 7 at 0.09% of full scale, over the limit from numerical error
alone. With the chosen options every code's signed error lies within 0.0019% of full
scale of the tighter run at tt, 0.0003% at ss_hot and 0.0004% at ff_cold, all under a
tenth of the limit (0.005%). The tighter sets that stopped with "timestep too small"
show that reltol cannot simply be pushed down on this netlist, so the INL bench should
keep ``chgtol`` small and ``reltol`` at 1e-4.

The same probe with 29 cycles (three passes of codes 0 to 8) took 36.7 s alone against
15.5 s for 11 cycles, which gives the 1.18 s a slice-cycle and 2.5 s of set-up used
above. With 7 runs side by side on the 8-core machine the 29-cycle runs took 44 to 53 s,
about 1.8 s a slice-cycle.
