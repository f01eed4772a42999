PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

blocks := cascode bias esd_rfin esd_clamp esd_rfout decap
netlists := $(blocks:%=build/netlist/%.spice)
configurations := $(wildcard signoff/*.toml)
xschemrc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists test cases signoff crossings cw-record clean

all: netlists

netlists: $(netlists) build/netlist/cascode_reference.sp build/netlist/lna_core.spice

# lna_core with its leaves, for the core's lvs and benches
core_leaves := $(addprefix build/netlist/,esd_rfin.spice cascode.spice esd_clamp.spice)
build/netlist/lna_core.spice: spice/lna_core.sp spice/lna_core_blocks.sp $(core_leaves)
	cat $(core_leaves) > $@
	sed '/^\.include lna_core_blocks.sp/r spice/lna_core_blocks.sp' spice/lna_core.sp | grep -v '^\.include' >> $@

# one cell at a time: parallel xschem runs can cut a netlist short
.NOTPARALLEL:

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(xschemrc) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# m1 and m2 alone, for the cap bench to take m1's own gate out of rfin's admittance
build/netlist/cascode_reference.sp: build/netlist/cascode.spice
	sed -n -e 's/^XM1 [^ ]* [^ ]* [^ ]* [^ ]* /Xreference_m1 reference_inner gate 0 0 /p' \
	  -e 's/^XM2 [^ ]* [^ ]* [^ ]* [^ ]* /Xreference_m2 0 vcas reference_inner 0 /p' $< > $@
	@test $$(grep -c '^Xreference_m[12] .* sg13_lv_nmos ' $@) = 2 || { echo "no m1 and m2 in $<"; rm -f $@; exit 1; }

cases:
	python3 tests/run_cases.py
	python3 tests/fold_cases.py

test: netlists cases
	$(MAKE) signoff

signoff: netlists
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

cw-record: netlists
	@mkdir -p build/sweeps
	-signoff sim sweeps/lna_sweeps.toml cw_record --corner $(corners) --samples 0 -j 5 \
	  --out build/sweeps/cw_record > build/sweeps/cw_record.txt 2>&1
	@cat build/sweeps/cw_record.txt

clean:
	rm -rf build
