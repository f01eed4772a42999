# stoutinput LNA datasheet

stoutinput is a 2.65 GHz low-noise amplifier hard macro on IHP SG13G2 for the first receive stage of a TD-LTE radio (band 41). It is an inductively degenerated cascode of two 300 um sg13_lv devices with an on-chip load spiral and a series output capacitor into 50 ohm. RFIN carries an upper diode to VDD, a lower diode from VSS and a stack of two diodes straight to VSS, which turns on with the upper diode so that a positive excursion reaches ground without the RC supply clamp. The external gate inductor and DC block set the input match, and the bias comes from a reference current of the system.

```
           off chip             |                       lna                                   | off chip
 50 ohm port - Cdc - Lg (Q 30) -o RFIN -+- esd_rfin (pad, Dup, Ddn, Ds1 + Ds2)                |
                                |       +- Rb <- bias <- IREF, EN                             |
                                |       +- g [cascode: M1, M2] d -+- Ld (Q 10) - VDD          |
                                |           s           vcas       +- Cout -o RFOUT -+-------- 50 ohm
                                |           Ls (Q 10) - VSS                          esd_rfout |
                                |  on VDD: esd_clamp, decap                                   |
 supply: 1 nH and 0.2 ohm ------o VDD                                      VSS is the reference
```

## Sources of the figures

Every figure below names its source and the run that made it.

| Source | Meaning |
|---|---|
| extracted macro | ngspice 45 on the kit's models, with every block as Magic extracts it (capacitance only, the cascode's, the clamp's and the band switch's fingers folded into one device a group). Ld and Ls are the project's lumped models with Q 10, and the stack well is a 30 fF estimate |
| model | the Python model of `model/`, whose parameters come from block runs on the extracted macro at the same corner |
| schematic | ngspice 45 on the schematic netlists |

| Run | What it is |
|---|---|
| sign-off run | a whole `signoff run signoff/lna.toml` on commit 6f2aed8, with the band switch drawn. Where a figure predates the band switch, the text names the earlier run of commit a4e7498 |
| hbm runs | `signoff sim signoff/lna.toml hbm_pg hbm_ng hbm_pv hbm_nv --corner tt,slow_hot,slow_cold,fast_cold,fast_hot` on commit e8f26d6 (the circuit of the sign-off run), whose band strap let hbm_nv finish at slow_cold, where the sign-off run's had stopped, with low_band=1 for hbm_pg and hbm_pv as well |
| model run | `make interferer` on commit 02fcd63 (the circuit of a4e7498), which runs the model bench (`signoff sim sweeps/lna_sweeps.toml model`) at the five corners |
| plot runs | `model/plots.py` on the model bench's runs of the sign-off run (6f2aed8, when that bench still ran the blocker sweep that `model_interferer` of `make plots` runs now) and on the RFIN waveform of hbm_pg at tt from the HBM runs of commit e8f26d6, the steps of `make plots`. The CW waveform plot comes from `make plots` on the circuit of a4e7498, before the band switch, since the cw bench gives no waveform with it |
| band runs | the model bench of the sign-off run at the five corners, with the band switch drawn. Each run holds the whole LNA's S-parameters and noise sweep in both states of low_band beside the model's. They give the band mode's tables and plots |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 0.49 V (fast_hot) to 0.66 V (slow_cold) DC, the operating point of the func bench in the sign-off run, set by the bias | RF input, gate of M1, DC-blocked off chip |
| rfout | output | 0 V DC behind Cout | RF output into 50 ohm |
| vdd | supply | 1.08 to 1.32 V | supply of the stage, the bias and the protection |
| vss | ground | 0 V | reference, substrate |
| iref | input | the DC level of rfin | 100 uA reference current from the system, into the diode-connected mirror device |
| en | input | VSS or VDD | enable, high at VDD |
| low_band | input | VSS or VDD, static | band select: VSS for 2.60 to 2.69 GHz, VDD for 2.30 to 2.40 GHz (Band mode) |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, fed through 1 nH and 0.2 ohm |
| Junction temperature | -40 to 85 C |
| Reference current IREF | 100 uA |
| Source and load | 50 ohm |
| External DC block Cdc | 10 pF |
| External gate inductor Lg | 8.0 nH, Q 30 at 2.65 GHz |
| Band | 2.60 to 2.69 GHz with low_band at VSS, 2.30 to 2.40 GHz with low_band at VDD |

