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

With Ddn in place, the powered transient stopped with "timestep too small" about 35 ns after enable. The same happens with a lone dantenna when its reverse bias creeps through the first 80 mV (three thermal voltages). Removing either the card's transit time (700 ns) or its breakdown emission coefficient (48.9) clears it, and a fast crossing passes, but neither tolerances, integration method nor gmin below 1e-7 helped in the full circuit. A start-up switch that bypassed Rb at enable did not help either and was removed. The powered benches now start with IREF and EN up, so the operating point puts RFIN at its bias before the supply ramps and RFIN never creeps through that region. The supply still ramps in 100 ns and the clamp still fires and releases. Enable itself is not exercised in a transient yet.

### HBM benches stop early

The same card stops the HBM runs: PG at about 56 ns as Ddn's junction leaves breakdown, NG and NV within the first nanosecond and PV at 20 ns, where RFOUT's dantenna also takes part. The HBM benches run 50 ns, which holds the PG peak, and their rows stay pending until a transient reaches the end of the pulse.

In the whole run, PG also stops near 1 ns at slow_hot and fast_hot and at 24 ns at slow_cold. A whole `signoff run` refuses the locked HBM rows, because their decks never use {vdd} and the rows give no reason for it. The gate-conduction rows say why, so the same decks run for them, and the HBM figures in `signoff/pending` come from those runs.

### CW bench run time

The 4 us interferer takes about 18 minutes at tt and more than 30 minutes at slow_hot, where signoff ends the run. A looser reltol (1e-3) made slow_hot stop at the interferer's first cycle instead, so the powered benches keep 1e-4.

### Current ramp on the paths bench

A 20 ns current ramp into four unpowered copies of the lna crept at sub-picosecond steps. Driven one copy at a time with reltol 1e-3 it finished on the first cut, but on the 560 islands of attempt 2 it did not finish at tt in several minutes. The paths bench uses dc sweeps instead, and says that the clamp stays off in them.

### DC sweep stopped at fast_hot

On the first cut the PG sweep stopped at one point at fast_hot, after gmin and source stepping failed. The dc iteration limit was raised (itl2 500), which leaves the circuit alone.

### Two splits with no operating point

The splits of 80, 100 and 200 islands and of 60, 80 and 228 stopped the paths bench at its first operating point at tt, with rshunt 1e12 and no gmin setting. They were not tried again with the later settings, and attempt 3 uses the split of 80, 80 and 214.

### S11 sweep and meas

A `meas sp` with `find frequency when` in the match bench stopped ngspice 45 with a segmentation fault after the sweep. The bench prints the points alone, and the centre is read from them.

## Attempts at missed limits

The CW and HBM rows were taken through three attempts at esd_rfin, each committed on its own. Every attempt keeps rfin_cap, nf, s11, s21 and stability met at the five corners. The figures below come from the schematic netlists. The small-signal rows were made with `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` (BENCH is cap, noise or sp), the paths with `signoff sim sweeps/lna_sweeps.toml paths --corner CORNER --samples 0` and the same for `paths_cw`. The cap bench holds RFIN at 0.62 V, the gate level of M1.

