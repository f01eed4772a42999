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

Every figure below comes from the schematic netlists (no block is drawn yet) and was printed by `signoff run signoff/lna.toml` over the five corners of the specification, with 10 mismatch samples at tt for the S21 and power rows. Each value is the worst over the corners where the row was measured. The corner table of the last run is written to `build/signoff/lna/spec/table.md`.

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| S21 at 2.65 GHz | at least 12 dB | 16.7 dB (17.1 dB in the worst of 10 mismatch samples at tt) | slow_hot | schematic, `sp` | met |
| Noise figure at 2.65 GHz | at most 4.0 dB | 1.43 dB | slow_hot | schematic, `noise` | met |
| S11 at 2.65 GHz | at most -7 dB | -12.9 dB | fast_cold | schematic, `sp` | met |
| Peak RFIN under 30 dBm CW | at most 2.6 V | 46.7 V at tt; ngspice stops at the interferer's start at slow_cold, fast_cold and fast_hot | tt | schematic, `cw` | unmet |
| Peak RFIN, HBM PG | at most 5.0 V | 1252 V in a run cut at 50 ns (ngspice stops early at slow_hot, fast_hot and slow_cold) | tt | schematic, `hbm_pg` | unmet |
| Peak RFIN, HBM NG, PV, NV | at most 5.0 V | no figure, ngspice stops early | | schematic | unmet |
| Supply power | at most 14 mW | 8.71 mW in the worst of 10 mismatch samples (7.78 mW nominal) | tt | schematic, `func` | met |
| Transient gain, tt | at least 12 dB | 17.0 dB | tt | schematic, `func` | met |
| Transient gain, every corner | at least 12 dB | 16.5 dB | slow_hot | schematic, `func` | met |
| Protection supply current | at most 10 uA | 0.080 uA | fast_hot | schematic, `func` | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 1.61 | fast_hot | schematic, `sp` | met |
| RFIN capacitance | at most 170 fF | 97.1 fF | slow_hot | schematic, `cap` | met |
| Model S21 against transistors | within 1.0 dB | no model yet | | | unmet |
| S21 flatness, 2.6 to 2.69 GHz (stretch) | at most 2 dB | 0.23 dB | slow_hot | schematic, `sp` | met |

The conductance of the RFIN protection at 2.65 GHz, pad and strap included, is 285 to 300 uS over the corners (`cap` bench).

The rows not met are listed in `signoff/pending`, each with its best figure and the reason. A whole run refuses the HBM rows themselves, because their decks leave out the corner's supply and the rows give no reason for it. The HBM figures come from the same decks, run for the gate-conduction rows. The powered benches start with IREF and EN already up, so enable itself is not yet exercised in a transient (see the design notes). The protection is built from the kit's dantenna and dpantenna cards, which are written for reverse bias. Their forward resistance is kilohms, so the HBM and CW rows miss by orders of magnitude, and the junction models are coarse at high injection. The stack's n-well to substrate junction and its vertical PNP are in no kit card.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input, gate of M1, DC-blocked off chip (Cdc 10 pF, Lg 7.5 nH) |
| rfout | output | RF output into 50 ohm, at 0 V behind Cout |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | reference |
| iref | input | 100 uA bias reference from the system |
| en | input | enable, high at VDD |

## Blocks

| Block | File | Contents |
|---|---|---|
| cascode | `xschem/cascode.sch` | M1 and M2, 300 um each in 2 um fingers, Cout 0.49 pF |
| bias | `xschem/bias.sch` | MB 1:75 mirror, Rb 41 kohm rppd, Cf 2 pF, vcas filter, enable switches |
| esd_rfin | `xschem/esd_rfin.sch` | Dup, Ddn, Ds1 and Ds2 as 0.48 um stripes, stack n-well estimate |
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

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. A whole run takes about 32 minutes on 8 cores, most of it in the `cw` bench, whose slow_hot corner does not finish in the 30 minutes that signoff allows a run.
