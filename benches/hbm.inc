* unpowered lna, flat so that ngspice's .probe reaches the block pins
* iref, en and rfout are open, and the deck ties one supply pin to node 0
.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp

* low_band tied on the board to vss, or with low_band=1 to vdd, and floating with its rail.
* a strap chosen by .if, because the untied end left open through 1 tohm or 1 gohm stopped
* hbm_nv or hbm_pv at slow_cold within 30 ns of the pulse. band_strap carries the row's
* value into the .if
.param low_band=0
.param band_strap={low_band}
.if (band_strap == 1)
Rband low_band vdd 1k
.else
Rband low_band vss 1k
.endif

.probe i(xhbm,1) i(xprotect,2) i(xprotect,3)

* simulator settings, not circuit changes: rshunt, reltol and vntol carry the run through
* the dantenna card's reverse knee, where ngspice 45 otherwise stalls (design notes).
* abstol of 1 nA is far below the discharge's 0.5 A. the deck sets the integration method
.options reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e9

* 2 us is five time constants of the loaded discharge and well past the clamp's release
.control
set num_threads=1
tran 0.1n 2u uic
let covered_ns = time[length(time)-1]*1e9
echo "covered_ns = $&covered_ns"

* rfin against the reference pin
let peak_wave = v(rfin)
let peak_from = 0
let peak_to = 2u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_v = peak_value
echo "vpeak_v = $&vpeak_v"

let peak_wave = v($floating_pin)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vfloat_v = peak_value
echo "vfloat_v = $&vfloat_v"

let peak_wave = i(xhbm:zap)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let ipeak_a = peak_value
echo "ipeak_a = $&ipeak_a"

* current per micron of the narrowest metal on esd_rfin's paths to vdd and vss
let metal_up_wave = i(xprotect:vdd)
let metal_down_wave = i(xprotect:vss)
.endc
.include $ROOT/build/layout/esd_rfin_metal.inc
.include $ROOT/benches/methods/metal_current.inc
.control

* largest voltage between any two of the clamp's nodes, which bounds every gate oxide in it
let spread_high = v(vdd)
let spread_low = v(vdd)
let spread_next = v(vss)
.endc
.include $ROOT/benches/methods/spread_step.inc
.control
let spread_next = v(xclamp.trig)
.endc
.include $ROOT/benches/methods/spread_step.inc
.control
let spread_next = v(xclamp.n1)
.endc
.include $ROOT/benches/methods/spread_step.inc
.control
let spread_next = v(xclamp.n2)
.endc
.include $ROOT/benches/methods/spread_step.inc
.control
let spread_next = v(xclamp.gate)
.endc
.include $ROOT/benches/methods/spread_step.inc
.control
let spread_next = v(xclamp.fast)
.endc
.include $ROOT/benches/methods/spread_step.inc
.control
let spread_next = v(xclamp.hold)
.endc
.include $ROOT/benches/methods/spread_step.inc
.control
let peak_wave = spread_high - spread_low
.endc
.include $ROOT/benches/methods/peak.inc
.control
let clamp_oxide_v = peak_value
echo "clamp_oxide_v = $&clamp_oxide_v"
.endc

* the band switch's gate against its bulk, with low_band on either rail
.control
let peak_wave = v(xband.gate) - v(vss)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let switch_gate_v = peak_value
echo "switch_gate_v = $&switch_gate_v"
.endc
