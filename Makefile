# hoot-gate build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := cg_stage bias_mirror follower tune_bank
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists sim check test signoff crossings plots clean

all: netlists

# Leaf netlists
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists "$(HOME)/.xschem"
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlists $< > build/netlists/$*.log 2>&1 || { cat build/netlists/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Main job: the LNA at tt
sim: netlists
	signoff sim signoff/lna.toml ac noise function --corner tt

# Shortest benches at the range crossings, outside CI
CROSSINGS := ff_hot_low,ff_cold_high,tt_passives_high,tt_passives_low,ss_hot_high,ss_cold_low
crossings: netlists
	signoff sim benches/crossings.toml ac noise bias powerdown function stability --corner $(CROSSINGS)

# Datasheet plots, which need matplotlib
plots: netlists
	$(PYTHON) doc/plots/m1_sweep.py
	$(PYTHON) doc/plots/response.py

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: netlists test signoff

clean:
	rm -rf build
