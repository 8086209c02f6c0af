# hone-rx LNA: netlists, characterisation at typical, tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_cg lna_cs lna_buffer lna_bias lna_detector lna_testbus
NETLISTS := $(CELLS:%=build/%.spice)
BENCHES := coil sparam noise cancel twotone startup function
PYTHON ?= python3

.PHONY: all netlists characterise test pytest signoff clean

all: characterise

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/%.spice: xschem/%.sch
	@mkdir -p build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

characterise: netlists
	@mkdir -p build/characterise
	@for bench in $(BENCHES); do \
	  echo "== $$bench (typical)"; \
	  signoff sim signoff/lna.toml $$bench --corner typical > build/characterise/$$bench.log 2>&1 \
	    || { cat build/characterise/$$bench.log; exit 1; }; \
	  grep -E '^[A-Za-z_0-9]+ *= *[-+0-9.eE]+' build/characterise/$$bench.log || true; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