The five corners of every table are these. Slow corners take the kit's wcs resistor, capacitor and bipolar sections, fast corners bcs.

| Corner | Transistors | VDD | Temperature |
|---|---|---|---|
| tt | typical | 1.20 V | 27 C |
| slow_hot | slow | 1.08 V | 85 C |
| slow_cold | slow | 1.08 V | -40 C |
| fast_cold | fast | 1.32 V | -40 C |
| fast_hot | fast | 1.32 V | 85 C |

## Small-signal characteristics

Each value is the worst over the five corners, from the extracted macro in the sign-off run.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| S21 at 2.65 GHz | at least 12 dB | 17.39 dB | slow_hot | extracted macro |
| S21 at 2.65 GHz, 10 mismatch samples | at least 12 dB | 17.83 dB | tt, sample 10 | extracted macro |
| S21 flatness, 2.60 to 2.69 GHz | at most 2 dB (stretch) | 0.18 dB | slow_hot | extracted macro |
| Noise figure at 2.65 GHz, protection in place | at most 4.0 dB | 1.73 dB | slow_hot | extracted macro |
| S11 at 2.65 GHz | at most -7 dB | -14.78 dB | slow_cold | extracted macro |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 1.68 | fast_hot | extracted macro |
| RFIN capacitance, all protection with pad and wiring, at 100 MHz | at most 170 fF | 167.6 fF | slow_hot | extracted macro |
| Transient gain of a -30 dBm tone after power-up | at least 12 dB | 17.26 dB | slow_hot | extracted macro, CI run of 954c1bb |

| Corner | S21 | S11 | NF | Rollett K | RFIN capacitance |
|---|---|---|---|---|---|
| tt | 18.02 dB | -15.02 dB | 1.43 dB | 1.78 | 150.7 fF |
| slow_hot | 17.39 dB | -15.36 dB | 1.73 dB | 1.89 | 167.6 fF |
| slow_cold | 18.06 dB | -14.78 dB | 1.14 dB | 1.91 | 142.8 fF |
| fast_cold | 18.45 dB | -15.26 dB | 1.11 dB | 1.72 | 142.3 fF |
| fast_hot | 17.91 dB | -15.37 dB | 1.67 dB | 1.68 | 166.9 fF |

These figures hold with low_band at VSS. The off band switch lowers S21 at 2.65 GHz by some 0.7 dB and raises NF by some 0.1 dB against the run of commit a4e7498 without it (18.73 dB and 1.37 dB at tt), and deepens S11 (Band mode). The RFIN capacitance counts the protection, the pad, the stack well's estimate and every wire on RFIN, the bias's and the band capacitor's included, with M1's gate, Rb and the band switch subtracted as drawn. The same figure on the assembled core, where the core's own metal counts too, is 166.7 fF at slow_hot (core_rfin_cap, in the band switch's layout runs of commit 951f2ea).

![S21, S11 and NF against frequency](lna_frequency.png)

The plot shows S21, S11 and NF from 1 to 5 GHz at the five corners, the extracted macro in solid lines and the model in dashed lines (plot runs). The transistor NF comes from a .noise sweep of the whole LNA in the same run. S-parameters of the extracted LNA from 0.1 to 10 GHz at each corner are written by `make touchstone` as two Touchstone sets into `build/touchstone/`, for system simulation. Both are referenced to 50 ohm, with port 2 at the RFOUT pin and VDD fed from an ideal supply through 1 nH and 0.2 ohm, the supply feed of every bench. In the board set (`lna_CORNER.s2p`) port 1 is the 50 ohm source ahead of the off-chip Cdc (10 pF) and Lg (8.0 nH, Q 30), so the input match is already inside the file and must not be added again. In the pin set (`lna_pins_CORNER.s2p`) port 1 is the RFIN pin. Cdc and Lg are de-embedded from the board set, so the RFIN bias through Rb is as in operation, and a match designed for the pin set must block DC ahead of RFIN. Each file names its corner, planes and feed in its comment lines.

| Set | S21 at 2.65 GHz, tt | S11 at 2.65 GHz, tt |
|---|---|---|
| Board, port 1 ahead of Cdc and Lg | 18.02 dB | -15.02 dB |
| Pin, port 1 at RFIN | 15.26 dB | -2.84 dB |

These figures come from `make touchstone` on the extracted macro with the band switch drawn, on the circuit of 6f2aed8, read back from the files, with low_band at VSS.

