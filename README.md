# stoutinput

stoutinput is a 2.65 GHz low-noise amplifier hard macro on IHP SG13G2, the first receive stage of a TD-LTE radio. It is an inductively degenerated cascode with 300 um of sg13_lv input device, an on-chip load spiral and a series output capacitor into 50 ohm. Its input carries an upper diode to VDD, a lower diode from VSS and a stacked pair of two diodes straight to VSS. The stacked pair turns on with the upper diode, so a positive excursion at RFIN reaches ground without waiting for the RC supply clamp.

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

The [datasheet](doc/datasheet.md) gives the pins, the operating conditions and every figure with its source and run, with plots of the main curves.

## Results

Every block is drawn, and every row below is simulated on the extraction of each cell, with the cascode's, the clamp's and the band switch's fingers folded into one device a group (`make extracted`). The figures were printed by a whole `signoff run signoff/lna.toml` over the five corners of the specification on commit 6f2aed8, with 10 mismatch samples at tt for the S21 and power rows, except the HBM NV figures, which come from `signoff sim signoff/lna.toml hbm_nv --corner tt,slow_hot,slow_cold,fast_cold,fast_hot` on the next commits' HBM benches (in the sign-off run hbm_nv stopped at slow_cold on the band strap's 1 tohm, design notes, The HBM benches' band strap), and the func and enable figures, which come from the CI run of 954c1bb after those benches' windows moved to five Rb Cdc after the power-up (design notes, The band change's operating point after the power-up). Each value is the worst over the corners, and the corner table of the last run is written to `build/signoff/lna/spec/table.md`. The rows with low_band at VSS are the specification's band, and the low band's rows run with low_band at VDD. The protection is the third of three recorded attempts, scaled to the capacitance that the drawn macro leaves (70 Dup, 70 Ds1, 70 Ds2 and 180 Ddn islands).

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| S21 at 2.65 GHz | at least 12 dB | 17.39 dB | slow_hot | extracted macro, `sp` | met |
| S21 in 10 mismatch samples | at least 12 dB | 17.83 dB | tt, sample 10 | extracted macro, `sp` | met |
| Noise figure at 2.65 GHz | at most 4.0 dB | 1.73 dB | slow_hot | extracted macro, `noise` | met |
| S11 at 2.65 GHz | at most -7 dB | -14.78 dB | slow_cold | extracted macro, `sp` | met |
| Peak RFIN under 30 dBm CW | at most 2.6 V | no figure: the run stops on the band switch; 30.92 V before it | | extracted macro, `cw` | unmet, out of reach, three attempts recorded |
| Peak RFIN, HBM PG | at most 5.0 V | 344.5 V | slow_hot | extracted macro, `hbm_pg` | unmet, out of reach, three attempts recorded |
| Peak RFIN, HBM NG | at most 5.0 V | 446.4 V | slow_hot | extracted macro, `hbm_ng` | unmet, out of reach, three attempts recorded |
| Peak RFIN, HBM PV | at most 5.0 V | 345.4 V | slow_hot | extracted macro, `hbm_pv` | unmet, out of reach, three attempts recorded |
| Peak RFIN, HBM NV | at most 5.0 V | 447.8 V | slow_hot | extracted macro, `hbm_nv` | unmet, out of reach, three attempts recorded |
| Supply power | at most 14 mW | 8.29 mW in the worst of 10 mismatch samples | tt | extracted macro, `func` | met |
| Transient gain, tt | at least 12 dB | 17.91 dB | tt | extracted macro, `func` | met |
| Transient gain, every corner | at least 12 dB | 17.26 dB | slow_hot | extracted macro, `func` | met |
| Protection supply current | at most 10 uA | 0.152 uA | fast_hot | extracted macro, `func` | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.68 | fast_hot | extracted macro, `sp` | met |
| RFIN capacitance | at most 170 fF | 167.6 fF | slow_hot | extracted macro, `cap` | met |
| Model S21 against transistors | within 1.0 dB | 0.17 dB | fast_hot | model against the extracted macro, `model` | met |
| S21 flatness, 2.6 to 2.69 GHz (stretch) | at most 2 dB | 0.18 dB | slow_hot | extracted macro, `sp` | met |
| M1's dc gate current at 2.6 V (project) | at most 3.5 mA | 4.8 uA | fast_hot | extracted macro, `gate` | met |
| M1's dc gate current at 5.0 V (project) | at most 13.3 mA | 15.2 uA | fast_hot | extracted macro, `gate` | met |
| Supply current with EN low, reference included (project) | at most 200 uA | 101.2 uA | fast_hot | extracted macro, `enable` | met |
| The same after an enabled period (project) | at most 200 uA | 101.2 uA | fast_hot | extracted macro, `enable` | met |
| Wake-up to within 1 dB of the enabled gain (project) | at most 7 us | 0.145 us | slow_cold | extracted macro, `enable` | met |
| The model's own S21 at 2.65 GHz (project) | at least 12 dB | 17.50 dB | slow_hot | model, `model` | met |
| The model's NF against the noise bench (project) | within 0.5 dB | 0.02 dB | slow_hot | model against the extracted macro, `model` | met |
| Supply current before the tone against default options (project) | within 2% | 0.26% | slow_cold | extracted macro, `func` | met |
| The same before EN falls (project) | within 2% | 0.26% | slow_cold | extracted macro, `enable` | met |
| The same before the interferer (project) | within 2% | no figure: the run stops on the band switch | | extracted macro, `cw` | unmet, three attempts recorded |
| The model's probe gain under a 0 dBm blocker against the blocker bench (project) | within 2 dB | see `signoff/pending` | | model against the extracted macro, `blocker` (make blocker) | pending, not run in CI |
| The same under a 20 dBm blocker, tt (project) | within 3 dB | see `signoff/pending` | tt | model against the extracted macro, `blocker_high` (make blocker) | pending, not run in CI |
| Supply current before the 0 dBm blocker against default options (project) | within 2% | see `signoff/pending` | | extracted macro, `blocker` (make blocker) | pending, not run in CI |
| The same before the 20 dBm blocker, tt (project) | within 2% | 2.55% | tt | extracted macro, `blocker_high` (make blocker) | unmet |
| Input 1 dB compression point at 2.65 GHz (project) | at least -25 dBm | not measured | | extracted macro, `compression` | pending, ngspice stops past -20 dBm |
| Largest voltage across the clamp's nodes in HBM (project, four rows) | at most 3.3 V | 2.56 V | NV, slow_hot | extracted macro, `hbm_*` | met |
| Current per um of the narrowest ESD metal in HBM (project, four rows) | at most 0.15 A/um | 0.145 A/um | NG and NV, slow_hot | extracted macro, `hbm_*` | met |