The `paths` bench sweeps a dc current into RFIN of the unpowered lna, connected as the HBM benches connect it, and prints the RFIN voltage at 1.33 A and dV/dI over the last 5% before it. In dc the clamp's RC trigger holds MN off, so PG loses the path through Dup and the clamp, and NV the path through the clamp and Ddn, that a real pulse would fire. A 20 ns current ramp would keep the clamp on, but on the attempt 2 netlist it did not finish at tt in several minutes. `paths_cw` does the same at 0.35 A on the powered lna, with the supply feed and bias in place. The cards' forward resistance has no temperature term, so the paths move by about 1% over the corners. The unpowered operating point did not converge at fast_hot on the islands, so the bench now runs with rshunt 1e9, gmin and abstol 1e-10 and a dc iteration limit of 500. The fast_hot figures of attempt 2 and the slow_hot and fast_hot figures of attempt 3 were made with these settings. The rest were made before the change (rshunt 1e12, with the iteration limit only at the first cut's fast_hot). No corner was run both ways, but every attempt's figures lie within 1% of each other over the corners.

On these cards every path is a sum of series resistances, and ngspice's reverse branch (breakdown near -20 V on dantenna, 10 to 12 V on dpantenna) also conducts through the same resistances. Ddn in breakdown therefore carries a large share of the positive modes, and Dup in breakdown a share of the negative ones. The junction models are coarse there, and the figures should be read as an estimate of the order of the miss.

The five-corner HBM and CW transients of each attempt have not been run yet. The hbm_pg bench was run once at tt on each attempt, with its 50 ns window (`signoff sim signoff/lna.toml hbm_pg --corner tt --samples 0`). On the first cut it gave 1252 V at 0.51 A. On attempts 2 and 3 it did not finish within 15 minutes and was stopped, so it gives no figure for the islands.

### Attempt 1, the first cut

Stripes 0.48 um wide: Dup 22 um, Ddn 54 um, Ds1 and Ds2 44 um each, with a 46 fF estimate for Ds1's n-well.

| Corner | c_ff | g_us | nf_db | s11_db | s21_db | kmin | PG V, ohm | PV V, ohm | NG V, ohm | NV V, ohm | CW + V, ohm | CW - V, ohm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 94.7 | 295 | 1.18 | -13.5 | 17.20 | 1.71 | 3308, 2468 | 3305, 2471 | -3399, 2549 | -3416, 2549 | 888, 2463 | -905, 2540 |
| slow_hot | 97.8 | 303 | 1.43 | -14.2 | 16.67 | 1.80 | 3333, 2484 | 3331, 2485 | -3421, 2564 | -3435, 2564 | 899, 2478 | -912, 2556 |
| slow_cold | 92.1 | 288 | 0.94 | -13.8 | 17.26 | 1.85 | 3320, 2482 | 3319, 2482 | -3415, 2561 | -3431, 2561 | 888, 2474 | -909, 2552 |
| fast_cold | 91.6 | 287 | 0.91 | -12.9 | 17.59 | 1.66 | 3281, 2454 | 3280, 2454 | -3374, 2531 | -3391, 2532 | 877, 2445 | -897, 2521 |
| fast_hot | 97.3 | 301 | 1.38 | -13.0 | 17.07 | 1.61 | 3294, 2456 | 3292, 2457 | -3381, 2534 | -3394, 2535 | 888, 2449 | -901, 2525 |

### Attempt 2, the budget filled with islands

Per femtofarad, a minimum square island (0.48 by 0.48 um) gives about five times the forward conductance of a stripe, because its four corners add series conductance and no capacitance. Small ngspice runs on lone devices at tt gave these figures (capacitance at 100 MHz with the reverse bias of operation, forward slope at 1 to 20 mA, where the series resistance dominates).

| Device | Capacitance | Forward conductance | Per fF |
|---|---|---|---|
| dantenna island | 0.242 fF | 10.4 uS | 43 uS |
| dantenna 50 um stripe | 20.2 fF | 177 uS | 8.8 uS |
| dpantenna island | 0.218 fF | 11.0 uS | 50 uS |
| dpantenna 50 um stripe | 19.4 fF | 211 uS | 10.9 uS |

The first cut's ratios were kept (Dup as conductive as the stack, Ddn as Dup and the stack together): 80 Dup islands, 160 each for Ds1 and Ds2, and 160 Ddn islands. The count was set by a sizing run at slow_hot, the worst corner for capacitance, to leave about 19 fF of the 170 fF for what extraction adds. The islands are repeated instances (bus-style names in xschem), and the netlist was checked to hold all 560. The n-well estimate was rescaled to a 14.8 um square well around Ds1's islands at 1 um pitch with tap rows (38 fF), with the card figures of the first estimate (0.0565 fF/um2 and 0.429 fF/um at 0.25 V, which give its 46 fF for the old 2.24 by 44.6 um well).

| Corner | c_ff | g_us | nf_db | s11_db | s21_db | kmin | PG V, ohm | PV V, ohm | NG V, ohm | NV V, ohm | CW + V, ohm | CW - V, ohm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 133.8 | 513 | 1.45 | -13.1 | 16.97 | 1.77 | 401, 291 | 399, 292 | -642, 476 | -662, 477 | 113, 292 | -175, 477 |
| slow_hot | 151.1 | 534 | 1.76 | -13.9 | 16.39 | 1.88 | 402, 291 | 401, 292 | -643, 477 | -660, 478 | 113, 294 | -176, 478 |
| slow_cold | 125.1 | 497 | 1.15 | -13.7 | 17.04 | 1.92 | 401, 291 | 400, 292 | -642, 477 | -662, 477 | 112, 291 | -175, 477 |
| fast_cold | 124.3 | 493 | 1.12 | -12.4 | 17.38 | 1.72 | 401, 291 | 399, 291 | -641, 476 | -662, 477 | 112, 291 | -174, 476 |
| fast_hot | 150.0 | 530 | 1.70 | -12.4 | 16.82 | 1.67 | 401, 290 | 401, 292 | -642, 476 | -658, 477 | 113, 293 | -175, 477 |

The paths dropped by about eight times, and the negative modes (NV at -662 V) became the worst.

### Attempt 3, the split set for NV

At slow_hot a Ddn island costs about 0.32 fF, a Dup island 0.23 fF and a pair of stack islands, in series behind the well, 0.21 fF. NG and NV rest on Ddn's forward path, and Ddn in breakdown also carries part of PG and PV, so the stack's share was moved to Ddn: 80 Dup, 80 each for Ds1 and Ds2, and 214 Ddn islands at the same capacitance. The well estimate follows the smaller stack (10.6 um square, 25 fF). A split of 80, 100 and 200, and one of 60, 80 and 228, stopped the paths bench at its operating point at tt, so they have no figure.

| Corner | c_ff | g_us | nf_db | s11_db | s21_db | kmin | PG V, ohm | PV V, ohm | NG V, ohm | NV V, ohm | CW + V, ohm | CW - V, ohm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 131.8 | 488 | 1.42 | -13.1 | 17.00 | 1.76 | 391, 281 | 389, 282 | -525, 391 | -545, 392 | 112, 282 | -142, 391 |
| slow_hot | 151.7 | 506 | 1.72 | -14.0 | 16.42 | 1.87 | 392, 281 | 392, 282 | -525, 391 | -543, 392 | 113, 285 | -142, 391 |
| slow_cold | 122.6 | 473 | 1.13 | -13.7 | 17.07 | 1.91 | 390, 281 | 389, 282 | -525, 391 | -545, 391 | 111, 281 | -142, 391 |
| fast_cold | 121.8 | 470 | 1.10 | -12.5 | 17.41 | 1.71 | 390, 281 | 388, 282 | -524, 390 | -545, 392 | 111, 281 | -141, 390 |
| fast_hot | 150.7 | 502 | 1.67 | -12.4 | 16.85 | 1.66 | 391, 280 | 391, 282 | -524, 390 | -541, 391 | 113, 284 | -142, 391 |

Attempt 3 is kept, because its worst mode (NV, -545 V at 1.33 A) is the lowest of the three and every other row is met. The five protection rows stay unmet by two orders of magnitude on these cards.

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

The func bench at tt, with the kept protection and Lg at 5.6 nH, gives 7.74 mW of supply power, 16.9 dB of transient gain and 0.038 uA of protection current (`signoff sim signoff/lna.toml func --corner tt --samples 0`). The func bench was not run at the other corners, and the cw and HBM benches were not run on the new match.