## Supply and enable

Each value is the worst over the five corners, from the extracted macro in the CI run of 954c1bb.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Supply power, IREF included | at most 14 mW | 8.29 mW | tt, worst of 10 mismatch samples | extracted macro, CI run of 954c1bb |
| Protection supply current once VDD has settled | at most 10 uA | 0.152 uA | fast_hot | extracted macro, CI run of 954c1bb |
| Supply current with EN low, IREF included | at most 200 uA | 101.2 uA | fast_hot | extracted macro, CI run of 954c1bb |
| The same after an enabled period | at most 200 uA | 101.2 uA | fast_hot | extracted macro, CI run of 954c1bb |
| Wake-up to within 1 dB of the enabled gain | at most 7 us | 0.145 us | slow_cold | extracted macro, CI run of 954c1bb |

The powered benches take an operating point under ngspice's default options before they set their own, and the supply current just before the stimulus lies within 0.26% of it in the func and enable benches (slow_cold, CI run of 954c1bb), whose windows start five Rb Cdc after the supply's ramp. The supply current in that operating point is 5.67 mA (slow_cold) to 7.02 mA (fast_hot).

### Power-up

Supply ramps of 1 ns to 1 us were run. A ramp of 300 ns or faster fires the supply clamp, which draws its saturated current for 0.28 to 0.75 us and then releases: 206 mA at tt and 328 mA at fast_hot, whatever the ramp. A 1 us ramp does not fire it. On a 1 ns ramp through the 1 nH feed VDD overshoots to 1.45 V at tt and 1.57 V at fast_hot before the clamp holds it. In every case the clamp's current falls below 0.4 uA and the supply current settles within 0.6% of its operating point (`make supply-ramp` at tt and fast_hot, extracted macro, commit 611af51, design notes, Supply ramp and the clamp).

IREF should be present when VDD rises. With IREF rising 100 ns after the supply's ramp, the bias started and RFIN settled towards its level at slow_cold and fast_cold. At the other corners ngspice 45 stops when RFIN, charging through Rb and Cdc, crosses the reverse knee of Ddn's dantenna card at 78 mV, so no run shows the start-up there (`make startup`, extracted macro, commit 611af51, design notes, Start-up with the reference after the supply). The mirror itself is passive, and its nodes had reached their levels at the stop.

With EN low only the cascode gate is pulled down. The mirror keeps RFIN at its bias, so the stage wakes in about the time of the vcas filter.

## The model

The model (`model/amplifier.py`) computes S21, S11 and NF from 1 to 5 GHz and the response to a CW interferer, from parameters that the model bench takes at the corner from block runs on the extracted macro (`model/blocks.py`). These parameters are M1's gm, gate-source capacitance, gate and source capacitance to ground and body effect from the cascode cell's port admittances (with its source at the level that Ls sets and vcas on the bias block), Cout and the drain node's capacitance from the same admittances, the admittances of esd_rfin with the stack well, of the bias at RFIN, of esd_rfout and of the supply node (decap and clamp), the drain noise current of the cascode, the DC I-V of esd_rfin from -3 to +6 V, the clamp's turn-on delay, and the band switch's admittance between M1's gate and source in each state of low_band (Band mode). The input network uses the match equations of M.-S. Kim and H. Jhon, "An ESD and Interference-Robust Protection Circuit for Cascode Low-Noise Amplifier in CMOS-SOI Technology", Section III, with the protection and the gate's capacitance to ground in shunt. The stage is a two-port degenerated by Ls, cascaded with the passive networks in scikit-rf, and the noise figure is solved from the nodal equations with the source at 290 K. Induced gate noise is not in the model.

| Corner | Model S21 | Transistor S21 | Difference | Model S11 | Transistor S11 | Model NF | Transistor NF |
|---|---|---|---|---|---|---|---|
| tt | 18.88 dB | 18.73 dB | 0.15 dB | -13.94 dB | -12.52 dB | 1.28 dB | 1.37 dB |
| slow_hot | 18.25 dB | 18.11 dB | 0.14 dB | -12.75 dB | -11.80 dB | 1.54 dB | 1.65 dB |
| slow_cold | 18.86 dB | 18.77 dB | 0.09 dB | -12.18 dB | -11.32 dB | 1.01 dB | 1.07 dB |
| fast_cold | 19.32 dB | 19.15 dB | 0.17 dB | -15.53 dB | -13.57 dB | 1.00 dB | 1.05 dB |
| fast_hot | 18.86 dB | 18.64 dB | 0.23 dB | -16.76 dB | -14.33 dB | 1.52 dB | 1.61 dB |