The low band's project rows, all with low_band at VDD and the specification's limits:

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| S21 at 2.30, 2.35 and 2.40 GHz | at least 12 dB | 15.58 dB (2.30 GHz) | fast_hot | extracted macro, `sp` | met |
| S21 in 10 mismatch samples, 2.30 to 2.40 GHz | at least 12 dB | 15.98 dB | tt, sample 10 | extracted macro, `sp` | met |
| NF at 2.30, 2.35 and 2.40 GHz | at most 4.0 dB | 2.02 dB (2.40 GHz) | slow_hot | extracted macro, `noise` | met |
| S11 at 2.30, 2.35 and 2.40 GHz | at most -7 dB | -16.5 dB (2.30 GHz) | fast_cold | extracted macro, `sp` | met |
| S11's minimum from 2.0 to 3.0 GHz | 2.25 to 2.45 GHz | 2.40 GHz | fast_cold | extracted macro, `sp` | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.81 | fast_hot | extracted macro, `sp` | met |
| S21 flatness, 2.30 to 2.40 GHz (stretch) | at most 2 dB | 0.79 dB | fast_cold | extracted macro, `sp` | met |
| Transient gain of a 2.35 GHz tone | at least 12 dB | 16.03 dB | fast_hot | extracted macro, `func` | met |
| Supply current before that tone against default options | within 2% | 0.17% | slow_hot | extracted macro, `func` | met |
| The model's S21 at 2.35 GHz against the transistors | within 1.0 dB | 0.24 dB | fast_hot | model against the extracted macro, `model` | met |
| Band change to the low band, gain at 2.35 GHz within 1 dB | at most 50 us | 0.028 us | slow_cold | extracted macro, `band_change` | met |
| Band change to the high band, gain at 2.65 GHz within 1 dB | at most 50 us | 0.022 us | fast_hot | extracted macro, `band_change` | met |
| Supply current before the band change against default options | within 2% | 0.80% | slow_cold | extracted macro, `band_change` | met |
| Static supply current with EN low | at most 200 uA | 36.7 uA | fast_hot | extracted macro, `disabled` | met |
| The switch's gate against its bulk in HBM PG and PV | at most 3.3 V | 1.68 V (PV) | slow_hot | extracted macro, `hbm_pg`, `hbm_pv` | met |
| x's peak under 30 dBm CW, both bands | at most 3.3 V | no figure: the run stops on the switch; 11.9 V on its schematic | | extracted macro, `cw` | unmet |
| Supply current before the interferer, low band | within 2% | no figure: the run stops on the switch | tt | extracted macro, `cw` | unmet |

