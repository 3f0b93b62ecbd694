Crossings
=========

The corners of ``signoff/intvtc.limits.toml`` move the transistors, the supply, the temperature and the passives together: slow transistors with the largest resistors and capacitors, fast transistors with the smallest. The specification's ranges also allow the crossings of those, and each block's shortest bench is run once at four of them, outside CI, before the corners count as closed.

Corners
-------

The crossing corners are defined in ``crossings/crossings.limits.toml``. Passives are the resistor, MIM capacitor and HBT corners of the kit together.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - passives
   * - ``ff_1p08V_110C``
     - ff
     - 1.08 V
     - 110 C
     - bcs
   * - ``ss_1p08V_m40C_bcs``
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ``ss_1p08V_110C_bcs``
     - ss
     - 1.08 V
     - 110 C
     - bcs
   * - ``ff_1p32V_m40C_wcs``
     - ff
     - 1.32 V
     - -40 C
     - wcs

Running
-------

``crossings/crossings.toml`` includes the locked limits and the crossing corners, and lists the same cells, simulator options and bench decks as ``signoff/intvtc.toml``. It sits outside ``signoff/`` because CI runs every configuration in that folder, and the locked file takes no corners of the project's own. The two files must list the same cells and options, so a change to one is made to the other.

``make crossings`` runs ``tclsh crossings/run.tcl``, which calls, for each bench in turn and without the mismatch samples::

   signoff sim crossings/crossings.toml BENCH --corner ff_1p08V_110C,ss_1p08V_m40C_bcs,ss_1p08V_110C_bcs,ff_1p32V_m40C_wcs --samples 0 -j 3

The benches are bias, vtc, trim, clock_gen, arbiter, comparator and tdc. ``make crossings BENCHES="clock_gen tdc"`` runs a subset. A bench whose deck is missing, or whose simulation fails, does not stop the others, but the target ends with an error that names it. Each bench leaves its figures, with the rows of the specification that they meet or miss, in ``build/signoff/crossings.sim.BENCH/spec/table.md`` and ``values.csv``, and each run's deck and log beside them.

A block that stops working or misses a row at a crossing is mended and the case kept as a row, or it is listed on ``signoff/pending`` with its reason.

Results
-------

The circuits have changed since this run: the bias chain (commit 1d30bcf), the ramp capacitor's units (commit 77a65af), the tdc's estimated wiring (commit f0144e1) and the reset at the end of the period (commit d24f972). Only the trim bench was run again, and the figures below are of the earlier circuits.

``make crossings`` on the circuits of commit f7ae04b (extracted core, bias and vtc benches) and, after the mismatch samples were left out of ``crossings/run.tcl``, ``tclsh crossings/run.tcl -benches "trim clock_gen arbiter comparator tdc" -jobs 4`` on the same circuits printed the figures below. The script ended with an error naming trim and comparator, whose rows miss. Every block converts at every crossing, and the rows that a crossing misses are the ones the corners of the locked file miss as well, except the trim's own margin rows at ff_1p08V_110C and the low end of the line at ff_1p32V_m40C_wcs.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_1p08V_110C
     - ss_1p08V_m40C_bcs
     - ss_1p08V_110C_bcs
     - ff_1p32V_m40C_wcs
   * - ``bias.overshoot_pct``
     - 0.34
     - 0.16
     - 0.50
     - 0.15
   * - ``vtc.linearity_pct``
     - 0.065
     - 0.036
     - 0.126
     - 0.061
   * - ``vtc.gain_ps_per_mv``
     - 9.17
     - 10.14
     - 9.18
     - 11.20
   * - ``trim.low_mv`` / ``trim.high_mv``
     - -41.26 / 40.25
     - -42.75 / 42.75
     - -41.63 / 40.61
     - -43.76 / 43.31
   * - ``trim.step_mv``
     - 2.773
     - 2.864
     - 2.812
     - 2.924
   * - ``trim.step_spread_pct``
     - 4.58
     - 0.55
     - 4.86
     - 1.90
   * - ``trim.monotonic``
     - 1
     - 1
     - 1
     - 1
   * - ``comparator.delay_ns``
     - 0.863
     - 1.072
     - 1.040
     - 0.896
   * - ``clock_gen.reset_ns``
     - 0.801
     - 1.010
     - 0.925
     - 0.868
   * - ``clock_gen.gap_ns``
     - 0.202
     - 0.199
     - 0.268
     - 0.111
   * - ``arbiter.resolve_ps``
     - 278
     - 658
     - 501
     - 172
   * - ``tdc.tau_ps``
     - 74.7
     - 105.0
     - 105.7
     - 62.5
   * - ``tdc.code_zero``
     - 24
     - 24
     - 24
     - 23
   * - ``tdc.code_at_m1500ps`` / ``tdc.code_at_1500ps``
     - 4 / 44
     - 9 / 38
     - 10 / 38
     - 0 / 48
   * - ``tdc.settle_path_ns``
     - 2.23
     - 3.19
     - 3.19
     - 1.77
   * - ``tdc.tree_mismatch_ps``
     - 5.9
     - 7.9
     - 8.5
     - 4.7