Model figures and the transistor S21 and S11 come from the model run, the transistor NF from the sign-off run. The specification holds the model's S21 within 1.0 dB of the transistors at every corner (model_s21), and the project holds the model's own S21 at 12 dB or more (model_gain). The model reads S11 0.9 to 2.4 dB better than the transistors.

The stage's parameters at three of the corners, from the model run, are these.

| Stage parameter at 2.65 GHz | tt | slow_hot | fast_cold |
|---|---|---|---|
| gm | 62.9 mS | 55.1 mS | 70.8 mS |
| Gate-source capacitance | 249 fF | 239 fF | 264 fF |
| Gate capacitance to ground (wiring, gate to bulk, Miller share) | 99 fF | 96 fF | 102 fF |
| Source capacitance to ground | 75 fF | 83 fF | 68 fF |
| Body transconductance | 10.1 mS | 9.6 mS | 10.5 mS |
| Cout | 492 fF | 541 fF | 444 fF |
| Drain node capacitance | 167 fF | 169 fF | 164 fF |
| Excess noise factor gamma | 0.79 | 0.79 | 0.79 |
| Protection, Im(Y)/omega | 68 fF | 67 fF | 69 fF |
| Real part of the input by equation (1) | 90 ohm | 81 ohm | 99 ohm |
| Resonance by equation (2) | 2.60 GHz | 2.64 GHz | 2.54 GHz |
| Clamp turn-on delay | 2.0 ns | 3.2 ns | 1.4 ns |

The protection's Im(Y)/omega at 2.65 GHz is well below its 100 MHz capacitance, because the cards' series resistance is comparable to the junctions' reactance there. The model takes the admittance as it is at each frequency. Equations (1) and (2) leave out the stage's output conductance, Cgd and the body effect, and are printed as design checks beside the S-parameters, which do not use them.

## Band mode

The low_band pin adds the band of 2.30 to 2.40 GHz (TD-LTE band 40) to the specification's 2.60 to 2.69 GHz. Because Lg is off chip and fixed, the input resonance is moved by capacitance across M1's gate and source. The band switch holds Cband (cap_cmim, 12 by 12 um, about 0.22 pF) from M1's gate to the switch's node x and an sg13_hv_nmos (360 um by 0.45 um, 72 fingers) from x to M1's source. The switch's gate comes from low_band through 20 kohm of rppd and is held to M1's source at RF by Cgate (0.6 pF). With low_band at VDD the switch is on (12 ohm at tt, 23 ohm at slow_hot, a branch Q of 25 and 13 at 2.35 GHz) and Cband lies beside M1's gate-source capacitance. With low_band at VSS the switch is off, and 41 kohm of rppd holds x at VDD, so that x's junction stays reversed while RFIN swings up to the specification's CW limit.

| State | low_band | Input match (S11 minimum, tt) | Band |
|---|---|---|---|
| high band | VSS | 2.515 GHz | 2.60 to 2.69 GHz |
| low band | VDD | 2.35 GHz | 2.30 to 2.40 GHz |

low_band is a static CMOS level and must be at VSS or at VDD. The benches drive it through 1 kohm. It is a pin of the macro for the die's own control logic, not a bond pad, and has no ESD protection of its own. With low_band at VDD the switch passes VDD/41 kohm through Rhold to M1's source, 29 to 37 uA, whether the LNA is enabled or not. A change of low_band while the LNA is powered settles within 10 ns (band change bench).

The off switch leaves about 84 fF across M1's gate and source, which moves the high band's S11 minimum from 2.65 to near 2.52 GHz. S11 at 2.65 GHz is deeper than without the switch, because the added capacitance lowers the input's real part toward 50 ohm, but S21 at 2.65 GHz is some 0.7 dB lower and NF some 0.15 dB higher than without it (design notes, Band switch).

Each table below holds the whole LNA's figures in one state, from the extracted macro with the band switch drawn (band runs).

<!-- band tables from model/plots.py: begin -->
Written by `model/plots.py` from the model bench's runs in `build/signoff/lna/spec/model` (model bench of the sign-off run, commit 6f2aed8), on the extracted macro, the band switch drawn and folded.

S21 with low_band at VSS (dB):

