PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

blocks := cascode bias esd_rfin esd_clamp esd_rfout decap
netlists := $(blocks:%=build/netlist/%.spice)
configurations := $(wildcard signoff/*.toml)
xschemrc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists test cases signoff clean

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

clean:
	rm -rf build
