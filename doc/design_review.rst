Design review
=============

The plan of the channel was reviewed before design by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases by reading and arithmetic, with no circuit simulation, and reported each fault with its failing case. The plan was then revised. No requirement was eased. The table keeps each finding, its severity, the fix, and the bench, row or run of this project that covers it. Figures for each row are in the results table of the README and in ``signoff run`` output.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A sign-bit search stops on one side of the null. With +3.1 mV of untrimmed offset and -0.5 mV of arbiter offset, code 16 was kept and 3.1 mV remained.
     - serious (offset rows)
     - Both arrays carry a half unit. Core P holds 15.5 units in every mode, and core N's half unit is switched in short mode only, so the search lands within half a step of the normal-mode null. Arbiter offset under 2 ps.
     - offset bench (``offset.trimmed_mv``) at every corner and over the 10 fixed-seed mismatch samples (offset_trimmed_mismatch); arbiter bench (``arbiter.offset_ps``)
   * - R2
     - With 5 pF on vref and ramps running to the rail, 130 to 180 fC per conversion went back into vref. The top trim step rose to 3.05 to 3.12 mV through 1 kohm.
     - serious (trim rows)
     - Each ramp is steered into its dump switch when its comparator fires. vref has 10 pF on chip and is fed through 1 kohm in every bench.
     - trim bench at every corner with vref through 1 kohm; chain bench
   * - R3
     - Plates switched on the edge that turns the reset device off lose about 1% of the lift per picosecond of overlap (13% at 37 ps).
     - serious (trim range rows)
     - The plates move 0.1 to 0.3 ns after the reset gate is fully low.
     - clock_gen bench (``clock_gen.gap_ns``); trim bench at every corner
   * - R4
     - The sampler clock tree sat only in the stop path, and the replica stages lacked the samplers' load, so the zero-input code moved to 35 to 37 at ss_1p08V_110C.
     - serious (staircase high end)
     - An identical tree with the same loads in the start path, and a dummy sampler input on every replica stage.
     - chain bench (``chain.code_zero``) at every corner; tdc bench (``tdc.code_zero``)
   * - R5
     - At the slow corner with wcs capacitors, G = 11 ps/mV and tau 20% low gave plus or minus 31 to 33 codes at 140 mV, which reads code 0.
     - serious (staircase ends)
     - G/tau is budgeted as one quantity, so tau is set to 75 to 78 ps at typical.
     - staircase rows at every corner; tdc bench (``tdc.tau_ps``)
   * - R6
     - At ff_1p32V_m40C the edge that should capture ``first`` also starts the reset that clears the arbiter, and the search ends at a trim end.
     - serious (trim search)
     - ``first`` is captured by a 64th sampler on the sampling edge and held through reset.
     - chain bench prints ``first`` for every conversion and counts disagreements with the input's sign (``chain.first_errors``); the synthesized search run against the whole transistor channel at each corner (``make trim-loop``, doc/trim_loop.rst)
   * - R7
     - A Wilson of two stacked strong-inversion gate voltages put the iref pin near vss at ss_1p08V_m40C, and its cascode left the ramp source saturated only to 0.21 to 0.30 V.
     - serious (linearity, gain)
     - The Wilson runs in weak to moderate inversion with the pin at least 0.2 V from either rail, and the ramp cascodes have their own low-voltage bias.
     - bias bench (``bias.iref_pin_v``, ``bias.iref_margin_v``, ``bias.ramp_sag_pct``) at every corner; vtc rows at ss_1p08V_m40C
   * - R8
     - The ramps never stopped, drove their sources into triode, and moved the shared bias lines while the line counted.
     - moderate
     - Each ramp is steered into its dump switch when its comparator fires. Tails and line have their own decoupled bias branches.
     - vtc and chain benches at every corner
   * - R9
     - A stage of 62 to 70 ps cannot be set by starving, since the kit's FO4 is about 60 ps.
     - moderate
     - No tracking is claimed. A plain differential stage, budgeted for 0.75 to 1.35 of typical, keeps a foot device for a later gain trim.
     - tdc bench and chain bench at every corner
   * - R10
     - The whole-channel run takes 20 to 40 minutes a corner, past the default limit of 30 minutes.
     - moderate (CI time)
     - The chain bench is timed at typical and its limit is set to twice the measured run. The staircase stays in one bench.
     - CPU minutes per corner in the README
   * - R11
     - A 1% bow gave 4.85 to 4.9 bits at typical, and 3% at a corner gave 3.76 bits.
     - moderate (ENOB rows)
     - Linearity is budgeted at 0.5% of full scale at typical and 2% at every corner, with full scale defined in the vtc bench.
     - vtc rows; the model bench's ENOB rows enob_typical and enob_corners at every corner
   * - R12
     - A PMOS input pair sized for 2 mV sigma adds about 30 fF on the ramp node, which drops the step to 2.67 mV.
     - moderate (trim range)
     - Ctot counts the comparator gate and the switch junctions, and the ramp capacitor is sized from it.
     - trim and gain rows on the extracted core
   * - R13
     - A 2 x 2 um unit has 0.5% mismatch, and no half unit can be drawn below the smallest cap_cmim.
     - moderate
     - Units of 8 um² and a half unit of 2 x 2 um.
     - trim bench over the 10 fixed-seed mismatch samples (own rows trim_step_mismatch and trim_monotonic_mismatch)
   * - R14
     - At plus or minus 19.5 codes the stretch ENOB of 5.5 bits is out of reach from quantization alone.
     - minor (ENOB stretch)
     - None within the specification. A gain trim on the line is the first mode beyond it.
     - ``enob_stretch``, printed by the model bench at typical and missed, as this finding expects
   * - R15
     - Core N 0.1 step early. In short mode N leads from code 15 on, so first is 1 at code 14 and 0 at code 15. A usual MSB-first search keeps the highest code with first = 1 and returns 14, which leaves -1.4 steps (-4.0 mV) in normal mode. Over all offsets that result lies 0.5 to 1.5 steps low.
     - serious (offset rows, trim search)
     - The search result is defined once as the lowest code with first = 0, that is the lowest code at which core N is no longer behind. It lands within half a step of the normal-mode null. ``measure::trim_search`` in the offset bench returns it, and the trim-search state machine must return the same code.
     - tests ``search-flip-14-15`` and ``search-flip-30-31`` of ``measure::trim_search``; offset bench at every corner and over the 10 mismatch samples; the fsm bench, which sweeps the initial offset over the span and beyond and checks the code found, the word on sdo and the remaining normal-mode offset (fsm_bench), where the planted fault that keeps the highest code with first = 1 is caught
   * - R16
     - The model takes its gain from a block simulation, and a model bench that compares it with that same figure reads zero by construction. A tau 15% low then gives the model 18% more codes per mV than the channel while the row reads 0%, and a signed error of -20% passes a lone maximum.
     - serious (model gain row)
     - The model's fitted codes per mV are compared with those of a whole transistor channel run over the same 12-level staircase at the same corner, and the absolute percentage is printed.
     - model bench (``model.gain_error_pct``, model_gain_agreement at every corner), against the chain deck that the same bench runs at the same corner

