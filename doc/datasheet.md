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
| extracted core | ngspice 45 on the kit's models, with esd_rfin, cascode and esd_clamp as Magic extracts them (capacitance only, the cascode's and the clamp's fingers folded into one device a group), and bias, esd_rfout and decap as schematics with their junction areas. Ld and Ls are the project's lumped models with Q 10 |
| model | the Python model of `model/`, whose parameters come from block runs on the extracted core at the same corner |
| schematic | ngspice 45 on the schematic netlists |

| Run | What it is |
|---|---|
| sign-off run | a whole `signoff run signoff/lna.toml` on commit 81a3e6e, the last change to the circuit; the CI run of that commit printed the same table |
| model run | `make interferer` on commit 8c5a660, which runs the model bench (`signoff sim sweeps/lna_sweeps.toml model`) at the five corners |
| plot runs | `make plots` on commit 8c5a660, which writes the plots with `model/plots.py` from the model run and from the RFIN waveforms that the hbm_pg and cw benches write at tt |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 0.56 to 0.60 V DC over the corners (model run), set by the bias | RF input, gate of M1, DC-blocked off chip |
| rfout | output | 0 V DC behind Cout | RF output into 50 ohm |
| vdd | supply | 1.08 to 1.32 V | supply of the stage, the bias and the protection |
| vss | ground | 0 V | reference, substrate |
| iref | input | the DC level of rfin | 100 uA reference current from the system, into the diode-connected mirror device |
| en | input | VSS or VDD | enable, high at VDD |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, fed through 1 nH and 0.2 ohm |
| Junction temperature | -40 to 85 C |
| Reference current IREF | 100 uA |
| Source and load | 50 ohm |
| External DC block Cdc | 10 pF |
| External gate inductor Lg | 8.0 nH, Q 30 at 2.65 GHz |
| Band | 2.60 to 2.69 GHz |

The five corners of every table are these. Slow corners take the kit's wcs resistor, capacitor and bipolar sections, fast corners bcs.

| Corner | Transistors | VDD | Temperature |
|---|---|---|---|
| tt | typical | 1.20 V | 27 C |
| slow_hot | slow | 1.08 V | 85 C |
| slow_cold | slow | 1.08 V | -40 C |
| fast_cold | fast | 1.32 V | -40 C |
| fast_hot | fast | 1.32 V | 85 C |

## Small-signal characteristics

Each value is the worst over the five corners, from the extracted core in the sign-off run.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| S21 at 2.65 GHz | at least 12 dB | 18.08 dB | slow_hot | extracted core |
| S21 at 2.65 GHz, 10 mismatch samples | at least 12 dB | 18.62 dB | tt, sample 10 | extracted core |
| S21 flatness, 2.60 to 2.69 GHz | at most 2 dB (stretch) | 0.14 dB | slow_hot | extracted core |
| Noise figure at 2.65 GHz, protection in place | at most 4.0 dB | 1.66 dB | slow_hot | extracted core |
| S11 at 2.65 GHz | at most -7 dB | -11.25 dB | slow_cold | extracted core |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 1.55 | fast_hot | extracted core |
| RFIN capacitance, all protection with pad and wiring, at 100 MHz | at most 170 fF | 166.7 fF | slow_hot | extracted core |
| Transient gain of a -30 dBm tone after power-up | at least 12 dB | 17.90 dB | slow_hot | extracted core |

| Corner | S21 | S11 | NF | Rollett K | RFIN capacitance |
|---|---|---|---|---|---|
| tt | 18.70 dB | -12.39 dB | 1.37 dB | 1.62 | 148.9 fF |
| slow_hot | 18.08 dB | -11.71 dB | 1.66 dB | 1.70 | 166.7 fF |
| slow_cold | 18.74 dB | -11.25 dB | 1.08 dB | 1.72 | 140.7 fF |
| fast_cold | 19.13 dB | -13.39 dB | 1.06 dB | 1.59 | 140.0 fF |
| fast_hot | 18.61 dB | -14.12 dB | 1.62 dB | 1.55 | 165.8 fF |

