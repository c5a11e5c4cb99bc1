Corner crossings of scdac9
==========================

The locked corners pair slow transistors with heat, high passives and low supply
(ss_hot), and fast transistors with cold, low passives and high supply (ff_cold). The
specification's ranges also allow the crossings below. ``signoff/scdac9_cross.toml``
includes ``signoff/scdac9.toml`` (cells, benches, the locked corners) and adds them;
its lock check passes, and CI does not run it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 125
     - low
   * - ss_fast_passives
     - ss
     - 1.62
     - 125
     - low
   * - ff_slow_passives
     - ff
     - 1.98
     - -40
     - high

The runs
--------

The shortest transistor-level bench is ``power`` by run time (20 cycles, 7.8 us simulated,
about 5 s), and ``settle`` by simulated time (6.0 us, mostly quiet, about 15 s). Both ran
at every crossing, and so did every other bench (``weights``, ``inl`` without samples,
``loop``, ``cm``), because the whole set takes about a minute:

.. code-block:: sh

   make crossings JOBS=6
   # that is: signoff sim signoff/scdac9_cross.toml weights settle power inl loop cm \
   #     --corner ss_cold,ff_hot_low,ss_fast_passives,ff_slow_passives --samples 0 -j 6 --out build/crossings

Run on 2026-12-22 at commit b4e4367 with the crossing configuration of this report, on 6 of
the 8 cores (58 s wall). The table is the output of ``benches/crossings_table.py``.

.. list-table::
   :header-rows: 1

   * - Row (bench figure)
     - Crossing
     - Figure
     - Limit
     - Margin
   * - ``unit_weight_spread`` (``weights.spread_pct``)
     - ss_cold
     - 0.011968 %
     - at most 0.2
     - 0.188032
   * - ``unit_weight_spread`` (``weights.spread_pct``)
     - ff_hot_low
     - 0.015965 %
     - at most 0.2
     - 0.184035
   * - ``unit_weight_spread`` (``weights.spread_pct``)
     - ss_fast_passives
     - 0.015965 %
     - at most 0.2
     - 0.184035
   * - ``unit_weight_spread`` (``weights.spread_pct``)
     - ff_slow_passives
     - 0.011968 %
     - at most 0.2
     - 0.188032
   * - ``settling_error`` (``settle.error_pct_fs``)
     - ss_cold
     - 0 % of full scale
     - at most 0.01
     - 0.01
   * - ``settling_error`` (``settle.error_pct_fs``)
     - ff_hot_low
     - 0 % of full scale
     - at most 0.01
     - 0.01
   * - ``settling_error`` (``settle.error_pct_fs``)
     - ss_fast_passives
     - 0 % of full scale
     - at most 0.01
     - 0.01
   * - ``settling_error`` (``settle.error_pct_fs``)
     - ff_slow_passives
     - 0 % of full scale
     - at most 0.01
     - 0.01
   * - ``inl`` (``inl.inl_pct_fs``)
     - ss_cold
     - 0.002227 % of full scale
     - at most 0.05
     - 0.047773
   * - ``inl`` (``inl.inl_pct_fs``)
     - ff_hot_low
     - 0.00356 % of full scale
     - at most 0.05
     - 0.04644
   * - ``inl`` (``inl.inl_pct_fs``)
     - ss_fast_passives
     - 0.003703 % of full scale
     - at most 0.05
     - 0.046297
   * - ``inl`` (``inl.inl_pct_fs``)
     - ff_slow_passives
     - 0.002562 % of full scale
     - at most 0.05
     - 0.047438
   * - ``sndr`` (``loop.sndr_db``)
     - ss_cold
     - 78.589 dB
     - at least 72
     - 6.589
   * - ``sndr`` (``loop.sndr_db``)
     - ff_hot_low
     - 79.421 dB
     - at least 72
     - 7.421
   * - ``sndr`` (``loop.sndr_db``)
     - ss_fast_passives
     - 79.421 dB
     - at least 72
     - 7.421
   * - ``sndr`` (``loop.sndr_db``)
     - ff_slow_passives
     - 78.589 dB
     - at least 72
     - 6.589
   * - ``current`` (``power.i_total_ua``)
     - ss_cold
     - 10.6474 uA
     - at most 20
     - 9.35263
   * - ``current`` (``power.i_total_ua``)
     - ff_hot_low
     - 11.1348 uA
     - at most 20
     - 8.86525
   * - ``current`` (``power.i_total_ua``)
     - ss_fast_passives
     - 8.69565 uA
     - at most 20
     - 11.3044
   * - ``current`` (``power.i_total_ua``)
     - ff_slow_passives
     - 11.0222 uA
     - at most 20
     - 8.97784
   * - ``spur`` (``loop.spur_dbfs``)
     - ss_cold
     - -127.461 dBFS
     - at most -110
     - 17.461
   * - ``spur`` (``loop.spur_dbfs``)
     - ff_hot_low
     - -127.461 dBFS
     - at most -110
     - 17.461
   * - ``spur`` (``loop.spur_dbfs``)
     - ss_fast_passives
     - -127.461 dBFS
     - at most -110
     - 17.461
   * - ``spur`` (``loop.spur_dbfs``)
     - ff_slow_passives
     - -127.461 dBFS
     - at most -110
     - 17.461
   * - ``input_common_mode`` (``cm.vx_cm_dev_mv``)
     - ss_cold
     - 22.2103 mV
     - at most 50
     - 27.7897
   * - ``input_common_mode`` (``cm.vx_cm_dev_mv``)
     - ff_hot_low
     - 29.1912 mV
     - at most 50
     - 20.8088
   * - ``input_common_mode`` (``cm.vx_cm_dev_mv``)
     - ss_fast_passives
     - 29.1908 mV
     - at most 50
     - 20.8092
   * - ``input_common_mode`` (``cm.vx_cm_dev_mv``)
     - ff_slow_passives
     - 22.2096 mV
     - at most 50
     - 27.7904

Every row holds at every crossing, so no crossing became a corner of the CI
configuration and ``doc/design_review.rst`` needs no row for one.

Observations
------------

- ss_cold settles slowest. The error at 10 ns is 0.088% of full scale (time constant
  about 1.4 ns), against 0.0012% at ss_hot, because the cold slow transistors and the high
  capacitance meet at the low supply. At 150 ns it is still at the simulator's floor.
- ff_hot_low draws the most current, 11.13 uA, because VDD's share rises to 3.44 uA at
  125 C with fast transistors (leakage of the drivers and switches), against 0.93 uA at tt.
  The limit is 20 uA.
- The INL is worst at ss_fast_passives, 0.0037% of full scale, an eleventh of the limit.
- The weights, the loop's SNDR and the input common mode follow the capacitor corner: they
  repeat the values of the locked corner with the same passives (the common mode within
  0.001 mV).
