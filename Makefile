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

test:
	python3 -m pytest -q tests

signoff: rtl netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: rtl netlist test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
