# Design notes

## First measurement of the RFIN protection

esd_rfin was measured alone on the kit's cards at tt (27 C), with VDD held at 1.2 V and RFIN at 0.5 V for the small-signal figures. Every diode is a stripe 0.48 um wide: Dup 22 um, Ddn 54 um, Ds1 and Ds2 44 um each. The decks were plain ngspice runs on the schematic netlist. The same admittance is now printed by the `cap` bench, which adds the pad and strap estimates (94 fF and 293 uS at tt in `signoff sim signoff/lna.toml cap --corner tt`).

| Path or figure | Value |
|---|---|
| RFIN to VSS, VDD floating, dV/dI at 1 A | 3.52 kohm (3.55 kV at 1 A, 4.61 kV at 1.3 A) |
| RFIN to VSS, VDD held at 1.2 V, dV/dI at 1 A | 2.62 kohm |
| Stack alone, dV/dI at 1 A | 10.7 kohm |
| RFIN to VDD (Dup), VSS floating, dV/dI at 1 A | 10.2 kohm (13.3 kV at 1.3 A) |
| Ddn at -1 A | 3.57 kohm in the network, -5.24 kV for Ddn alone |
| Capacitance at 100 MHz, block with the n-well estimate | 48.3 fF (51.1 fF at slow_hot, 45.5 fF at fast_cold) |
| Conductance at 2.65 GHz, block with the n-well estimate | 293 uS (300 uS at slow_hot, 285 uS at fast_cold) |
| Leakage at fast_hot (RFIN 0.5 V) | 0.25 nA at VSS, 2.5 pA at VDD |

What this means for the rows:

- HBM. The 5.0 V limit at 1.33 A needs about 3 ohm, and the network is about 3.5 kohm. The 2 kV source cannot push 1.33 A into it, so the peak is set by the source. A run of esd_rfin alone put 1.39 kV on RFIN at 0.39 A. The HBM rows miss by more than two orders of magnitude on these cards.
- CW. A 150 mA peak would need about 420 V positive and 550 V negative, so the protection carries only a few milliamperes and does not clamp. The peak is set by the 50 ohm source and the input resonance, which is an order of magnitude above 2.6 V.
- NF. The block's 0.3 mS leaves 0.1 mS of the 0.4 mS budget for the pad and strap, and 91 fF with the estimated loads is well inside 170 fF. The conductance, not the capacitance, sets the size.

The cards' series resistance has no temperature coefficient, so the forward figures at slow_hot and fast_cold lie within 0.3% of those at tt. The kit's cards are written for reverse bias, and their forward conduction at amperes is far from a real ESD diode's.

## Disabled state

With EN low, MV and Rc pull vcas to VSS, so M2 turns off and the stage draws only leakage. The mirror keeps running, and RFIN stays at its operating level of about 0.62 V through Rb. The reference's 100 uA still flows, as it did when the mirror's gate was pulled down, because it comes from the system. Two things follow from keeping RFIN at its bias. Ddn's reverse bias never passes through its knee near 78 mV, where ngspice 45 stalls on the kit's dantenna card. The stage also wakes in about the time of the Rc Cc filter (85 ns) instead of several Rb Cdc (0.4 us each) while RFIN recharges.

The enable bench takes the powered and settled LNA through EN low at 2.5 us, high at 5.5 us and low again at 8.1 us, with 1 ns edges through 1 kohm (1.5, 4.5 and 7.1 us before the band switch; The band change's operating point after the power-up, below). Each measuring window starts 2.5 us after its edge. A -30 dBm tone runs in two bursts, from 5.4 us to 6.3 us across the enable edge and from 7.9 us to 8.05 us for the enabled gain 2.5 us after the edge. The wake-up time is read from the first burst's fundamental in windows of four cycles, each dated by its end, against the gain of the second.

### Enable bench too slow on the islands

With the island protection the enable bench, then one tone from 4.4 us to 7.05 us and the 10 ps maximum step that its print step implies, passed signoff's 30 minutes at four corners in a whole sign-off run. The tone now comes in the two bursts above, and the run takes a 100 ps maximum step with trtol=1, so the step grows between bursts and the error control keeps it short inside them. At tt this took 316 s and gave gain_db 16.99, wake_us 0.0949 and off_ua 100.01 (`signoff sim signoff/lna.toml enable --corner tt --samples 0`), against gain_db 16.95 from the func bench with its 10 ps step. With the default trtol the same set-up took 230 s but read the gain 0.3 dB low (16.64 dB), from the integration's damping of the tone at the longer steps the looser error control allowed.

M1's gate current is held by the gate bench, a dc sweep of RFIN from the 50 ohm port through Lg with the LNA powered and enabled. Cdc is left out there because it blocks the dc drive. PSP's gate current is quasi-static, so the current at 2.6 V and 5.0 V bounds what the oxide can carry whenever a peak meets its limit. Note that the gate current in the sweep flattens above about 3.3 V, so the figure at 5.0 V rests on the card's gate-current fit far outside the supply range it was written for.

## Design failures

### Stripes do not give four times the clamping

Even at 0.48 um the area term of the cards dominates the capacitance (0.40 fF per um of stripe against 0.07 fF per um of perimeter). Forward conductance per unit of conductance at 2.65 GHz came out at 1.6 to 1.9 for stripes against about 1.2 for a square, not four times. Stripes are kept because they still win, and the claim is not repeated.

### First protection sizing over the budget

Stripes of 25, 60 and 50 um gave 0.278 mS alone, but 0.337 mS at slow_hot once a 50 fF n-well load was added. All lengths were cut by about 12%.

### The stack's n-well load could not live in the level above

While esd_rfin had only the ports rfin, vdd and vss, nothing above it could reach the middle node of the stack, so the n-well to substrate estimate sat inside the schematic next to Ds1. An ideal capacitor inside a drawn leaf fails its LVS, and one inside lna_core would fail the core's. esd_rfin now has a fourth port, stack, lna_core carries it out, and the estimate sits in lna beside the core (`spice/wiring.sp`). No kit card models this junction's conduction.

### Pad estimate

An 80 um TopMetal2 pad came to 31 fF by Magic's extraction coefficients, not the 25 fF first assumed, and the schematic's wire-load estimate used 31 fF until the pad was drawn. The drawn pad is 60 um (see The drawn core).

### Rb below 33 kohm at bcs

At 70 um, Rb was 32.5 kohm at the bcs corner (234 ohm per square). It was lengthened to 80 um, which gives 41 kohm at typical and 36.4 kohm at bcs.

### Mirror ratio and gate level

MB is 1:75 to M1 but the stage runs at about 1:64 (6.4 mA), because M1's drain sits lower than MB's and Ls drops 11 mV. Gain and noise have margin, so it stays. M1's gate sits at 0.62 V, not 0.5 V, because 300 um needs that for 6.4 mA.

### xschem exit code 10

xschem returned 10, with a netlist written, when a symbol pin's direction did not match its schematic pin. Directions now match, and the Makefile also checks that each netlist holds its subcircuit.

### Clamp relaxation in the HBM tail

With a symmetric first inverter and a 2 um pull-down, VDD spiked to 3.1 V every 20 to 40 ns after 120 ns. The gate discharged faster than the HBM current decayed, the rail jumped on 20 pF and fired the trigger again through Ct. The first inverter's trip point was raised (P1 16 um, N1 0.5/2 um) and the pull-down cut to 1 um. That held over the first 50 ns, the length of the HBM runs then.

Once the HBM benches ran 2 us, the clamp was seen to relax and fire again through most of the tail. On the island protection, NV at tt gave VDD to VSS swinging between 1.0 and 2.1 V every 50 ns from 210 ns to 760 ns, at most 2.09 V at 432 ns. The cause is that the trigger's Rt Ct (97 kohm, 1.95 pF, about 190 ns) is shorter than the discharge. The HBM network empties into the protection with a time constant near 190 ns, so tens of milliamperes still flow at 500 ns. When trig catches up with the held rail, the chain turns MN off, the tail current charges the decap's 60 pF at about 1 V/ns, and Ct fires the chain again.

A longer timer alone does not fit. Every RC here is rppd times cap_cmim, whose product moves from 0.81 (bcs) to 1.21 (wcs) of its typical value. Scratch runs of the schematic showed the window to be too narrow:

| Change | NV at tt, VDD to VSS after 300 ns | func ramp at slow_cold, clamp below 10 uA |
|---|---|---|
| none | 2.09 V, relaxing | 0.6 us |
| Rt twice as long (380 ns) | 1.75 V, relaxing | 0.8 to 1.0 us |
| Rt three times as long (570 ns) | 1.16 V, smooth | 1.2 us |
| N3 1/4 um instead of 1/0.45 um | 0.82 V, smooth | after 1.5 us (21 mA at 1.3 us) |

A keeper on the rail level cannot tell the cases apart either, because a held clamp keeps the rail at 0.7 to 1.2 V in the tail, which is the powered range.

The edge tells them apart. An HBM discharge lifts the rail by about 2 V in 1 ns, while the power-up ramp takes 100 ns. A second, fast detector (Rf 9.8 kohm, Cf 1 pF, about 11 ns) turns Pf on only above about 50 V/us. Pf charges Ch (1.95 pF) within a few nanoseconds, and Rh (390 kohm) lets it decay over about 760 ns. While hold is up, Nh keeps trig at VSS, so the 190 ns trigger starts its release only after the tail. The powered release is unchanged. In scratch runs of the func ramp at every corner, fast lagged VDD by at most 0.13 V and hold stayed below 17 mV, and the clamp fell below 10 uA at 0.34 to 0.63 us, as before.

Results from the schematic with the hold. The HBM rail figure is the largest VDD to VSS after 300 ns, read from a scratch copy of the bench deck with the same netlist, models and options, which saves VDD, VSS and the clamp's nodes in place of the bench's measures. The other figures are those that `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` printed.

| Bench | Corner | Figures |
|---|---|---|
| hbm_nv | tt | covered_ns 2000, vpeak_v 392, vfloat_v 2.415 (the first nanosecond, as before) |
| hbm_nv copy | tt | 1.16 V at 300 ns, then falling smoothly to 0.50 V at 2 us, against 2.09 V at 432 ns before |
| hbm_nv copy | fast_cold | 1.05 V at 300 ns, then falling smoothly to 0.43 V at 2 us |
| func | tt | gain_db 16.95, p_mw 7.742, iprot_ua 0.038 |
| func | slow_hot | gain_db 16.22, p_mw 6.171, iprot_ua 0.126 |
| func | slow_cold | gain_db 16.91, p_mw 6.173, iprot_ua 0.065 (0.065 before) |
| func | fast_cold | gain_db 17.48, p_mw 9.111, iprot_ua 0.0078 |
| func | fast_hot | gain_db 16.93, p_mw 9.616, iprot_ua 0.131 |
| sp | tt | kmin 1.736, s21_db 17.09, s11_db -13.71 |
| enable | tt | off_ua 100.01 (vdd_off_ua 0.010), off_again_ua 100.01, wake_us 0.095, gain_db 16.95 |
| enable | fast_hot | off_ua 100.69 (vdd_off_ua 0.687), off_again_ua 100.69, wake_us 0.060, gain_db 16.92 |
| hbm_pg copy | tt | 0.92 V at 300 ns, smooth, 0.28 V at 2 us (covered_ns 2000, vpeak_v 302.4) |
| hbm_pg copy | slow_cold | 1.00 V at most after 300 ns (covered_ns 2000, vpeak_v 302.5) |
| hbm_pg copy | fast_cold | 0.85 V at most after 300 ns (covered_ns 2000, vpeak_v 302.1) |

The hbm_pg copies were made from the decks that `signoff sim signoff/lna.toml hbm_pg --corner CORNER --samples 0` wrote, with the bench's gmin setting, and add only a measure of the largest VDD to VSS from 300 ns to 2 us. The remaining corners and modes with the hold are covered by the whole sign-off run, whose figures are in `signoff/pending`.

### Clamp pull-down too weak

A 1/2 um pull-down removed the relaxation, but at slow_cold the clamp still drew 3.5 mA at 1 us. A 1/0.45 um pull-down brings its gate below 0.6 V by 570 ns at slow_cold.

### ngspice's .probe does not reach nested instances

`.probe i(xdut.xcore.xprotect,2)` is refused with "Could not find the instance line", because ngspice inserts its measuring sources before it expands subcircuits. The blocks of lna and lna_core are therefore kept in `spice/lna_blocks.sp` and `spice/lna_core_blocks.sp`. The subcircuits include them, and the benches that probe block pins (func, cw and the HBM benches) include the same files flat, so both views hold one netlist.

### ngspice's instance temperature is not the noise temperature

A source resistor given `temp=16.85` made noise as if at 317 K in ngspice 45, the circuit temperature plus the given value. The noise method makes the source and load noiseless instead and adds the source's share at exactly 290 K. The attenuator case in tests/cases holds it to 10 log(1 + T/290 K) at 27 and 85 C.

### ngspice stalls on the kit's dantenna card

With Ddn in place, the powered transient stopped with "timestep too small" about 35 ns after enable. The same happens with a lone dantenna when its reverse bias creeps through the first 80 mV (three thermal voltages). Removing either the card's transit time (700 ns) or its breakdown emission coefficient (48.9) clears it, and a fast crossing passes, but neither tolerances, integration method nor gmin below 1e-7 helped in the full circuit. A start-up switch that bypassed Rb at enable did not help either and was removed. The powered benches now start with IREF and EN up, so the operating point puts RFIN at its bias before the supply ramps and RFIN never creeps through that region. The supply still ramps in 100 ns and the clamp still fires and releases. The func and cw benches keep that order, because a reference raised after the supply would pull RFIN up through the knee. EN is raised with IREF there so that the rows they hold keep one set-up, and its edges are taken in the enable bench (see the disabled state above).

### Disable pulled RFIN through the diode knee

The first bias held the mirror's gate near 35 mV with MS while EN was low, so RFIN followed it down through Rb. In the enable bench at tt, ngspice stopped with "timestep too small" at 2.60 us, 1.1 us after EN fell, on Ddn's internal node. MS was removed, so EN low now only turns off the cascode gate and RFIN keeps its bias (see the disabled state above).

### HBM benches and the dantenna knee

The same card stopped the first HBM runs: PG near 56 ns as Ddn's junction left breakdown, NG and NV within the first nanosecond and PV at 20 to 42 ns. The benches now run 2 us of the pulse, which is five time constants of the discharge into the protection (about 400 ns, against 150 ns into a short) and well past the clamp's trigger. They use rshunt=1e9, reltol=1e-3, abstol=1e-9 and vntol=1e-4, gear integration for PG, PV and NV and trapezoidal integration for NG, and each prints `covered_ns`, the simulated end time. These are simulator settings, and the circuit and the HBM network are unchanged. With them every bench reached 2 us at every corner on the first cut. The settings were found by trial, and the margin is thin, so a change to the protection can bring a stall back. A run that stops is an ngspice error, which signoff reports as a failed row.

Stalls met on the way:

- NV at tt, with reltol=1e-4 and the default abstol, crawled from 185 ns without ending, while the clamp's first inverter switched (n1 falling through 1 V above VSS). No dantenna junction was near its knee then (RFOUT's Ddn sat at -1.18 V). abstol=1e-9 carried it past, and it crawled again at 377 ns until reltol=1e-3 and vntol=1e-4 were added.
- NG at fast_hot with gear stopped at 0.36 ns with "timestep too small" at the internal node of RFOUT's dantenna area diode (xoutput_protection.xddn). RFOUT is open and rings by 0.4 V either way through Cout in the first nanosecond, so that junction crosses its reverse knee at 78 mV. Trapezoidal integration passes it at every corner.
- With trapezoidal integration, PG at fast_hot stopped at 1.15 ns (trouble at the reference source's branch, while RFIN rose through 240 V) and NV at slow_cold did not reach 2 us in 150 s, so those benches keep gear.
- Without the abstol setting, NV at fast_cold crawled at 1.31 us. A 20 ps maximum step made things worse: PG stopped near 1.4 ns at slow_hot and fast_hot, and NG and NV crawled at tt, slow_cold and fast_cold.

The clamp's first inverter flips between 200 and 300 ns. From about 300 ns to 1.3 us the clamp relaxes and fires again every 200 ns or so, and VDD to VSS spikes to 1.7 to 2.0 V (PG at tt, slow_cold and fast_cold, NV at tt). After that the rail decays smoothly, and the clamp's gate is still 0.62 to 0.77 V above VSS at 2 us. The spikes set `vfloat_v` of PG at slow_cold and fast_cold. They are far below any oxide limit, but they show that the clamp of that time did not hold over the whole pulse. The edge-set hold described under "Clamp relaxation in the HBM tail" removes them, and the table below comes from the clamp before it.

Results from the schematic, each made by `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` on three cores, with every run covering the full 2 us:

| Bench | Corner | vpeak_v (V) | vfloat_v (V) | ipeak_a (A) | Run time (s) |
|---|---|---|---|---|---|
| hbm_pg | tt | 1252.5 | 1.7632 | 0.50577 | 5.5 |
| hbm_pg | slow_hot | 1256.1 | 1.8931 | 0.50156 | 6.3 |
| hbm_pg | slow_cold | 1252 | 1.928 | 0.50362 | 6.2 |
| hbm_pg | fast_cold | 1249 | 1.7125 | 0.50984 | 5.3 |
| hbm_pg | fast_hot | 1253.2 | 1.6814 | 0.50777 | 4.9 |
| hbm_ng | tt | 1253.8 | 1.5426 | 0.48896 | 5.8 |
| hbm_ng | slow_hot | 1256.3 | 1.6122 | 0.48628 | 5.0 |
| hbm_ng | slow_cold | 1254.8 | 1.5694 | 0.48708 | 6.0 |
| hbm_ng | fast_cold | 1250.6 | 1.3961 | 0.49208 | 5.6 |
| hbm_ng | fast_hot | 1252.2 | 1.5125 | 0.49123 | 5.4 |
| hbm_pv | tt | 1253.2 | 2.8581 | 0.50528 | 5.1 |
| hbm_pv | slow_hot | 1256.9 | 3.1706 | 0.50102 | 7.0 |
| hbm_pv | slow_cold | 1252.6 | 2.7737 | 0.50316 | 3.8 |
| hbm_pv | fast_cold | 1249.6 | 2.6267 | 0.5094 | 3.8 |
| hbm_pv | fast_hot | 1254 | 2.931 | 0.50725 | 4.0 |
| hbm_nv | tt | 1254 | 2.3829 | 0.48878 | 3.9 |
| hbm_nv | slow_hot | 1256.6 | 2.5789 | 0.48607 | 3.9 |
| hbm_nv | slow_cold | 1255.1 | 2.4413 | 0.48689 | 3.9 |
| hbm_nv | fast_cold | 1250.8 | 2.1913 | 0.49191 | 3.9 |
| hbm_nv | fast_hot | 1252.5 | 2.3325 | 0.49105 | 3.9 |

Each figure was checked against a tighter run with reltol=1e-4, the default abstol and vntol, rshunt=1e9 and the same integration method. Such runs reached 2 us for PG at tt, slow_cold and fast_cold and for PV at every corner, and there vpeak_v and ipeak_a agree within 0.01% and vfloat_v within 0.02%, except vfloat_v of PG at tt (1.763 V against 1.784 V, 1.2%). For NG at tt, slow_cold, fast_cold and fast_hot and NV at every corner, tighter runs of 100 ns (147 ns for NV at fast_cold, trapezoidal for NV at slow_cold) hold the peaks, and agree within 0.01% on vpeak_v and ipeak_a and within 0.25% on vfloat_v. No tighter run reached the peak for PG at slow_hot and fast_hot (stopped near 1.0 ns with either method) or NG at slow_hot (stopped at 0.4 ns), so those three figures rest on the looser settings alone.

On the islands of attempt 3 the positive modes stalled again. PG at tt crawled at 46.6 ps with steps of about 4 fs, while RFIN rose through 0.96 V, and did not end in 4 minutes. In a copy of the deck with Ddn's 214 islands swapped to dpantenna, for that test alone, the run finished in seconds, so the crawl is on Ddn's dantenna islands. Trapezoidal integration, reltol=1e-4, trtol=40 and chgtol=1e-11 each crawled at the same point. PV with the first-cut settings finished at slow_cold and fast_cold but not within 5 minutes at tt, slow_hot and fast_hot. A gmin of 1e-8 carried PG and PV through at tt, slow_cold and fast_cold, but PG at slow_hot crawled near 0.2 ns with either integration method, and PG and PV at slow_hot and fast_hot did not finish within 5 minutes. hbm_pg and hbm_pv therefore add gmin=1e-7 to the common settings, with gear integration. NG and NV keep the first-cut settings, which finish at every corner on the islands. Every bench carries `minutes = 5`, so a stall fails its row in 5 minutes instead of 30.

gmin=1e-7 puts 100 nS across every junction, and it lowers the peak a little. Against gmin=1e-8 on the same deck, PG's vpeak_v is 0.44% lower at tt (302.44 V against 303.78 V) and 0.22% lower at slow_cold and fast_cold, and PV's is 0.44% lower at tt and 0.22% lower at slow_cold and fast_cold. PV with the default gmin at slow_cold and fast_cold (305.754 V and 305.008 V) agrees with gmin=1e-8 within 0.003%. The HBM figures of PG and PV below may therefore read up to about 0.5% low, which does not matter against a miss of 60 times. NG and NV keep their figures under tighter settings at tt (reltol=1e-4, the default abstol and vntol, rshunt=1e9, the same integration method). NG stopped at 1509 ns with "timestep too small" at the reference source's branch and NV crawled at 198 ns, so both were compared over the part they cover (1 us and 100 ns), which holds the peak. vpeak_v and ipeak_a agree within 0.001% and vfloat_v within 0.2%. No tighter runs of NG and NV were made at the other corners.

Results on the islands (attempt 3, Lg 5.6 nH) from the schematic, by `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`, run three to five at a time on cores 0 to 4 with `--out` per batch. Every run covers the full 2 us (covered_ns = 2000).

| Bench | Corner | vpeak_v (V) | vfloat_v (V) | ipeak_a (A) | Run time (s) |
|---|---|---|---|---|---|
| hbm_pg | tt | 302.44 | 1.868 | 1.0396 | 15 |
| hbm_pg | slow_hot | 302.70 | 2.012 | 1.0394 | 15 |
| hbm_pg | slow_cold | 302.53 | 1.934 | 1.0395 | 15 |
| hbm_pg | fast_cold | 302.13 | 1.727 | 1.0397 | 15 |
| hbm_pg | fast_hot | 302.30 | 1.793 | 1.0397 | 15 |
| hbm_ng | tt | 390.71 | 1.272 | 0.9872 | 22 |
| hbm_ng | slow_hot | 391.19 | 1.339 | 0.9869 | 22 |
| hbm_ng | slow_cold | 390.74 | 1.305 | 0.9871 | 23 |
| hbm_ng | fast_cold | 390.13 | 1.143 | 0.9875 | 20 |
| hbm_ng | fast_hot | 390.58 | 1.232 | 0.9873 | 26 |
| hbm_pv | tt | 305.13 | 4.605 | 1.0380 | 15 |
| hbm_pv | slow_hot | 305.74 | 5.180 | 1.0376 | 16 |
| hbm_pv | slow_cold | 305.06 | 4.375 | 1.0380 | 15 |
| hbm_pv | fast_cold | 304.31 | 3.772 | 1.0385 | 16 |
| hbm_pv | fast_hot | 305.11 | 4.771 | 1.0380 | 14 |
| hbm_nv | tt | 392.00 | 2.435 | 0.9864 | 18 |
| hbm_nv | slow_hot | 392.64 | 2.652 | 0.9860 | 18 |
| hbm_nv | slow_cold | 392.07 | 2.498 | 0.9864 | 16 |
| hbm_nv | fast_cold | 391.27 | 2.228 | 0.9868 | 18 |
| hbm_nv | fast_hot | 391.86 | 2.381 | 0.9865 | 17 |

### CW bench run time and its stalls

The 4 us interferer took about 17 minutes at tt. The peak does not need it. In a 4 us run at tt of a copy of the deck without the current probes, the negative peak reached 46.45 V in the first 100 ns and crept by 0.5% over the next microseconds. The cw bench in CI therefore runs 500 ns of interferer (2 us in all) and prints `covered_ns`, `vpeak_v` over the whole interferer and `vpeak_late_v` over its last 10 ns. At tt it gives 46.67 V in 132 s, and the 4 us record gives 46.70 V over the whole interferer and 46.67 V over the same first 500 ns. The two runs are the same deck up to 2 us. The other corners gave no figure to compare.

At the other four corners the run stalls in the interferer's first cycles at Dup's dpantenna area diode (xprotect.xdup, the dparea card). At fast_cold it stopped at 1.50264 us, while RFIN fell from its +31 V peak through 19 V with 18 V forward across Dup. Slow_cold and fast_hot stop the same way at 1.50504 us and 1.50102 us, with "timestep too small". At slow_hot ngspice does not stop but crawls at 1.50048 us, and the bench then carried `minutes = 10` so that this corner failed at the time-out instead of holding CI for signoff's 30 minutes. Each of these was tried on a run cut to 20 ns of interferer and failed within the first 4 ns. At slow_hot: trapezoidal integration, reltol=1e-3 (a stop at Dup), itl4=100, and abstol=1e-9 with vntol=1e-4 and rshunt=1e9. At slow_cold: gmin=1e-10, maxord=2, and a 5 ps maximum step with abstol=1e-9, vntol=1e-4 and rshunt=1e9. On a copy of the deck without the current probes, trapezoidal integration, abstol=1e-9 with vntol=1e-4, and a 5 ps step with rshunt=1e9 also stopped at slow_cold, the last at Ddn's perimeter diode (xprotect.xddn) at 1.50665 us. A step count (`stop after 500000`) did not end the slow_hot crawl either, because the crawl accepts no time points.

A tighter reltol=1e-5 carried slow_cold through the whole 500 ns in 242 s and gave vpeak_v = 46.63 V. With the same setting tt crawled at 1.50122 us, fast_cold stopped at 1.50063 us at Ddn's perimeter diode (xprotect.xddn), and fast_hot and slow_hot stopped at 1.50044 us and 1.5004 us (trouble at the ground source's branch). Trapezoidal integration with reltol=1e-5 carried fast_cold through the whole 500 ns in 221 s and gave vpeak_v = 46.45 V. At tt it gave 46.66 V in 214 s, within 0.02% of the cw bench's 46.67 V, but it stopped at slow_cold (1.50062 us, at Dup) and the same way as gear at fast_hot and slow_hot. No single setting passes every corner, so the cw bench keeps the powered benches' reltol=1e-4, and the slow_cold and fast_cold figures come from runs of the same deck by hand, outside CI.

