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

## Results

Every figure below comes from the schematic netlists (no block is drawn yet) and was printed by `signoff run signoff/lna.toml` over the five corners of the specification, with 10 mismatch samples at tt for the S21 and power rows. Each value is the worst over the corners, and the corner table of the last run is written to `build/signoff/lna/spec/table.md`. The protection is the third of three recorded attempts (design notes, Attempts at missed limits).

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| S21 at 2.65 GHz | at least 12 dB | 16.41 dB | slow_hot | schematic, `sp` | met |
| S21 in 10 mismatch samples | at least 12 dB | 17.02 dB | tt, sample 2 | schematic, `sp` | met |
| Noise figure at 2.65 GHz | at most 4.0 dB | 1.47 dB | slow_hot | schematic, `noise` | met |
| S11 at 2.65 GHz | at most -7 dB | -12.42 dB | slow_cold | schematic, `sp` | met |
| Peak RFIN under 30 dBm CW | at most 2.6 V | 27.57 V | fast_cold | schematic, `cw` | unmet, three attempts recorded |
| Peak RFIN, HBM PG | at most 5.0 V | 302.7 V | slow_hot | schematic, `hbm_pg` | unmet, three attempts recorded |
| Peak RFIN, HBM NG | at most 5.0 V | 391.2 V | slow_hot | schematic, `hbm_ng` | unmet, three attempts recorded |
| Peak RFIN, HBM PV | at most 5.0 V | 305.7 V | slow_hot | schematic, `hbm_pv` | unmet, three attempts recorded |
| Peak RFIN, HBM NV | at most 5.0 V | 392.6 V | slow_hot | schematic, `hbm_nv` | unmet, three attempts recorded |
| Supply power | at most 14 mW | 8.35 mW in the worst of 10 mismatch samples | tt | schematic, `func` | met |
| Transient gain, tt | at least 12 dB | 16.95 dB | tt | schematic, `func` | met |
| Transient gain, every corner | at least 12 dB | 16.22 dB | slow_hot | schematic, `func` | met |
| Protection supply current | at most 10 uA | 0.131 uA | fast_hot | schematic, `func` | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.64 | fast_hot | schematic, `sp` | met |
| RFIN capacitance | at most 170 fF | 151.7 fF | slow_hot | schematic, `cap` | met |
| Model S21 against transistors | within 1.0 dB | no model yet | | | unmet |
| S21 flatness, 2.6 to 2.69 GHz (stretch) | at most 2 dB | 0.17 dB | slow_hot | schematic, `sp` | met |
| M1's dc gate current at 2.6 V (project) | at most 3.5 mA | 4.6 uA | fast_hot | schematic, `gate` | met |
| M1's dc gate current at 5.0 V (project) | at most 13.3 mA | 14.8 uA | fast_hot | schematic, `gate` | met |
| Supply current with EN low, reference included (project) | at most 200 uA | 100.7 uA | fast_hot | schematic, `enable` | met |
| The same after an enabled period (project) | at most 200 uA | 100.7 uA | fast_hot | schematic, `enable` | met |
| Wake-up to within 1 dB of the enabled gain (project) | at most 7 us | 0.160 us | slow_cold | schematic, `enable` | met |

The rows not met are listed in `signoff/pending`, each with its best figure and the reason. The protection is built from the kit's dantenna and dpantenna cards, which are written for reverse bias. Their forward paths are hundreds of ohms even with the capacitance budget filled with small islands, so the HBM and CW rows miss by two orders of magnitude, and the junction models are coarse at high injection. The stack's n-well to substrate junction and its vertical PNP are in no kit card. The HBM and cw benches reach every corner only with simulator settings that carry ngspice past the dantenna card's reverse knee (design notes, HBM benches and the dantenna knee), and each figure there was compared with a tighter run where one finishes.

The enable bench takes the settled LNA through EN low, high and low. While disabled, only the cascode gate is pulled down and the mirror keeps RFIN at its bias, so the stage wakes in about the time of the vcas filter. The powered benches func and cw start with IREF and EN already up, because a reference raised after the supply would drag RFIN slowly through Ddn's reverse knee, where ngspice 45 stalls.

Records too long for CI are make targets. Their last results are in the design notes.

| Command | What it runs |
|---|---|
| `make cw-record` | the 4 us cw interferer at the five corners (`cw_record` bench of `sweeps/lna_sweeps.toml`) |
| `make crossings` | the shortest benches of every block at the crossings of the specification's ranges |

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, gate of M1, DC-blocked off chip (Cdc 10 pF, Lg 5.6 nH) |
| rfout | output | RF output into 50 ohm, at 0 V behind Cout |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | reference |
| iref | input | 100 uA bias reference from the system |
| en | input | enable, high at VDD |

## Blocks

| Block | File | Contents |
|---|---|---|
| cascode | `xschem/cascode.sch` | M1 and M2, 300 um each in 2 um fingers, Cout 0.49 pF |
| bias | `xschem/bias.sch` | MB 1:75 mirror, Rb 41 kohm rppd, Cf 2 pF, vcas filter, enable pulling vcas down |
| esd_rfin | `xschem/esd_rfin.sch` | 0.48 um square islands: 80 Dup, 80 Ds1, 80 Ds2 and 214 Ddn, stack n-well estimate (25 fF) |
| esd_clamp | `xschem/esd_clamp.sch` | Rt Ct trigger (190 ns), three hv inverters, MN 5000 um hv, and an edge-set hold (Rf Cf near 11 ns, Rh Ch near 760 ns) that keeps the trigger low through an HBM tail |
| esd_rfout | `xschem/esd_rfout.sch` | dpantenna to VDD and dantenna from VSS, 30 um each |
| decap | `xschem/decap.sch` | 20 pF of cap_cmim with a 6.7 ohm and 40 pF damper |
| lna_core | `spice/lna_core.sp` | esd_rfin, cascode, esd_clamp and the RFIN wire loads |
| lna | `spice/lna.sp` | lna_core, bias, esd_rfout, decap, Ls 1 nH and Ld 6 nH |

The lumped inductors are in `spice/inductors.sp`, because the kit has no inductor model. The bench networks (port, supply feed, HBM network) are in `spice/bench_networks.sp`.

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem and the `signoff` sign-off tool. Only a `signoff run` that ends in SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists from xschem and runs `signoff run` on each configuration in `signoff/` |
| `make test` | runs the method cases in `tests/cases`, then `make signoff` |

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. A whole run took 21 minutes on 8 cores. With the island protection the `enable` and `cw` benches take about 5 minutes a corner, so a machine with 2 cores should need about four times as long (an estimate from the run times, not a run).