Findings on the first cut
-------------------------

The first cut was read again after it had landed, from its netlists and from runs of its cells made for the purpose.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A full-scale 10.94 MHz sine at ss_1p08V_m40C. Above about +100 mV on the rising slope core P fired 5.90 ns after the clock edge and the stop path added 4.04 ns, so the code settled about 10.2 ns after the edge and the previous code was read. The tdc bench, with its stop edge from a bench source, gave 3.5 ns for that path.
     - serious (ENOB at the corners, staircase under a moving input)
     - At least 0.5 ns between the code settling and the next rising edge at every corner, for a full-scale input moving at the steepest slope of a 10 MHz sine. The tdc bench is driven from the comparator's own output stage.
     - chain bench conversion with a moving input (``chain.settle_margin_ns``) at every corner; the model reads a conversion that settles after the next edge as the previous code and counts it (``model.late_conversions``)
   * - C2
     - Comparator delay under mismatch spread from 270 to 770 ps over 10 samples at typical, so the untrimmed offset spread by tens of millivolts and one sample lay beyond the trim span.
     - serious (offset after trim over mismatch)
     - The comparator's threshold at the real ramp slope, delay included, has a sigma of at most 4 mV.
     - comparator bench (``comparator.threshold_mv`` sigma over 30 samples, ``comparator.delay_ns``); offset bench over the 10 locked samples
   * - C3
     - Trim steps fell from 28.8 ps at the bottom code to 27.3 ps at the top, and the top of the span kept only 1.6 mV of margin at typical.
     - moderate (trim range)
     - Two causes were found in the ramps (vref recovering from the plates' charge, and vbc lifted by the cascode drains) and decoupled, which took the schematic's spread from 3.21% to 1.58%; the ramp units were then sized on the extraction for the span. On the extracted core the top codes are still compressed by 2.95% at ss_1p08V_110C and 2.52% at ff_1p32V_m40C (CI run of commit 77a65af), so trim_steps_even stays on the pending list after three recorded attempts. The 1.5 mV margin holds at both ends at the four corners and misses at ff_1p08V_110C and ss_1p08V_110C_bcs, which are listed under crossings.
     - own rows trim_steps_even, trim_low_margin and trim_high_margin at every corner; crossings run (doc/crossings.rst)
   * - C4
     - The clock reached clk straight from an ideal source in every bench.
     - minor
     - Every bench drives clk from a 50 ohm source with 50 ps edges.
     - every bench that has a clock
   * - D1
     - The bias bench hung one ramp core on vbp and vbc and nothing on vbt or vbl, while the channel hangs both ramp sources and their cascodes on vbp and vbc (about 1.8 times the gate area), both comparators' tails on vbt and the line's 88 foot gates on vbl. Its overshoot of 0.11 to 0.50% (CI run of commit 77a65af) belonged to a faster vbp pole than the channel's.
     - moderate (bias_stability)
     - The bias bench loads every line as the channel does. The second ramp core slows the vbp pole, and the overshoot rises to 6.54 to 8.49% over the four corners (``signoff sim signoff/intvtc.toml bias --samples 0`` on commit 64fc0a2), within the row, so the bias block is unchanged.
     - bias_stability at every corner on the bias bench with the channel's loads (``bias.overshoot_pct``)
   * - W1
     - The tdc had no wiring. Estimated wiring gave 1.519 mW at typical, 0.047 ns margin at ss_1p08V_m40C.
     - serious (power, settle_margin)
     - Wiring in the tdc's generator. The tdc's done starts the reset.
     - chain bench, power and settle_margin
   * - W2
     - The datasheet discarded one conversion after power-up, read the short-mode shift at code 0 as a third of a step, and gave no output load.
     - moderate (datasheet)
     - Wait for vbc, the shift's conditions, 3 fF a pin.
     - datasheet text
   * - D5
     - A fresh clone with an empty HOME, running ``make chain`` first, stopped at once: build/layout/vtc_core.gds was missing, since only ``make layout`` drew it.
     - serious (the README's main command)
     - The GDS is a file target that every simulating target depends on.
     - ``make chain`` in a fresh clone with an empty HOME