The 4 us record is the cw_record deck in the sweep configuration, which CI never runs. `make cw-record` runs it at the five corners side by side and writes the output to build/sweeps. The figures below come from ngspice runs of the deck that `signoff sim sweeps/lna_sweeps.toml cw_record --corner CORNER --samples 0` writes, each in its own folder on three cores, on the schematic. Of the make target only the fast_hot corner has been run (`make build/cw_record/fast_hot.log`), and it stopped at 1.50102 us in 14 s as below.

| Corner | covered_ns | vpeak_v (V) | vpeak_early_v, first 500 ns (V) | vpeak_late_v (V) | Run time | Result |
|---|---|---|---|---|---|---|
| tt | 5510 | 46.70 | 46.67 | 46.69 | 1016 s | finished |
| slow_hot | none printed | | | | stopped by hand after 9 minutes | crawled at 1.50048 us |
| slow_cold | 1505.04 | | | | 16 s | timestep too small at xprotect.xdup |
| fast_cold | 1502.64 | | | | 17 s | timestep too small at xprotect.xdup |
| fast_hot | 1501.02 | | | | 20 s | timestep too small at xprotect.xdup |

The cw bench in CI, by `signoff sim signoff/lna.toml cw --corner CORNER --samples 0`:

| Corner | vpeak_v (V) | vpeak_late_v (V) | Run time | Result |
|---|---|---|---|---|
| tt | 46.67 | 46.67 | 132 s | finished, 2 us |
| slow_hot | | | 60 s, in a run with the limit set to 1 minute | crawls at 1.50048 us, so the 10 minute limit ends it |
| slow_cold | | | 16 s | stops at 1.50504 us at xprotect.xdup |
| fast_cold | | | 15 s | stops at 1.50264 us at xprotect.xdup |
| fast_hot | | | 16 s | stops at 1.50102 us at xprotect.xdup |

