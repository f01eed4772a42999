PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

blocks := cascode bias esd_rfin esd_clamp esd_rfout decap band_switch
netlists := $(blocks:%=build/netlist/%.spice)
configurations := $(wildcard signoff/*.toml)
xschemrc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
magicrc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

drawn := decap esd_clamp esd_rfin band_switch cascode bias esd_rfout
layouts := $(drawn:%=build/layout/%.gds) build/layout/lna_core.gds
folded := $(addprefix build/folded,/cascode.spice /esd_clamp.spice /esd_rfin.spice /band_switch.spice /lna_core.spice)

.PHONY: all netlists layout extracted layout-plot venv test cases signoff crossings cw-record interferer blocker supply-ramp startup plots touchstone clean

all: netlists

netlists: $(netlists) build/netlist/lna_core.spice

# lna_core with its leaves, for the core's lvs and benches
core_leaves := $(netlists)
build/netlist/lna_core.spice: spice/lna_core.sp spice/lna_core_blocks.sp $(core_leaves)
	cat $(core_leaves) > $@
	sed '/^\.include lna_core_blocks.sp/r spice/lna_core_blocks.sp' spice/lna_core.sp | grep -v '^\.include' >> $@

# the model's packages, pinned with every dependency, in a python of the project's own
venv := build/venv
python := $(venv)/bin/python

venv: $(venv)/installed

$(venv)/installed: model/requirements.txt
	python3 -m venv $(venv)
	$(python) -m pip install --quiet --no-deps --require-virtualenv -r model/requirements.txt
	touch $@

# one cell at a time: parallel xschem runs can cut a netlist short
.NOTPARALLEL:

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(xschemrc) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# one magic run draws every cell and writes the core; magic leaves rppd's extblock and the
# whole pad's mark out, and the leaves' gds are split from the finished core
layout: $(layouts)

$(layouts) &: $(wildcard layout/*.tcl) layout/finish_gds.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(magicrc) layout/lna_core.tcl < /dev/null
	$(PYTHON_EXE) layout/finish_gds.py build/layout/lna_core.gds $(drawn)

# the committed picture of the core for the readme
layout-plot: build/layout/lna_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/lna_core_layout.png

# magic's finger-by-finger transistors folded back, one device a group, and esd_rfin's islands
# one instance of the card a group, for the lna benches
extracted: $(folded) build/folded/cascode_reference.sp build/folded/band_switch_reference.sp

build/folded/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml layout/fold_fingers.py
	signoff extract signoff/$*.toml $*
	@mkdir -p $(@D)
	python3 layout/fold_fingers.py build/extracted/$*.spice $@

# the assembled core from its drawn part alone, because its sign-off configuration names the
# folded netlist that this writes
build/folded/lna_core.spice: build/layout/lna_core.gds build/netlist/lna_core.spice layout/lna_core.toml layout/fold_fingers.py
	signoff extract layout/lna_core.toml lna_core
	@mkdir -p $(@D)
	python3 layout/fold_fingers.py build/extracted/lna_core.spice $@

# the band switch from its drawn part alone, because its sign-off configuration names the folded
# netlist that this writes
build/folded/band_switch.spice: build/layout/band_switch.gds build/netlist/band_switch.spice layout/band_switch.toml layout/fold_fingers.py
	signoff extract layout/band_switch.toml band_switch
	@mkdir -p $(@D)
	python3 layout/fold_fingers.py build/extracted/band_switch.spice $@

# m1 and m2 as simulated, on nets of their own, for the cap bench to take m1's own gate out
build/folded/cascode_reference.sp: build/folded/cascode.spice
	awk '$$6 == "sg13_lv_nmos" && ($$3 == "g" || $$3 == "vcas") { \
	  line = "Xreference_" NR; \
	  for (i = 2; i <= 5; i++) line = line " " ($$i == "g" ? "gate" : $$i == "vcas" ? "vcas" : $$i == "inner" ? "reference_inner" : "0"); \
	  for (i = 6; i <= NF; i++) line = line " " $$i; print line }' $< > $@
	@test $$(grep -c ' sg13_lv_nmos ' $@) = 2 || { echo "no single m1 and m2 in $<"; rm -f $@; exit 1; }

# the band capacitor and its switch as simulated, for the cap benches to take out with m1's gate;
# every capacitor of the extraction stays but those on g, which is rfin's own wiring and counts
build/folded/band_switch_reference.sp: build/folded/band_switch.spice
	awk '/^\.subckt band_switch / { $$2 = "band_switch_reference" } /^\.ends/ { $$0 = ".ends band_switch_reference" } \
	  /^C/ && ($$2 == "g" || $$3 == "g") { next } { print }' $< > $@
	@test $$(grep -c ' cap_cmim ' $@) = 2 -a $$(grep -c ' sg13_hv_nmos ' $@) = 1 -a $$(grep -c '^\.subckt band_switch_reference ' $@) = 1 || \
	  { echo "no band capacitor, gate capacitor and single switch in $<"; rm -f $@; exit 1; }

cases: venv
	python3 tests/run_cases.py
	python3 tests/fold_cases.py
	python3 tests/compression_cases.py
	python3 tests/blocker_record_cases.py
	$(python) tests/model_equations.py
	$(python) tests/model_large_signal.py
	$(python) tests/model_noise.py
	$(python) tests/model_slips.py
	$(python) tests/model_measurements.py
	$(python) tests/model_bench.py
	$(python) tests/model_plots.py

test: netlists cases
	$(MAKE) signoff

signoff: netlists layout extracted venv
	@status=0; for configuration in $(configurations); do \
	  case $$configuration in *.limits.toml) continue;; esac; \
	  echo "signoff run $$configuration"; \
	  signoff run $$configuration || status=1; \
	done; exit $$status

# records too long for ci, each run once with its corners side by side; a missed row or a
# failed run is written to the record and does not stop the make
crossing_corners := slow_cold,fast_low_hot,slow_fast_passives,fast_slow_passives
crossing_benches := cap sp noise gate func enable
corners := tt,slow_hot,slow_cold,fast_cold,fast_hot

crossings: netlists
	@mkdir -p build/sweeps
	-signoff sim sweeps/lna_sweeps.toml $(crossing_benches) --corner $(crossing_corners) --samples 0 \
	  --out build/sweeps/crossings > build/sweeps/crossings.txt 2>&1
	@grep -E '^row' build/sweeps/crossings.txt

# both bands: with low_band at vss the band switch is off and its node rides on rfin
cw-record: netlists
	@mkdir -p build/sweeps
	-signoff sim sweeps/lna_sweeps.toml cw_record --corner $(corners) --at low_band=0,1 --samples 0 -j 5 \
	  --out build/sweeps/cw_record > build/sweeps/cw_record.txt 2>&1
	@cat build/sweeps/cw_record.txt

# the model's interferer sweep at the five corners, block runs included; the record keeps
# a failed corner as a failed line
interferer: netlists layout extracted venv
	@mkdir -p build/sweeps
	-signoff sim sweeps/lna_sweeps.toml model_interferer --corner $(corners) --samples 0 -j 5 \
	  --out build/sweeps/model > build/sweeps/model.txt 2>&1
	-$(python) model/record.py build/sweeps/model > build/sweeps/interferer.md
	@cat build/sweeps/model.txt build/sweeps/interferer.md

# the probe under the blocker at four levels and five corners; a stopped run is a row of the record
blocker_levels := 0,10,20,30

blocker: netlists layout extracted
	@mkdir -p build/sweeps
	-signoff sim sweeps/blocker_sweeps.toml blocker --corner $(corners) --at blocker_dbm=$(blocker_levels) \
	  --samples 0 -j 4 --out build/sweeps/blocker > build/sweeps/blocker.txt 2>&1
	python3 sweeps/blocker_record.py build/sweeps/blocker.txt --corners $(corners) \
	  --levels $(blocker_levels) > build/sweeps/blocker.md
	@cat build/sweeps/blocker.md

# the clamp under supply ramps of 1 ns to 1 us at the five corners; the record keeps a failed run
supply_ramps := 1e-9,1e-7,3e-7,1e-6

supply-ramp: netlists layout extracted
	@mkdir -p build/sweeps
	-signoff sim sweeps/lna_sweeps.toml supply_ramp --corner $(corners) --samples 0 --at supply_ramp=$(supply_ramps) \
	  -j 5 --out build/sweeps/supply_ramp > build/sweeps/supply_ramp.txt 2>&1
	@cat build/sweeps/supply_ramp.txt

# power-up with the reference rising with the supply and 100 ns after its ramp; ngspice stops on
# ddn's reverse knee, and the record keeps the time and node of each stop
startup: netlists layout extracted
	@mkdir -p build/sweeps
	-signoff sim sweeps/lna_sweeps.toml startup --corner $(corners) --samples 0 --at reference_delay=0,2e-7 \
	  -j 5 --out build/sweeps/startup > build/sweeps/startup.txt 2>&1
	@cat build/sweeps/startup.txt
	@grep -H "Timestep too small" build/sweeps/startup/spec/startup/*/run.log || echo "no run stopped"

# the datasheet's plots: the model bench at the five corners with the transistor blocker record of
# make blocker over it, and one hbm waveform at tt
comma := ,
model_runs := build/sweeps/model/spec/model_interferer
hbm_run := build/sweeps/hbm_pg/spec/hbm_pg/tt

plots: netlists layout extracted venv
	signoff sim sweeps/lna_sweeps.toml model_interferer --corner $(corners) --samples 0 -j 5 --out build/sweeps/model
	@# the band plots and the datasheet's band tables need the model runs alone
	$(python) model/plots.py --band $(model_runs) --run "model bench of make plots, commit $$(git describe --always --dirty)" \
	  --datasheet doc/datasheet.md --out doc
	@# the hbm_pg row is missed, so signoff sim exits 1 there; plots.py fails on a missing or cut
	@# waveform. the cw bench stops on the band switch, so doc/lna_cw.png stays the last one drawn
	-signoff sim sweeps/lna_sweeps.toml hbm_pg --corner tt --samples 0 --out build/sweeps/hbm_pg
	$(python) model/plots.py --model $(model_runs) --blocker build/sweeps/blocker.txt --hbm $(hbm_run) \
	  --out doc

# the lna's s-parameters at each corner, 0.1 to 10 GHz, for system simulation: lna_CORNER.s2p with
# port 1 ahead of cdc and lg, lna_pins_CORNER.s2p with port 1 at the rfin pin, and lna_low_CORNER.s2p
# and lna_pins_low_CORNER.s2p with low_band at vdd
touchstone_jobs ?= 5

touchstone: netlists layout extracted venv
	signoff sim sweeps/lna_sweeps.toml touchstone --corner $(corners) --samples 0 -j $(touchstone_jobs) \
	  --out build/sweeps/touchstone
	signoff sim sweeps/lna_sweeps.toml touchstone --corner $(corners) --samples 0 --at low_band=1 \
	  -j $(touchstone_jobs) --out build/sweeps/touchstone_low
	@mkdir -p build/touchstone
	for corner in $(subst $(comma), ,$(corners)); do \
	  for name in lna lna_pins; do \
	    cp build/sweeps/touchstone/spec/touchstone/$$corner/$$name.s2p build/touchstone/$${name}_$$corner.s2p || exit 1; \
	  done; \
	  for name in lna_low lna_pins_low; do \
	    cp build/sweeps/touchstone_low/spec/touchstone/$${corner}_low_band_1.0/$$name.s2p \
	      build/touchstone/$${name}_$$corner.s2p || exit 1; \
	  done; \
	done

clean:
	rm -rf build
