# hoot-gate build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := cg_stage bias_mirror follower tune_bank esd_rf
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
LAYOUTS := $(foreach leaf,$(LEAVES),build/layout/$(leaf)/$(leaf).mag)
MACRO := build/layout/lna_core/lna_core.mag

.SECONDEXPANSION:
.PHONY: all netlists layout extract sim check test signoff crossings stress absmax views plots clean

all: netlists layout extract

# Python environment with the pinned packages, first on PATH for every recipe and for the
# python3 that signoff's benches call. The path is absolute, so the benches of a fault, which
# signoff runs in a copy of the tree, use this environment too.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Remove the old environment first, so that python3 is the one that PATH gives and not the old
# environment's own.
$(VENV)/installed: requirements.txt
	@echo "python environment in $(VENV)"
	@rm -rf $(VENV)
	@python3 -m venv $(VENV)
	@$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

$(VENV)/installed-plots: requirements-plots.txt $(VENV)/installed
	@echo "plot packages in $(VENV)"
	@$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt -r requirements-plots.txt
	@touch $@

# Netlists, layouts and extraction need no packages (the merge uses the standard library only), so
# a fault's build in a copy of the tree never installs an environment.

# Leaf netlists, and the macro's netlist for LVS
netlists: $(NETLISTS) build/netlists/lna_core.spice

build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists "$(HOME)/.xschem"
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlists $< > build/netlists/$*.log 2>&1 || { cat build/netlists/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# The macro's netlist joins the leaf netlists under the core's own subcircuit.
build/netlists/lna_core.spice: cells/lna_core.spice $(NETLISTS)
	@echo "netlist lna_core"
	@{ echo "* lna_core for LVS, written by make from cells/lna_core.spice and the leaf netlists"; \
		for leaf in $(NETLISTS); do cat $$leaf; echo; done; \
		cat cells/lna_core.spice; } > $@

# Leaf layouts, each drawn by its script in a folder of its own with the kit's device cells, and
# the macro, which places the leaves from their folders
layout: $(LAYOUTS) $(MACRO)

$(MACRO): $(LAYOUTS)

build/layout/%.mag: layout/$$(notdir $$*).tcl
	@mkdir -p $(dir $@)
	@echo "layout $(notdir $*)"
	@cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $(notdir $*).log 2>&1 \
		|| { cat $(notdir $*).log; exit 1; }
	@test -s $@ || { echo "magic wrote no layout for $(notdir $*)"; exit 1; }

# Leaf extractions with parallel device fingers merged, which the LNA's benches simulate
MERGED := $(LEAVES:%=build/merged/%.spice)
extract: $(MERGED)

build/merged/%.spice: build/layout/$$*/$$*.mag build/netlists/%.spice signoff/%.toml
	@echo "extract $*"
	@signoff extract signoff/$*.toml $* > build/extracted.$*.log 2>&1 || { cat build/extracted.$*.log; exit 1; }
	@python3 -m hootgate.merge build/extracted/$*.spice $@

# Main job: the LNA at tt
sim: netlists layout extract $(VENV)/installed
	signoff sim signoff/lna.toml ac noise function --corner tt

# Shortest benches at the range crossings, outside CI
CROSSINGS := ff_hot_low,ff_cold_high,tt_passives_high,tt_passives_low,ss_hot_high,ss_cold_low
crossings: netlists layout extract $(VENV)/installed
	signoff sim benches/crossings.toml ac noise bias powerdown function stability --corner $(CROSSINGS)

# Bias point with the drawn diffusion context of the matched devices, outside CI
stress: netlists layout extract $(VENV)/installed
	signoff sim benches/stress/stress.toml stress stress_old_context --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.6,1.98

# Largest device voltages from -20 to +10 dBm at the input, PD low and high, outside CI
absmax: netlists layout extract $(VENV)/installed
	signoff sim signoff/lna.toml absmax --corner tt,ff_hot -j 2 --out build/signoff/absmax

# Touchstone files of the LNA on the macro's extraction in each band and gain mode, outside CI
# The views bench writes build/views/lna_<corner>_<band>_<mode>.s2p, and the old files go first, so
# a corner that fails leaves none behind.
views: netlists layout extract $(VENV)/installed
	@rm -rf build/views
	signoff sim signoff/lna_core.toml views --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/signoff/views

# Datasheet plots, which need matplotlib and run the extracted LNA through benches/plots/plots.toml,
# and the layout picture, which needs klayout
PYTHON_EXE ?= python3
plots: netlists layout extract $(VENV)/installed-plots
	python3 doc/plots/m1_sweep.py
	python3 doc/plots/response.py
	python3 doc/plots/noise_figure.py
	python3 doc/plots/two_tone.py
	python3 doc/plots/wake_up.py
	python3 doc/plots/noise_budget.py
	$(PYTHON_EXE) doc/plots/layout.py

test: $(VENV)/installed
	python3 -m pytest -q tests

signoff: netlists layout extract $(VENV)/installed
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: netlists layout extract test signoff

clean:
	rm -rf build