On the islands of attempt 3, with Lg at 5.6 nH, the bench as it stood stopped at tt at 1.50193 us, in the interferer's first cycle, with "timestep too small" at the internal node of a Ddn island's area diode (d.xprotect.xddn[0].d1#internal), after 62 s. The cw bench and the cw_record deck now add gmin=1e-7 and reltol=1e-3 to the powered benches' settings, and the cw bench carries a time limit (see below). With gmin=1e-8 and reltol=1e-3, tt (27.39 V), slow_cold (27.36 V) and fast_cold (27.49 V) finished, but slow_hot and fast_hot stopped at 1.5021 us and 1.50051 us with "timestep too small" at RFOUT's dantenna area diode (d.xoutput_protection.xddn.d1#internal). With reltol=1e-4 and gmin=1e-8 the interferer ran at about 1 ns per second, far too slow for CI. The settings leave the circuit, the port and the interferer as they are.

The figures on the islands come from the schematic, by `signoff sim signoff/lna.toml cw --corner CORNER --samples 0`, four or five runs at a time on cores 0 to 4. Every run covers the whole 500 ns of interferer (covered_ns = 2000).

| Corner | vpeak_v (V) | vpeak_late_v (V) | Run time (s) |
|---|---|---|---|
| tt | 27.47 | 27.23 | 266 |
| slow_hot | 27.41 | 27.13 | 256 |
| slow_cold | 27.53 | 27.23 | 278 |
| fast_cold | 27.59 | 27.28 | 284 |
| fast_hot | 27.46 | 27.16 | 247 |

A tighter run at tt (the same deck with reltol=1e-4 and gmin=1e-8, run by hand in 668 s) gave 27.43 V and 27.24 V, so the bench reads 0.14% high on vpeak_v and 0.06% low on vpeak_late_v there. The gmin=1e-8 runs above agree with the bench within 0.6% at slow_cold and 0.4% at fast_cold. The 4 us record was run once on the kept design with the clamp's hold, by `make cw-record` (all five corners side by side with the sign-off run of the same design and other runs on the machine, about 53 minutes). Every corner covered the whole 5.51 us, and at every corner the peak over the 4 us equals the peak over the first 500 ns, the window of the cw bench in CI. The last 10 ns sit 1.0 to 1.4% lower, so the peak does not grow as Ddn's stored charge builds up.

| Corner | covered_ns | vpeak_v over 4 us (V) | vpeak_early_v, first 500 ns (V) | vpeak_late_v, last 10 ns (V) |
|---|---|---|---|---|
| tt | 5510 | 27.50 | 27.50 | 27.23 |
| slow_hot | 5510 | 27.47 | 27.47 | 27.10 |
| slow_cold | 5510 | 27.44 | 27.44 | 27.23 |
| fast_cold | 5510 | 27.57 | 27.57 | 27.27 |
| fast_hot | 5510 | 27.45 | 27.45 | 27.15 |

In the first sign-off run of this design the cw bench's 8 minute limit ended every corner, because the machine was shared with the 4 us record and with the enable bench's five slow runs. The limit is now 15 minutes.

### Current ramp on the paths bench

A 20 ns current ramp into four unpowered copies of the lna crept at sub-picosecond steps. Driven one copy at a time with reltol 1e-3 it finished on the first cut, but on the 560 islands of attempt 2 it did not finish at tt in several minutes. The paths bench uses dc sweeps instead, and says that the clamp stays off in them.

### DC sweep stopped at fast_hot

On the first cut the PG sweep stopped at one point at fast_hot, after gmin and source stepping failed. The dc iteration limit was raised (itl2 500), which leaves the circuit alone.

### Two splits with no operating point

The splits of 80, 100 and 200 islands and of 60, 80 and 228 stopped the paths bench at its first operating point at tt, with rshunt 1e12 and no gmin setting. They were not tried again with the later settings, and attempt 3 uses the split of 80, 80 and 214.

### S11 sweep and meas

A `meas sp` with `find frequency when` in the match bench stopped ngspice 45 with a segmentation fault after the sweep. The bench prints the points alone, and the centre is read from them.

### Drawn wiring over the RFIN budget

With the three cells first drawn, rfin_cap read 241.7 fF at slow_hot against 170 fF (`signoff sim` of the cap bench with every cell's layout). The pad with its tab took 32.8 fF, the strap 11 fF, the wiring of the 454 islands 24 fF, the cascode's gate net 70.7 fF and the diodes 101 fF. Three changes brought it back. The cascode moved from 150 fingers of 2 um to 30 of 10 um, with its gate buses on Metal3, which took the gate net from 70.7 to 22.3 fF (from 31.1 fF at 6 um and 26.5 fF at 7.5 um). The pad went from 80 to 60 um (30.4 to 18.5 fF). The islands went from 80, 80, 80 and 214 to 72, 72, 72 and 190, the same cut of about 11% in each group, at about 0.29 fF an island at slow_hot with its wiring. rfin_cap then read 166.7 fF at slow_hot and 140.0 fF at fast_cold. The strap stays 10 um wide from the pad over the arrays, because narrowing it to 4 um saves only 1.7 fF.

### Cascode drain coupled to its inner node

The first 10 um drawing ran the source, inner and drain strips side by side on Metal3 across the fingers. Its extraction held 67.6 fF from d to inner and 72.2 fF from inner to s, and Kmin fell to 0.71 at slow_hot, because the d to inner capacitance bypasses M2. With that capacitor alone deleted from the extraction Kmin was 1.49. The inner diffusions are now contacted over a 0.25 um stub at the foot of the fingers and joined on Metal1 only, the source is contacted from 1.5 to 5.2 um along the finger and the drain from 7.5 to 9.5 um, each on a bus of its own. The extraction now holds 1.86 fF from d to inner, 3.2 fF from inner to s and 1.8 fF from d to s, and Kmin is 1.67 at slow_hot. The partial contacts add diffusion resistance in series with the source and drain. A capacitance-only extraction cannot show it, and it was not estimated by simulation.

### Mirror fingers after the cascode was refingered

At the same 0.62 V on the gate, 300 um of sg13_lv_nmos in 10 um fingers carries 10.6 mA where 2 um fingers carried 7.4 mA, so with MB still in 2 um fingers the stage drew 10.7 mW at tt. MB is now one 5 um finger, which gives 7.70 mW at tt, as the 2 um design drew (7.74 mW), from `signoff sim` of the func bench at tt. MB's finger is half as wide as M1's, so the ratio is set by the widths and the remaining narrow-width difference, not by equal fingers.

### Fingers simulated one by one

Magic extracts each finger as a device of its own. On the first drawing (310 fingers in the cascode and 271 in the clamp) the func bench at tt took 180 s with those fingers folded (`make extracted`) and had not finished after 20 minutes on Magic's own extraction, when it was stopped. On the final cells it takes 185 s folded. The kit's model also gives a different device. One instance of w=300u ng=30 has 360 fF of gate capacitance at 0.62 V and VDS 1.2 V, and thirty instances of w=10u ng=1 have 476 fF, with the same 107 mS of gm (a plain ngspice run on the kit's tt models). The folded netlist describes the drawn 30-finger device as the kit's model takes a multi-finger device, through ng. On the extracted core the input capacitance is 645.7 fF finger by finger and 480.0 fF folded at tt (core bench).

### Magic drops rppd's pSD on a second write

A Magic session that wrote esd_clamp's GDS and then the core's wrote the core's rppd cells without pSD, so neither LVS nor extraction found the clamp's resistors in the core. The same happens when one cell is written twice. The session now writes the core's GDS alone, and `layout/finish_gds.py` splits each leaf's GDS from it, after adding EXTBlock over each rppd and marking the whole pad metal as pad.

### Magic's findlabel in the core script

In one batch session that had drawn several cells, `findlabel` in a loaded leaf left the box where it was ("The box is not in the same coordinate system as the window"), so the core's labels landed on other cells' pins. Each cell script now records its port rectangles as it labels them, and the core script labels the top cell from that record.

## Attempts at missed limits

The CW and HBM rows were taken through three attempts at esd_rfin, each committed on its own. Every attempt keeps rfin_cap, nf, s11, s21 and stability met at the five corners. Their figures come from the schematic netlists. The small-signal rows were made with `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` (BENCH is cap, noise or sp), the paths with `signoff sim sweeps/lna_sweeps.toml paths --corner CORNER --samples 0` and the same for `paths_cw`. The cap bench holds RFIN at 0.62 V, the gate level of M1.

The `paths` bench sweeps a dc current into RFIN of the unpowered lna, connected as the HBM benches connect it, and prints the RFIN voltage at 1.33 A and dV/dI over the last 5% before it. In dc the clamp's RC trigger holds MN off, so PG loses the path through Dup and the clamp, and NV the path through the clamp and Ddn, that a real pulse would fire. A 20 ns current ramp would keep the clamp on, but on the attempt 2 netlist it did not finish at tt in several minutes. `paths_cw` does the same at 0.35 A on the powered lna, with the supply feed and bias in place. The cards' forward resistance has no temperature term, so the paths move by about 1% over the corners. The unpowered operating point did not converge at fast_hot on the islands, so the bench now runs with rshunt 1e9, gmin and abstol 1e-10 and a dc iteration limit of 500. The fast_hot figures of attempt 2 and the slow_hot and fast_hot figures of attempt 3 were made with these settings. The rest were made before the change (rshunt 1e12, with the iteration limit only at the first cut's fast_hot). No corner was run both ways, but every attempt's figures lie within 1% of each other over the corners.

On these cards every path is a sum of series resistances, and ngspice's reverse branch (breakdown near -20 V on dantenna, 10 to 12 V on dpantenna) also conducts through the same resistances. Ddn in breakdown therefore carries a large share of the positive modes, and Dup in breakdown a share of the negative ones. The junction models are coarse there, and the figures should be read as an estimate of the order of the miss.

The HBM and cw transients of each attempt were run at the five corners with one bench set, the settings described under "HBM benches and the dantenna knee" and "CW bench run time and its stalls" (gmin=1e-7 for PG, PV and cw, reltol=1e-3 for cw). Attempts 1 and 2 were run in scratch worktrees of their own commits, with those benches and the signoff configuration copied over, and with the bench networks of those commits (Lg 7.5 nH). Each figure comes from the schematic, by `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` (BENCH is hbm_pg, hbm_ng, hbm_pv, hbm_nv or cw). In the tables vpeak_v is given in volts with covered_ns in parentheses, and the HBM figures are magnitudes. An HBM run covers 2000 ns and a cw run 2000 ns, of which the last 500 ns are interferer. Before these settings the hbm_pg bench was run once at tt on each attempt with its old 50 ns window. On the first cut it gave 1252 V at 0.51 A, and on attempts 2 and 3 it crawled at 47 ps.

Each attempt's record, with what changed in esd_rfin and in which commit, its figures at the five corners, the runs that made them and their settings, is kept in a file of its own: notes/attempts/protection_1_stripes.md (the first cut, stripes), protection_2_islands.md (the budget filled with islands) and protection_3_split.md (the split set for the negative modes, kept, and its figures once drawn).

## Operating points under simulator options

gmin is added across every junction, and with some 450 junctions on RFIN the cw bench's gmin of 1e-7 pulled RFIN from 0.58 V to 0.35 V through Rb and the supply current from 6.3 mA to 0.26 mA before the interferer. Every powered transient bench (func, enable, cw and the cw record) now takes an operating point under ngspice's default options first (`benches/methods/operating_point.inc`), then sets its own options in its control block, and prints RFIN's level and the supply current averaged over the 100 to 200 ns before its stimulus beside it (`operating_point_held.inc`). The project rows func_operating_point, enable_operating_point and cw_operating_point hold the supply current to 2% of the reference. The powered benches' own settings (gear integration, reltol=1e-4) leave it in place: func at tt gave 6.321 mA against 6.301 mA (0.31%) and RFIN 0.5762 V against 0.5758 V, and the same gain as before the change (18.567 dB).

### The reference operating point moved the power-up

With the supply source given a dc value for the reference operating point, ngspice 45 also started each transient from that dc value, so the powered benches began with VDD settled and stepped it to 0 V at t = 0 before the 100 ns ramp (its log notes "dc value used for op instead of transient time=0 value" twice). operating_point.inc now sets the dc value back to 0 V after the reference, and the case operating_point_start holds the transient's first point at 0 V. A whole sign-off run of commit d6d2f9f gave every figure within 0.02% of the run before, because every figure is taken after the LNA has settled.

### Attempts at a cw run that leaves the bias alone

The attempts were made on copies of the cw deck at tt (schematic bias, esd_rfout and decap, the rest extracted), cut to 30 ns of interferer, because every stall came within its first 2 ns. The gmin=1e-8 runs and the gmin=1e-7 runs with the ramp ran the whole 500 ns, by `signoff sim signoff/lna.toml cw` at the corners named. The operating point under default options gave RFIN 0.5758 V and 6.301 mA.

| Attempt | Settings | Result at tt |
|---|---|---|
| 1 | interferer ramped over 20 ns, trapezoidal integration, reltol=1e-3, default gmin | stopped at 1.5012 us, timestep too small at a Ddn island's internal node (d.xprotect.x404.d1#internal); held 0.5761 V and 6.319 mA before it (0.28%) |
| 2 | as 1, with itl4=100, vntol=1e-4 and abstol=1e-9; as 1 with the KLU solver; as 1 with bypass=0; as 1 with gear of order 1 | the same stop at 1.5012 us for the first three; gear of order 1 stopped at 1.50039 us (xoutput_protection's vdd branch) |
| 3 | the smallest gmin that carries: 1e-9 and 1e-8 with the ramp and trapezoidal integration | 1e-9 stopped at 1.50039 us with 5.74 mA before it (-9%); 1e-8 ran the whole 500 ns in 157 s (30.26 V, 2.77 mA before it, -56%) and at slow_cold (30.18 V), but stopped at slow_hot (1.50082 us, RFOUT's Ddn), at fast_cold (1.82326 us, the clamp's vss branch) and ran past 15 minutes at fast_hot |

gmin=1e-7 with the ramp and trapezoidal integration finished at slow_hot and fast_hot but stopped at fast_cold (1.55565 us, at a Dup island), so the cw bench keeps the interferer stepped on at a positive half cycle with gear integration, reltol=1e-3 and gmin=1e-7, which finished at every corner before. No setting that leaves the operating point alone was found, so cw_operating_point stays pending, and cw_peak is a figure on an LNA whose bias gmin has pulled down (see signoff/pending for the figures at each corner).

## Crossings

Each block's shortest benches were run once, outside CI, at the crossings of the specification's ranges, by `make crossings` on the kept design with the clamp's hold (schematic). The crossings are slow_cold itself (ss, 1.08 V, -40 C), ff at 1.08 V and 85 C with bcs passives (fast_low_hot), ss transistors at 1.08 V and 85 C with bcs passives (slow_fast_passives), and ff transistors at 1.32 V and -40 C with wcs passives (fast_slow_passives). The benches were cap (esd_rfin), sp and noise (cascode, bias, decap, esd_rfout), gate (cascode and bias in dc), func (esd_clamp and decap at power-up) and enable (bias). Every row that these benches feed was met at all four crossings, so no crossing row was added.

| Row | Worst at the crossings | Where |
|---|---|---|
| s21 | 16.72 dB | fast_low_hot |
| nf | 1.48 dB | slow_fast_passives |
| s11 | -12.42 dB | slow_cold |
| stability | 1.683 | fast_low_hot |
| rfin_cap | 151.7 fF | fast_low_hot |
| s21_flat (stretch) | 0.18 dB | fast_slow_passives |
| function_tt and function | 16.58 dB | fast_low_hot |
| protection_off | 0.123 uA | fast_low_hot |
| oxide_cw | 5.13 uA | fast_low_hot |
| oxide_hbm | 14.9 uA | fast_low_hot |
| disabled_current and disabled_current_again | 100.6 uA | fast_low_hot |
| wake_up | 0.160 us | slow_cold |

The power row holds at the typical corner with its ten mismatch samples, which a crossing run leaves out.

## Input match

With attempt 3 in place the input match centred near 2.45 GHz at tt (S11 of -18.5 dB there and -13.1 dB at 2.65 GHz). The external gate inductor was cut from 7.5 nH to 5.6 nH, which puts the S11 minimum at 2.70 GHz at tt, so the wiring that extraction adds can pull it down to 2.65 GHz. M1's width and Ls were left as they are, because S11 at 2.65 GHz stays below -12 dB at every corner. The `match` bench prints S11 from 2.4 to 2.9 GHz (`signoff sim sweeps/lna_sweeps.toml match --corner CORNER --samples 0`).

| Frequency | tt | slow_hot | fast_cold |
|---|---|---|---|
| 2.40 GHz | -9.7 dB | -9.2 dB | -10.0 dB |
| 2.50 GHz | -11.8 dB | -10.9 dB | -12.7 dB |
| 2.60 GHz | -13.3 dB | -12.2 dB | -14.9 dB |
| 2.65 GHz | -13.7 dB | -12.6 dB | -15.3 dB |
| 2.70 GHz | -13.8 dB | -13.0 dB | -15.2 dB |
| 2.80 GHz | -13.6 dB | -13.4 dB | -14.1 dB |
| 2.90 GHz | -13.2 dB | -13.6 dB | -13.0 dB |

Lg from 7.5 nH down to 5.4 nH moves the minimum from 2.45 to 2.75 GHz at tt, and the depth falls from -18.5 dB to -13.3 dB because the real part of the input then sits above 50 ohm.

| Corner | nf_db | s11_db | s21_db | kmin | s21_ripple_db |
|---|---|---|---|---|---|
| tt | 1.19 | -13.7 | 17.09 | 1.74 | 0.14 |
| slow_hot | 1.47 | -12.6 | 16.41 | 1.85 | 0.17 |
| slow_cold | 0.94 | -12.4 | 17.07 | 1.88 | 0.16 |
| fast_cold | 0.90 | -15.3 | 17.60 | 1.69 | 0.08 |
| fast_hot | 1.41 | -15.9 | 17.06 | 1.64 | 0.10 |

The func bench at tt, with the kept protection and Lg at 5.6 nH, gives 7.74 mW of supply power, 16.9 dB of transient gain and 0.038 uA of protection current (`signoff sim signoff/lna.toml func --corner tt --samples 0`). The func bench was not run at the other corners. The cw and HBM figures of the kept design, with Lg at 5.6 nH, are given under attempt 3.

### Re-centred on the extracted core

On the drawn core the input capacitance is lower than the schematic's (a 60 um pad, fewer islands, and the kit's model of the 10 um fingers), and with Lg at 5.6 nH S11 at 2.65 GHz read -6.93 dB at slow_cold. Lg is now 8.0 nH. From the `match` bench at tt, slow_cold and fast_hot, 6.4, 7.0, 7.6 and 8.2 nH gave -9.2, -10.5, -11.7 and -12.6 dB at 2.65 GHz at tt, and 8.2 nH put the minimum at 2.62 GHz. With 8.0 nH the sp and noise benches gave, on the extracted cells (`signoff sim signoff/lna.toml sp noise`):

| Corner | nf_db | s11_db | s21_db | kmin | s21_ripple_db |
|---|---|---|---|---|---|
| tt | 1.37 | -12.40 | 18.70 | 1.62 | 0.11 |
| slow_hot | 1.66 | -11.71 | 18.08 | 1.70 | 0.14 |
| slow_cold | 1.08 | -11.25 | 18.74 | 1.72 | 0.14 |
| fast_cold | 1.06 | -13.39 | 19.13 | 1.59 | 0.04 |
| fast_hot | 1.62 | -14.12 | 18.61 | 1.55 | 0.07 |

## The drawn macro

Every block is drawn by `make layout`, which runs `layout/lna_core.tcl` in one Magic session. That script sources one file a cell, draws each with the kit's generators, places the seven abutting left to right on the shared rails and labels the core's ports over the cells' own pins. The VSS rail is Metal3 from y 0 to 10 and the VDD rail Metal3 from y 100 to 110 in every cell but the cascode, over which lna_core paints its own VDD rail. The core is 936.3 by 110 um.

| Cell | Size | Drawing |
|---|---|---|
| decap | 435.3 x 110 um | one row of twelve cap_cmim of 34.32 by 98 um over the VSS rail (reshaped from 58 by 58 um at the same capacitance within 0.01%), the damper Rd stood on end between the damper's eight and the bulk's four |
| esd_clamp | 154 x 110 um | MN in two arrays of 100 fingers of 25 um and the rail device MR in one of 100 fingers of 30 um at the right end, with 2.7 um straps to each rail; resistors as straight rppd segments joined by metal |
| esd_rfin | 139.9 x 110 um | 60 um TopMetal2 pad with nothing beneath, a 10 um TopMetal1 strap over the arrays narrowing to 4 um, 70 Dup, 70 Ds1 and 70 Ds2 islands in n-wells of their own and 180 Ddn islands in ptap rings, one via stack a column, the stack bus 6 um wide |
| cascode | 46 x 84.7 um | one row of 30 M1 and 30 M2 fingers of 10 um sharing the inner diffusion, M1's gate contacted at both ends on Metal3 buses and carried on to the right edge for Rb, vcas out to the right edge on Metal2, Cout above, out up to TopMetal2 |
| band_switch | 23.5 x 110 um | Cband under the RFIN strap, Mswitch in six rows of twelve 5 um fingers, Cgate above Cband, Rhold and Rgate as straight rppd bars (see Band switch layout) |
| bias | 55.6 x 110 um | Cc at the bottom, Cf at the top right, Rb as two 40 um rppd segments starting at the vg pin, the mirror and the enable devices between |
| esd_rfout | 82 x 110 um | the diodes as single 30 um stripes in one column by the left edge, Dup in its own n-well, the 60 um RFOUT pad joined on TopMetal2 |

The bias abuts the cascode's right edge, so M1's gate bus meets Rb's end there on Metal3 and vcas abuts on Metal2. RFOUT leaves the output capacitor on TopMetal2 and crosses over the bias on lna_core's own TopMetal2 to the RFOUT pad. That bridge and the VDD rail over the cascode are all the metal lna_core holds of its own. The decap is one cell beside the clamp rather than split along the VDD rail as first planned, because the rails' 90 um hold one row of capacitors and the cell stays a plain abutting block.

Each cell has a configuration of kind analog with DRC, LVS, extraction and one row on the block alone, and `signoff/lna_core.toml` checks the assembled core against `spice/lna_core.sp` and its leaves. `make extracted` folds the cascode's and the clamp's fingers, and the assembled core's, from the drawn part of the core's configuration (`layout/lna_core.toml`), because the configuration itself names the folded netlist. The lna benches simulate the extractions of every cell, the cascode and the clamp folded.

### The RFIN budget on the assembly

The lna configuration lists leaves, so metal in lna_core's own cell would be in no lna figure. The islands went from 72, 72, 72 and 190 to 70, 70, 70 and 180 (Dup, Ds1, Ds2, Ddn) to give about 4 fF to the bias's wire and the core's own metal. The cap bench now holds the drawn bias with Rb's end on RFIN, and subtracts reference copies of M1 and M2 as simulated and of Rb as drawn (two 40 um segments), because Rb's own capacitance belongs to the stage's input as M1's gate does. The core_rfin bench takes the same figure on the assembled core, so that lna_core's own metal counts.

### TopVia2 too short to cut

The first drawing of the cascode's RFOUT exit painted TopVia2 over 2.4 by 1.6 um. Magic made no cut there, so lna_core's LVS found the output capacitor's bottom plate on a net of its own, cut off from RFOUT. The cascode's own LVS passed, because the loose TopMetal2 carried no device. TopVia2 is now painted over 2.9 by 2.5 um, where Magic cuts it.

### The core's configuration names its own folded netlist

`signoff extract signoff/lna_core.toml` refused to run while the folded netlist that the same configuration names did not exist yet. The drawn part of the configuration (kind, corners, library) moved to `layout/lna_core.toml`, which the configuration includes and from which make extracts and folds the core.

### Floating VSS in HBM

With RFIN positive to VDD and VSS floating, the stack's 0.66 A lifted VSS 4.6 V above VDD at tt (`hbm_pv`, 4.58 V). At 44 ns into that run the clamp returned 0.26 A, the cascode 0.23 A and the bias 0.08 A to VDD (a copy of the deck probing each block's vss pin). A rail diode on the kit's antenna cards would need some 2e5 um2 of junction for 0.7 A at 1 V (a hand calculation from dantenna's 2.2e5 ohm um2). The clamp now holds MR, a 3000 um sg13_hv_nmos from VDD to VSS with its gate on VSS, which is off while VSS is below VDD and a MOS diode once a pulse lifts VSS above it. VSS then rose 1.73 V above VDD at tt (1.74 V with MR as a schematic device in the first trial), and the largest voltage between any two of the clamp's nodes was 1.73 V there. That spread was not measured before MR.

### Stack bus in the HBM current

The stack bus was 0.7 um of Metal2. esd_rfin's vss pin carries 0.74 A in PG at tt (hbm_pg, after the change), so the bus would have carried about 1 A per um. The HBM benches now print the peak current of esd_rfin's vdd and vss pins and divide it by the narrowest metal on each path, which layout/esd_rfin.tcl works out from its own widths and writes to build/layout/esd_rfin_metal.inc. The bound, 0.15 A per um, heats Metal2 (0.49 um, 0.088 ohm/sq in the kit's parasitic tables) by about 300 K in 100 ns from 85 C by the adiabatic energy balance of Physics-Based Wire Sizing for I/O Pad Cells, section 1, with aluminium's resistance rising 0.39% per kelvin. It was first set at 0.2 A per um with the resistance held at its room-temperature value, and tightened after the review (case 70). The stack bus is now 6 um, the Ds1 and Ds2 columns 0.9 um and the Ddn columns 0.6 um, which cost 1.0 fF of rfin_cap at slow_hot (163.4 fF to 164.3 fF). The Dup columns stay 0.34 um (7 columns, 2.38 um), because Dup carries at most 0.27 A. The worst path then carries 0.145 A per um (NG at slow_hot, 0.1445 to 0.1450 over the five corners), and the largest voltage between two of the clamp's nodes is 2.56 V (NV at slow_hot). Sized for the full 1.33 A that real junctions would pass, the Dup path (2.38 um) would carry 0.56 A per um and the stack path (6.0 um) 0.22 A per um; layout/esd_rfin.tcl prints both. Widening the Dup columns to the 0.99 um that the island pitch allows and the Ddn columns to 0.9 um would cost some 4 fF of the 5.6 fF left on RFIN, so they were not widened (case 64). The vss pin's current is divided by the narrower of the Ddn and stack paths, because the pin cannot tell them apart. The ptap and ntap rings, the via stacks and the contacts are not in the figure, and each column still has one via stack at its middle, not arrays at both ends.

### A nested include in a measurement

The first metal-current method included the peak method by `$ROOT`. signoff resolves such nested includes, but the case runner does not, so ngspice looked for an environment variable ROOT and stopped. The method now takes its peaks itself.

## Band switch layout

band_switch is drawn by `layout/band_switch.tcl` as a cell of 23.5 by 110 um between esd_rfin and the cascode, so the core stays 936.3 by 110 um. The RFIN strap crosses the cell on TopMetal1 (y 53 to 57) over Cband, whose top plate is g and whose own TopMetal1 stays inside the MIM, so g has no wire of its own beyond the strap. Cband's Metal5 bottom plate is x, and it shields the TopMetal1 above it from the substrate. Mswitch is drawn below the capacitor as six rows of twelve 5 um fingers at a pitch of 6.4 um. Each finger's source is contacted on the lower half of its diffusion and x on the upper half, each on a Metal2 bus of its own, and the gates are joined by Metal1 bars at both finger ends. x rises on a 0.3 um Metal2 spine from Rhold's lower head past the rows to the bottom plate. Rhold is one straight 80 um rppd bar along the left edge up to the VDD rail, and Rgate one 40 um bar on the right from the gate spine up to the low_band pin. Substrate taps run up both sides of the rows from the VSS rail's tap. s leaves on Metal4 (y 44 to 45.5) into a Metal4 stub that the cascode carries from its left edge to its source bus.

Cgate (20 by 20 um) is placed above Cband, its MIM 20.5 um above the strap and 14.5 um above Cband's. Its top plate is the gate and its bottom plate s, as in the schematic. The gate climbs to it on a 0.2 um Metal2 riser beside the right tap and a via stack up to TopMetal1, and s on a 0.2 um Metal3 riser from the Metal4 exit to the bottom plate. Both risers cross under the strap, which is the only place where the gate and s meet g. The net x is labelled in the cell, so a bench probes it as `v(xband.x)`. Every size is the schematic's.

The cell has its own configuration, `signoff/band_switch.toml`, whose row band_on_cap holds the capacitance at g at 100 MHz with the switch closed to at least 150 fF. The extracted cell gives 200.46 fF at fast_cold, 222.10 fF at tt and 243.75 fF at slow_hot (`signoff run signoff/band_switch.toml`, commit 0827108, whose layout is that of 951f2ea), and 89.65 fF at tt with low_band at VSS. At 2.35 GHz and tt the closed branch is 12.0 ohm in series with -305.6 ohm, a Q of 25.4. The last three figures come from the configuration's tt deck run by hand with low_band at VSS and with a 2.35 GHz point added (commit 951f2ea). The lna benches simulate the switch folded into one device (`make extracted`). Two layout faults are planted. `tests/faults/band_switch_source_open.patch` takes the s stub off the cascode's left edge, and the core's LVS fails on it. `tests/faults/band_switch_gate_hold_open.patch` leaves Cgate's top plate unlinked from the gate, and the cell's LVS fails on it.

### Capacitance on RFIN

The cell's own extraction holds these capacitances on g and x.

| Nets | Capacitance |
|---|---|
| g to vss | 2.57 fF |
| g to x | 1.32 fF |
| g to s | 0.13 fF |
| g to the switch's gate | 0.11 fF |
| x to vss | 6.59 fF |
| x to the switch's gate | 7.15 fF |
| x to s | 5.66 fF |

The cap benches take the band capacitor and its switch out as they take out M1's gate. The reference is the cell's folded extraction with every capacitor on g deleted (`build/folded/band_switch_reference.sp`, written by `make extracted`), switched off and biased as in the bench (`benches/reference_band.inc`). The strap across the cell and the plate's edge therefore stay in rfin_cap, and the wiring of x leaves with the branch it belongs to. g's coupling to x counts at about (Cx/(Cband + Cx))², which grew with the switch's junction, and its coupling to s and to the gate counts in full. With a reference of the devices alone, the 180 um cell would have read 174.79 fF at slow_hot, over the 170 fF of the specification. That figure was taken from a copy of the cap run's deck with the reference's capacitors deleted, run by hand, and was not taken again for the 360 um cell.

| Row | Corner | 180 um cell (62568c7) | 180 um cell (e37b97c) | 360 um cell with Cgate (951f2ea) |
|---|---|---|---|---|
| rfin_cap, lna's cap bench | slow_hot | 167.60 fF | 167.605 fF | 167.578 fF |
| rfin_cap, lna's cap bench | tt | 150.71 fF | not run | 150.693 fF |
| core_rfin_cap, assembled core | slow_hot | 166.75 fF | not run | 166.71 fF |
| core_rfin_cap, assembled core | tt | 149.86 fF | not run | 149.82 fF |
| core_rfin_cap, assembled core | fast_cold | 141.45 fF | not run | 141.42 fF |

The lna figures come from `signoff sim signoff/lna.toml cap --corner CORNER --samples 0` and the core's from `signoff run signoff/lna_core.toml`, all on extracted layout. The e37b97c column is the 180 um cell as drawn at that commit, extracted against a 180 um netlist without Cgate, with every other cell as in the last column. The 360 um cell leaves rfin_cap where it was. Against the 180 um cell, g lost 0.35 fF to vss and 0.23 fF to x when the TopMetal1 over Cband's rim was dropped, and gained 0.23 fF to s and the gate where the risers cross under the strap. The band_switch reference for these runs was written by hand with the awk of `make extracted`, because that rule's check stops the make (see The reference check counts one capacitor).

The lna's sp bench at tt gives the figures below in both bands, from `signoff sim signoff/lna.toml sp --corner tt --samples 0` with and without `--at low_band=1`. The 2.65 GHz figures are the bench's own, and each deck was run again by hand with the three lower points added (commit 951f2ea, every cell extracted).

| Frequency | S11, low_band at VDD | S21, low_band at VDD | S11, low_band at VSS | S21, low_band at VSS |
|---|---|---|---|---|
| 2.30 GHz | -19.14 dB | 16.22 dB | -11.16 dB | 17.16 dB |
| 2.35 GHz | -20.40 dB | 16.53 dB | -12.86 dB | 17.55 dB |
| 2.40 GHz | -19.27 dB | 16.76 dB | -14.77 dB | 17.84 dB |
| 2.65 GHz | -10.85 dB | 16.75 dB | -15.02 dB | 18.02 dB |

Rollett K is at least 1.78 with low_band at VSS and 1.93 with low_band at VDD. No other bench or corner was run on the 360 um cell, and neither NF nor the band_switch_hold bench was run here.

### Cgate's plates the wrong way round

The first drawing of Cgate put its bottom plate on the gate and its top plate on s. The cell's LVS found s with a top plate where the schematic has a bottom plate. The gate now reaches the top plate through a via stack to TopMetal1, and s the bottom plate on Metal3 and Metal4.

### The first redraw raised rfin_cap

With Cband's TopMetal1 painted over the whole bottom plate, as in the 180 um cell, and 0.3 um and 0.5 um risers, rfin_cap read 167.85 fF at slow_hot and 150.97 fF at tt, 0.25 fF over the 180 um cell. The risers' crossings under the strap added 0.18 fF from g to s and 0.13 fF from g to the gate, and the larger switch's junction raises the share at which g's coupling to x counts. The TopMetal1 over Cband now stays on the generator's own plate inside the MIM, which took g to x from 1.59 to 1.32 fF and g to vss from 2.72 to 2.54 fF and brought rfin_cap to 167.596 fF at slow_hot and 150.712 fF at tt (2c10524). The risers were then narrowed to 0.2 um, which took g to s and the gate together from 0.28 to 0.24 fF (951f2ea, the figures above). A Metal5 sheet on x under the whole strap was tried and dropped. It took g to vss down by 0.22 fF but raised g to x from 1.59 to 3.43 fF, which gave nothing back.

### The reference check counts one capacitor

`make extracted` writes `build/folded/band_switch_reference.sp` and then checks that it holds exactly one cap_cmim and one sg13_hv_nmos. With Cgate the folded cell holds two cap_cmim, so the make stops there, although the reference itself is right (Cgate belongs to the branch and stays in it). The check must count the band capacitor from g to x alone, or two cap_cmim, and it has not been changed yet.

### Via1 cuts too narrow in the switch

The first drawing painted the switch's via1 cuts 0.19 um wide. Magic made no cut there, so LVS found the 36 fingers' sources, drains and gates on nets of their own. The cuts are now 0.2 um wide, as in the cascode.

### x coupled along the fingers

With the generator's contacts along the whole finger, x's Metal1 ran beside s's and ended next to the gate bars. The cell's extraction held 13.5 fF from x to s and 6.1 fF from x to the gate, and a reference of the devices alone would have read 181.79 fF at slow_hot. Contacting the sources and x on opposite halves of each finger took those to 2.5 and 3.4 fF (174.79 fF). The contacts over half the finger add diffusion resistance in series with the switch, which a capacitance-only extraction does not show.

### Coordinate pairs in the first script

The first script passed the x spine's two coordinates as one Tcl list where a rectangle wanted x1 y1 x2 y2, so Metal3 to Metal5 were painted over about 45 by 50 um and the cell failed DRC and LVS. Each rectangle now names its four coordinates.

## The model

The model bench runs the blocks at the corner on the extracted core (`model/blocks.py`), then the model (`model/amplifier.py`), and prints the model's S21, S11 and NF at 2.65 GHz with s21_err_db against the whole LNA's S21 from the same run. At every corner it takes about 25 s, most of it in the protection's I-V and the clamp's step. The figures below come from `make interferer` on commit 8c5a660 (the model bench at the five corners).

| Corner | Model S21 | Transistor S21 | s21_err_db | Model S11 | Transistor S11 |
|---|---|---|---|---|---|
| tt | 18.84 dB | 18.70 dB | 0.14 dB | -13.77 dB | -12.39 dB |
| slow_hot | 18.21 dB | 18.08 dB | 0.13 dB | -12.63 dB | -11.71 dB |
| slow_cold | 18.82 dB | 18.74 dB | 0.08 dB | -12.08 dB | -11.25 dB |
| fast_cold | 19.29 dB | 19.13 dB | 0.16 dB | -15.29 dB | -13.39 dB |
| fast_hot | 18.83 dB | 18.61 dB | 0.22 dB | -16.47 dB | -14.12 dB |

The first cut of the model read 0.05 to 0.47 dB off in S21 but 2.4 to 4.4 dB off in S11. The fixes below took S21 to within 0.22 dB. S11 came within 0.4 dB once the gate's capacitance was split, and moved 0.8 to 2.4 dB better than the transistors' once vcas was put on the bias block, so part of the input's real part that the transistors show passes through M2 and vcas in a way that the model's two-port leaves out.

### Cascode cell alone at the wrong current

Run alone with its source at ground and its gate at RFIN's level, the cascode carried 7.11 mA at tt against 6.30 mA in the LNA, because Ls holds the source about 10 mV up. Its source is now held at that level, and the bench stops when the two currents differ by more than 1%.

### Gate capacitance taken as gate-source

With all of M1's gate capacitance (345 fF at tt) between gate and source, equation (1) gave 127 ohm of input resistance and the model's S11 read -9.1 dB against the transistors' -12.4 dB at tt. The cell's admittances are now taken with the source as a fourth port. 249 fF lies between gate and source, and 98 fF returns to ground (the gate wiring, gate to bulk, and the Miller share of Cgd into the inner node). The source also has 75 fF to ground and 10.1 mS of body transconductance, because the bulk sits at VSS while the source rides on Ls. With these the model's S11 came within 0.4 dB of the transistors' at every corner, but its S21 rose to 0.5 to 0.9 dB above theirs.

### vcas is not an AC ground

The drain swings about 12 V per volt of source EMF at 2.65 GHz, and M2's Cgd carries that into vcas, which the bias block filters with Rc and Cc. In the LNA vcas swung 0.30 V per volt of EMF at tt, so a cascode measured with vcas held by a source read about 0.4 dB too much gain. The cell's admittances are now taken with vcas on the bias block, powered as in the LNA. A larger Cc would recover most of the 0.4 dB, but S21 has 6 dB of margin and the filter also sets the wake-up time, so the bias is unchanged.

### Ld returns through the supply node

Ld returns to VDD, whose decap, clamp and supply feed are a few ohms at 2.65 GHz. With an ideal supply the LNA's S21 at tt rose from 18.70 to 18.90 dB. The model now takes the admittance of the decap and the clamp on VDD from a block run and the supply feed from the bench networks, and puts them in series with Ld.

### Shot noise of a conducting protection

The model first took the protection's noise under an interferer as 2 q I of its mean current, which gave NF near 21.5 dB at 30 dBm. Through the cards' series resistance a conducting junction's shot noise is divided down, and the resistance adds its thermal noise instead, so at tens of milliamperes the noise is about 4 k T / Rs. The model now takes both at each instant of the cycle, with an ideality of 1, which gives NF of 2.4 to 3.4 dB at 30 dBm over the corners.

### Interferer record

`make interferer` ran the model bench at the five corners (commit 8c5a660), every corner finished, and `build/sweeps/interferer.md` holds the record. The model's figures under a 30 dBm tone at 2.5 GHz are compared here with the cw bench's peak magnitude on the extracted core from the whole sign-off run of commit 81a3e6e.

| Corner | S21 at 0 dBm | S21 at 30 dBm | NF at 0 dBm | NF at 30 dBm | RFIN highest and lowest, model | RFIN peak magnitude, cw bench |
|---|---|---|---|---|---|---|
| tt | 18.84 dB | 16.89 dB | 1.30 dB | 2.98 dB | 25.6 V, -18.0 V | 30.2 V |
| slow_hot | 18.19 dB | 16.22 dB | 1.57 dB | 3.42 dB | 25.7 V, -18.1 V | 30.0 V |
| slow_cold | 18.81 dB | 16.85 dB | 1.02 dB | 2.45 dB | 25.4 V, -17.9 V | 30.1 V |
| fast_cold | 19.29 dB | 17.35 dB | 1.01 dB | 2.44 dB | 25.8 V, -18.1 V | 30.3 V |
| fast_hot | 18.81 dB | 16.88 dB | 1.54 dB | 3.39 dB | 26.1 V, -18.3 V | 30.2 V |

The least gain over every level and corner is 16.22 dB at slow_hot and 31 dBm. The cw bench's figure is a magnitude, and at tt its waveform (written by the same bench, run by `make plots`) swings from +24.7 V to -30.2 V about a mean near 0 V over the 500 ns of interferer. The model puts the highest RFIN 0.9 V above the transient's but the lowest 12 V short of it, because its junctions rectify. Taken from their DC I-V, Ddn's larger share of the conduction draws a mean current out of RFIN, which lifts RFIN's bias by 3.2 V through Rb. In the transient the cards' 700 ns transit time stores each half cycle's charge, the junctions hardly rectify at 2.5 GHz, and the waveform carries the harmonics that the describing function leaves out. Both put the peak an order of magnitude above the 2.6 V limit, as expected from the paths of about 310 ohm. The gain falls by 2 dB between 0 and 30 dBm, most of it between 3 and 13 dBm, where RFIN's peak passes from 1.7 to 4.3 V and the upper diode and the stack begin to conduct.

### Noise against the transistors

The model bench also runs the noise bench's own deck (`benches/noise.sp` with its noise figure method) on the same netlist and corner, and prints the magnitude of the model's NF minus that figure at 2.65 GHz as nf_error_db, held to 0.5 dB by the project row model_noise. Its own 41-point noise sweep, kept for the plots, has no point at 2.65 GHz. The figures below come from `signoff sim signoff/lna.toml model --corner tt,slow_hot --samples 0` on the extracted macro at commit d1ee582. The other three corners were not run.

| Corner | Model NF | Transistor NF | nf_error_db |
|---|---|---|---|
| tt | 1.284 dB | 1.365 dB | 0.081 dB |
| slow_hot | 1.542 dB | 1.652 dB | 0.110 dB |

The noise bench run alone by `signoff sim signoff/lna.toml noise --corner tt,slow_hot` gave the same 1.3647 and 1.652 dB. The model reads low at both corners. It leaves out M1's induced gate noise, which would raise it, but that share was not worked out.

### Slips that the equation tests let through

Seven single changes to the model passed all 36 equation tests, as the slip runner confirms for the patches: Lg's loss noise doubled, the junctions' noise under the interferer doubled, Ls's loss doubled, Ls's noise dropped, Ld's noise doubled, g1 replaced by the average conductance in the interferer's solve, and the clamp-follows edge moved from a quarter period to a whole one. The equation tests checked the noise figure only for a shunt conductance, the channel at a perfect match and a stage without losses, and the interferer only with a resistor, whose g1 and average conductance are equal. `tests/model_noise.py` now holds each loss and noise term against a hand-worked answer for a reduced network in which that term alone makes noise, a rectifier whose conduction angle sets g1 and the average conductance apart, and clamps 1 ps either side of the 100 ps edge. `tests/model_slips.py` applies each slip in `tests/faults/model_*.patch` to a copy of the model and runs both test files on it. Every slip is caught. Since the model takes the protection's first harmonic from a transient block run and solves the stage under the blocker from the cascode's current table (The model under a blocker, below), the slip that put the average conductance in place of g1 now takes the stage's drain current at the blocker from the cycle's averaged gm and gds in place of the table's fundamental, and `test_stage_fundamental_under_blocker` catches it (a square-law cell cut off over part of the cycle, whose fundamental lies some 20% below the averaged gm times the swing). `test_interferer_takes_protection_first_harmonic` holds the gate's balance with the protection's table, and the junction-noise and clamp-edge slips were re-aimed at the same lines in the new interferer code.

## Touchstone files

`make touchstone` runs the sp bench at each corner and writes two Touchstone sets from its sweep (0.1 to 10 GHz), both on 50 ohm with port 2 at RFOUT and VDD fed from the corner's supply through the benches' 1 nH and 0.2 ohm. The board set (`lna_CORNER.s2p`) is the sweep as simulated, with port 1 ahead of the off-chip Cdc (10 pF) and Lg (8.0 nH, Q 30). The pin set (`lna_pins_CORNER.s2p`) has port 1 at the RFIN pin, for a user who designs the input match. Each file names its corner, planes and feed in its comment lines.

The pin set is de-embedded from the board set, because Cdc and Lg are ideal lumped elements in the benches (an ideal capacitor, and an inductor with a fixed series resistor of 2 pi 2.65 GHz L / 30), so their series impedance can be taken out of Z11 exactly. A port at the pin would need its DC level set to RFIN's operating point, which moves with the corner, or a DC block that would itself have to be removed again. De-embedding keeps the bias of the deck that the sp bench already runs. It was checked at tt against a scratch deck with the port at RFIN, its DC level at RFIN's operating point (0.57585 V) from the model bench's run: RFIN stayed at 0.57585 V, the supply current at 6.3025 mA, and the port carried 5e-17 A. That deck gave S21 of 15.636 dB and S11 of -2.496 dB at 2.65 GHz, against 15.636 dB and -2.496 dB from the pin file. The figures at 2.65 GHz are read back from each written file with a cubic in log frequency through the sweep's points. A straight line between them read S21 0.03 dB low.

### make touchstone record

`make touchstone touchstone_jobs=2` was run on commit d1ee582 over the five corners, on the extracted macro. Every corner finished, and both sets were copied to `build/touchstone/`. Its figures at 2.65 GHz from each file are below, and the sp deck's own s21_db and s11_db at exactly 2.65 GHz, printed in the same run, agree with the board files to 0.001 dB.

| Corner | Board S21 | Board S11 | Pin S21 | Pin S11 | Rollett kmin |
|---|---|---|---|---|---|
| tt | 18.729 dB | -12.521 dB | 15.636 dB | -2.496 dB | 1.605 |
| slow_hot | 18.113 dB | -11.799 dB | 14.931 dB | -2.397 dB | 1.686 |
| slow_cold | 18.769 dB | -11.321 dB | 15.638 dB | -2.413 dB | 1.695 |
| fast_cold | 19.150 dB | -13.568 dB | 16.048 dB | -2.523 dB | 1.571 |
| fast_hot | 18.635 dB | -14.328 dB | 15.507 dB | -2.521 dB | 1.538 |

## The model under a blocker

Under a 2.5 GHz blocker the model solves the stage at the blocker's first three harmonics (2.5, 5.0 and 7.5 GHz). The cascode cell's drain current is tabulated from a dc sweep of the cell at the corner (gate -1.5 to 3.5 V in 25 mV steps, drain -2 to 5 V in 50 mV steps, the source held at the level that Ls sets and vcas on the bias block). The gate, source and drain phasors at each harmonic are solved together with the drain's mean current, so that each harmonic of the tabulated current meets the drain's load (Ld to the supply node, Cd, Cout into esd_rfout and 50 ohm) and the source's Ls, with the gate driven from the port through Cdc and Lg. Past the gate's range the current is held at the edge, and past the drain's range it follows the edge's slope. The block tables end at 5 GHz, so past that each is held as the conductance and capacitance of its last point.

The probe at 2.65 GHz sees the stage's gm and gds averaged over the blocker's cycle, which scale the measured transadmittance and add to the output conductance in the small-signal network. The harmonics of gm and gds over the cycle turn the probe into tones at fp + k fb and back again. The sidebands from k = -4 to 3 are solved with the probe as one set of nodes each, a sideband at a negative frequency as the conjugate network. The image at 2 fb - fp (2.35 GHz) lies inside both the input match and the drain's tank. Ld and Ls short fp - fb (150 MHz), but not fp + fb (5.15 GHz), where the source sees Ls's 32 ohm and the drain its capacitive load. Without a blocker the sidebands are uncoupled and the probe's gain is the model's S21 exactly.

The protection enters as its first-harmonic admittance and mean current from a transient block run of esd_rfin at each level (0 and 20 dBm), driven through the port, Cdc and Lg with the bias block through Rb and M1's gate on Ls (its drain held) beside it, and measured over 50 cycles from 2.2 us after a 20 ns ramp. Both are interpolated against RFIN's amplitude and held past the largest run, where the row is marked as extrapolated. RFIN's mean is the bias less Rb times the change in the mean current. The noise figure under the blocker is an estimate from the junctions' DC I-V at that amplitude and mean. The run folds esd_rfin's 390 islands into one instance of the kit's card a group (m on the card's subcircuit), which is checked against the islands' DC I-V at -1, 2 and 3 V to 1%. Folded, the run is some six times faster, and gmin acts once a group instead of once an island. Ddn's reverse knee still stops the ramp at 10 and 20 dBm with the default gmin, so the run takes the smallest of 1e-7 and 2e-7 that carries it, and fails if RFIN's level before the blocker moves by more than 2% from an operating point under the default options (0.51% at 1e-7, 0.98% at 2e-7 at tt).

The cards' 700 ns transit time keeps the protection close to linear under the blocker. At tt the run gave 0.40 mS of first-harmonic conductance at 0 dBm (0.97 V at RFIN), as small-signal, and 1.51 mS at 20 dBm (9.4 V), with RFIN's mean at 0.56 V and 1.50 V against 0.576 V before the blocker. The DC I-V had lifted RFIN's mean by 3.2 V at 30 dBm.

The figures below come from the model bench at tt (`signoff sim signoff/lna.toml model --corner tt --samples 0`) on the extracted macro at commit b3c3109, with attempt 2 of the probe's gain (below), whose protection runs were at 0, 10 and 20 dBm. Computed again from the same run's parameters with the 0 and 20 dBm rows alone, which the bench now runs, the gain moves by at most 0.3 dB (at 10 dBm). The transistor figures are the held-out transient of the extracted LNA at tt with a -40 dBm probe (design review, case 46). No transistor blocker bench was run here. A scratch deck of the whole LNA with the protection folded stopped at 23.6 ns in the ramp of a 0 dBm blocker with the default gmin (timestep too small at the ground source's branch), so it gave no figure.

| Blocker | Probe gain, model | Probe gain, held-out transient | RFIN mean, model | RFIN amplitude, model |
|---|---|---|---|---|
| none | 18.88 dB | 18.4 dB | 0.576 V | |
| 0 dBm | -1.38 dB | 0.8 dB | 0.62 V | 1.22 V |
| 10 dBm | -9.88 dB | -7.9 dB | 1.01 V | 3.46 V |
| 20 dBm | -15.80 dB | -12.3 dB | 1.55 V | 10.1 V, extrapolated |
| 30 dBm | -18.66 dB | about -24 dB | 1.55 V | 32.0 V, extrapolated |

The model's input 1 dB compression point lies near -20 dBm (18.09 dB at -20 dBm against 18.88 dB small-signal), beside -18.7 dBm in the held-out transient. At -20 dBm the drain already swings 0.78 V, and at -10 dBm it reaches -0.05 V, where the cascode leaves saturation for part of the cycle.

The model bench took 7.7 minutes of one core at tt with three protection runs (463 s of CPU against 19 s before, the three runs 136 s, 139 s and 178 s on a shared machine), so it now runs 0 and 20 dBm only, about 5.6 minutes by the same run's times (not run again). The post script `model/blocker_model.py` runs the same blocks with one protection run at the transistor bench's own level, in a folder `model` of the bench's run folder. Run by hand at tt on the block netlists of that model run, with a blocker.txt that held the held-out figures at 0 dBm, it printed model_probe_gain_db = -1.29 dB, probe_gain_error_db = 2.09 dB and model_rfin_mean_v = 0.569 V in 2.1 minutes of one core.

### Attempts at the probe's gain under a blocker

The probe's gain is held to the transistors within 2 dB at 0 dBm and 3 dB at 20 dBm. The transistor figure at 0 dBm is the blocker bench's 0.756 dB at tt on the extracted macro (Blocker bench, below). The other levels have only the held-out transient at tt.

| Attempt | What changed | 0 dBm | 10 dBm | 20 dBm | 30 dBm |
|---|---|---|---|---|---|
| 1 | gm and gds averaged over the cycle in the small-signal network | -5.86 dB | -13.08 dB | -17.65 dB | not recorded |
| 2 | as 1, with the image at 2 fb - fp solved beside the probe | -1.34 dB | -9.58 dB | -15.80 dB | -18.66 dB |
| 3, kept | as 2, with the blocker's second and third harmonics at gate, source and drain, and the probe's sidebands fp + k fb from k = -4 to 3 | 0.89 dB | -7.07 dB | -14.04 dB | -17.54 dB |
| Transistors | | 0.756 dB | -7.9 dB | -12.3 dB | about -24 dB |

Attempt 1's figures come from the model bench at commit b3c3109. Attempts 2 and 3 come from `signoff sim signoff/lna.toml model --corner tt --samples 0` on the extracted macro, attempt 2 on commit adfaa15 and attempt 3 on the same commit with this model, both with the same block runs (attempt 2 had read -1.38 dB at 0 dBm at b3c3109). The model bench took 5.7 minutes of one core with attempt 3 against 5.2 minutes with attempt 2, on a loaded machine.

At slow_hot the model bench with attempt 3 gave 0.35 dB at 0 dBm, -7.06 dB at 10 dBm, -13.75 dB at 20 dBm and -17.27 dB at 30 dBm, with RFIN's mean at 0.56 V at 0 dBm, in 5.2 minutes of one core. No transistor figure at slow_hot exists yet to hold it to, and attempt 2 was not run there.

In attempt 1 the averaged gds (83 mS at 0 dBm) loads the drain for the whole cycle, where in the transistors the drain conducts only while the cascode is out of saturation and its voltage is chopped rather than shorted. The image in attempt 2 restores most of that, but it still missed both bounds. Attempt 2 had also left out the sideband at fp + fb on the grounds that Ld and Ls short it, which holds at fp - fb (150 MHz) but not at 5.15 GHz, where Ls is 32 ohm and the drain is loaded by Cd and Cout. With the sidebands alone the gain at 0 dBm rose to 4.6 dB, because the blocker's solve at its fundamental alone puts a drain swing of 1.28 V and an averaged gds of 83 mS on the cell. The harmonics at the nodes change that waveform. The source's second and third harmonics degenerate the cell at 5 and 7.5 GHz, and the drain's fundamental grows to 1.53 V. Together they bring the gain at 0 dBm to 0.14 dB from the transistor bench and at 20 dBm to 1.7 dB from the held-out transient, so attempt 3 meets both bounds at tt. At 30 dBm the model remains 6.5 dB above the held-out figure.

The same blocker bench was run once by hand at tt with the waveforms of RFIN, s, d and the supply kept over the measuring window (the deck of commit adfaa15 with a save line and a write of the window added). It gave the same 0.756 dB, 0.660 V and 7.99 mA as the bench, and the nodes compare with attempt 3 at 0 dBm as follows (amplitudes of the blocker's harmonics).

| Node | Transistors, mean | 2.5 GHz | 5.0 GHz | 7.5 GHz | Model, mean | 2.5 GHz | 5.0 GHz | 7.5 GHz |
|---|---|---|---|---|---|---|---|---|
| RFIN | 0.660 V | 1.174 V | 0.419 V | 0.123 V | 0.597 V | 1.219 V | 0.158 V | 0.165 V |
| s | 0.013 V | 0.111 V | 0.241 V | 0.255 V | 0.000 V | 0.093 V | 0.180 V | 0.236 V |
| d | 1.119 V | 1.585 V | 0.464 V | 0.161 V | 1.139 V | 1.527 V | 0.423 V | 0.187 V |

The drain and the source agree within about 0.06 V at each harmonic. The largest gaps are at the gate. RFIN's second harmonic is 0.42 V in the transistors against 0.16 V in the model, which fits the gate's capacitance changing over a 1.2 V swing, a term the model does not hold (its Cgs is the small-signal value at every harmonic). RFIN's mean is 63 mV above the model's, and the supply current rises to 7.99 mA where the model's mean drain current falls from 6.31 to 6.03 mA (attempt 2 had 9.75 mA). The model takes RFIN's mean from the protection's block run, in which the cascode's drain is held. What lifts RFIN's mean in the whole LNA was not traced.

The figures depend on where the harmonics and sidebands are cut. Computed in Python from the parameters of the same tt run:

| Harmonics | Sidebands k | 0 dBm | 10 dBm | 20 dBm | 30 dBm |
|---|---|---|---|---|---|
| 1 | -2, 0 (attempt 2) | -1.34 dB | -9.58 dB | -15.80 dB | -18.66 dB |
| 1 | -4 to 3 | 4.63 dB | -1.63 dB | -8.78 dB | -14.04 dB |
| 2 | -4 to 3 | -0.45 dB | -7.81 dB | -13.99 dB | -17.52 dB |
| 3 | -2, 0 | -6.77 dB | -14.10 dB | -18.60 dB | -19.95 dB |
| 3 | -3 to 2 | 0.33 dB | -7.63 dB | -14.42 dB | -17.76 dB |
| 3 | -4 to 3 (kept) | 0.89 dB | -7.07 dB | -14.04 dB | -17.54 dB |
| 3 | -6 to 5 | 0.24 dB | -6.86 dB | -13.57 dB | -17.21 dB |
| 4 | -4 to 3 | -0.34 dB | -8.60 dB | -14.73 dB | -17.94 dB |
| 4 | -6 to 5 | -0.76 dB | -8.21 dB | -14.17 dB | -17.62 dB |

Past three harmonics and four sidebands on either side the 0 dBm figure moves within -0.8 to 0.9 dB, inside the 2 dB bound, and the 20 dBm figure within -13.6 to -15.0 dB. Four harmonics took about 15 times as long as three, so the model keeps three. The harmonics at 7.5 and 10 GHz also rest on block tables held past their 5 GHz edge. The gate's nonlinear capacitance and RFIN's mean are the parts still left out.

## Blocker bench

The blocker bench (`benches/blocker.inc`, with `blocker.sp` at 0 dBm and `blocker_high.sp` at 20 dBm) runs the powered LNA from its operating point, with the supply a steady VDD instead of the powered benches' ramp (`benches/settled.inc`). A -40 dBm probe at 2.65 GHz and a 2.5 GHz blocker come from the same 50 ohm port through Cdc and Lg. The blocker starts at 30 ns and its amplitude ramps up over 20 ns. The operating point under ngspice's default options is printed first, then RFIN and the supply current over the 20 ns before the blocker. The probe's gain is taken from RFOUT's fundamental over 20 ns (53 probe and 50 blocker cycles) starting 2.2 us after the ramp, with `tone.inc`, which the cases tone_two_tones and tone_two_tones_blocker hold on two tones 40 dB apart to within 0.002 dB. RFIN's mean and the supply current's mean are taken over the same window. The figures that the model reads are also written to `blocker.txt` in the run folder.

At 0 dBm ngspice ran the bench with its default options (trapezoidal integration, reltol=1e-3) in every run below, so the bench sets no option of its own. The time step is the one setting that was tuned, and it sets the accuracy of the probe against the blocker rather than whether the run finishes.

| Run at tt, 0 dBm | probe_gain_db | rfin_mean_v | supply_mean_ma | supply_shift_pct | CPU time |
|---|---|---|---|---|---|
| 10 ps step, probe -40 dBm | 0.602 | 0.6524 | 7.915 | 0.029 | 556 s |
| 10 ps step, probe -46 dBm | 0.310 | 0.6524 | 7.918 | 0.008 | 981 s |
| 5 ps step, probe -40 dBm (kept) | 0.756 | 0.6603 | 7.995 | 0.030 | 767 s |
| 5 ps step, probe -46 dBm | 0.765 | 0.6604 | 7.995 | 0.009 | 1165 s |
| 10 ps step, no blocker | 18.713 | 0.5759 | 6.305 | 0.029 | 318 s |
| 5 ps step and reltol=1e-4 | stopped at 36.4 ns, timestep too small at vground's branch | | | | 417 s |

With a 10 ps step the probe's gain moved by 0.29 dB when the probe was 6 dB lower. A probe 40 dB under the blocker is small, so that difference is the integration's error on the blocker leaking into the probe. Halving the step moved the gain by 0.15 dB, and with a 5 ps step the probe 6 dB lower moved it by only 0.009 dB, so the bench keeps 5 ps. The tighter run that was meant to bound the 5 ps figure further (reltol=1e-4) stopped during the ramp. Without the blocker the probe's gain is 18.713 dB, against 18.729 dB of S21 at 2.65 GHz from the sp bench at tt (`signoff sim signoff/lna.toml sp --corner tt --samples 0`, commit 3a91773), 0.016 dB apart. The operating point before the blocker is that of the default options in every run (the supply current within 0.03%).

The bench is too slow for CI. At slow_hot the 0 dBm run with the 5 ps step had not finished when signoff stopped it after 30 minutes (1803 s of CPU), and five corners at 13 to 30 minutes or more would take most of the 100 core-minutes that CI has free. The blocker and blocker_high benches therefore stand in the sweep configuration, `make blocker` runs them with a 90 minute limit, and the rows blocker_operating_point and blocker_high_operating_point are pending.

At 20 dBm with the default options the run at tt stopped 3.2 ns into the ramp (33.2 ns) with timestep too small at a Ddn island's internal node (d.xprotect.x388.d1#internal), the dantenna card's reverse knee. That is the only attempt at 20 dBm so far. The gmin of 1e-9 that carried held-out runs at 20 dBm leaves about 9% less supply current (architecture, Large-signal behaviour), over the row's 2%. The 10 and 30 dBm levels were not run.

The runs are `signoff sim signoff/lna.toml blocker --corner tt --samples 0`, with `--at probe_dbm=-46` or `--at blocker_dbm=-200` for the checks, on the extracted macro. The 10 ps runs used the deck of commit 2c861d3, and the 5 ps runs that deck with the 5 ps step of commit 3a91773 (the slow_hot and 20 dBm runs on 3a91773 itself, when the benches were still in the lna configuration). The tight run was a copy of the deck with the option added. CPU times are ngspice's user time on a machine shared with other runs.

### The blocker sweeps on folded islands

The blocker benches run in `sweeps/blocker_sweeps.toml`, whose esd_rfin is the extraction with its 390 islands folded into one instance of the card a group (`layout/fold_fingers.py`, which writes m with the count, and `make extracted`). Identical islands between the same nets are exactly parallel, and m scales every current and charge of the card's three diodes, breakdown included, so the fold is exact without gmin. ngspice adds gmin once an instance, so across the folded Ddn it adds some 180 times less conductance. On the sp, cap and func benches at tt (`signoff sim signoff/lna.toml BENCH --corner tt`, folded, against the sign-off run of the islands) S21 moved from 18.7291 to 18.7311 dB, S11 from -12.5209 to -12.5176 dB, rfin_cap from 147.45 to 147.21 fF and the func gain stayed at 18.60 dB. The 0 dBm blocker at tt gave 0.745 dB folded against 0.756 dB on the islands, in 383 s of CPU against 767 s.

The lna configuration keeps the islands. With them folded, the cw bench stopped at tt at 1.5087 us (timestep too small at the folded Ddn), because its gmin of 1e-7 carries Ddn's reverse knee only as the sum over 180 islands. The two configurations share their cells through `signoff/parts/macro_cells.toml` and each names its own esd_rfin.

Above 0 dBm the blocker needs gmin. At 20 dBm at tt on the folded islands (scratch copies of the deck with the option added, `signoff sim` at tt):

| gmin | Result | Supply shift before the blocker | probe_gain_db |
|---|---|---|---|
| default | timestep too small at 33.2 ns, 3.2 ns into the ramp, at the folded Ddn | | |
| 3e-8 | timestep too small at 35.2 ns, same node | | |
| 5e-8 | timestep too small at 36.8 ns, same node | | |
| 1e-7 (kept) | finished in 376 s of CPU | 2.55% | -12.08 dB |
| 2e-7 | finished in 368 s of CPU | 4.94% | -13.97 dB |

The probe's gain moves by 1.9 dB between the two gmin that carry the run, so the 20 dBm figure carries that uncertainty, and blocker_high_operating_point stays pending at 2.55%. The bench sets gmin=1e-7 above 0 dBm and leaves the default at 0 dBm. At 30 dBm 1e-7 still stopped 3.3 ns into the ramp (make blocker). At slow_hot the 0 dBm run was stopped after 30 minutes of CPU folded with the default gmin, after some 20 minutes with 1e-9 and after 24 minutes with 1e-8, none finished, so the slow corner's time is not the islands' count. A run that held the 5 ps step only over the measuring window (a breakpoint source, 20 ps before it) reached 2.248 us at tt in 236 s and then stopped at RFOUT's lower diode (d.xoutput_protection.x0.d1#internal), so the bench keeps 5 ps throughout.

### Blocker record

`make blocker` was run once on commit 611af51 (the blocker sweeps, esd_rfin folded, gmin=1e-7 above 0 dBm, four runs at a time). Its post script failed on most runs, because a plain deck's run folder holds no header file (review case 74), and the model changed twice while it ran, so the post was run again by hand on every finished run folder with the model of commit 053697a and the post script of commit 1602c8d (header from the deck, the protection at 0 and 20 dBm as well as the bench's level), each in its own folder, with signoff's environment for that run. The table is the record written again from the run folders (probe gain from the deck, the model's from that post). The 0 dBm runs at slow_hot and fast_hot were stopped by hand after 59 and 30 minutes of CPU, unfinished, so that CI could have the machine.

| Corner | Blocker (dBm) | Probe gain (dB) | RFIN mean (V) | RFIN before (V) | Supply mean (mA) | Supply shift before (%) | Model's probe gain (dB) | Model's error (dB) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.74 | 0.660 | 0.576 | 8.00 | 0.03 | 0.89 | 0.15 | finished |
| tt | 10 | -7.90 | 1.004 | 0.573 | 7.47 | 2.55 | -7.43 | 0.47 | finished |
| tt | 20 | -12.08 | 1.569 | 0.573 | 8.53 | 2.55 | -14.04 | 1.96 | finished |
| tt | 30 |  |  |  |  |  |  |  | timestep too small at 3.32391e-08 s |
| slow_hot | 0 |  |  |  |  |  |  |  | stopped by hand, unfinished |
| slow_hot | 10 | -7.85 | 0.952 | 0.594 | 6.70 | 4.79 | -7.35 | 0.50 | finished |
| slow_hot | 20 | -14.46 | 1.515 | 0.594 | 8.39 | 4.79 | -13.75 | 0.71 | finished |
| slow_hot | 30 |  |  |  |  |  |  |  | timestep too small at 3.40327e-08 s |
| slow_cold | 0 | 0.43 | 0.702 | 0.658 | 6.84 | 0.04 | 0.67 | 0.24 | finished |
| slow_cold | 10 | -7.71 | 0.964 | 0.651 | 6.67 | 7.29 | -7.11 | 0.60 | finished |
| slow_cold | 20 | -18.56 | 1.520 | 0.651 | 8.03 | 7.29 | -13.46 | 5.10 | finished |
| slow_cold | 30 | -13.10 | -0.330 | 0.651 | 14.29 | 7.29 |  |  | finished; the model's 30 dBm protection run did not finish in 20 minutes |
| fast_cold | 0 | 0.85 | 0.644 | 0.556 | 8.72 | 0.03 | 0.98 | 0.13 | finished |
| fast_cold | 10 | -8.52 | 1.052 | 0.556 | 8.25 | 0.70 | -7.83 | 0.69 | finished |
| fast_cold | 20 |  |  |  |  |  |  |  | timestep too small at 4.80462e-08 s |
| fast_cold | 30 | -24.34 | -0.278 | 0.556 | 20.95 | 0.70 |  |  | finished; the model's 30 dBm protection run did not finish in 20 minutes |
| fast_hot | 0 |  |  |  |  |  |  |  | stopped by hand, unfinished |
| fast_hot | 10 | -8.20 | 1.038 | 0.493 | 8.41 | 0.81 | -7.95 | 0.25 | finished |
| fast_hot | 20 | -12.91 | 1.604 | 0.493 | 8.96 | 0.81 | -14.63 | 1.72 | finished |
| fast_hot | 30 |  |  |  |  |  |  |  | timestep too small at 3.32336e-08 s |

At 0 dBm the model is within 0.25 dB of the transistors at every corner that finished, and within 1.72 dB at 20 dBm at slow_hot and fast_hot. At tt 20 dBm the model gives -14.04 dB against -12.08 dB. Above 0 dBm the supply current before the blocker is 0.7 to 7.3% below the default options' (gmin=1e-7), and at 30 dBm the runs that finished put RFIN's mean below 0 V and draw 14 to 21 mA, where the model keeps RFIN near 1.5 V and misses by 4 to 7 dB. The slow_cold 20 dBm run (-18.56 dB) lies 5 dB under the model and 4 dB under the other corners, with a 7.3% supply shift before the blocker.

### Compression bench and RFOUT's diode knee

The compression bench (`benches/compression.sp`) steps a 2.65 GHz tone by 1 dB a step from the settled operating point, each step rising in 1 ns and held for 20 ns, and takes each step's gain over 27 whole cycles after 9.8 ns of settling (`tone_steps.inc`). `benches/methods/compression.py` reads the table and prints the level at which the gain first falls 1 dB below the first step's, interpolated between steps. It gives no figure yet, because ngspice 45 does not carry the LNA once the tone passes about -20 dBm. RFOUT sits at 0 V behind Cout, so its output swing of a few hundred millivolts takes the dantenna card of esd_rfout's lower diode through its reverse knee every cycle. Three attempts at tt, each with default options unless named:

| Attempt | Set-up | Result |
|---|---|---|
| 1 | 36 steps from -40 dBm, 40 ns each | ended unfinished after 25 minutes |
| 2 | 19 steps from -30 dBm, 20 ns each; then 4 steps from -20 dBm | ended unfinished after 14 minutes; the steps from -20 dBm did not reach 110 ns within 3 minutes |
| 3 | a steady -18 dBm tone from the port's own sine source; the same with gear integration and reltol=1e-4 | timestep too small at 102.5 ns at d.xoutput_protection.x0.d1#internal; with gear it did not reach 110 ns within 4 minutes |

Two more attempts at tt on the folded islands added gmin to the stepped deck: with 1e-9 ngspice stopped at 272.5 ns (the step to -18 dBm) at the same diode, and with 1e-8 the run had not finished after 30 minutes and was stopped.

The first three steps of attempt 2, run alone, gave 18.70, 18.69 and 18.68 dB at -30, -29 and -28 dBm, and held the supply current within 0.0001% of the default options. The bench is kept out of CI in the sweep configuration, and input_compression stays pending. The blocker bench at 0 dBm swings RFOUT further and did not stall, which fits the card's known behaviour that a fast crossing of the knee passes.

## Supply ramp and the clamp

The supply_ramp bench (`benches/supply_ramp.sp`, run by `make supply-ramp`) powers the LNA from 0 V with its supply rising in the time set by `--at supply_ramp`, with the reference and enable already up, and prints the clamp's peak current, the time it carries more than 10 mA, VDD's peak, the clamp's current over the last 100 ns and the supply current there against the default options' operating point. The record below is `make supply-ramp corners=tt,fast_hot` on the extracted macro at commit 611af51. The other three corners were not run.

| Corner | Ramp | Clamp peak | Above 10 mA | VDD peak | Clamp at the end | Supply current against the operating point |
|---|---|---|---|---|---|---|
| tt | 1 ns | 206 mA | 362 ns | 1.45 V | 0.05 uA | +0.51% |
| tt | 100 ns | 206 mA | 330 ns | 1.20 V | 0.03 uA | +0.44% |
| tt | 300 ns | 206 mA | 279 ns | 1.20 V | 0.02 uA | +0.34% |
| tt | 1 us | 0.012 mA | 0 | 1.20 V | 0.007 uA | +0.15% |
| fast_hot | 1 ns | 328 mA | 749 ns | 1.57 V | 0.31 uA | +0.39% |
| fast_hot | 100 ns | 328 mA | 303 ns | 1.32 V | 0.07 uA | +0.32% |
| fast_hot | 300 ns | 328 mA | 323 ns | 1.32 V | 0.06 uA | +0.25% |
| fast_hot | 1 us | 0.013 mA | 0 | 1.32 V | 0.06 uA | +0.11% |

A ramp of 300 ns or faster fires the clamp, which then draws its saturated current (206 mA at tt, 328 mA at fast_hot) for 0.28 to 0.75 us and releases. A 1 us ramp does not fire it. The 1 ns ramp rings the 1 nH feed against the decap and lifts VDD to 1.45 V at tt and 1.57 V at fast_hot before the clamp holds it.

## Start-up with the reference after the supply

The startup bench (`benches/startup.sp`, run by `make startup`) powers the supply and enable in 100 ns and raises the reference over 100 ns from `--at reference_delay` (0, with the supply, or 200 ns, after it). RFIN follows the mirror through Rb and Cdc (0.44 us) and crosses Ddn's reverse knee at 3 n Vt (78 mV) slowly. There the dantenna card's reverse current and its diffusion charge jump, and ngspice 45 crawls at steps near 2e-19 s. Stopped by hand in an interactive run at tt, the last point was 293.3 ns with RFIN at 78.5 mV, the mirror's node at 0.556 V and vcas at 1.117 V, so the bias itself had started. The bench sets a 50 ns largest step, which puts ngspice's smallest step near 5e-19 s, so the crawl ends as timestep too small and ngspice names the node. The record is `make startup` on the extracted macro at commit 611af51.

| Corner | Reference with the supply | Reference 200 ns after the supply starts |
|---|---|---|
| tt | stopped at 96.6 ns, a Ddn island | stopped at 293.3 ns, esd_rfout's VSS probe branch |
| slow_hot | stopped at 116.0 ns, a Ddn island | stopped at 313.6 ns, esd_rfout's VSS probe branch |
| slow_cold | stopped at 83.1 ns, esd_rfout's VSS probe branch | finished: RFIN 0.653 V, 5.34 mA at 2.5 us |
| fast_cold | not finished after 30 minutes | finished: RFIN 0.555 V, 6.60 mA at 2.5 us |
| fast_hot | stopped at 111.4 ns, esd_rfout's VSS probe branch | stopped at 309.6 ns, a Ddn island |

ngspice names either the internal node of a Ddn island (d.xprotect.x388.d1#internal) or the branch of the zero-volt sense source that `.probe` puts on esd_rfout's VSS pin, the unknown with the largest error at the failed step. Why that branch leads at some corners was not traced further. Every stop falls at 83 to 97% of the reference's ramp, where RFIN reaches the knee. The two runs that finished show the bias starting with the reference after the supply at slow_cold and fast_cold, with RFIN and the supply current still settling through Rb and Cdc at 2.5 us. The start-up is therefore listed, not shown, at the other corners, and the powered benches keep the reference up before the supply.

## Band switch

The low band (2.30 to 2.40 GHz) moves the input resonance by putting Cband across M1's gate and source through an sg13_hv_nmos switch (architecture, Band mode). The figures below come from scratch sp and noise sweeps of the lna on the cells extracted at 3bdddc8 with band_switch as a schematic, at each corner, with low_band through 1 kohm from the supply or from VSS. Rgate and Rhold were ideal resistors in the size sweep and the cell's own rppd in the final tables.

### Sizing the switch

With only VDD on its gate, the hv switch is slow. One 100 um device at minimum length gives 44 ohm on at tt (84 ohm at slow_hot, 24 ohm at fast_cold) and 38 fF at its drain while off, so its on-resistance times off-capacitance is about 1.7 ps at tt and 3.2 ps at slow_hot. The branch's Q at 2.35 GHz and the capacitance that the off switch leaves across the gate therefore trade against each other.

Cband came out larger than the 120 to 150 fF of the first estimate. The input match is broad (its loaded Q is near 1), so 12 by 12 um of MIM (0.22 pF) was needed to bring the S11 minimum to 2.35 GHz at tt. 9.5 um put it at 2.45 GHz and 13 um at 2.30 GHz.

| Switch width | Q at 2.35 GHz, tt | NF at 2.35 GHz, low band, tt / slow_hot | NF at 2.65 GHz, off, tt / slow_hot | S21 at 2.65 GHz, off, tt |
|---|---|---|---|---|
| 180 um | 13 | 1.58 / 2.31 dB | 1.49 / 1.81 dB | 18.33 dB |
| 270 um | 19 | 1.48 / 2.08 dB | 1.52 / 1.84 dB | 18.14 dB |
| 360 um | 25 | 1.43 / 1.96 dB | 1.53 / 1.85 dB | 18.00 dB |

A near-ideal switch (3000 um) gives 1.28 and 1.60 dB in the low band, so 180 um cost 0.7 dB of NF at slow_hot. The switch is 360 um in 72 fingers, which keeps the branch's Q at 25 at tt and 13 at slow_hot. In the specification's band the off switch costs 0.7 dB of S21 and 0.15 dB of NF against the lna without it (18.70 dB and 1.37 dB at tt, Input match, Re-centred on the extracted core).

### The high band's match

The off switch leaves about 80 fF across the gate and moves the S11 minimum from 2.65 to 2.525 GHz. S11 at 2.65 GHz nevertheless improves, from -12.40 to -14.5 dB at tt, because the added capacitance lowers the input's real part toward 50 ohm. Re-centring was tried with Lg at 7.5 nH: the high band's minimum returned to 2.575 GHz and S11 at 2.65 GHz went to -15.3 dB at tt, but the low band's minimum moved up to 2.425 GHz and S11 at 2.30 GHz rose to -16.2 dB. Lg stays at 8.0 nH.

### Both states at the five corners

S11 and S21 in dB, from the scratch sp sweep with the cell's netlist (c665c7f).

| Corner | low_band | 2.30 GHz | 2.35 GHz | 2.40 GHz | 2.65 GHz | S11 minimum |
|---|---|---|---|---|---|---|
| tt | VSS | -10.9 / 17.1 | -12.5 / 17.5 | -14.3 / 17.8 | -14.5 / 18.0 | 2.525 GHz |
| tt | VDD | -19.0 / 16.3 | -20.3 / 16.6 | -19.2 / 16.8 | -10.8 / 16.8 | 2.350 GHz |
| slow_hot | VSS | -11.1 / 17.2 | -12.6 / 17.5 | -14.1 / 17.7 | -14.8 / 17.4 | 2.525 GHz |
| slow_hot | VDD | -20.8 / 16.1 | -20.0 / 16.3 | -17.7 / 16.4 | -10.3 / 15.9 | 2.300 GHz |
| slow_cold | VSS | -10.9 / 17.7 | -12.2 / 18.0 | -13.5 / 18.2 | -14.2 / 18.1 | 2.525 GHz |
| slow_cold | VDD | -18.2 / 16.7 | -18.2 / 17.0 | -17.0 / 17.1 | -10.7 / 16.7 | 2.325 GHz |
| fast_cold | VSS | -10.6 / 16.7 | -12.2 / 17.2 | -14.1 / 17.6 | -14.8 / 18.5 | 2.525 GHz |
| fast_cold | VDD | -16.4 / 16.0 | -18.5 / 16.5 | -19.5 / 16.8 | -11.4 / 17.5 | 2.400 GHz |
| fast_hot | VSS | -10.7 / 16.4 | -12.5 / 16.9 | -14.8 / 17.3 | -15.0 / 17.9 | 2.525 GHz |
| fast_hot | VDD | -18.2 / 15.6 | -21.5 / 16.1 | -22.3 / 16.4 | -11.0 / 16.8 | 2.375 GHz |

NF in dB from the scratch noise sweep (source share at 290 K).

| Corner | low_band | 2.30 GHz | 2.35 GHz | 2.40 GHz | 2.65 GHz |
|---|---|---|---|---|---|
| tt | VSS | 1.37 | 1.38 | 1.40 | 1.52 |
| tt | VDD | 1.39 | 1.43 | 1.47 | 1.72 |
| slow_hot | VSS | 1.67 | 1.69 | 1.71 | 1.84 |
| slow_hot | VDD | 1.90 | 1.96 | 2.02 | 2.39 |
| slow_cold | VSS | 1.08 | 1.09 | 1.11 | 1.22 |
| slow_cold | VDD | 1.17 | 1.21 | 1.25 | 1.50 |
| fast_cold | VSS | 1.05 | 1.06 | 1.07 | 1.18 |
| fast_cold | VDD | 1.01 | 1.03 | 1.05 | 1.22 |
| fast_hot | VSS | 1.61 | 1.62 | 1.64 | 1.77 |
| fast_hot | VDD | 1.59 | 1.62 | 1.66 | 1.90 |

### The off switch turned itself on

With the gate fed through Rgate alone, the switch's gate followed x at RF through its overlap capacitance. Under a large swing x went below s, the channel conducted with x as its source, and the rectified current pulled x from VDD to about 0.1 V within 40 ns: the off switch was then partly on in the specification's band. A transient of band_switch alone, with g swung by 2.0 V at 2.5 GHz around 0.6 V (2.6 V at its crest), gave a mean of x of 0.11 V at tt and at fast_hot and a trough of -1.2 V. Cgate, MIM from the gate to s, now holds the gate at RF. With 1.35 pF the same run gives a mean of 1.19 V at tt and 1.31 V at fast_hot (0.99 of VDD), with the gate's swing 0.16 V peak to peak and x's peak at 2.48 and 2.56 V, under the hv devices' 3.3 V. Smaller plates hold less at fast_hot: the mean of x against VDD was 0.75 with 12 by 12 um, 0.96 with 16 um, 0.986 with 20 um and 0.992 with 25 um, and at slow_cold 0.993 with each. Cgate is 20 by 20 um (0.6 pF). The band_switch_hold bench prints x's mean against VDD (x_hold) and x's peak.

### Rhold's current and the switch's gate under HBM

With low_band at VDD the closed switch puts x at s, so Rhold draws VDD/41 kohm whether the lna is enabled or not. The disabled bench (a dc operating point with en low, on the schematics of 0ff1a2c) gives 0.02 and 1.17 uA at tt and fast_hot with low_band at VSS, and 29.4 and 36.7 uA with it at VDD. The row disabled_static_low holds the low band's figure to the 200 uA of disabled_current.

In HBM, low_band is strapped on the board to one rail and floats with it. The HBM benches print the switch's gate against its bulk (switch_gate_v). On the schematics of 0ff1a2c at tt it was 0.49 to 0.69 V in the four modes with low_band on VSS, and 1.11 V (PG) and 1.59 V (PV) with low_band on VDD, where the floating VSS rises 1.74 V above VDD through the clamp's rail device. Two rows hold the low band's PG and PV figures to 3.3 V.

### The gate hold on the drawn switch

The planted fault band_switch_gate_hold_missing takes Cgate out of both the schematic and the layout, so that LVS still matches, and expects switch_hold to fail. On Magic's extraction, where the switch is 72 devices of one 5 um finger, it was not caught: x's mean stayed at 0.995 to 0.999 of VDD over the four corners, and a hand run of that netlist at fast_hot showed the gate swinging 0.45 V peak to peak. One device of 72 fingers, as the schematic writes it and as make folds the drawing, swings its gate 1.18 V in the same deck and lets x fall to 0.11 V, and 72 one-finger devices without junction areas hold x too. The kit's model therefore couples x to the gate about twice as strongly through a device with ng=72, although the lone devices' gate-to-drain capacitance at 2.5 GHz is 99 fF for it and 126 fF for the 72 single fingers. The cause was not traced. Every lna bench simulates the folded switch, so band_switch's configuration now judges the same folded netlist (layout/band_switch.toml extracts it, as layout/lna_core.toml does for the core), and there the fault is caught. Cgate stays, because it holds x in either description.

## The model in the low band

The model takes the band switch from two block runs of band_switch (`model/blocks.py`), one with low_band at VSS and one at VDD, each through 1 kohm as in the benches. g and s are held at the levels of the whole LNA's run in the same state, and one AC sweep from each of g and s gives the switch's 2 by 2 nodal admittance on those two pins. The admittance enters the degenerated stage, the nodal equations of the noise figure (with 4 k T times its hermitian part as the noise of a passive network) and the stage's solve under a blocker, and its gate-to-source branch joins Cgs in equations (1) and (2). The model bench also runs the whole LNA's S-parameters and .noise sweep with low_band at VDD, and prints the model's S21 at 2.35 GHz against that run as s21_low_err_db, held to 1.0 dB by the project row model_gain_low. The two block runs take 0.2 s each and the two low-band LNA runs a few seconds, so the bench still takes about 6 minutes a corner, nearly all of it in the protection's blocker runs.

The figures below come from the model bench at the five corners on commit dcd1548 (`signoff sim sweeps/lna_sweeps.toml model`, two corners at a time), on the extracted macro with the band switch's schematic.

| Corner | s21_err_db, 2.65 GHz, low_band at VSS | nf_error_db | s21_low_err_db, 2.35 GHz, low_band at VDD | Switch on | Switch off, gate to source |
|---|---|---|---|---|---|
| tt | 0.109 dB | 0.040 dB | 0.173 dB | 29.9 ohm, 213 fF | 17.0 fF |
| slow_hot | 0.103 dB | 0.059 dB | 0.145 dB | 56.3 ohm, 223 fF | 17.8 fF |
| slow_cold | 0.052 dB | 0.030 dB | 0.112 dB | 38.3 ohm, 231 fF | 17.4 fF |
| fast_cold | 0.125 dB | 0.022 dB | 0.198 dB | 16.4 ohm, 194 fF | 16.3 fF |
| fast_hot | 0.177 dB | 0.047 dB | 0.236 dB | 27.1 ohm, 193 fF | 16.5 fF |

The switch's on-resistance is the real part of the inverse of its gate-to-source branch at 2.35 GHz, and the capacitance its imaginary part over omega, so each includes the branch's share through the switch's node to ground. The branch's Q at 2.35 GHz is about 11 at tt and falls to about 5 at slow_hot, where the switch gives 56 ohm, against the 20 that the architecture's band mode asks for. The low band still reaches S11 of -18.1 dB and S21 of 16.2 dB there, but NF rises to 2.31 dB against 1.58 dB at tt.

Equation (2) puts the low band's resonance at 2.07 to 2.16 GHz while the transistors' S11 is deepest near 2.35 GHz, as it puts the specification's band at 2.43 to 2.51 GHz where S11 is deepest near 2.6 GHz. The equation counts the gate's shunt capacitance in series with Lg as if it were Cgs, so it is printed as a design check and not used by the S-parameters.

The model's S11 reads 2.0 to 3.0 dB deeper than the transistors' at 2.65 GHz and 2.5 to 4.2 dB deeper at 2.35 GHz in the low band, against 0.9 to 2.4 dB before the switch (The model). Why the gap grew with the switch was not traced.

### Off switch left out of the model

Once the band switch was placed in lna_core, the whole LNA's runs carried the off switch but the model did not. A model bench run at tt on commit 3bdddc8 gave s21_err_db of 0.53 dB (0.15 dB in the datasheet's model run, before the switch), nf_error_db of 0.20 dB and a model S11 of -13.9 dB against the transistors' -15.0 dB. The off switch leaves about 17 fF from gate to source, 26 fF from gate to ground and 0.13 mS at the gate at 2.65 GHz, which lower the input's resonance. With the off state's block run in the model the same corner gave 0.11 dB and 0.04 dB.

### Noise sweep off the band's frequencies

The model bench's .noise sweep had 41 points from 1 to 5 GHz, 100 MHz apart, so neither 2.35 GHz nor 2.65 GHz was a point of it, and the datasheet's NF at 2.35 GHz could not be read from it. It now has 81 points, 50 MHz apart, so 2.30, 2.35, 2.40 and 2.65 GHz are all points of the sweep, and the plots' reader refuses a frequency that is not one.

### A slip patch that no longer applied

The slip g1_as_average patches the line of the blocker's solve that forms the stage's drain current, with the two lines of Kirchhoff's law below it as its context. The band's currents were first written into those two lines, so the patch no longer applied and `make cases` failed on it. The band's currents are now added on lines of their own after the patch's context, and the slip is caught again.

### Gain under a blocker with the switch in place

With the off switch in the model, the model's probe gain under a 0 dBm blocker moved from 0.89 dB to 0.47 dB at tt, 0.68 to 0.26 dB at slow_cold and 0.98 to 0.51 dB at fast_cold. The transistor blocker record of the CW interferer section (0.74, 0.43 and 0.85 dB) was taken before the switch was placed, so the model and the bench were not compared with the switch in both. make blocker was not run again.

## Low band benches

With low_band at VDD the band switch puts Cband across M1's gate and source and moves the input match to 2.30 to 2.40 GHz. The benches judge that band with project rows at `at = {low_band = 1}`, which signoff appends after the deck's own `.param low_band=0` from band_select.inc, so it wins. A `signoff sim signoff/lna.toml sp --corner tt` printed the low_band rows on a run of their own beside the default one, with the same figures as a run given `--at low_band=1`, so a row's `at` reaches the deck.

| Bench | What it adds for the low band |
|---|---|
| sp | S21 and S11 at 2.30, 2.35 and 2.40 GHz (`s21_2300_db` and so on), the least S21 over 2.30 to 2.40 GHz in 10 MHz steps (`s21_low_min_db`) and its spread (`s21_low_spread_db`, largest less least) |
| noise | NF at the three frequencies (`nf_2300_db` and so on) from one .noise sweep (`benches/methods/noise_figure_sweep.inc`) |
| func | the tone's frequency as the deck parameter `tone_frequency` (2.65 GHz unless set), with the whole cycles that fit in 15.1 ns in the gain window (40 at 2.65 GHz, as before, and 35 at 2.35 GHz) |
| band_change | the powered and settled LNA taken to the low band at 2 us and back at 5 us, through the board's 1 kohm with 1 ns edges, with a -30 dBm tone at the new band's centre across each edge and again 2.5 us after it |
| cw | the peak of the band switch's node x (`band_x_peak_v`), of x against the switch's gate (`band_x_gate_peak_v`) and of M1's gate to source (`m1_vgs_peak_v`) |
| cw_record | x's peak over the whole 4 us, and `make cw-record` runs it in both bands |

The band change's times are read by `wake.inc`, as the enable bench reads its wake-up, against the gain 2.5 us after the edge. The search after each edge ends 200 ns after it, so a gain that is still moving there fails the run instead of passing. The bench prints its operating point before the first tone burst against one under ngspice's default options.

The rows are these. Every row holds at every corner unless a corner is named.

| Row | Figure | Limit |
|---|---|---|
| low_s21_2300, low_s21_2350, low_s21_2400 | sp.s21_2300_db and so on | at least 12 dB |
| low_s11_2300, low_s11_2350, low_s11_2400 | sp.s11_2300_db and so on | at most -7 dB |
| low_nf_2300, low_nf_2350, low_nf_2400 | noise.nf_2300_db and so on | at most 4.0 dB |
| low_stability | sp.kmin, 0.1 to 10 GHz | above 1 |
| low_s21_mismatch | sp.s21_low_min_db, 10 samples at tt | at least 12 dB |
| low_s21_flat (stretch) | sp.s21_low_spread_db | at most 2 dB |
| low_function | func.gain_db at 2.35 GHz | at least 12 dB |
| low_func_operating_point | func.supply_shift_pct | at most 2% |
| band_change_to_low, band_change_to_high | band_change.to_low_us, to_high_us | at most 50 us |
| band_change_operating_point | band_change.supply_shift_pct | at most 2% |
| band_switch_cw | cw.band_x_peak_v with low_band at VSS | at most 3.3 V |
| band_switch_cw_low | cw.band_x_peak_v, tt | at most 3.3 V |
| cw_low_operating_point | cw.supply_shift_pct, tt | at most 2% |

### Figures in the low band

Every figure below comes from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` with low_band at VDD, on the band switch's schematic and the extraction of every other cell. The sp, noise and func figures were run on the benches of commit bac55a7.

| Corner | S21 at 2.30 / 2.35 / 2.40 GHz (dB) | S11 (dB) | NF (dB) | K, least | S21 spread (dB) |
|---|---|---|---|---|---|
| tt | 16.20 / 16.51 / 16.75 | -18.23 / -19.18 / -18.27 | 1.54 / 1.58 / 1.63 | 1.94 | 0.55 |
| slow_hot | 15.95 / 16.15 / 16.27 | -18.58 / -18.08 / -16.56 | 2.24 / 2.31 / 2.39 | 2.11 | 0.32 |
| slow_cold | 16.63 / 16.85 / 17.00 | -17.03 / -16.98 / -16.06 | 1.36 / 1.40 / 1.46 | 2.10 | 0.37 |
| fast_cold | 15.98 / 16.40 / 16.77 | -16.18 / -18.06 / -18.85 | 1.06 / 1.09 / 1.11 | 1.84 | 0.79 |
| fast_hot | 15.58 / 15.99 / 16.32 | -17.84 / -20.57 / -21.10 | 1.71 / 1.75 / 1.80 | 1.82 | 0.74 |

In ten mismatch samples at tt (`--samples 10`) the least S21 over the band was 15.92 to 16.30 dB, the lowest in sample 8. The noise figure is highest at slow_hot, 2.24 to 2.39 dB against 1.65 to 1.68 dB at the same frequencies with low_band at VSS.

The band change bench ran on commit 6b138a0. The times to each band are printed in microseconds and given here in nanoseconds.

| Corner | func gain at 2.35 GHz (dB) | func supply current against default options | Time to the low band (ns) | Time to the high band (ns) | Settled gain, low / high band (dB) | band_change supply current against default options |
|---|---|---|---|---|---|---|
| tt | 16.56 | 0.31% | 5.74 | 5.69 | 16.52 / 18.24 | 0.54% |
| slow_hot | 16.13 | 1.27% | 7.94 | 4.70 | 16.13 / 17.61 | 0.08% |
| slow_cold | 16.87 | 0.35% | 8.97 | 3.97 | 16.84 / 18.29 | 0.79% |
| fast_cold | 16.50 | 0.29% | 4.26 | 6.58 | 16.46 / 18.68 | 0.37% |
| fast_hot | 16.07 | 0.22% | 4.12 | 7.31 | 16.03 / 18.11 | 0.33% |

The band settles within 4 to 9 ns at every corner. From then until the end of the search, 200 ns after the edge, every window stayed within 1 dB of the gain 2.5 us after the edge.

At tt the func bench with its tone's frequency as a parameter, and a copy of its run folder's deck with the old tone lines put back and run by hand, gave the same figures to six digits (gain_db 18.2218 dB, p_mw 7.79406 mW, supply_shift_pct 1.46924% and iprot_ua 0.0410047 uA). With low_band at VSS the same sp and noise runs gave S21 of 18.35 dB, S11 of -15.04 dB and NF of 1.49 dB at 2.65 GHz at tt, and S11 of -9.3 to -9.5 dB at 2.30 GHz over the five corners.

### CPU time at tt

The runs below shared the machine with a sign-off run and the other work on it (a load of about 10 on 8 cores), so they read high. Each is the CPU time of one run of `signoff sim` at tt.

| Run | CPU time |
|---|---|
| sp, with the low band's sweep | 10 s a band |
| noise, with the low band's sweep | 8 s a band |
| func at 2.35 GHz | 148 s |
| band_change | 180 s |
| cw, low_band at VDD | about 330 s (653 s for both bands) |

The func and band change runs add about 5.5 CPU minutes a corner to CI, and the cw run in the low band about 5.5 minutes at tt. Over the five corners the band change took 170 to 193 s and the func run at 2.35 GHz 126 to 150 s. The first cut of the band change, with 950 ns bursts across each edge and 120 to 150 ns bursts for the settled gain, took 265 s at tt.

### CI time with the band mode

A CI run in a fresh clone of a1e724f (empty HOME, 8 cores) passed in 51.4 minutes, over the 30 minutes that CI aims at, and a machine with 2 cores would have come near the 120 minute stop. The cases took 8.3 minutes, the lna's spec check 22.8 minutes and its three planted faults 17.6 minutes. The model bench took some 400 s a corner, nearly all of it in the protection's transient block runs under a 0 and a 20 dBm blocker, and the fault spiral_values_swapped runs that bench at five corners with only two running at a time beside the other faults, so it took three rounds of 350 s. No row rests on the blocker sweep: the probe-gain rows compare the blocker bench, which is not in CI. The model bench of signoff/lna.toml now computes the small-signal figures alone, and `model/bench.py --interferer` is the model_interferer bench of the sweep configuration, which make interferer and make plots run. At tt the model bench then took 17.5 s instead of 412 s, with the same figures to the printed digit (`signoff sim signoff/lna.toml model --corner tt --samples 0` on the CI clone's build: s21_err_db 0.103734, nf_error_db 0.00777618, s21_low_err_db 0.175082). The model_interferer bench at tt took 355 s of CPU and printed the blocker figures of the old model bench (blocker_0dbm_gain_db 0.267549, interferer_s21_db -16.718), and `model/record.py` read its run. The CI run of d4f522d then passed in 28.3 minutes, with the lna's spec check in 18.2 minutes and its faults in 44 s.

### The band switch under the interferer

The rows band_switch_cw and band_switch_cw_low fail. Under the 30 dBm interferer at tt the cw bench put x at 11.44 V with low_band at VSS and at 9.59 V with low_band at VDD, against the sg13_hv_nmos's 3.3 V, with 6.2 V and 3.7 V between x and the switch's gate. Cband couples RFIN's swing onto x. While the switch is off, only Rhold holds x at VDD, and x follows RFIN's 23.9 V peak to about half of it. While the switch is on, x still reaches 9.59 V, so the switch does not hold it at M1's source against the current that Cband then passes. The interferer reaches the switch only because RFIN's own peak misses cw_peak by an order of magnitude on the kit's antenna cards, on an LNA whose bias the cw bench's gmin has pulled down. At RFIN's 2.6 V limit x would reach about 1.2 V plus 0.8 of 2.6 V, which is the rating itself (architecture, Band mode). No fix was made. The rows stay pending until the protection meets cw_peak or the switch gets a clamp of its own on x.

Every figure below comes from `signoff sim signoff/lna.toml cw --corner CORNER --samples 0` with `--at low_band=0` or `--at low_band=1`, on the cw bench of commit bac55a7, the band switch's schematic and the extraction of every other cell. Every run that finished covered the whole 500 ns of interferer, on the bias that the bench's gmin pulls down (the last column).

| Corner | low_band | band_x_peak_v (V) | band_x_gate_peak_v (V) | vpeak_v (V) | m1_vgs_peak_v (V) | Supply current against default options |
|---|---|---|---|---|---|---|
| tt | VSS | 11.44 | 6.21 | 23.94 | 24.37 | 95.7% |
| slow_hot | VSS | 11.90 | 6.53 | 23.33 | 23.75 | 98.2% |
| slow_cold | VSS | 10.97 | 5.95 | 23.25 | 23.89 | 99.7% |
| fast_cold | VSS | 11.07 | 5.85 | 24.59 | 24.98 | 91.4% |
| fast_hot | VSS | stopped at 1.50202 us |  |  |  |  |
| tt | VDD | 9.59 | 3.68 | 24.16 | 24.43 | 95.3% |
| slow_hot | VDD | 10.01 | 4.35 | 23.37 | 23.52 | 97.8% |
| slow_cold | VDD | 9.45 | 3.98 | 23.33 | 23.66 | 99.3% |
| fast_cold | VDD | 9.24 | 3.01 | 25.18 | 25.58 | 91.0% |
| fast_hot | VDD | 9.78 | 3.36 | 25.05 | 25.13 | 72.2% |

### The cw bench stops at fast_hot on the band capacitor

With low_band at VSS the cw bench at fast_hot stopped at 1.50202 us, in the interferer's first cycle, with timestep too small at Cband's inner node (xband.xcband.1, between the card's series resistor and its capacitor), after 62 s of CPU. Without the switch every corner had covered the whole 500 ns of interferer with the same settings. Two copies of the run folder's deck were run by hand at fast_hot. rshunt=1e9 added to the bench's settings stopped at the same time and node, and reltol=1e-4 in place of 1e-3 stopped there at 1.50009 us. No fix was made here, so cw_peak, cw_operating_point and band_switch_cw have no figure at fast_hot while the switch stands as it is.

### The off switch lowers the high band's CW peak

With low_band at VSS the cw bench at tt gave vpeak_v = 23.94 V, where the last sign-off run without the switch gave 30.57 to 30.92 V over the five corners. A copy of the same run folder's deck with the band switch's instance left out, run by hand with ngspice, gave 30.76 V at tt. The off switch is therefore a path from RFIN under the interferer, through Cband and the switch, and it takes about a fifth off RFIN's peak. That path is not part of the protection and has no rating for it, so the lower peak is no gain for cw_peak. The HBM figures are unchanged: hbm_pg at tt gave 344.18 V with the switch (`signoff sim signoff/lna.toml hbm_pg --corner tt --samples 0` on commit bac55a7) and 344.21 V from the same deck with the switch left out, inside the last sign-off run's 343.7 to 344.5 V. The other HBM modes were not run.

### A node missing from .noise reads as 0 dB

ngspice gives an output node that is not in the circuit zero noise and zero gain, and no error, so a noise figure taken there reads 0 dB. noise_figure_sweep.inc fails when the output noise is not above zero, and the case noise_sweep_missing_node holds that.

### The band change's operating point after the power-up

The first cut of the band change bench took its operating point from 1.25 to 1.45 us, as the other powered benches do before their stimulus, and gave 2.23% at slow_cold against the row's 2%. With low_band at VSS, Rhold charges x to VDD at the power-up and Cband moves RFIN by that charge, which then recovers through Rb and Cdc (0.41 us). The func bench at tt shows the same, 1.47% with low_band at VSS against 0.31% at VDD, where x is not charged. The edges were moved to 2 and 5 us, and the operating point is now taken from 1.75 to 1.95 us. The func bench with low_band at VSS gave 2.01% at slow_cold, so its own row func_operating_point misses there too. The enable bench, which takes its operating point in the same window, gave 2.01% at slow_cold with low_band at VSS (`signoff sim signoff/lna.toml enable --corner slow_cold --samples 0` on commit 5d07344), so enable_operating_point misses there as well.


The func and enable benches' windows then stood 1.2 to 1.4 us after the supply's ramp, under three Rb Cdc, so RFIN had not settled from the power-up when their operating point was taken. The func bench now starts its tone at 2.5 us and takes its operating point, power and protection current from 2.3 to 2.5 us, and the enable bench's edges moved 1 us later with every window (EN falls at 2.5 us, rises at 5.5 us and falls again at 8.1 us), so each starts five Rb Cdc after the ramp, as the enable bench's windows after its edges already did. With those windows the func bench gave 0.26% at slow_cold and 0.16% at tt, against 2.035% and 1.49% before, and the enable bench 0.26% at slow_cold (`signoff sim signoff/lna.toml func --corner slow_cold,tt --samples 0` and `signoff sim signoff/lna.toml enable --corner slow_cold --samples 0` on the build of d4f522d with the new decks). RFIN was 2.0 mV from the operating point at slow_cold before and 0.26 mV after. With the step held at 10 ps over the added microsecond the func runs took 80% longer (6168 CPU-s over their 20 runs in the CI run of 5f3b30b, against 3436 before), and that CI run took 36.4 minutes. The func bench now sets a 100 ps largest step with trtol=1, as the enable and band change benches do, and its runs take some 40 s each. The operating point, the power and the protection current are the same to the printed digit, and the tone's gain moves by some 0.04 dB between the settings, within their spread (`signoff sim signoff/lna.toml func` on the build of 5f3b30b, with the deck's settings changed):

| Step settings | Gain at 2.65 GHz, tt | slow_hot | Gain at 2.35 GHz, tt | slow_hot |
|---|---|---|---|---|
| 10 ps largest step, default trtol (5f3b30b) | 17.872 dB | 17.216 dB | 16.571 dB | 16.243 dB |
| 10 ps largest step, trtol=1 | 17.923 dB | | 16.567 dB | |
| 20 ps largest step, trtol=1 | 17.908 dB | 17.257 dB | 16.543 dB | 16.220 dB |
| 100 ps largest step, trtol=1 (kept) | 17.908 dB | 17.257 dB | 16.543 dB | 16.220 dB |

The CI run of 954c1bb then passed in 26.7 minutes on 8 cores, the lna's spec check in 14.8 minutes.

### The noise sweep left its own plot current

The model bench runs the noise bench's deck with a print of nf_db appended after its last line. The low band's sweep left its own spectrum plot current, where nf_db does not exist, so that print would have failed and taken the model's rows with it. The noise bench now sets the 2.65 GHz plot current again after the sweep. A copy of the noise bench's run folder at tt with that print appended wrote nf_db = 1.4879, as the bench prints it, and the model bench at tt (`signoff sim signoff/lna.toml model --corner tt --samples 0` on commit 2b36013, 292 s of CPU) took transistor_nf_db = 1.4879 from it and met model_s21 (0.53 dB), model_gain and model_noise (0.20 dB).

### The cw bench stops on the drawn switch

With the switch at 360 um, Cgate in place and the cell drawn (commit 6f2aed8's circuit), the cw bench stops at every corner within 1.5 ns of the interferer's start (`signoff sim signoff/lna.toml cw --corner tt,slow_hot,slow_cold,fast_cold,fast_hot`), with timestep too small at s or at the cascode's inner node. The 180 um schematic switch without Cgate had stopped at fast_hot only. Under the interferer RFIN swings by some 24 V, because the protection misses cw_peak on the kit's antenna cards, Cband drives x well below s and VSS, and the switch's drain junction and its channel, now with x as the source, conduct hard. Copies of the tt deck, run by hand to 1.56 or 1.6 us:

| Change to the tt deck | Result |
|---|---|
| none | stops at 1.50124 us at s |
| Cgate left out | stops at 1.50124 us at x |
| Cgate to VSS in place of s | stops at 1.50011 us at esd_rfout's VSS branch |
| 5 ohm in series between Cband and x | stops at 1.50044 us at s |
| 20 ohm in series between Cband and x | stops at 1.50081 us at the cascode's inner node |
| interferer ramped over 20 ns, gear | stops at 1.5083 us at the ground source's branch |
| interferer ramped over 20 ns, trapezoidal | stops at 1.50432 us at s |
| the switch's transistor left out | runs on past the interferer's start |

No setting was found that carries the bench past the switch's conduction, so cw_peak, cw_operating_point and the switch's cw rows have no figure while the protection lets RFIN swing this far. At the specification's 2.6 V limit the band_switch_hold bench shows the off switch holding x at 0.99 of VDD with a peak near 2.5 V.

### The HBM benches' band strap

The HBM benches first tied low_band to both rails, the untied end through 1 tohm. In the sign-off run of 6f2aed8 hbm_nv then stopped at slow_cold 28 ns into the pulse, with timestep too small at esd_rfin's VSS pin, and clamp_oxide_nv and metal_nv lost their figure there. A copy of the deck without that resistor ran the whole 2 us. With 1 gohm, hbm_nv finished but hbm_pv stopped at slow_cold at 11.4 ns. The benches now place a single 1 kohm strap to VSS or to VDD through an .if on the row's parameter, which leaves the low_band=0 deck as it was before the parameter, and all four modes covered the whole 2 us at the five corners in both states (`signoff sim signoff/lna.toml hbm_pg hbm_ng hbm_nv hbm_pv`, every corner, with low_band=1 for pg and pv).
