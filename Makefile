# Peahold build and checks

CONFIG := signoff/peahold.toml
IVERILOG ?= iverilog
RTL := rtl/peahold_seq_cosim.sv rtl/peahold_seq.sv

.PHONY: all rtl run check test signoff clean

all: run

rtl: build/peahold_seq.vvp

build/peahold_seq.vvp: $(RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# whole circuit at the typical corner
run: rtl
	signoff sim $(CONFIG) cycle --corner tt

test:
	python3 -m pytest -q tests

signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: rtl test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
