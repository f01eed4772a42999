Design review
=============

The plan was reviewed before any circuit was designed, by hand calculation against the kit's model cards. A second reading of the plan added cases 13 to 15. Each finding below gives the case that fails, its severity, what was done and the test or run that covers it now. A finding with no covering run is marked as not covered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The antenna-diode cards put a series resistance in series with each junction, so at 2.65 GHz the protection is a lossy shunt. Sized by capacitance alone, it costs 0.4 to 0.6 dB of noise figure and pulls S11 to about -5 dB.
     - serious
     - The protection is sized by its conductance at 2.65 GHz (about 0.3 mS in esd_rfin) and M1 is 300 um, so Lg is 7.5 nH.
     - ``cap`` bench (``g_us``), ``noise`` and ``sp`` benches at every corner.
   * - 2
     - Rb of 5 kohm shunts the gate and adds 0.15 to the noise factor before the protection.
     - serious
     - Rb is 41 kohm of rppd (36 kohm at bcs). The powered benches wait five Rb Cdc after enable.
     - ``noise`` bench. Whether rppd's thermal noise appears in ``.noise`` has not been checked device by device.
   * - 3
     - ngspice's ``.noise`` holds the source resistor at the corner temperature, so the noise figure reads 0.4 to 0.5 dB off at the hot and cold corners.
     - serious
     - The source and load resistors are noiseless and the method adds the source's share at exactly 290 K. An instance temperature was not used, because ngspice 45 adds it to the circuit temperature for noise.
     - ``tests/cases/noise_attenuator.sp`` at 27 and 85 C.
   * - 4
     - Extracted netlists are flat and renumbered, so probes by device name fail once the core is drawn.
     - serious
     - Benches read currents at block pins with ``.probe i(instance,pin)`` and voltages at labelled nets. ngspice reaches only top-level instances, so the benches that probe block pins include the blocks of ``lna`` flat (see the design notes).
     - ``func``, ``cw`` and ``hbm`` benches on the schematic. Not yet run on extracted cells.
   * - 5
     - HBM benches built like the powered ones never fire the clamp, merge the PV and NV modes into PG and NG, and let Cdc absorb the pulse.
     - serious
     - Each HBM bench ties its reference pin to node 0, leaves the other supply floating and drives RFIN through the HBM network alone, started with ``uic``.
     - ``tests/cases/hbm_short.sp`` (1.2 to 1.48 A), ``vfloat_v`` of each ``hbm`` bench. Each ``hbm`` bench runs 2 us at every corner, with simulator settings that carry it through the dantenna card's reverse knee (see the design notes).
   * - 6
     - The clamp fires on a fast power-up, and on release the 1 nH feed and 20 pF decap ring or oscillate through the clamp's loop.
     - serious
     - decap carries a 6.7 ohm and 40 pF damper (rail Q 1.3 to 1.4 in an ac run of the supply with clamp and decap, made while sizing and not kept as a bench). The clamp's trigger has a raised trip point and a weak pull-down, so it turns off once.
     - ``func`` bench (100 ns supply ramp) at every corner, ``sp`` bench's ``kmin``.
   * - 7
     - The kit's default pad stacks Metal3 to TopMetal2 and is about 72 fF.
     - serious
     - The pad is TopMetal2 alone, estimated at 31 fF in the wire loads.
     - ``cap`` bench on the schematic. Not covered on an extracted pad yet.
   * - 8
     - A signed sum of protection leakages cancels, and sampled during the tone it picks up displacement current.
     - minor
     - ``iprot_ua`` sums the magnitude of each supply pin's mean, taken before the tone.
     - ``func`` bench, ``tests/cases/protection_current.sp``.
   * - 9
     - The CW miss is one order, not two, and Ddn's 700 ns transit time makes CW settle over microseconds.
     - minor
     - The ``cw_record`` bench of the sweep configuration runs 4 us of interferer and prints the peak over the whole interferer and over the last 10 ns. The ``cw`` bench in CI runs the first 500 ns, whose peak at tt is within 0.06% of the 4 us figure.
     - ``cw`` and ``cw_record`` benches.
   * - 10
     - The corner, attempt and layout work overruns the time planned for it.
     - serious for the schedule
     - The model row stays pending until the model exists.
     - Not a circuit case.
   * - 11
     - M1's gate current at hundreds of volts may hold RFIN down through the oxide, a false pass.
     - open
     - Project rows bound M1's gate conduction in the ``cw`` and ``hbm`` benches.
     - Rows ``gate_cw`` and ``gate_hbm_*`` of the project's configuration.
   * - 12
     - The stack's n-well to substrate junction and its vertical PNP are in no kit card and not extracted.
     - open
     - The n-well's capacitance is an estimate (46 fF) inside esd_rfin. The junction's conduction and the PNP are not modelled, and the datasheet will say so.
     - Not covered.
   * - 13
     - The assembled lna_core gets DRC only, so a misplaced cell that leaves RFIN open would pass every row.
     - serious
     - lna_core is to get a configuration of its own with DRC, LVS against ``spice/lna_core.sp`` and extraction, and the lna rows run on that extracted core.
     - Not built yet; listed in ``signoff/pending``.
   * - 14
     - The CW peak read over the last 10 ns comes after the positive clamps have stopped working, so a stack that lets the first cycles exceed 2.6 V still passes.
     - serious
     - The interferer starts at full amplitude on a positive half cycle and ``vpeak_v`` is taken over the whole interferer. The last 10 ns are printed as ``vpeak_late_v``.
     - ``cw`` bench.
   * - 15
     - A mean gate-pin current cancels when the oxide conducts both ways, so it cannot show clamping by the oxide under CW.
     - serious
     - The CW row holds the mean of V(g,s) times the gate-pin current over whole cycles, which cancels the displacement current through Cgs but not conduction of either sign. It does not cancel the Miller current through Cgd, and at tt it reads -269 uW over the first 0.21 us of a shortened run, so the figure is still open.
     - ``cw`` bench's ``gate_power_uw`` (pending), ``tests/cases/cycle_power_resistor.sp``.