![S21, S11 and NF against frequency](lna_frequency.png)

The plot shows S21, S11 and NF from 1 to 5 GHz at the five corners, the extracted core in solid lines and the model in dashed lines (model run). The transistor NF comes from a .noise sweep of the whole LNA in the same run. S-parameters of the extracted LNA from 0.1 to 10 GHz at each corner are written by `make touchstone` as Touchstone files into `build/touchstone/`, for system simulation.

## Supply and enable

Each value is the worst over the five corners, from the sign-off run.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Supply power, IREF included | at most 14 mW | 8.35 mW | tt, worst of 10 mismatch samples | extracted core |
| Protection supply current once VDD has settled | at most 10 uA | 0.127 uA | slow_hot | extracted core |
| Supply current with EN low, IREF included | at most 200 uA | 101.2 uA | fast_hot | extracted core |
| The same after an enabled period | at most 200 uA | 101.2 uA | fast_hot | extracted core |
| Wake-up to within 1 dB of the enabled gain | at most 7 us | 0.141 us | slow_cold | extracted core |

With EN low only the cascode gate is pulled down. The mirror keeps RFIN at its bias, so the stage wakes in about the time of the vcas filter.

## The model

The model (`model/amplifier.py`) computes S21, S11 and NF from 1 to 5 GHz and the response to a CW interferer, from parameters that the model bench takes at the corner from block runs on the extracted core (`model/blocks.py`). These parameters are M1's gm, gate-source capacitance, gate and source capacitance to ground and body effect from the cascode cell's port admittances (with its source at the level that Ls sets and vcas on the bias block), Cout and the drain node's capacitance from the same admittances, the admittances of esd_rfin with the stack well, of the bias at RFIN, of esd_rfout and of the supply node (decap and clamp), the drain noise current of the cascode, the DC I-V of esd_rfin from -3 to +6 V, and the clamp's turn-on delay. The input network uses the match equations of M.-S. Kim and H. Jhon, "An ESD and Interference-Robust Protection Circuit for Cascode Low-Noise Amplifier in CMOS-SOI Technology", Section III, with the protection and the gate's capacitance to ground in shunt. The stage is a two-port degenerated by Ls, cascaded with the passive networks in scikit-rf, and the noise figure is solved from the nodal equations with the source at 290 K. Induced gate noise is not in the model.

| Corner | Model S21 | Transistor S21 | Difference | Model S11 | Transistor S11 | Model NF | Transistor NF |
|---|---|---|---|---|---|---|---|
| tt | 18.84 dB | 18.70 dB | 0.14 dB | -13.77 dB | -12.39 dB | 1.29 dB | 1.37 dB |
| slow_hot | 18.21 dB | 18.08 dB | 0.13 dB | -12.63 dB | -11.71 dB | 1.55 dB | 1.66 dB |
| slow_cold | 18.82 dB | 18.74 dB | 0.08 dB | -12.08 dB | -11.25 dB | 1.02 dB | 1.08 dB |
| fast_cold | 19.29 dB | 19.13 dB | 0.16 dB | -15.29 dB | -13.39 dB | 1.01 dB | 1.06 dB |
| fast_hot | 18.83 dB | 18.61 dB | 0.22 dB | -16.47 dB | -14.12 dB | 1.53 dB | 1.62 dB |

Model figures and the transistor S21 and S11 come from the model run, the transistor NF from the sign-off run. The specification holds the model's S21 within 1.0 dB of the transistors at every corner (model_s21), and the project holds the model's own S21 at 12 dB or more (model_gain). The model reads S11 0.8 to 2.4 dB better than the transistors.

The stage's parameters at three of the corners, from the model run, are these.