| Corner | 2.30 GHz | 2.35 GHz | 2.40 GHz | 2.65 GHz |
|---|---|---|---|---|
| tt | 17.16 | 17.55 | 17.84 | 18.02 |
| slow_hot | 17.19 | 17.47 | 17.66 | 17.39 |
| slow_cold | 17.74 | 18.03 | 18.24 | 18.06 |
| fast_cold | 16.75 | 17.24 | 17.65 | 18.45 |
| fast_hot | 16.42 | 16.89 | 17.29 | 17.91 |

S11 with low_band at VSS (dB):

| Corner | 2.30 GHz | 2.35 GHz | 2.40 GHz | 2.65 GHz |
|---|---|---|---|---|
| tt | -11.16 | -12.86 | -14.77 | -15.02 |
| slow_hot | -11.43 | -13.08 | -14.83 | -15.36 |
| slow_cold | -11.14 | -12.53 | -13.94 | -14.78 |
| fast_cold | -10.74 | -12.39 | -14.35 | -15.26 |
| fast_hot | -10.87 | -12.77 | -15.16 | -15.37 |

NF with low_band at VSS (dB):

| Corner | 2.30 GHz | 2.35 GHz | 2.40 GHz | 2.65 GHz |
|---|---|---|---|---|
| tt | 1.29 | 1.30 | 1.31 | 1.43 |
| slow_hot | 1.57 | 1.58 | 1.60 | 1.73 |
| slow_cold | 1.01 | 1.02 | 1.04 | 1.14 |
| fast_cold | 0.98 | 1.00 | 1.01 | 1.11 |
| fast_hot | 1.52 | 1.53 | 1.55 | 1.67 |

S21 with low_band at VDD (dB):

| Corner | 2.30 GHz | 2.35 GHz | 2.40 GHz | 2.65 GHz |
|---|---|---|---|---|
| tt | 16.22 | 16.53 | 16.76 | 16.75 |
| slow_hot | 16.05 | 16.25 | 16.36 | 15.84 |
| slow_cold | 16.68 | 16.90 | 17.04 | 16.64 |
| fast_cold | 15.95 | 16.38 | 16.74 | 17.39 |
| fast_hot | 15.58 | 15.99 | 16.32 | 16.76 |

S11 with low_band at VDD (dB):

| Corner | 2.30 GHz | 2.35 GHz | 2.40 GHz | 2.65 GHz |
|---|---|---|---|---|
| tt | -19.14 | -20.40 | -19.27 | -10.85 |
| slow_hot | -20.89 | -20.03 | -17.78 | -10.40 |
| slow_cold | -18.26 | -18.24 | -17.06 | -10.77 |
| fast_cold | -16.50 | -18.59 | -19.54 | -11.48 |
| fast_hot | -18.37 | -21.64 | -22.32 | -11.01 |

NF with low_band at VDD (dB):

| Corner | 2.30 GHz | 2.35 GHz | 2.40 GHz | 2.65 GHz |
|---|---|---|---|---|
| tt | 1.40 | 1.43 | 1.47 | 1.73 |
| slow_hot | 1.91 | 1.96 | 2.02 | 2.40 |
| slow_cold | 1.18 | 1.21 | 1.25 | 1.51 |
| fast_cold | 1.01 | 1.03 | 1.06 | 1.23 |
| fast_hot | 1.60 | 1.63 | 1.67 | 1.92 |

The model against the same runs at 2.35 GHz with low_band at VDD:

| Corner | Model S21 (dB) | Transistor S21 (dB) | Difference (dB) |
|---|---|---|---|
| tt | 16.71 | 16.53 | 0.18 |
| slow_hot | 16.40 | 16.25 | 0.15 |
| slow_cold | 17.02 | 16.90 | 0.12 |
| fast_cold | 16.58 | 16.38 | 0.20 |
| fast_hot | 16.22 | 15.99 | 0.24 |
<!-- band tables from model/plots.py: end -->

![S21, S11 and NF with low_band at VDD](lna_band_low.png)

![S21, S11 and NF with low_band at VSS](lna_band_high.png)

The plots show both states from 2.0 to 3.0 GHz at the five corners, the extracted macro in solid lines and the model in dashed lines, from the band runs. The selected band is shaded darker.