The rows not met are listed in `signoff/pending`, each with its best figure and the reason. The protection is built from the kit's dantenna and dpantenna cards, which are written for reverse bias. Their forward paths are hundreds of ohms even with the capacitance budget filled with small islands, so the HBM and CW rows miss by two orders of magnitude, and the junction models are coarse at high injection. The stack's n-well to substrate junction and its vertical PNP are in no kit card. The HBM and cw benches reach every corner only with simulator settings that carry ngspice past the dantenna card's reverse knee (design notes, HBM benches and the dantenna knee), and each figure there was compared with a tighter run where one finishes.

Every powered transient bench takes an operating point under ngspice's default options before it sets its own, and project rows hold the supply current just before its stimulus within 2% of it. The cw bench cannot pass the dantenna card's reverse knee without gmin=1e-7, which pulls RFIN down through Rb and leaves the LNA a few percent of its current before the interferer, so its cw figure is that of an unbiased LNA and its row stays open (design notes, Operating points under simulator options). With the band switch in place the cw bench stops within 1.5 ns of the interferer at every corner: RFIN's swing of some 24 V drives the switch's node far below VSS, and ngspice does not carry the switch's conduction (design notes, The cw bench stops on the drawn switch). At the specification's 2.6 V the band switch's own bench holds x within the hv devices' rating (`signoff/band_switch.toml`).

The enable bench takes the settled LNA through EN low, high and low. While disabled, only the cascode gate is pulled down and the mirror keeps RFIN at its bias, so the stage wakes in about the time of the vcas filter. The powered benches func and cw start with IREF and EN already up, because a reference raised after the supply would drag RFIN slowly through Ddn's reverse knee, where ngspice 45 stalls.

Records too long for CI are make targets. Their last results are in the design notes.

| Command | What it runs |
|---|---|
| `make cw-record` | the 4 us cw interferer at the five corners in both bands (`cw_record` bench of `sweeps/lna_sweeps.toml`) |
| `make crossings` | the shortest benches of every block at the crossings of the specification's ranges |
| `make interferer` | the model bench with its blocker sweep (`model_interferer` of `sweeps/lna_sweeps.toml`) at the five corners, with the model's gain, NF and RFIN peak from 0 to 31 dBm of CW at 2.5 GHz, recorded in `build/sweeps/interferer.md` |
| `make blocker` | the blocker bench at 0, 10, 20 and 30 dBm at the five corners, with the model's probe gain beside each run, recorded with any stopped run in `build/sweeps/blocker.md` (`sweeps/blocker_sweeps.toml`, esd_rfin's islands folded) |
| `make supply-ramp` | the power-up with supply ramps of 1 ns to 1 us, the clamp's current and release (`supply_ramp` bench) |
| `make startup` | the power-up with IREF rising with the supply and after it, recorded with the node where each run stops (`startup` bench) |

## Model

