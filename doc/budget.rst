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
and the 60 minutes on 2 cores must hold all four. scdac9's share is what it takes now;
the others are estimates from their benches until each block's issue times its own run
on 2 cores against its share.

.. list-table::
   :header-rows: 1
   :widths: 14 44 14 28

   * - Block
     - What CI runs for it
     - Share (2-core minutes)
     - Basis
   * - ``scdac9``
     - views, pytest (all blocks' tests), check-layout, ``signoff run`` with the 30 INL
       samples, CACE's datasheet and its comparison
     - 33
     - measured: 1994 s in the timed 2-core ``.ci/run`` of commit 5036860 (CACE 15 min,
       spec check 15.6 min, pytest 1.6 min)
   * - ``sc2to1``
     - views, check-layout, drc, lvs, pex, lef and area now; then the ``dc``, ``load`` and
       ``startup`` benches at five corners (15 transients) and two faults of one row each
     - 6
     - ``make test-sc2to1`` (views, check-layout, ``signoff run``) measured at 24.2 s under
       ``taskset -c 0,1`` in a clean clone of commit 62771a8, 2026-12-23; the benches
       estimated from a schematic-level probe of the converter, about 7 s a corner for a
       steady-state run with its start set by ``.ic``, so about 3 CPU-minutes for the
       extracted benches with a start-up of 100 periods, and as much again for the faults
   * - ``dwa_logic``
     - synthesis, placement and routing of about 400 cells in the flow, and the block
       sign-off (function bench of 20,000 cycles, mutants, gate-level runs, timing at three
       corners, drc and lvs)
     - 12
     - estimate: a few minutes of the flow on a design of this size and about as long
       again for 50 mutant runs of the bench
   * - ``scdac8``
     - views, check-layout and ``signoff run`` as for scdac9, without a second CACE run
     - 17
     - estimate: scdac9's spec check (15.6 min, two thirds of it the 30 INL samples) on a
       slice of eight elements, plus views and faults
   * - all four
     - everything above
     - 68
     - over the 60 minutes by about 8

The estimates put the release about 8 minutes over the budget. The largest single item is
that CACE repeats the sign-off run's 30 INL samples (about 10 of its 15 minutes), and
scdac8 would run 30 more. The overrun is the release's to close before scdac8 lands: the
later issues time each block on 2 cores against the share above, and where the total
does not fit, the remedy is found in how the runs are shared, never in a limit or a
sample count that the specification sets.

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
     - 83 cycles
     - 3 corners + 30 samples
     - 0.64, measured (38 s at tt alone on one core with reltol 1e-3; the 33 runs took
       3 min 42 s on 8 cores side by side, ``signoff sim signoff/scdac9.toml inl``,
       2026-12-22)
     - 21 (33 runs, 25 CPU-minutes on 8 cores side by side)
     - 11 to 13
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
     - 0.3, measured from a clean clone on 2 cores (15.8 s at commit 5f7b77a, 20.4 s at
       debe39a)
   * - pytest
     - 1.6 (496 tests and one listed miss in 96.9 s, timed 2-core ``.ci/run`` of commit
       5036860; 446 tests took 105.3 s at e1816e6; 266 tests took 46.2 s at commit b4e4367). The additions are Magic builds of
       patched generators, the datasheet's ngspice runs and the loop at eight levels.
   * - signoff's spec check (weights, loop, cm, settle, power and inl at three corners, and
       inl's 30 samples)
     - 15.6, measured in the timed 2-core ``.ci/run`` of commit 5036860 (937 s; 978 s at
       commit e1816e6, whose whole ``.ci/run`` took 1142 s). The decks are unchanged since
       commit b4e4367, where the same check took 811 s; the difference was not traced.
   * - drc, lvs, pex and lef of the cells
     - 0.2 now (the slice and its two subcells, drc 7 s), measured in the timed
       ``.ci/run`` of commit debe39a
   * - ``make check-layout`` on the slice
     - under 0.1 (0.5 s on one core)
   * - CACE's datasheet: its run of the weights, settle, inl and power decks at three
       corners and the inl deck's 30 samples, its area, ``rimtile cace-compare`` and the
       Python datasheet
     - 15.1, measured (``make datasheet`` under ``taskset -c 0,1``, 2026-12-23, commit
       a7800ac with the review's fixes in the working tree: 906 s, of which CACE 886 s;
       874 s for the first version of the change), and 14 min 56 s for CACE inside the
       timed 2-core ``.ci/run`` of commit 5036860 (1994 s in all). The 30 INL samples take
       about two thirds of it. ``make`` alone does not run CACE.
   * - the five faults of the specification
     - four measured: 41 s together on 8 cores (``signoff run signoff/scdac9.toml --only
       faults``, 2026-12-22) and 9 s inside the timed 2-core ``.ci/run``; the switch-width
       fault planned, about 3, most of it its three settle runs

The projection above assumed about 1.2 s of simulation per slice-cycle, and the first
settle and power decks ran at 3 to 5 s a cycle. The cause was ngspice's default step cap:
without an explicit one it limits every step to the deck's tstep (0.1 ns). With a 5 ns cap
the power deck went from 61 s to 4.5 s and the INL deck takes about 0.46 s a cycle. The
INL bench therefore runs the full 83 cycles in each of its 33 runs, and no shortened bench
was needed (*Rimtile architecture*, section 6.4, allows one only when the budget asks for
it). The timed CI run with every bench is in the README.

The timed ``.ci/run`` with the whole slice laid out (2026-12-22, commit debe39a, clean
clone, empty HOME, pinned to 2 cores) took 64 s, and its figures are in the README.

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