The tables' S-parameters come from the model bench's own run of the whole LNA on a 10 MHz grid, and its NF from a .noise sweep on a 50 MHz grid. The sp bench's runs of `make touchstone` on the same circuit give the same S21 and S11 at 2.35 GHz with low_band at VDD and at 2.65 GHz with low_band at VSS within 0.01 dB at every corner, and the noise bench of the sign-off run gives the same NF at 2.30 to 2.40 GHz with low_band at VDD (1.91 to 2.02 dB at slow_hot).

Note that the blocker figures of this datasheet predate the band switch, and that under the 30 dBm interferer the cw bench gives no figure with the switch in place (CW interferer).

The model takes the switch's admittance between M1's gate and source from a block run of band_switch in each state, with g and s at the levels of the LNA's own run in that state, and puts it in the stage's input match, gain and noise. The project holds the model's S21 at 2.35 GHz with low_band at VDD within 1.0 dB of the transistors at every corner (model_gain_low), as the specification holds it at 2.65 GHz. In the band runs the model's S21 lies 0.12 to 0.24 dB from the transistors' at 2.35 GHz with low_band at VDD and 0.05 to 0.17 dB at 2.65 GHz with low_band at VSS, and its NF at 2.65 GHz within 0.02 dB of the noise bench's. On the schematic switch (model bench of commit dcd1548) the model's S11 read 2.0 to 4.2 dB deeper than the transistors' in either band. This gap was not traced and no row holds it.

`make touchstone` writes a second Touchstone set with low_band at VDD (`lna_low_CORNER.s2p` and `lna_pins_low_CORNER.s2p`), at the same planes and with the same supply feed as the first. Each file states its band in its comment lines.

| Set, low_band at VDD | S21 at 2.35 GHz, tt | S11 at 2.35 GHz, tt |
|---|---|---|
| Board, port 1 ahead of Cdc and Lg | 16.53 dB | -20.40 dB |
| Pin, port 1 at RFIN | 13.63 dB | -2.77 dB |

These figures come from the same `make touchstone` run, read back from the files.

## CW interferer

A strong CW tone at 2.5 GHz desensitizes the LNA long before the protection conducts. The cascode's drain swings from the rail to below ground, M2 and M1 leave saturation for part of each cycle, and the gain of a small wanted tone at 2.65 GHz falls by some 18 dB under a 0 dBm blocker. The transistor figures below come from the blocker bench on the extracted macro (`make blocker`, commit 611af51, design notes, Blocker record): a -40 dBm probe at 2.65 GHz and the blocker from one 50 ohm port through Cdc and Lg, from the settled operating point, the blocker ramped over 20 ns and the probe's gain taken over 20 ns from 2.2 us after the ramp. The model figures come from the model bench at each corner (`make interferer`, commit 053697a, and slow_cold on commit 053697a with the finer gmin steps of its protection run). Without a blocker the probe's gain is 18.71 dB at tt, 0.02 dB from S21.

| Corner | Blocker | Probe gain, transistors | Probe gain, model | RFIN's mean, transistors | RFIN's mean, model |
|---|---|---|---|---|---|
| tt | 0 dBm | 0.74 dB | 0.89 dB | 0.660 V | 0.597 V |
| tt | 10 dBm | -7.90 dB | -7.07 dB | 1.004 V | 0.887 V |
| tt | 20 dBm | -12.08 dB | -14.04 dB | 1.569 V | 1.545 V |
| tt | 30 dBm | stopped in the ramp | -17.54 dB | | 1.545 V |
| slow_hot | 0 dBm | stopped unfinished after 59 cpu minutes | 0.35 dB | | 0.560 V |
| slow_hot | 10 dBm | -7.85 dB | -7.06 dB | 0.952 V | 0.837 V |
| slow_hot | 20 dBm | -14.46 dB | -13.75 dB | 1.515 V | 1.471 V |
| slow_cold | 0 dBm | 0.43 dB | 0.68 dB | 0.702 V | 0.688 V |
| slow_cold | 10 dBm | -7.71 dB | -6.89 dB | 0.964 V | 0.920 V |
| slow_cold | 20 dBm | -18.56 dB | -13.46 dB | 1.520 V | 1.452 V |
| slow_cold | 30 dBm | -13.10 dB | -16.85 dB | -0.330 V | 1.452 V |
| fast_cold | 0 dBm | 0.85 dB | 0.98 dB | 0.644 V | 0.597 V |
| fast_cold | 10 dBm | -8.52 dB | -7.41 dB | 1.052 V | 0.909 V |
| fast_cold | 30 dBm | -24.34 dB | -17.87 dB | -0.278 V | 1.621 V |
| fast_hot | 0 dBm | stopped unfinished after 30 cpu minutes | 0.76 dB | | 0.505 V |
| fast_hot | 10 dBm | -8.20 dB | -7.40 dB | 1.038 V | 0.872 V |
| fast_hot | 20 dBm | -12.91 dB | -14.63 dB | 1.604 V | 1.706 V |