`model/` holds the Python model of the LNA (numpy, scipy and scikit-rf, pinned in `model/requirements.txt`). The model bench (`model/bench.py`, the `model` bench of `signoff/lna.toml`) runs the blocks on the extracted core at the corner (`model/blocks.py`), takes the stage's parameters from the cascode cell's port admittances, the admittances of the protection, the bias, the output protection and the supply node, the protection's DC I-V and the clamp's turn-on delay, and then computes S21, S11 and NF from 1 to 5 GHz and the response to a CW interferer (`model/amplifier.py`). It also simulates the whole LNA for the transistor S21 that the model is held to, and runs the noise bench's deck for the transistor NF that the model's NF is held to within 0.5 dB (the project row model_noise). Under a 2.5 GHz blocker the model solves the stage at three harmonics from the cascode cell's tabulated drain current and takes the protection from transient block runs at 0 and 20 dBm. Those runs take some five CPU minutes a corner and no row rests on them, so the model bench of `signoff/lna.toml` computes the small-signal figures alone, and the same bench with `--interferer` (`model_interferer` of `sweeps/lna_sweeps.toml`) adds the blocker sweep for `make interferer` and `make plots`. `model/blocker_model.py`, the post script of the blocker benches, computes the model's probe gain at each transistor run's own level and corner. The datasheet gives the model's equations, its parameters at the corners and its agreement with the transistors.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, gate of M1, DC-blocked off chip (Cdc 10 pF, Lg 8.0 nH) |
| rfout | output | RF output into 50 ohm, at 0 V behind Cout |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | reference |
| iref | input | 100 uA bias reference from the system |
| en | input | enable, high at VDD |
| low_band | input | band select, static: VSS for 2.60 to 2.69 GHz, VDD for 2.30 to 2.40 GHz |

## Blocks

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| cascode | `xschem/cascode.sch` | `layout/cascode.tcl` | M1 and M2, 300 um each in 30 fingers of 10 um sharing the inner diffusion, Cout 0.49 pF |
| bias | `xschem/bias.sch` | `layout/bias.tcl` | MB one 5 um finger, Rb 41 kohm rppd in two segments, Cf 2 pF, vcas filter, enable pulling vcas down |
| esd_rfin | `xschem/esd_rfin.sch` | `layout/esd_rfin.tcl` | 60 um TopMetal2 pad, strap, 0.48 um square islands: 70 Dup, 70 Ds1, 70 Ds2 and 180 Ddn |
| esd_clamp | `xschem/esd_clamp.sch` | `layout/esd_clamp.tcl` | Rt Ct trigger (190 ns), three hv inverters, MN 5000 um hv, an edge-set hold (Rf Cf near 11 ns, Rh Ch near 760 ns) that keeps the trigger low through an HBM tail, and the rail device MR, 3000 um hv with its gate on VSS, which returns a floating VSS to VDD |
| esd_rfout | `xschem/esd_rfout.sch` | `layout/esd_rfout.tcl` | dpantenna to VDD and dantenna from VSS, 30 um each, and the 60 um RFOUT pad |
| decap | `xschem/decap.sch` | `layout/decap.tcl` | 20 pF of cap_cmim with a 6.7 ohm and 40 pF damper, twelve 34 by 98 um capacitors in one row |
| band_switch | `xschem/band_switch.sch` | `layout/band_switch.tcl` | Cband 0.22 pF of cap_cmim from M1's gate to x, Mswitch 360 um hv from x to M1's source with its gate on low_band through Rgate 20 kohm, Cgate 0.6 pF holding that gate to the source at RF, Rhold 41 kohm holding x at VDD while off |
| lna_core | `spice/lna_core.sp` | `layout/lna_core.tcl` | all seven blocks, abutting |
| lna | `spice/lna.sp` | not drawn | lna_core, Ls 1 nH, Ld 6 nH and the stack well's estimate (30 fF) |

The lumped inductors are in `spice/inductors.sp`, because the kit has no inductor model. The bench networks (port, supply feed, HBM network) are in `spice/bench_networks.sp`.

## Layout

![lna_core](doc/lna_core_layout.png)

The core is 936.3 by 110 um: decap, esd_clamp, esd_rfin, band_switch, cascode, bias and esd_rfout abut left to right on Metal3 rails, VSS from y 0 to 10 and VDD from y 100 to 110. The RFIN strap runs on TopMetal1 from the pad over the diode arrays and over Cband into M1's gate, M1's gate bus meets Rb's end at the cascode's right edge, and RFOUT crosses over the bias on TopMetal2 to its pad. That bridge and a VDD rail over the cascode are the only metal of lna_core's own. `make layout` draws every cell with the kit's device generators in one Magic run of `layout/lna_core.tcl` and writes the GDS to `build/layout/`. `layout/protection.tcl` holds the drawing helpers (pad, diode arrays, rings, rails and ports) that esd_rfin and esd_rfout share. `layout/finish_gds.py` then adds what Magic leaves out (EXTBlock over the rppd resistors and the mark over each whole pad) and splits each cell's GDS from the core's. The picture above is written from that GDS by `make layout-plot`.

