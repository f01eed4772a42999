Design review
=============

The plan was reviewed before any circuit was designed, by hand calculation against the kit's model cards. A second reading of the plan added cases 13 to 15. The first circuit was then reviewed as netlists, waveforms and re-runs, and the revised plan read once more, which added cases 16 to 27. The change that drew the core was read by a fresh reviewer from the specification and the plan alone, which added cases 28 to 36, and cases 37 to 40 came up while drawing. Cases 41 to 45 came up while the model was fitted to the transistors. A third review of the built specification, with held-out runs on copies of the sign-off run folders, and a reading of the plan's new parts gave cases 46 to 60. Cases 61 to 72 came up while the whole macro was drawn, and from a fresh reviewer who read the changed plan against the specification. Cases 73 to 78 came up while the blocker benches and the model under a blocker were built. Cases 79 to 91 came up while the band switch was sized, drawn and benched, and from a fresh reviewer who read the sized band mode against the specification. Each finding below gives the case that fails, its severity, what was done and the test or run that covers it now. A finding with no covering run is marked as not covered.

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
     - The protection is sized by its conductance at 2.65 GHz as well as its capacitance (0.42 to 0.45 mS on the extracted esd_rfin, noise figure at most 1.66 dB), and M1 is 300 um, so Lg is 8.0 nH.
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
     - PSP's gate current is quasi-static, so M1's dc gate current with 2.6 V and 5.0 V on its gate, powered as in operation, bounds what the oxide carries whenever a peak meets its limit. Project rows hold it under 1% of the current that the CW and HBM sources push.
     - ``gate`` bench, rows ``oxide_cw`` and ``oxide_hbm``, ``tests/cases/gate_resistor.sp``.
   * - 12
     - The stack's n-well to substrate junction and its vertical PNP are in no kit card and not extracted.
     - open
     - The n-well's capacitance is an estimate (30 fF, from the drawn well) in lna, on esd_rfin's stack port. The junction's conduction and the PNP are not modelled, and the datasheet will say so.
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
     - The mean of V(g,s) times the gate-pin current kept Cgd's Miller current, so it could not tell conduction from displacement. It was replaced by M1's dc gate current at the CW limit, which has no displacement term.
     - ``gate`` bench, row ``oxide_cw``.
   * - 16
     - ngspice's level-1 diode scales IS by area but not IBV, so on the dantenna card the reverse current jumps about 180 times at a reverse bias of 78 mV. A slow crossing of that point stalls any transient, so NG and NV gave no HBM figure at any corner, PG and PV stopped early, and cw stopped in its first cycle at three corners.
     - serious
     - Each HBM bench runs with simulator settings (rshunt, reltol, abstol, vntol, and the integration method by mode) that carry it through the knee, checked against tighter runs where those finish. Disabling keeps RFIN at its bias, so the enable bench never crosses the knee. What still stalls is listed in ``signoff/pending`` with its node.
     - ``hbm_pg``, ``hbm_ng``, ``hbm_pv``, ``hbm_nv`` and ``cw`` benches at every corner, each printing ``covered_ns``.
   * - 17
     - The cw bench ran 4 us of interferer, which at slow_hot passed signoff's 30 minutes, so CI took 30 to 35 minutes.
     - serious
     - The ``cw`` bench in CI runs 500 ns of interferer, and the 4 us record moved to the ``cw_record`` bench of the sweep configuration, run by ``make cw-record``.
     - CI time (21 minutes for a whole ``.ci/run`` on 8 cores), and the comparison of the two runs at every corner in the design notes.
   * - 18
     - The powered benches raise IREF and EN before the supply, so enable was never exercised, although the receiver switches the LNA every frame.
     - serious
     - An enable bench of its own takes the settled LNA through EN low, high and low, with each window 2.5 us after its edge. Disabling now pulls only vcas down and leaves the mirror running, so RFIN stays at its bias, Ddn never crosses its knee and the stage wakes in about the Rc Cc time. func keeps its order, and its deck says why.
     - ``enable`` bench at every corner, rows ``disabled_current``, ``disabled_current_again`` and ``wake_up``, ``tests/cases/wake_exponential.sp``.
   * - 19
     - The gate_cw row kept Cgd's Miller current in its mean power, and the HBM gate-charge rows compared 50 ns of charge with the whole pulse, so neither could show conduction through M1's oxide.
     - serious
     - M1's dc gate current with 2.6 V and 5.0 V on its gate, powered as in operation, replaces the five rows, because PSP's gate current is quasi-static.
     - ``gate`` bench at every corner, rows ``oxide_cw`` and ``oxide_hbm``, ``tests/cases/gate_resistor.sp``.
   * - 20
     - The input match centred near 2.45 GHz, and the extracted pad, strap and gate wiring move it lower still.
     - moderate
     - Lg was first cut from 7.5 nH to 5.6 nH on the schematic. The drawn core has less input capacitance than the schematic, and S11 at 2.65 GHz fell to -6.9 dB at slow_cold, so Lg is now 8.0 nH, which puts the minimum near 2.65 GHz at tt on the extracted core.
     - ``sp`` bench at every corner on the extracted cells, ``match`` bench of the sweep configuration (S11 from 2.4 to 2.9 GHz).
   * - 21
     - Cwell is an ideal capacitor inside esd_rfin, which LVS rejects, and Magic extracts no n-well to substrate capacitance, so 6 to 15 fF vanish once the cell is drawn.
     - serious for rfin_cap
     - esd_rfin has a fourth port, stack, on the stack's middle node. The estimate (30 fF, from the drawn well's 156.4 um2 and 50.1 um, which ``make layout`` prints) sits in lna beside lna_core, because an ideal element inside lna_core would fail the core's LVS (case 28).
     - ``cap`` bench on the extracted esd_rfin with the estimate, LVS of esd_rfin and lna_core.
   * - 22
     - The cap bench adds its own pad and strap estimates, which would count twice once the layout holds them, and the gate wiring in the cascode cell is never counted.
     - serious for rfin_cap
     - The pad and strap estimates went in the change that gave esd_rfin its layout. The cap bench now holds the extracted cascode with its gate on RFIN and subtracts a copy of M1 and M2 cut from the simulated netlist, so rfin_cap counts every extracted wire on RFIN outside M1's gate.
     - ``cap`` bench on the extracted cells at every corner, ``tests/cases/admittance_reference_rc.sp``.
   * - 23
     - Magic extracts each finger as a device, about 500 PSP instances against 11, so the extracted transients would pass CI's time.
     - serious
     - func at tt was timed on the extracted netlist before the layout keys landed: 180 s with the fingers folded, unfinished after 20 minutes without. ``make extracted`` folds the cascode's and the clamp's fingers (``layout/fold_fingers.py``), and signoff/lna.toml gives the folded netlists as the cells' extraction. esd_rfin is not folded, because each island is its own device in the schematic too.
     - CI time, ``tests/cases/fold_fingers.spice`` and the other fold cases.
   * - 24
     - The planted fault ddn_stripe_length patches only the schematic, so it is no longer caught once esd_rfin simulates its layout.
     - serious
     - The fault patches the schematic and the layout script's one island length together, and the drawn cell stays DRC-clean and LVS-matched with 4.8 um islands.
     - Faults check of signoff/lna.toml: ``ddn_stripe_length`` caught by ``rfin_cap`` on the extracted esd_rfin.
   * - 25
     - The HBM runs stopped at 50 ns, before the clamp's trigger (190 ns) releases, so a clamp that relaxes and fires again on the pulse's tail was never seen.
     - moderate
     - The HBM benches run 2 us of the pulse and print ``covered_ns``. They showed the clamp relaxing and firing again from about 200 ns to 800 ns, with VDD to VSS up to 2.1 V. esd_clamp now has an edge-set hold. A fast detector of about 11 ns, which an HBM edge trips and the 100 ns power-up ramp does not, charges a hold node that decays over about 760 ns and keeps the trigger at VSS until the tail is over (see the design notes).
     - ``hbm_nv`` at tt (2 us covered) and scratch copies of the ``hbm_nv`` deck that read VDD to VSS: no relaxation, the rail falls smoothly from 300 ns on, in NV at tt and fast_cold. The powered release is covered by ``func`` at every corner, ``enable`` at tt and fast_hot and ``sp``'s ``kmin`` at tt. Copies of the ``hbm_pg`` deck at tt, slow_cold and fast_cold, where PG relaxed before, keep the rail at or below 1.0 V after 300 ns. The HBM benches' ``vpeak_v`` at every corner comes from the sign-off run.
   * - 26
     - The model takes gm, Cgs and the protection from block runs but not Cout, which moves 10% with the cap corner and S21 by 0.3 to 0.6 dB.
     - moderate
     - The model takes Cout and the drain node's capacitance from the cascode cell's port admittances at the corner (442 to 540 fF and 164 to 169 fF over the corners).
     - ``model`` bench at every corner (``model_s21``, worst 0.22 dB at fast_hot).
   * - 27
     - The s21 row carried samples, which signoff judges at tt alone, so S21 at slow_hot, the least, was judged by no row.
     - serious
     - The s21 row holds at every corner, and a separate row, s21_mismatch, holds the ten fixed-seed samples at tt.
     - ``sp`` bench at every corner and in ten mismatch samples at tt, rows ``s21`` and ``s21_mismatch``.
   * - 28
     - lna_core's LVS runs against spice/lna_core.sp, so the stack well's estimate, an ideal capacitor, cannot sit inside lna_core as the plan put it.
     - serious
     - lna_core carries esd_rfin's stack port out, and the estimate sits in lna beside it. spice/lna_core.sp holds the three drawn leaves and nothing else.
     - LVS of lna_core (signoff/lna_core.toml).
   * - 29
     - The model is to take M1's Cgs from the extracted cascode's port admittances, which hold the gate wiring that rfin_cap already counts, so the model could count that wiring twice.
     - moderate
     - The model takes esd_rfin's admittance alone (with the stack well) and the whole cascode cell's, whose gate row holds the cell's gate wiring, so each wire is counted once. rfin_cap keeps counting the cascode's gate wiring as protection.
     - ``model`` bench at every corner (``model_s21``).
   * - 30
     - rfin_cap is taken from each leaf's own extraction, so coupling across the cells' shared edges (pad to clamp, strap into the cascode) appears only in the assembled extraction.
     - moderate
     - Nothing but the rails and the strap comes within 2 um of a shared edge, and the pad sits 11.2 um from a neighbour's active area.
     - Core bench on the assembled extraction and on the leaves' extractions, both finger by finger: 645.4 fF and 645.7 fF at tt (design notes, The drawn core).
   * - 31
     - A reference pair cut from the schematic would differ from the simulated M1 by whatever LVS lets through (1% in size), which goes straight into rfin_cap.
     - moderate
     - The reference pair is cut by make from the folded netlist that the benches simulate, so it holds the same devices, and only the wiring remains.
     - ``cap`` bench; ``build/folded/cascode_reference.sp`` is built from ``build/folded/cascode.spice``.
   * - 32
     - A folded or extracted esd_rfin that listed its ports in another order would put Ds2 and the well estimate on the wrong net with no error.
     - moderate
     - signoff writes each extraction with the schematic's port order, the fold copies the .subckt line as it is, and stack is labelled in esd_rfin and at the top of lna_core.
     - LVS of esd_rfin and lna_core, ``tests/cases/fold_fingers.spice``.
   * - 33
     - ddn_stripe_length makes the islands ten times longer, and at the old pitch the layout would overlap or leave the cell, so DRC or LVS would fail before rfin_cap could catch it.
     - moderate
     - The layout script draws every array from one island size and count a group, so the patched cell is 257.6 um wide, DRC-clean and LVS-matched.
     - The patched cell was run once outside CI: DRC and LVS passed, and protection_cap read 591.8 to 621.7 fF. Faults check of signoff/lna.toml.
   * - 34
     - Summing as and ad over fingers whose drain and source are reversed would mix the junctions of s and the inner node.
     - minor
     - The fold turns a reversed finger's as, ad, ps and pd round before summing.
     - ``tests/cases/fold_fingers.spice`` (one reversed finger with unequal as and ad), ``fold_garbled.spice`` and ``fold_none.spice``, which must fail.
   * - 35
     - The stack well's estimate is a fixed number, which does not follow a resized stack or the cap corner.
     - minor
     - ``make layout`` prints the drawn well's area and perimeter, from which the estimate is set (30 fF for 156.4 um2 and 50.1 um). No card gives its corner spread, so it stays fixed over the corners.
     - Not covered by a check. The estimate is written into spice/wiring.sp from the printed well.
   * - 36
     - A layout fault that shifts the cascode vertically by less than 4 um leaves the strap connected, and with the core bench's supply unset Dup would conduct.
     - minor
     - The planted fault moves the cascode 3 um to the right, which opens the strap and the VSS rail, and the core bench powers VDD and holds d, vcas and s.
     - Faults check of signoff/lna_core.toml: ``cascode_off_strap`` caught by LVS.
   * - 37
     - With the cell's source, inner and drain strips side by side on Metal3, the extraction held 67.6 fF from d to inner, which bypasses M2, and Kmin fell to 0.71 at slow_hot.
     - serious
     - The inner diffusions are contacted over a short stub at the foot of the fingers and joined on Metal1 only, with source and drain on buses of their own: 1.9 fF from d to inner, Kmin 1.67 at slow_hot. The partial contacts add diffusion resistance that a capacitance-only extraction cannot show.
     - ``sp`` bench (``kmin``) at every corner on the extracted cascode. The added diffusion resistance is not covered.
   * - 38
     - With the three cells first drawn, rfin_cap read 241.7 fF at slow_hot, of which 70.7 fF was the cascode's gate net.
     - serious
     - M1 and M2 in 30 fingers of 10 um (gate net 22.3 fF), a 60 um pad, and 11% fewer islands in every group (72, 72, 72 and 190), which raises the HBM and CW peaks.
     - ``cap`` bench at every corner on the extracted cells.
   * - 39
     - After the cascode's fingers went from 2 to 10 um, the mirror's 2 um fingers no longer matched M1's, and the stage drew 10.7 mW at tt.
     - moderate
     - MB is one 5 um finger, which restores 7.70 mW at tt. The ratio now rests partly on the narrow-width difference between 5 and 10 um fingers.
     - ``func`` bench (``power`` row at tt with ten mismatch samples).
   * - 40
     - Simulated finger by finger, the kit's model gives the 10 um device 32% more gate capacitance than the same device with ng=30, and the lna's func bench at tt had not finished after 20 minutes.
     - serious
     - The lna benches simulate the cascode and the clamp with their fingers folded, which the kit's model describes through ng. The analog configurations of the cells and the core keep Magic's extraction.
     - CI time; the numbers are in the design notes (Fingers simulated one by one).
   * - 41
     - The cascode cell run alone with its source at ground carries 7.11 mA at tt against 6.30 mA in the LNA, because Ls lifts the source 10 mV, so the model's gm came out high.
     - moderate
     - The cell's source is held at the LNA's source level, and the model bench stops when the cell's current differs from the LNA's by more than 1%.
     - ``model`` bench at every corner; ``cell_current_both_orders`` in tests/model_measurements.py.
   * - 42
     - With all of M1's gate capacitance taken as gate-source, equation (1) gave 127 ohm of input resistance, and the model's S11 read 2.4 to 4.4 dB away from the transistors'.
     - moderate
     - The cell's admittances are taken with the source as a port. The model splits gate-source from gate-to-ground capacitance and adds the source's capacitance and body transconductance.
     - ``model`` bench at every corner (model and transistor S11 side by side); known-answer cases in tests/model_equations.py.
   * - 43
     - The drain's swing reaches vcas through M2's Cgd, and the bias filter lets vcas swing 0.30 V per volt of source EMF at tt, so a cascode measured with vcas held reads about 0.4 dB of gain too much.
     - moderate
     - The model takes the cascode's admittances with vcas on the powered bias block. The stage keeps its filter, because S21 has 6 dB of margin and the filter sets the wake-up time.
     - ``model`` bench at every corner (``model_s21``).
   * - 44
     - Ld returns through VDD's decap, clamp and 1 nH feed, which cost 0.2 dB of S21 at tt against an ideal supply, and the model took VDD as an AC ground.
     - minor
     - The model takes the supply node's admittance from a block run of the decap and the clamp, with the feed from the bench networks, in series with Ld.
     - ``model`` bench at every corner (``model_s21``).
   * - 45
     - The protection's noise under an interferer taken as 2 q I of its current gave NF near 21.5 dB at 30 dBm, where the cards' series resistance carries the current and its noise is 4 k T / Rs.
     - moderate
     - The model takes the junction's shot noise through the divider of its own and the series resistance, plus the series resistance's thermal noise, at each instant of the cycle.
     - ``diode_noise_limits`` in tests/model_equations.py. No transistor run covers NF under an interferer, because ngspice has no periodic noise analysis.
   * - 46
     - The model holds M1 at its small-signal point under the interferer: 18.8 dB of gain at 0 dBm and 16.9 dB at 30 dBm, where a transient of the extracted LNA with a -40 dBm probe gives 0.8 dB and about -24 dB; the input 1 dB point is near -18.7 dBm.
     - serious
     - The model solves the stage at the blocker's fundamental from the cascode cell's tabulated drain current, with the drain's load line and Ls, and gives the probe's gain from the stage's averaged gm and gds with the image at 2.35 GHz. A transistor blocker bench (a -40 dBm probe and the blocker from one 50 ohm port, from the settled operating point, measured 2.2 us after the ramp) is the reference. It gave 0.74 dB at 0 dBm, -7.90 dB at 10 dBm and -12.08 dB at 20 dBm at tt. The compression bench does not yet run past -20 dBm (RFOUT's dantenna knee).
     - ``make blocker`` (blocker and blocker_high benches of the blocker sweeps, with the model's post script), recorded in the design notes; rows probe_gain_match, probe_gain_match_high, blocker_operating_point, blocker_high_operating_point and input_compression, pending. Not in CI, because one 0 dBm run at slow_hot takes more than 30 minutes.
   * - 47
     - The cw bench's gmin of 1e-7 pulls RFIN from 0.58 V to 0.35 V and the supply current from 6.3 mA to 0.26 mA before the interferer, so cw_peak was measured on an unbiased LNA.
     - serious
     - Every powered transient bench prints RFIN and the supply current before its stimulus beside an operating point under default options, held to 2% by project rows. Three recorded attempts found no cw setting that leaves the bias alone, so the cw bench keeps gmin=1e-7 and its row stays pending with the shift stated.
     - func_operating_point, enable_operating_point and cw_operating_point (pending); design notes, Attempts at a cw run that leaves the bias alone.
   * - 48
     - In PG about 0.75 A crosses a 0.7 um Metal2 strip on the stack's path, about 1 A per um, which would melt within the pulse; no bench looks at current in metal.
     - serious
     - The stack bus is 6 um and the Ds1, Ds2 and Ddn columns are widened. layout/esd_rfin.tcl writes the narrowest metal of each path, the HBM benches divide esd_rfin's pin currents by it, and rows hold 0.15 A/um, an adiabatic bound for Metal2 in 100 ns. Rings, via stacks and contacts are not in the figure, and each column keeps one via stack at its middle.
     - metal_pg, metal_ng, metal_pv and metal_nv; tests/cases/metal_current_*.sp. Vias not covered.
   * - 49
     - With RFIN positive to VDD and VSS floating, VSS rises 4.6 to 5.2 V above VDD and the clamp's hv gates see about 4.3 V.
     - moderate
     - The clamp holds MR, a 3000 um sg13_hv_nmos from VDD to VSS with its gate on VSS, a MOS diode once VSS rises above VDD. The HBM benches print the largest voltage between any two of the clamp's nodes, held to the hv devices' 3.3 V.
     - clamp_oxide_pg, _ng, _pv and _nv; tests/cases/spread_*.sp.
   * - 50
     - Under the 30 dBm interferer M2 sees about 3 V from drain to source and from gate to drain, and nothing records it.
     - minor
     - The cw bench prints m2_vds_peak_v and m2_vgd_peak_v, and the datasheet states them, with the caveat that the cw run's bias is pulled down by gmin.
     - cw bench (printed, no row).
   * - 51
     - Seven single mutations of the model pass all its equation tests, and no row compares the model's NF with the transistors'.
     - serious
     - Each loss and noise term of the model is tested against a hand-worked answer for a reduced network, with a rectifier whose g1 and average conductance differ and clamps 1 ps either side of the quarter-period edge. The model bench runs the noise bench's deck and prints nf_error_db.
     - tests/model_noise.py; tests/model_slips.py with the seven slips in tests/faults/model_*.patch, all caught; model_noise row.
   * - 52
     - The Touchstone files put port 1 ahead of the off-chip Cdc and Lg and feed VDD through 1 nH and 0.2 ohm without saying so.
     - moderate
     - Each file's comment lines and the datasheet state both planes and the supply feed. A second set has port 1 at the RFIN pin, with Cdc and Lg de-embedded.
     - tests/model_plots.py (touchstone cases); make touchstone, recorded in the design notes.
   * - 53
     - The datasheet gives RFIN's DC level as 0.56 to 0.60 V, where the model runs give 0.49 to 0.66 V.
     - minor
     - The datasheet gives RFIN's operating level from the func bench's operating point in the sign-off run, 0.49 V (fast_hot) to 0.66 V (slow_cold).
     - func bench (rfin_op_v) at every corner; datasheet, Pins.
   * - 54
     - A 100 ns supply ramp fires the clamp, which draws about 0.2 A for 0.2 us, and the datasheet gives no ramp limit.
     - minor
     - The datasheet states the clamp's current on supply ramps of 1 ns to 1 us from a ramp record at the five corners.
     - ``make supply-ramp`` (supply_ramp bench), recorded in the design notes.
   * - 55
     - Power-up with IREF rising with or after VDD stalls ngspice at 87 to 91% of the IREF ramp at tt.
     - moderate
     - Traced: RFIN follows the mirror through Rb and Cdc and crosses Ddn's reverse knee (3 n Vt, 78 mV) slowly, where ngspice's step falls to about 2e-19 s at the internal node of a Ddn island. A 50 ns largest step turns the crawl into timestep too small, which names the node. The start-up cannot be simulated past that point, and it is listed in the datasheet with its node and cause.
     - ``make startup`` at the five corners with the reference rising with the supply and 100 ns after its ramp, recorded in the design notes (every run stops).
   * - 56
     - The variant on ESD-rated cards does not close within 170 fF as first budgeted.
     - serious
     - Plan fixed: sized to the 170 fF row with a second, HBM-sized set beside it; later work.
     - Not covered yet.
   * - 57
     - The model's junctions rectify from their DC I-V and lift RFIN's mean by 3.2 V at 30 dBm, where the transient's hardly rectify.
     - serious
     - The protection's first-harmonic admittance and mean current come from a 2.5 GHz transient block run of esd_rfin driven through the port, Cdc and Lg beside the bias and M1's gate, measured from 2.2 us after the ramp. At 0 dBm the model's RFIN mean is 0.60 to 0.68 V against the bench's 0.64 to 0.70 V at tt, slow_cold and fast_cold, but at 30 dBm the bench's mean falls below 0 V where the model's stays near 1.5 V.
     - model bench (protection_blocker block runs at 0 and 20 dBm); tests/model_large_signal.py; the blocker post script prints model_rfin_mean_v beside the bench's rfin_mean_v.
   * - 58
     - Three settled blocker levels at five corners need 270 to 580 core-minutes against about 100 free in CI.
     - serious
     - CI could not take the blocker bench. One 0 dBm run takes 6.4 minutes of CPU at tt on the folded islands and had not finished after 30 at slow_hot, folded or not, with or without gmin. Both blocker benches are in the blocker sweeps, and their rows stay pending.
     - ``make blocker``, recorded in the design notes.
   * - 59
     - The off band switch's node follows RFIN and conducts above about -4 dBm at the port, and puts about 3.2 V across an lv oxide at RFIN's peak.
     - serious
     - x is held at VDD through Rhold (41 kohm) while the switch is off, the switch is an sg13_hv_nmos of 360 um, and Cgate holds its gate at RF (case 80).
     - switch_hold and switch_peak in signoff/band_switch.toml; the cw bench's x peak with low_band at VDD.
   * - 60
     - rfin_cap had 3.3 fF of margin, and metal drawn in lna_core's own cell is in no lna figure.
     - serious
     - The islands gave about 4 fF (70, 70, 70 and 180), the cells abut so that lna_core's own metal is a VDD rail over the cascode and the RFOUT bridge, the cap bench counts the bias's wire with Rb subtracted as drawn, and lna_core has a row on RFIN of the assembled core.
     - core_rfin_cap in signoff/lna_core.toml; rfin_cap. Both take the band switch out with a reference copy of its extraction, so its wire on RFIN stays counted (case 83).
   * - 61
     - The cascode's RFOUT exit had TopVia2 painted 1.6 um tall, where Magic cuts none; the cascode's own LVS passed with the TopMetal2 loose, and only lna_core's LVS found Cout's bottom plate cut off from RFOUT.
     - serious
     - TopVia2 is painted 2.5 um tall.
     - lna_core's LVS.
   * - 62
     - Rb drawn as two 40 um rppd segments puts its middle node's capacitance on RFIN too, about 2 fF more than one 80 um device by the rppd card's end terms (a hand calculation), because 20 kohm hides no capacitance at 2.65 GHz.
     - minor
     - The cap benches subtract Rb as drawn (two segments), so the figure counts the wire to Rb and not Rb itself; the extra 2 fF loads the input as M1's gate does and is in the sp and noise benches.
     - cap and core_rfin benches (benches/reference_rb.inc).
   * - 63
     - The decap is one row of twelve capacitors 435 um wide beside the clamp, not split along the VDD rail, so the macro is 913 um long.
     - minor
     - Kept: the 90 um between the rails hold one row, and a split would put metal of lna_core's own along the rail.
     - decap_capacitance in signoff/decap.toml.
   * - 64
     - The metal rows divide the currents that the antenna cards pass (0.26 A in Dup, 0.74 A through the stack) by the narrowest metal, so the Dup path's 2.38 um passes where real junctions would put the full 1.33 A through it (0.56 A/um); the RFIN side, the rings and the vias are not in the figure.
     - serious
     - Not fixed: widening Dup's columns to the pitch's 0.99 um and Ddn's to 0.9 um would cost some 4 fF of the 5.6 fF left on RFIN. layout/esd_rfin.tcl prints each path's current density at the full 1.33 A beside its width.
     - Not covered: the metal rows cover the simulated currents only.
   * - 65
     - In PV the rail device holds VSS 1.74 V above VDD at tt (2.08 V for MR alone at ss and 85 C at 0.66 A), above the 1.5 V that the kit's lv card gives as its maximum, and every lv device across the rails (the bias's mirror and enable devices, the cascode's bodies) sees it reversed; the VSS rail's resistance back to MR adds more.
     - moderate
     - Not fixed: MR of about 6000 um (1.53 V at ss and 85 C) next to esd_rfin is the fix; the clamp row covers only the clamp's hv nodes.
     - Not covered.
   * - 66
     - lna_core's RFIN row would read 5 to 7 fF low without the stack well's estimate, which sits in lna.
     - moderate
     - Already in place: the core_rfin bench hangs the same stack_well estimate on the core's stack port.
     - core_rfin_cap.
   * - 67
     - The decap's centroid is some 535 um from the cascode on 10 um Metal3 rails, about 5 to 9 ohm round trip in Ld's AC return, comparable to Ld's own loss at Q 10, and the extraction is capacitance only.
     - moderate
     - Not fixed: the rails' resistance is in no figure. Splitting the decap beside the cascode, or a rail estimate in lna as for the well, is the fix.
     - Not covered.
   * - 68
     - If the reference operating point of func were taken with VDD at its initial 0 V, the 2% row would compare two near-zero currents.
     - moderate
     - Already in place: Vsupply's dc value is {vdd}, so the reference has the settled supply, and the comparison is just before the tone; a zero reference makes the shift infinite, which signoff fails as an unparsed figure.
     - func_operating_point; tests/cases/operating_point_*.sp.
   * - 69
     - cw_peak is printed as a figure although the bias that gmin leaves is 0.3 to 27% of the LNA's current.
     - moderate
     - Kept as a figure, with its pending row, the design notes and the datasheet stating the shift at every corner.
     - cw_operating_point (pending).
   * - 70
     - 0.2 A/um holds only with the resistance at its room-temperature value; with aluminium's temperature coefficient and a start at 85 C the same 300 K in 100 ns gives about 0.15 A/um.
     - minor
     - The metal rows hold 0.15 A/um. The worst path reads 0.145 A/um.
     - metal_pg, metal_ng, metal_pv and metal_nv.
   * - 71
     - MR's 30 um fingers, like MN's 25 um, are outside the hv card's fitted finger width of 0.3 to 10 um, so the 1.74 V rests on extrapolation.
     - minor
     - Not fixed: 10 um fingers (300 of them) would need a new array layout.
     - Not covered.
   * - 72
     - The supply source's dc value, given for the reference operating point, also set the transient's start, so every powered bench began with VDD settled and stepped it to 0 V before its ramp.
     - moderate
     - operating_point.inc returns the dc value to 0 V after the reference. A whole sign-off run gave every figure within 0.02% of the run before.
     - tests/cases/operating_point_start.sp.
   * - 73
     - Folding esd_rfin's 390 islands into one card instance a group, exact without gmin, makes the cw bench stop at tt 8.7 ns into the interferer, because its gmin of 1e-7 carries Ddn's reverse knee only as the sum over 180 islands.
     - moderate
     - The lna configuration keeps the islands. Only the blocker sweeps fold them, where gmin then pulls RFIN some 180 times less, and both share their other cells through signoff/parts/macro_cells.toml.
     - tests/fold_cases.py (fold_islands, fold_islands_fraction); cw bench on the islands in CI.
   * - 74
     - The blocker bench's post script looked for the corner's header file, which signoff writes for a command bench but not for a plain deck, so every post of the first make blocker runs failed.
     - moderate
     - The post takes the header from the lines of run.sp before its own include of the cells when no header file exists, and fails if they lack the corner's .lib, .temp or vdd.
     - test_deck_header in tests/model_large_signal.py; make blocker.
   * - 75
     - Above 0 dBm the blocker bench needs gmin to pass Ddn's reverse knee. On the folded islands 3e-8 and 5e-8 stop, 1e-7 moves the supply current before the blocker by 2.6% at tt, and the 20 dBm probe gain moves by 1.9 dB between 1e-7 and 2e-7. At 30 dBm 1e-7 still stops.
     - serious
     - None found. The bench uses 1e-7 above 0 dBm and prints the shift, which blocker_high_operating_point holds and which stands pending, and the 20 dBm figure is stated with its spread.
     - make blocker; design notes, The blocker sweeps on folded islands.
   * - 76
     - The compression bench stops on the reverse knee of esd_rfout's lower dantenna once the tone passes about -20 dBm, with default options, gear integration, and gmin of 1e-9 and 1e-8.
     - moderate
     - None found. input_compression stands pending with its five attempts recorded.
     - compression bench in the sweep configuration; design notes, Compression bench and RFOUT's diode knee.
   * - 77
     - A 0 dBm blocker run at slow_hot does not finish within 30 minutes of CPU, folded or not, with or without gmin, so the blocker bench cannot run at every corner in CI.
     - serious
     - None within CI's time. The blocker benches run in make blocker with a 90-minute limit per run, and their rows stand pending.
     - make blocker.
   * - 78
     - With the spiral fault planted, the model bench's blocker sweep did not converge at 31 dBm at slow_cold and the bench exited, so the fault's model_gain row gave no value there and CI failed the fault as not caught.
     - serious
     - No row rests on the blocker sweep, so the bench leaves the sweep and its figures out where the stage's solve does not converge, and says so. interferer.csv is then missing, which make interferer records as a failed corner.
     - The spiral_values_swapped fault of the lna configuration (signoff run --only faults).
   * - 79
     - With only VDD on its gate the hv switch's on-resistance times its off capacitance is 1.7 ps at tt and 3.2 ps at slow_hot, so a branch Q of 20 at 2.35 GHz and an off state that leaves the high band alone cannot both be had. The plan's 120 to 150 fF of Cband also left the low band's S11 minimum at 2.45 GHz, because the input's loaded Q is near 1.
     - moderate
     - Cband is 0.22 pF and the switch 360 um (Q 25 at tt, 13 at slow_hot). The off switch leaves about 84 fF across the gate and moves the S11 minimum to 2.525 GHz, while S11 at 2.65 GHz improves to -14.5 dB at tt, and costs 0.7 dB of S21 and 0.15 dB of NF at 2.65 GHz. Lg at 7.5 nH was tried and dropped, because it raised the low band's S11 at 2.30 GHz.
     - The specification's rows with low_band at VSS; the low band's rows at 2.30, 2.35 and 2.40 GHz; design notes, Band switch.
   * - 80
     - Behind Rgate alone the off switch's gate followed x at RF, so under a 2.0 V swing at g (2.6 V at its crest) the switch turned itself on and pulled x from VDD to 0.11 V at tt and fast_hot: the off switch conducted in the specification's band under a blocker.
     - serious
     - Cgate, 0.6 pF of MIM from the gate to s, holds the gate. x's mean is 0.986 of VDD or more at every corner of the schematic.
     - switch_hold (at least 0.9 of VDD) and switch_peak (at most 3.3 V) in signoff/band_switch.toml, with the bench band_switch_hold.
   * - 81
     - Cgate taken out of both the schematic and the layout was not caught by switch_hold on Magic's extraction, where the switch is 72 devices of one finger and holds x at 0.995 of VDD without it. The same switch as one device of 72 fingers, as the schematic writes it and every lna bench simulates it folded, lets x fall to 0.11 V. The kit's model couples x to the gate about twice as strongly through the ng=72 device.
     - moderate
     - band_switch's configuration judges the folded netlist that the lna benches simulate, where the fault is caught. Cgate stays, because it holds x in either description. The cause in the model was not traced.
     - The fault band_switch_gate_hold_missing in signoff/band_switch.toml.
   * - 82
     - No row told the two bands apart. A switch stuck off leaves the low band's S11 near -10.5 dB at 2.30 GHz, within the -7 dB rows, and a switch stuck on passes at 2.65 GHz too.
     - serious
     - A row holds the S11 minimum within 2.25 to 2.45 GHz with low_band at VDD, where the off switch leaves it at 2.525 GHz.
     - low_band_centre in signoff/lna.toml, with the fault band_switch_stuck_off.
   * - 83
     - If the cap benches took out a reference of the band capacitor alone (218 fF) where RFIN sees 84 fF through the off switch, rfin_cap would read 134 fF low and pass with far more protection.
     - moderate
     - The reference is band_switch's whole extraction less the capacitors on g, in the same state (low_band at VSS) and at the same bias as the assembly.
     - rfin_cap; core_rfin_cap.
   * - 84
     - A board that straps low_band to VDD puts VDD on the switch's gate while a pulse lifts the floating VSS, its bulk, above VDD in the PV mode.
     - moderate
     - The HBM benches tie low_band to either rail by a parameter and print the switch's gate against its bulk: 1.11 V (PG) and 1.59 V (PV) at tt on the schematics, because the clamp's rail device holds VSS within 1.74 V of VDD.
     - switch_gate_pg_low and switch_gate_pv_low in signoff/lna.toml.
   * - 85
     - low_band has no ESD path of its own: 20 kohm into an hv gate of about 0.8 pF, with nothing to limit the gate's voltage if the pin meets a discharge.
     - moderate
     - None. low_band is a pin of the macro driven by the die's own control logic in the same supply domain, not a bond pad, so no HBM model applies to it at the macro's boundary. A die that brings it to a pad must protect it there.
     - Not covered.
   * - 86
     - With low_band at VDD, Rhold draws VDD/41 kohm through the closed switch while EN is low, which the enable bench, run with low_band at VSS, never sees.
     - minor
     - None needed: 29.4 uA at tt and 36.7 uA at fast_hot on the schematics, within the 200 uA of disabled_current.
     - disabled_static_low in signoff/lna.toml (disabled bench).
   * - 87
     - rfin_cap had 3.3 fF of margin, and x's wiring between Cband and the switch couples to RFIN through Cband. Counted as wire on RFIN it took rfin_cap to 174.8 fF at slow_hot.
     - moderate
     - x's wiring is part of the band capacitor and its switch, so the reference copy takes it out, and the switch's contacts were split so that x runs on the half of each finger away from s. The cell adds 3.2 fF on RFIN (167.6 fF at slow_hot).
     - rfin_cap; core_rfin_cap; design notes, Band switch layout.
   * - 88
     - Under the 30 dBm interferer the off switch is a path from RFIN through Cband: x's junction and the switch's channel conduct, and the cw bench's RFIN peak at tt fell from 30.76 V to 23.94 V with the 180 um schematic switch. The protection figures of the high band are therefore not left as they were, and x reached 11.9 V against the hv devices' 3.3 V.
     - serious
     - None while the protection misses cw_peak on the kit's antenna cards, because RFIN's own 24 V swing is what drives x. At the specification's 2.6 V limit the off switch holds x at 0.99 of VDD with a peak near 2.5 V (switch_hold, switch_peak). The HBM PG peak was unchanged (344.18 V with the switch, 344.21 V without, at tt).
     - band_switch_cw and band_switch_cw_low in signoff/lna.toml, pending; design notes, The off switch lowers the high band's CW peak.
   * - 89
     - With the drawn 360 um switch and Cgate the cw bench stops within 1.5 ns of the interferer at every corner, at s or at the cascode's inner node, where the switch conducts with x far below VSS. Seven changes to the tt deck (Cgate out or to VSS, a series resistor of 5 or 20 ohm, a ramped interferer with either integration) stop as well.
     - serious
     - None found. cw_peak, cw_operating_point and the switch's cw rows have no figure and stand pending with the last figures and the cause.
     - cw bench in CI; design notes, The cw bench stops on the drawn switch.
   * - 90
     - With low_band at VSS, Rhold charges x to VDD at power-up, and the func and enable benches' supply current just before their stimulus moved 2.01% from the default options at slow_cold, past their 2% rows.
     - moderate
     - The func bench's tone and windows and the enable bench's edges and windows moved 1 us later, so that each window starts five Rb Cdc after the supply's ramp, where RFIN has settled (0.26% at slow_cold in both). The locked rows keep their limits and are measured on the settled LNA.
     - func_operating_point and enable_operating_point in signoff/lna.toml; design notes, The band change's operating point after the power-up.
   * - 91
     - The HBM benches first tied low_band to both rails with the untied end open through 1 tohm (later 1 gohm), and hbm_nv and then hbm_pv stopped at slow_cold within 30 ns of the pulse, so clamp_oxide_nv and metal_nv lost their figure there.
     - moderate
     - The benches place one 1 kohm strap to VSS or to VDD through an .if on the row's parameter, which leaves the specification's deck as it was.
     - The four HBM benches at the five corners in both states (design notes, The HBM benches' band strap); clamp_oxide_* and metal_* rows.
   * - 92
     - With the band mode CI took 51.4 minutes on 8 cores, and a machine with 2 cores would have come near the 120 minute stop. The model bench spent some 400 s a corner in the protection's blocker runs, on which no CI row rests, and the fault spiral_values_swapped ran it three rounds deep.
     - moderate
     - The model bench of signoff/lna.toml computes the small-signal figures alone; the blocker sweep is the model_interferer bench of make interferer and make plots.
     - CI run of d4f522d, 28.3 minutes on 8 cores (README, CI); design notes, CI time with the band mode.