Above 0 dBm the bench runs only with gmin=1e-7, which lowers the supply current before the blocker by 0.7 to 7.3% (2.6% at tt), so those figures are of a slightly starved LNA, and at 20 dBm the probe's gain moved by 1.9 dB between gmin of 1e-7 and 2e-7 at tt. Runs that stopped in the ramp (timestep too small on Ddn's reverse knee) give no figure. At 30 dBm RFIN's mean falls below 0 V in the runs that finished, where the model's stays near 1.5 V. The model holds the transistors within 0.3 dB at 0 dBm and 1.2 dB at 10 dBm at every corner run, and within 2 dB at 20 dBm at tt, slow_hot and fast_hot. It misses slow_cold at 20 dBm by 5 dB and the 30 dBm runs by 4 to 7 dB.

The model solves the stage at the blocker's first three harmonics from the cascode cell's large-signal drain current, with Ls and the drain's load (Ld, Cout, esd_rfout and 50 ohm), and gives the probe's gain from the stage's conductances over the cycle with the sidebands fp + k fb, k from -4 to 3. The protection enters as its first-harmonic admittance and mean current from transient block runs of esd_rfin at 0 and 20 dBm, whose 700 ns transit time keeps it from rectifying, and RFIN's mean is the bias less Rb times that mean current. The NF under the tone is an estimate from the junctions' DC I-V at the tone's amplitude. The clamp's turn-on delay (1.4 to 3.7 ns) is far longer than a quarter of the tone's period (100 ps), so the clamp does not follow the tone.

The input 1 dB compression point at 2.65 GHz is not measured on the transistors. The compression bench stops on the reverse knee of esd_rfout's lower diode once the tone passes about -20 dBm, and up to -28 dBm the gain stays within 0.02 dB of its small-signal value. A held-out transient gave about -18.7 dBm at tt, and the model gives about -20 dBm.

RFIN's peak under the 30 dBm interferer is 33.4 to 33.7 V in the model (make interferer) and 30.6 to 30.9 V in the cw bench, whose gmin of 1e-7 leaves the LNA a few percent of its bias current (Protection). Both are an order of magnitude above the 2.6 V limit. These blocker and cw figures predate the band switch. With the switch in place the cw bench stops within 1.5 ns of the interferer at every corner, because RFIN's swing of some 24 V drives the switch's node x far below VSS and the switch conducts, which ngspice does not carry (design notes, The cw bench stops on the drawn switch). On the 180 um schematic switch, before Cgate, the bench ran at four corners and gave RFIN's peak as 23.3 to 24.6 V: the off switch is a path from RFIN through Cband, and x reached 11 to 12 V against the hv devices' 3.3 V. At the specification's 2.6 V the off switch holds x at 0.99 of VDD with a peak near 2.5 V (band_switch_hold bench).

![Gain under a blocker, transistors and model](lna_interferer.png)

The plot's model curves come from the plot runs with the band switch drawn and low_band at VSS, and its transistor points from the blocker record before the switch.

Under the interferer M2's drain swings 2.8 to 3.3 V from its source and 2.7 to 3.5 V from its gate (cw bench, sign-off run, worst at fast_cold: 3.26 V and 3.50 V), above the 1.5 V that the kit's lv card gives as its maximum drain-source voltage, with the same caveat on the bias.