Each drawn block and the assembled core has a configuration of kind analog, with DRC in the kit's KLayout deck, LVS and extraction, and one row on the block alone (two on the core, three on the band switch).

| Configuration | Row | Limit |
|---|---|---|
| `signoff/esd_rfin.toml` | protection_cap, esd_rfin alone with its pad, strap and diodes | at most 145 fF |
| `signoff/cascode.toml` | cascode_gm at 100 MHz, gate at 0.62 V | at least 46 mS |
| `signoff/esd_clamp.toml` | clamp_off, clamp current 10 us after a 10 ns supply edge | at most 1 uA |
| `signoff/bias.toml` | bias_rb, Rb seen from vg with the mirror at 100 uA | 33 to 60 kohm |
| `signoff/esd_rfout.toml` | rfout_forward, the smaller diode's forward current 1.5 V beyond a rail through 50 ohm | at least 30 uA |
| `signoff/decap.toml` | decap_capacitance, VDD to VSS at 10 MHz | at least 52 pF |
| `signoff/band_switch.toml` | band_on_cap, the capacitance at g with the switch closed | at least 150 fF |
| `signoff/band_switch.toml` | switch_hold, x's mean against VDD with 2.0 V of 2.5 GHz swing at g, switch open | at least 0.9 |
| `signoff/band_switch.toml` | switch_peak, x's peak in the same swing | at most 3.3 V |
| `signoff/lna_core.toml` | core_input_cap, RFIN of the assembled core in operation | at least 400 fF |
| `signoff/lna_core.toml` | core_rfin_cap, RFIN of the assembled core less M1's gate, Rb and the band switch as drawn | at most 170 fF |

The lna benches and the core's configuration simulate the cascode, the clamp and the assembled core from `build/folded/`, where `layout/fold_fingers.py` has folded Magic's finger-by-finger transistors back into one device a group with summed widths, junction areas and perimeters. Finger by finger the kit's model gives the input device 32% more gate capacitance, and the transients would take many times longer (design notes, Fingers simulated one by one). The same script writes esd_rfin with its identical islands as one instance of the kit's card a group (m set to the count), which only the blocker sweeps use: ngspice adds gmin once an instance, and the cw bench's gmin carries Ddn's reverse knee only across the 180 separate islands (design notes, The blocker sweeps on folded islands). The cells that the lna configuration and the blocker sweeps share are in `signoff/parts/macro_cells.toml`, and each names its own esd_rfin.

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Magic, KLayout's Python module (`PYTHON_EXE`) and the `signoff` sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make netlists` | writes the schematic netlists from xschem into `build/netlist/` |
| `make layout` | draws the core in Magic and writes its GDS and each cell's into `build/layout/`, with the narrowest metal of esd_rfin's ESD paths in `build/layout/esd_rfin_metal.inc` |
| `make extracted` | extracts the cascode, the clamp, the band switch and the assembled core and folds their fingers into `build/folded/` |
| `make layout-plot` | writes `doc/lna_core_layout.png` from the core's GDS |
| `make signoff` | builds all of the above and runs `signoff run` on each configuration in `signoff/` |
| `make venv` | installs the model's pinned packages from PyPI into `build/venv` |
| `make touchstone` | writes the S-parameters of the extracted LNA from 0.1 to 10 GHz at the five corners into `build/touchstone/`, one set with port 1 ahead of Cdc and Lg and one at the RFIN pin, each with low_band at VSS and at VDD |
| `make plots` | runs the model bench with its blocker sweep at the five corners and the hbm_pg bench at tt, and writes the datasheet's plots and band tables into `doc/` |
| `make test` | runs the method and fold cases and the model's tests in `tests/`, then `make signoff` |

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. A whole run in a fresh clone of 954c1bb, with an empty HOME and a read-only copy of the shared folder beside it, took 26.7 minutes on 8 cores, 14.8 minutes of it the lna's spec check and 52 s its three planted faults. The run of a1e724f took 51.4 minutes, because the model bench then ran the protection's blocker runs at every corner in the spec check and in the planted fault spiral_values_swapped (design notes, CI time with the band mode). The lna benches' five corners run side by side, so a machine with 2 cores should need about three to four times as long for the spec check (an estimate from these runs, not a run).