The trim's span follows the MIM corner, because the ramp node's wiring does not scale with it: with the smallest capacitors (bcs) the wiring is a larger part of the ramp's total and every lift is smaller. At ff_1p08V_110C the span of -41.26/+40.25 mV still meets the specification's 40 mV, but not the project's own margin rows of 41.5 mV (``trim_low_margin``, ``trim_high_margin``), and the step spread is 4.58% there and 4.86% at ss_1p08V_110C_bcs against the 2% of ``trim_steps_even``, which already misses at ss_1p08V_110C. The comparator's delay misses its own 0.5 ns row at every crossing, as at every corner. These cases are on ``signoff/pending`` under ``crossings``, since CI runs no crossing corner.

At ff_1p32V_m40C_wcs the fast line (62.5 ps a stage) meets the slow ramp of the largest capacitors (11.20 ps/mV), and the tdc bench's input of -1.5 ns reaches code 0. With the zero-input code at 23, -140 mV (about -1.57 ns there) would need 25 codes below it, so the chain's lowest staircase level would sit at the low end of the line and miss ``staircase_off_low_end``. The chain bench itself was not run at the crossings. The 24-stage replica that holds the sampling deadline at ss_1p08V_m40C moved the zero-input code down by two, and a faster ramp would take back both, which is the next step (see Replica of 24 stages in doc/design_notes.rst).

Trim bench again on commit de5c441
----------------------------------

The bias chain (commit 1d30bcf) and the ramp capacitor's units (3.06 um, commit 77a65af) changed after the run above, so the trim bench alone was run again on the circuits of commit de5c441 with ``tclsh crossings/run.tcl -benches "trim" -jobs 4`` (2026-12-23). The script ended with an error naming trim, whose own rows miss. The other benches were not run again.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_1p08V_110C
     - ss_1p08V_m40C_bcs
     - ss_1p08V_110C_bcs
     - ff_1p32V_m40C_wcs
   * - ``trim.low_mv`` / ``trim.high_mv``
     - -41.17 / 40.14
     - -43.11 / 43.09
     - -41.93 / 40.85
     - -43.92 / 43.42
   * - ``trim.step_mv``
     - 2.761
     - 2.864
     - 2.830
     - 2.942
   * - ``trim.step_spread_pct``
     - 4.76
     - 0.54
     - 5.06
     - 2.08
   * - ``trim.monotonic``
     - 1
     - 1
     - 1
     - 1

The specification's 40 mV still holds at every crossing, with 0.14 mV left at the top of the span at ff_1p08V_110C. The project's 41.5 mV margin rows miss at ff_1p08V_110C at both ends and at ss_1p08V_110C_bcs at the top, and the step spread misses at three of the four crossings. The top end lost about 0.1 mV at ff_1p08V_110C against the run above even though the span grew by about 1% at the locked corners: the hot crossings carry the most top-code compression, 4.8 to 5.1% against 4.6 to 4.9% in the run above (the bias chain, the ramp units and the trim deck's integration all changed in between, and they were not separated). These cases stay on ``signoff/pending`` under ``crossings``.