## Protection

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Peak RFIN, 30 dBm CW at 2.5 GHz (\*) | at most 2.6 V | no figure with the band switch; 30.92 V before it, bias pulled down by gmin | fast_cold | extracted macro, run of a4e7498 |
| Peak RFIN, 2 kV HBM, RFIN positive to VSS (PG) (\*) | at most 5.0 V | 344.5 V | slow_hot | extracted macro |
| Peak RFIN, 2 kV HBM, RFIN negative to VSS (NG) (\*) | at most 5.0 V | 446.4 V | slow_hot | extracted macro |
| Peak RFIN, 2 kV HBM, RFIN positive to VDD (PV) (\*) | at most 5.0 V | 345.4 V | slow_hot | extracted macro |
| Peak RFIN, 2 kV HBM, RFIN negative to VDD (NV) (\*) | at most 5.0 V | 447.8 V | slow_hot | extracted macro, hbm runs |
| M1's DC gate current at 2.6 V on the gate | at most 3.5 mA | 4.8 uA | fast_hot | extracted macro |
| M1's DC gate current at 5.0 V on the gate | at most 13.3 mA | 15.2 uA | fast_hot | extracted macro |
| Largest voltage between two of the supply clamp's nodes in HBM | at most 3.3 V | 2.56 V | NV, slow_hot | extracted macro, hbm runs |
| Peak current per um of the narrowest metal on esd_rfin's paths | at most 0.15 A/um | 0.145 A/um | NG and NV, slow_hot | extracted macro, hbm runs |

(\*) The figure rests on the cards' corner term. The figures come from the sign-off run with the band switch, but the CW figure, from the run of a4e7498 before it, and those marked hbm runs, from `signoff sim` of the four HBM benches at the five corners on commit e8f26d6, whose band strap let hbm_nv finish at slow_cold. With the band switch the HBM peaks moved by under 0.3 V.

The five protection rows are not met. Each was taken through three recorded attempts at the protection (the first cut, the capacitance budget filled with the most conductance per femtofarad, and the split between the upper diode, the stack and the lower diode set for the worst mode), and each is listed with its best figure in `signoff/pending`. The protection is built from the kit's dantenna and dpantenna cards in 0.48 um square islands (70 Dup, 70 Ds1, 70 Ds2 and 180 Ddn). Its forward paths are about 320 ohm to VSS and VDD and about 460 ohm through Ddn (the schematic's paths bench, scaled to the drawn islands), against about 3 ohm that 5.0 V at 1.33 A would need, so the HBM peaks are set by the HBM source and the CW peak by the source and the input resonance.

These limits of the protection's models must be read with every protection figure.

- The cards are written for reverse bias. Their forward conduction at amperes is that of a series resistance scaled by area and perimeter, far from a real ESD diode's.
- The junction models are coarse at high injection. No conductivity modulation, no snapback and no heating are modelled.
- Each card adds a conduction term for every island corner that carries no capacitance. It is a fit to the kit's corner test structure, and the forward figures of the small islands rest largely on it. The figures marked (\*) above and the model's interferer figures rest on it.
- The stack's n-well to substrate junction and its vertical PNP are in no kit card and in no extraction rule. The well's capacitance is a 30 fF estimate from the drawn well, and its conduction is not modelled.
- ngspice's level-1 diode does not scale the dantenna card's breakdown current by area, so Ddn's reverse branch has a step near 78 mV. The HBM and CW benches pass it only with simulator settings (gmin, rshunt and tolerances), which leave the circuit as it is.

M1's gate oxide is not what holds any peak. Its DC gate current with 2.6 V and 5.0 V on the gate is below 16 uA, against the 0.35 A and 1.33 A that the CW and HBM sources push when a peak meets its limit.

![RFIN in a 2 kV HBM pulse, PG mode](lna_hbm.png)

![RFIN under a 30 dBm CW interferer](lna_cw.png)

The CW waveform is that of the run of a4e7498, before the band switch, because the cw bench stops with the switch in place (CW interferer).

## Layout

![lna_core layout](lna_core_layout.png)

The drawn macro is 936.3 by 110 um and holds every block on silicon, abutting left to right on Metal3 rails (VSS from y 0 to 10, VDD from y 100 to 110): decap, esd_clamp, esd_rfin, band_switch, cascode, bias and esd_rfout. The RFIN and RFOUT pads are 60 um of TopMetal2 with nothing beneath. RFIN runs on TopMetal1 from its pad over the diode arrays and over the band capacitor into M1's gate, and RFOUT on TopMetal2 from the output capacitor over the bias to its pad. Each cell and the assembled core passed the kit's DRC with zero errors and matched their schematics in LVS in their analog configurations' sign-off runs on the circuit of commit a4e7498, and band_switch and the core with it again on the circuit of 6f2aed8. The picture is written from the core's GDS by `make layout-plot`. Ld (6 nH) and Ls (1 nH) are not drawn. They are lumped models with Q 10, and a drawn spiral must be checked against them. The extraction is capacitance only, so the rails' resistance between the decap, the clamp and the cascode is in no figure.
