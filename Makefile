PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

blocks := cascode bias esd_rfin esd_clamp esd_rfout decap
netlists := $(blocks:%=build/netlist/%.spice)
configurations := $(wildcard signoff/*.toml)
xschemrc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists test cases signoff crossings cw-record clean

all: netlists

netlists: $(netlists)

# one cell at a time: parallel xschem runs can cut a netlist short
.NOTPARALLEL:

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(xschemrc) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

cases:
	python3 tests/run_cases.py

test: netlists cases
	$(MAKE) signoff

signoff: netlists
	@status=0; for configuration in $(configurations); do \
	  case $$configuration in *.limits.toml) continue;; esac; \
	  echo "signoff run $$configuration"; \
	  signoff run $$configuration || status=1; \
	done; exit $$status

# each block's shortest benches at the crossings of the specification's ranges, outside ci;
# a missed row or a failed run is written to the record and does not stop the others
crossing_corners := slow_cold fast_low_hot slow_fast_passives fast_slow_passives
crossing_benches := cap sp noise func

crossings: netlists
	@mkdir -p build/sweeps; : > build/sweeps/crossings.txt
	@for corner in $(crossing_corners); do for bench in $(crossing_benches); do \
	  echo "== $$bench at $$corner" | tee -a build/sweeps/crossings.txt; \
	  signoff sim sweeps/lna_sweeps.toml $$bench --corner $$corner --samples 0 >> build/sweeps/crossings.txt 2>&1 \
	    || echo "run failed: $$bench at $$corner" | tee -a build/sweeps/crossings.txt; \
	done; done
	@grep -E '^(row|run failed)' build/sweeps/crossings.txt

# the cw interferer's 4 us record at every corner, outside ci, one corner after another
corners := tt slow_hot slow_cold fast_cold fast_hot
record := build/signoff/lna_sweeps.sim.cw_record/spec/cw_record

cw-record: $(corners:%=build/cw_record/%.log)
	@grep -H 'covered_ns\|vpeak\|exit' $^ || true

build/cw_record/%.log: benches/cw_record.sp benches/powered.inc $(netlists)
	@mkdir -p $(@D)
	start=$$(date +%s); \
	  signoff sim sweeps/lna_sweeps.toml cw_record --corner $* --samples 0 > $@.run 2>&1; \
	  echo "exit $$? after $$(( $$(date +%s) - start )) s" >> $@.run
	-cp $(record)/$*/run.log build/cw_record/$*.ngspice.log
	mv $@.run $@

clean:
	rm -rf build
