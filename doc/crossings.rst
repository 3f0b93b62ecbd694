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

``make crossings`` runs ``tclsh crossings/run.tcl``, which calls, for each bench in turn::

   signoff sim crossings/crossings.toml BENCH --corner ff_1p08V_110C,ss_1p08V_m40C_bcs,ss_1p08V_110C_bcs,ff_1p32V_m40C_wcs -j 3

The benches are bias, vtc, trim, clock_gen, arbiter, comparator and tdc. ``make crossings BENCHES="clock_gen tdc"`` runs a subset. A bench whose deck is missing, or whose simulation fails, does not stop the others, but the target ends with an error that names it. Each bench leaves its figures, with the rows of the specification that they meet or miss, in ``build/signoff/crossings.sim.BENCH/spec/table.md`` and ``values.csv``, and each run's deck and log beside them.

A block that stops working or misses a row at a crossing is mended and the case kept as a row, or it is listed on ``signoff/pending`` with its reason.

Results
-------

The configuration was proved with the clock generator's bench alone (``make crossings BENCHES=clock_gen`` on commit dfcee62). Its figures lie inside the ranges that the same bench gives at the four corners of the locked file (reset 0.74 to 1.15 ns, plate gap 0.112 to 0.270 ns).

.. list-table::
   :header-rows: 1

   * - figure
     - ff_1p08V_110C
     - ss_1p08V_m40C_bcs
     - ss_1p08V_110C_bcs
     - ff_1p32V_m40C_wcs
   * - ``clock_gen.reset_ns``
     - 0.800
     - 1.009
     - 0.924
     - 0.868
   * - ``clock_gen.gap_ns``
     - 0.203
     - 0.201
     - 0.270
     - 0.112
   * - ``clock_gen.plate_lead_ns``
     - -0.041
     - -0.061
     - -0.063
     - -0.028

The run of every bench on the final circuits has not been made yet. The comparator's bench (``benches/comparator.sp``) does not exist on that commit, so ``make crossings`` ends with an error that names it until the bench lands.
