# Peahold build and checks

CONFIG := signoff/peahold.toml
IVERILOG ?= iverilog
RTL := rtl/peahold_seq_cosim.sv rtl/peahold_seq.sv

.PHONY: all rtl netlist run check test signoff clean

all: run

rtl: build/peahold_seq.vvp

# the core's netlist and the power-down probe list are typed out again on every build
netlist:
	python3 spice/gen_pea_core.py spice/pea_core.spice
	python3 benches/powerdown_probes.py benches/powerdown_probes.inc

build/peahold_seq.vvp: $(RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# whole circuit at the typical corner
run: rtl netlist
	signoff sim $(CONFIG) cycle --corner tt

TESTS = python3 -m pytest -q tests

test:
	$(TESTS)

# every configuration in signoff/, the included limits files excepted
SIGNOFF_ALL = for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

signoff: rtl netlist
	@$(SIGNOFF_ALL)

# The tests run beside signoff: their one simulation takes a core that signoff's runs leave.
check: rtl netlist
	@$(TESTS) > build/pytest.log 2>&1 & tests=$$!; \
	( $(SIGNOFF_ALL) ); signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "$(TESTS)"; cat build/pytest.log; \
	test $$signed -eq 0 && test $$tested -eq 0
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
