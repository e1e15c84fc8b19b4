# Peahold build and checks

CONFIG := signoff/peahold.toml
IVERILOG ?= iverilog
RTL := rtl/peahold_seq_cosim.sv rtl/peahold_seq.sv

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl netlist layout pex layout-png run flow model model-crossing tc-crossing cycle-1ms plots check test signoff clean

all: run

rtl: build/peahold_seq.vvp

# the core's netlist is typed out again on every build
netlist:
	python3 spice/gen_pea_core.py spice/pea_core.spice

build/peahold_seq.vvp: $(RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# the drawn core
layout: build/gds/pea_core.gds

build/gds/pea_core.gds: layout/pea_core.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/pea_core.py

# signoff's extraction of the core, with self-heating off on the npn units, and the
# power-down bench's probes on the nets of the extracted core
pex: build/pex/pea_core.spice build/powerdown_probes.inc

build/powerdown_probes.inc: build/pex/pea_core.spice benches/powerdown_probes.py $(wildcard spice/*.spice)
	python3 benches/powerdown_probes.py --extracted pea_core=build/pex/pea_core.spice $@

build/pex/pea_core.spice: build/gds/pea_core.gds spice/pea_core.spice scripts/no_self_heating.py
	mkdir -p build/pex
	signoff extract signoff/pea_core.toml pea_core -D own_extraction=
	python3 scripts/no_self_heating.py build/extracted/pea_core.spice $@

# the layout plot in the docs
layout-png: layout
	$(KLAYOUT) -r layout/plot.py

# whole circuit at the typical corner
run: rtl netlist pex
	signoff sim $(CONFIG) cycle --corner tt

# the sequencer through the kit's OpenROAD flow, into build/flow
flow:
	python3 flow/flow.py

# the model at every corner, and its plots for the datasheet
model: netlist pex model-crossing
	signoff sim $(CONFIG) model --out build/model -j 2
	python3 model/plots.py build/model/spec/model doc

# Runs outside CI. The worst passives crossing is ss transistors with bcs resistors and
# capacitors and a wcs npn, and the tc bench sweeps its own temperature there.
CROSSING := ss_rc_bcs_hot

model-crossing: netlist pex
	signoff sim crossings/peahold_crossings.toml model --corner $(CROSSING) --out build/model_crossing

tc-crossing: netlist pex
	signoff sim crossings/peahold_crossings.toml tc --corner $(CROSSING) --samples 8 -j 4 --out build/tc_crossing

# the whole circuit at the 1 ms setting, against the model's current at that period
cycle-1ms: rtl netlist pex
	signoff sim $(CONFIG) cycle --corner tt --at period_setting=1 --out build/cycle_1ms

# the datasheet's plots of transistor runs, from the folders of the last make check
plots:
	python3 scripts/datasheet_plots.py build/signoff/peahold --out doc

TESTS = python3 -m pytest -q tests

test:
	$(TESTS)

# every configuration in signoff/, the included limits files excepted, all at once so
# that the short core configuration fills the cores that the whole circuit's last runs leave
SIGNOFF_ALL = status=0; runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & runs="$$runs $$!:$$config"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "signoff run $${run\#*:}"; cat build/$$(basename $${run\#*:} .toml).signoff.log; \
	done; \
	test $$status -eq 0

signoff: rtl netlist pex
	@$(SIGNOFF_ALL)

# The tests run beside signoff: their one simulation takes a core that signoff's runs leave.
check: rtl netlist pex
	@$(TESTS) > build/pytest.log 2>&1 & tests=$$!; \
	( $(SIGNOFF_ALL) ); signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "$(TESTS)"; cat build/pytest.log; \
	test $$signed -eq 0 && test $$tested -eq 0
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
