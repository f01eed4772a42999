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

The enable bench takes the powered and settled LNA through EN low at 1.5 us, high at 4.5 us and low again at 7.1 us, with 1 ns edges through 1 kohm. Each measuring window starts 2.5 us after its edge. A -30 dBm tone runs from 4.4 us to 7.05 us, and the wake-up time is read from its fundamental in windows of four cycles, each dated by its end.

M1's gate current is held by the gate bench, a dc sweep of RFIN from the 50 ohm port through Lg with the LNA powered and enabled. Cdc is left out there because it blocks the dc drive. PSP's gate current is quasi-static, so the current at 2.6 V and 5.0 V bounds what the oxide can carry whenever a peak meets its limit. Note that the gate current in the sweep flattens above about 3.3 V, so the figure at 5.0 V rests on the card's gate-current fit far outside the supply range it was written for.

## Design failures

### Stripes do not give four times the clamping

Even at 0.48 um the area term of the cards dominates the capacitance (0.40 fF per um of stripe against 0.07 fF per um of perimeter). Forward conductance per unit of conductance at 2.65 GHz came out at 1.6 to 1.9 for stripes against about 1.2 for a square, not four times. Stripes are kept because they still win, and the claim is not repeated.

### First protection sizing over the budget

Stripes of 25, 60 and 50 um gave 0.278 mS alone, but 0.337 mS at slow_hot once a 50 fF n-well load was added. All lengths were cut by about 12%.

### The stack's n-well load could not live in the level above

esd_rfin's ports are rfin, vdd and vss, so nothing above it can reach the middle node of the stack. The n-well to substrate capacitance (46 fF, a 2.24 by 44.6 um well with the kit's deep n-well figures at 0.25 V) is therefore an estimate inside the schematic, next to Ds1, and goes when the block is extracted. No kit card models this junction's conduction.

### Pad estimate

An 80 um TopMetal2 pad comes to 31 fF by Magic's extraction coefficients, not the 25 fF first assumed. The wire-load estimate uses 31 fF.

### Rb below 33 kohm at bcs

At 70 um, Rb was 32.5 kohm at the bcs corner (234 ohm per square). It was lengthened to 80 um, which gives 41 kohm at typical and 36.4 kohm at bcs.

### Mirror ratio and gate level

MB is 1:75 to M1 but the stage runs at about 1:64 (6.4 mA), because M1's drain sits lower than MB's and Ls drops 11 mV. Gain and noise have margin, so it stays. M1's gate sits at 0.62 V, not 0.5 V, because 300 um needs that for 6.4 mA.

### xschem exit code 10

xschem returned 10, with a netlist written, when a symbol pin's direction did not match its schematic pin. Directions now match, and the Makefile also checks that each netlist holds its subcircuit.

### Clamp relaxation in the HBM tail

With a symmetric first inverter and a 2 um pull-down, VDD spiked to 3.1 V every 20 to 40 ns after 120 ns. The gate discharged faster than the HBM current decayed, the rail jumped on 20 pF and fired the trigger again through Ct. The first inverter's trip point was raised (P1 16 um, N1 0.5/2 um) and the pull-down cut to 1 um.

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

### HBM benches stop early

The same card stops the HBM runs: PG at about 56 ns as Ddn's junction leaves breakdown, NG and NV within the first nanosecond and PV at 20 ns, where RFOUT's dantenna also takes part. The HBM benches run 50 ns, which holds the PG peak, and their rows stay pending until a transient reaches the end of the pulse.

In the whole run, PG also stops near 1 ns at slow_hot and fast_hot and at 24 ns at slow_cold. A whole `signoff run` refuses the locked HBM rows, because their decks never use {vdd} and the rows give no reason for it. The gate-conduction rows say why, so the same decks run for them, and the HBM figures in `signoff/pending` come from those runs.

### CW bench run time

The 4 us interferer takes about 18 minutes at tt and more than 30 minutes at slow_hot, where signoff ends the run. A looser reltol (1e-3) made slow_hot stop at the interferer's first cycle instead, so the powered benches keep 1e-4.

## Attempts at missed limits

No attempt has been made yet at the CW and HBM rows beyond the first sizing of the protection above. The three recorded attempts (size set by the noise figure at slow_hot, stripe geometry, and the split between Dup, the stack and Ddn) are still to come.