| Stage parameter at 2.65 GHz | tt | slow_hot | fast_cold |
|---|---|---|---|
| gm | 62.9 mS | 55.1 mS | 70.8 mS |
| Gate-source capacitance | 249 fF | 239 fF | 264 fF |
| Gate capacitance to ground (wiring, gate to bulk, Miller share) | 98 fF | 96 fF | 101 fF |
| Source capacitance to ground | 75 fF | 83 fF | 68 fF |
| Body transconductance | 10.1 mS | 9.5 mS | 10.5 mS |
| Cout | 491 fF | 540 fF | 442 fF |
| Drain node capacitance | 167 fF | 169 fF | 164 fF |
| Excess noise factor gamma | 0.79 | 0.79 | 0.79 |
| Protection, Im(Y)/omega | 69 fF | 68 fF | 70 fF |
| Real part of the input by equation (1) | 90 ohm | 81 ohm | 99 ohm |
| Resonance by equation (2) | 2.60 GHz | 2.64 GHz | 2.54 GHz |
| Clamp turn-on delay | 2.0 ns | 3.2 ns | 1.4 ns |

The protection's Im(Y)/omega at 2.65 GHz is well below its 100 MHz capacitance, because the cards' series resistance is comparable to the junctions' reactance there. The model takes the admittance as it is at each frequency. Equations (1) and (2) leave out the stage's output conductance, Cgd and the body effect, and are printed as design checks beside the S-parameters, which do not use them.

## CW interferer

The model applies a CW tone at 2.5 GHz from the 50 ohm port, from 0 to 31 dBm of available power. The protection's DC I-V acts as a large-signal conductance (its describing function) at each amplitude, and its mean current shifts RFIN's bias through the bias resistor. Gain, S11 and NF at 2.65 GHz are then taken with the protection's cycle-averaged conductance and its noise in shunt at RFIN. The interferer's noise is the junctions' shot noise seen through the cards' series resistance, plus that resistance's thermal noise. M1's own large-signal behaviour, the junctions' charge and the harmonics of RFIN are not in the model. The clamp's turn-on delay (1.4 to 3.7 ns) is far longer than a quarter of the tone's period (100 ps), so the clamp does not follow the tone, and the upper diode feeds the rail that the decap holds.

| Corner | S21 at 0 dBm | S21 at 30 dBm | NF at 0 dBm | NF at 30 dBm | RFIN highest and lowest at 30 dBm, model | RFIN peak magnitude at 30 dBm, transistors |
|---|---|---|---|---|---|---|
| tt | 18.84 dB | 16.89 dB | 1.30 dB | 2.98 dB | 25.6 V, -18.0 V | 30.2 V |
| slow_hot | 18.19 dB | 16.22 dB | 1.57 dB | 3.42 dB | 25.7 V, -18.1 V | 30.0 V |
| slow_cold | 18.81 dB | 16.85 dB | 1.02 dB | 2.45 dB | 25.4 V, -17.9 V | 30.1 V |
| fast_cold | 19.29 dB | 17.35 dB | 1.01 dB | 2.44 dB | 25.8 V, -18.1 V | 30.3 V |
| fast_hot | 18.81 dB | 16.88 dB | 1.54 dB | 3.39 dB | 26.1 V, -18.3 V | 30.2 V |

The model figures come from the model run. The transistor figure is the cw bench's on the extracted core in the sign-off run (500 ns of interferer). At tt the transient swings from +24.7 V to -30.2 V (plot runs). The model's highest RFIN lies within 1 V of it, but its lowest is 12 V short, because the model's junctions rectify from their DC I-V and lift RFIN's bias by 3.2 V through Rb, where the transient's junctions store each half cycle's charge (the cards' 700 ns transit time) and hardly rectify. Both are an order of magnitude above the 2.6 V limit. The gain and NF under the interferer rest on the cards' forward conduction, which is marked below.

![Gain and NF against interferer level](lna_interferer.png)

## Protection

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Peak RFIN, 30 dBm CW at 2.5 GHz (\*) | at most 2.6 V | 30.30 V | fast_cold | extracted core |
| Peak RFIN, 2 kV HBM, RFIN positive to VSS (PG) (\*) | at most 5.0 V | 332.4 V | slow_hot | extracted core |
| Peak RFIN, 2 kV HBM, RFIN negative to VSS (NG) (\*) | at most 5.0 V | 429.0 V | slow_hot | extracted core |
| Peak RFIN, 2 kV HBM, RFIN positive to VDD (PV) (\*) | at most 5.0 V | 335.4 V | slow_hot | extracted core |
| Peak RFIN, 2 kV HBM, RFIN negative to VDD (NV) (\*) | at most 5.0 V | 430.4 V | slow_hot | extracted core |
| M1's DC gate current at 2.6 V on the gate | at most 3.5 mA | 4.8 uA | fast_hot | extracted core |
| M1's DC gate current at 5.0 V on the gate | at most 13.3 mA | 15.2 uA | fast_hot | extracted core |

(\*) The figure rests on the cards' corner term. Every figure from the sign-off run.

The five protection rows are not met. Each was taken through three recorded attempts at the protection (the first cut, the capacitance budget filled with the most conductance per femtofarad, and the split between the upper diode, the stack and the lower diode set for the worst mode), and each is listed with its best figure in `signoff/pending`. The protection is built from the kit's dantenna and dpantenna cards in 0.48 um square islands (72 Dup, 72 Ds1, 72 Ds2 and 190 Ddn). Its forward paths are about 310 ohm to VSS and VDD and about 440 ohm through Ddn (the schematic's paths bench, scaled to the drawn islands), against about 3 ohm that 5.0 V at 1.33 A would need, so the HBM peaks are set by the HBM source and the CW peak by the source and the input resonance.

These limits of the protection's models must be read with every protection figure.

- The cards are written for reverse bias. Their forward conduction at amperes is that of a series resistance scaled by area and perimeter, far from a real ESD diode's.
- The junction models are coarse at high injection. No conductivity modulation, no snapback and no heating are modelled.
- Each card adds a conduction term for every island corner that carries no capacitance. It is a fit to the kit's corner test structure, and the forward figures of the small islands rest largely on it. The figures marked (\*) above and the model's interferer figures rest on it.
- The stack's n-well to substrate junction and its vertical PNP are in no kit card and in no extraction rule. The well's capacitance is a 30 fF estimate from the drawn well, and its conduction is not modelled.
- ngspice's level-1 diode does not scale the dantenna card's breakdown current by area, so Ddn's reverse branch has a step near 78 mV. The HBM and CW benches pass it only with simulator settings (gmin, rshunt and tolerances), which leave the circuit as it is.

M1's gate oxide is not what holds any peak. Its DC gate current with 2.6 V and 5.0 V on the gate is below 16 uA, against the 0.35 A and 1.33 A that the CW and HBM sources push when a peak meets its limit.

![RFIN in a 2 kV HBM pulse, PG mode](lna_hbm.png)

![RFIN under a 30 dBm CW interferer](lna_cw.png)

## Layout

![lna_core layout](lna_core_layout.png)

The drawn core is 334 by 110 um and holds esd_clamp, esd_rfin and the cascode, abutting left to right on a common Metal3 VSS rail. The RFIN pad is 60 um of TopMetal2 with nothing beneath. Each cell and the assembled core passed the kit's DRC with zero errors and matched their schematics in LVS, in the analog configurations' sign-off runs of the CI of commit 3e1ea6e. The picture is written from the core's GDS by `make layout-plot`. The bias, esd_rfout, decap and the spirals Ld and Ls are not drawn. Ld (6 nH) and Ls (1 nH) are lumped models with Q 10, and a drawn spiral must be checked against them.
