# hone-rx LNA: netlists, characterisation at typical, tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_cg lna_cs lna_buffer lna_bias lna_detector lna_testbus
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all netlists layout layout-png pins route-table route-check plots characterise test pytest signoff clean cancel-without-cs headroom precharge crossings sequencer flow model-records detector-mismatch

all: characterise

netlists: $(NETLISTS) build/lna_core.spice build/test_sequencer_cosim.vvp

# the test sequencer compiled for ngspice's d_cosim, which the function bench runs
build/test_sequencer_cosim.vvp: benches/test_sequencer_cosim.sv rtl/test_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -s test_sequencer_cosim -o $@ $^

# schematic of the drawn core: its three leaf cells and the core level
build/lna_core.spice: build/lna_cg.spice build/lna_cs.spice build/lna_buffer.spice spice/lna_core.spice
	cat $^ > $@

# the drawn core: Magic writes the GDS, then rppd bodies get their EXTBlock
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl layout/units.tcl layout/routes.tcl layout/cg_stage.tcl layout/cs_stage.tcl layout/buffer_stage.tcl layout/extblock.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/lna_core_magic.gds $@

# the picture of the core in doc/, committed with this generator (needs matplotlib)
layout-png: build/layout/lna_core.gds
	$(PYTHON) layout/render.py $< doc/lna_core_layout.png

# the core's pins, for the datasheet's pin table
pins: build/layout/lna_core.gds
	$(PYTHON) layout/pins.py $<

# current density of every route piece at the fast_cold and hot-crossing
# currents, and each supply return's drop at slow_hot, from the layout's route
# book and the stage currents of the headroom record
route-table: build/layout/lna_core.gds
	$(PYTHON) scripts/route_table.py build/layout/lna_core_routes.txt doc/records/headroom.txt

# A check of the route book against a resistance extraction, net by net from
# the pin to its terminals. Only these nets are read: the whole-core figures of
# such an extraction are not to be trusted.
route-check: build/layout/lna_core.gds build/lna_core.spice
	@printf '%s\n' 'include = "signoff/core.limits.toml"' '[library]' 'cells = ["lna_core"]' \
	  'layout = "build/layout/lna_core.gds"' 'schematic = "build/lna_core.spice"' \
	  '[[cell]]' 'name = "lna_core"' 'parasitics = "rc"' > build/route_check.toml
	signoff extract build/route_check.toml lna_core
	$(PYTHON) scripts/net_resistance.py build/extracted/lna_core.spice rfin outp outn vdd vss
	@echo "rfin to the CG sources alone:"; $(PYTHON) scripts/net_resistance.py build/extracted/lna_core.spice rfin --model nmos
	@grep '^# lumped target' build/layout/lna_core_routes.txt

# the datasheet's curves, committed with their generators (they need matplotlib)
plots: netlists layout layout-png
	$(PYTHON) scripts/plot_curves.py doc/lna_curves.png
	$(PYTHON) scripts/plot_detector.py doc/lna_detector.png

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/%.spice: xschem/%.sch
	@mkdir -p build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

# Every bench of signoff/lna.toml at typical, nominal only, in one signoff sim
# call on JOBS cores. A bench that gives no value fails the target.
BENCHES = $(shell $(PYTHON) -c "import tomllib; print(' '.join(bench['name'] for bench in tomllib.load(open('signoff/lna.toml', 'rb'))['bench']))")
characterise: netlists layout
	@mkdir -p build
	@echo "signoff sim signoff/lna.toml $(BENCHES) --corner typical --samples 0 -j $(JOBS)"
	@signoff sim signoff/lna.toml $(BENCHES) --corner typical --samples 0 -j $(JOBS) \
	  --out build/characterise > build/characterise.log 2>&1; status=$$?; \
	  grep -v '^row \|^Not a sign-off' build/characterise.log; echo; \
	  cat build/characterise/spec/table.md || status=1; \
	  if [ $$status -ne 0 ] || grep -q 'not measured' build/characterise/spec/table.md; then \
	    echo "characterise: a bench gave no value or a row failed, see build/characterise.log" >&2; exit 1; fi

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the list of what is not met yet
signoff: netlists layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# test sequencer: testbench and reset test in Icarus, and the stock flow
sequencer:
	scripts/sequencer_bench.sh

flow:
	flow/run.sh

clean:
	rm -rf build

# Recorded run: the cancellation figure of a copy whose CS path is removed, nominal
cancel-without-cs: netlists layout
	rm -rf build/without-cs && mkdir -p build/without-cs
	git ls-files | tar -cf - -T - | tar -xf - -C build/without-cs
	cd build/without-cs && patch -p1 -s < ../../tests/cases/cancel_without_cs.patch && $(MAKE) -s netlists layout
	# the copy misses the row by design, so its verdict is not the result here
	cd build/without-cs && signoff sim signoff/lna.toml cancel --corner typical --schematic --samples 0 > cancel.log 2>&1 || true
	@grep -o 'cg_noise_ratio_pct=[^,]*' build/without-cs/cancel.log \
	  | awk -F'[=.]' '{ print "without the CS path: " $$0; exit !($$2 >= 90) }'

# Recorded run: Vds - Vdsat of every stacked core device at every corner and at
# the two hot low-supply crossings, nominal and 20 mismatch samples each, on the
# schematic (the extracted core can't be probed)
CORNERS := typical slow_hot slow_cold fast_cold
HOT_LOW_CROSSINGS := slow_hot_fast_passives fast_hot_low
headroom: netlists layout
	@mkdir -p doc/records
	@{ echo "# Written by make headroom: signoff sim benches/headroom.toml headroom --schematic -j 2 at each corner, and signoff sim benches/crossings.toml headroom --schematic -j 2 at each hot low-supply crossing, nominal and --samples 20"; \
	  for corner in $(CORNERS); do \
	    signoff sim benches/headroom.toml headroom --schematic -j 2 --corner $$corner 2>&1 | grep '^headroom' || exit 1; \
	    signoff sim benches/headroom.toml headroom --schematic -j 2 --corner $$corner --samples 20 2>&1 | grep '^headroom' || exit 1; \
	  done; \
	  for corner in $(HOT_LOW_CROSSINGS); do \
	    signoff sim benches/crossings.toml headroom --schematic -j 2 --corner $$corner 2>&1 | grep '^headroom' || exit 1; \
	    signoff sim benches/crossings.toml headroom --schematic -j 2 --corner $$corner --samples 20 2>&1 | grep '^headroom' || exit 1; \
	  done; } > doc/records/headroom.txt
	@cat doc/records/headroom.txt

# Recorded run: the test-mode reads with atb precharged to 0 V and to vdd at
# typical, whose predicted gains must agree
precharge: netlists layout
	@mkdir -p doc/records
	@{ echo "# Written by make precharge: signoff sim signoff/lna.toml function --corner typical --at precharge=0,1.2 -j 2 (atb precharged to 0 V and to vdd)"; \
	  signoff sim signoff/lna.toml function --corner typical --at precharge=0,1.2 -j 2 2>&1 | grep '^function' || exit 1; \
	  for level in 0.0 1.2; do \
	    post=build/signoff/lna.sim.function/spec/function/typical_precharge_$$level/post.log; \
	    test -s $$post || exit 1; echo "function typical precharge=$$level, post step:" $$(cat $$post); \
	    echo "function typical precharge=$$level, reads of atb:" $$(grep '^atb_' $$(dirname $$post)/run.log | sed 's/ = /=/'); \
	  done; \
	} > doc/records/precharge.txt
	@cat doc/records/precharge.txt

# Recorded run: the crossings beyond the sign-off corners, each block's
# shortest bench and the function bench, once, every run of a call side by side
CROSSINGS := slow_cold_high fast_hot_low slow_hot_fast_passives slow_fast_passives fast_slow_passives
comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_LIST := $(subst $(space),$(comma),$(CROSSINGS))
crossings: netlists layout
	@mkdir -p doc/records
	@{ echo "# Written by make crossings: signoff sim benches/crossings.toml BENCH --corner $(CROSSING_LIST) -j $(JOBS), the start-up at ramps of 0.1 and 100 us, the headroom with --schematic"; \
	  signoff sim benches/crossings.toml sparam noise supply detector function --corner $(CROSSING_LIST) -j $(JOBS) 2>&1 \
	    | grep '^sparam\|^noise\|^supply\|^detector\|^function' || exit 1; \
	  signoff sim benches/crossings.toml startup --corner $(CROSSING_LIST) --at ramp_us=0.1,100 -j $(JOBS) 2>&1 | grep '^startup' || exit 1; \
	  signoff sim benches/crossings.toml headroom --schematic --corner $(CROSSING_LIST) -j $(JOBS) 2>&1 | grep '^headroom' || exit 1; \
	} > doc/records/crossings.txt
	@cat doc/records/crossings.txt

# Recorded run: the model with parameters from block runs at every corner, its gain
# and noise figure from 1 to 6 GHz against the circuit's, 1 dB compression and IIP3,
# and at typical the two-tone bench and the IM3 of every stage node in the circuit
# and the model. The figures are taken from each run's own log, one column a
# corner, and a corner that fails is recorded with its message.
MODEL_RUNS := build/signoff/records.sim.model_records/spec/model_records
STAGE_RUNS := build/signoff/records.sim.model_stages/spec/model_stages
model-records: netlists layout
	@rm -rf build/model-records && mkdir -p build/model-records doc/records
	@status=0; \
	for corner in $(CORNERS); do \
	  signoff sim benches/records.toml model_records --corner $$corner > build/model-records/$$corner.log 2>&1 || status=1; \
	  if grep -q ' = ' $(MODEL_RUNS)/$$corner/command.log 2>/dev/null && grep -q "^model_records $$corner: gain_error_db" build/model-records/$$corner.log; then \
	    grep ' = ' $(MODEL_RUNS)/$$corner/command.log > build/model-records/$$corner.txt; \
	  else \
	    status=1; grep "^model_records" build/model-records/$$corner.log >> build/model-records/failures.txt \
	      || echo "model_records $$corner: no result" >> build/model-records/failures.txt; \
	  fi; \
	done; \
	signoff sim signoff/lna.toml twotone --corner typical > build/model-records/twotone.log 2>&1 || status=1; \
	signoff sim benches/records.toml model_stages --corner typical > build/model-records/stages.log 2>&1 || status=1; \
	if grep -q "^model_stages typical: iip3_dbm" build/model-records/stages.log; then \
	  grep ' = ' $(STAGE_RUNS)/typical/command.log > build/model-records/stages.txt; \
	else \
	  status=1; grep "^model_stages" build/model-records/stages.log > build/model-records/stages.txt \
	    || echo "model_stages typical: no result" > build/model-records/stages.txt; \
	fi; \
	{ echo "# Written by make model-records: signoff sim benches/records.toml model_records --corner CORNER,"; \
	  echo "# signoff sim signoff/lna.toml twotone --corner typical and signoff sim benches/records.toml model_stages --corner typical"; \
	  awk 'FNR == 1 { column++; split(FILENAME, parts, "[/.]"); corner[column] = parts[3] } \
	       { if (!($$1 in seen)) { seen[$$1] = 1; order[++count] = $$1 } value[$$1, column] = $$3 } \
	       END { printf "%-24s", "figure"; for (c = 1; c <= column; c++) printf " %12s", corner[c]; print ""; \
	             for (i = 1; i <= count; i++) { printf "%-24s", order[i]; \
	               for (c = 1; c <= column; c++) printf " %12s", value[order[i], c]; print "" } }' \
	    $$(for corner in $(CORNERS); do ls build/model-records/$$corner.txt 2>/dev/null; done); \
	  cat build/model-records/failures.txt 2>/dev/null; \
	  grep '^twotone' build/model-records/twotone.log || { echo "twotone typical: no result"; status=1; }; \
	  echo "# IM3 against its tone at each stage node, circuit and model, and IIP3, at typical"; \
	  cat build/model-records/stages.txt; \
	} > doc/records/model.txt; \
	cat doc/records/model.txt; exit $$status

# Recorded run: the detector's readout error in 20 mismatch samples at fast_cold,
# beside the 20 at typical that CI runs. Every sample's figure is kept, and a
# sample that gave none is recorded as such.
MISMATCH_RUNS := build/signoff/records.sim.detector/spec/detector
detector-mismatch: netlists layout
	@mkdir -p build/detector-mismatch doc/records
	@status=0; \
	signoff sim benches/records.toml detector --corner fast_cold -j 2 > build/detector-mismatch/fast_cold.log 2>&1 || status=1; \
	{ echo "# Written by make detector-mismatch: signoff sim benches/records.toml detector --corner fast_cold -j 2"; \
	  grep -E '^(detector|row) ' build/detector-mismatch/fast_cold.log || echo "detector fast_cold: no result"; \
	  for sample in $$(seq 1 20); do \
	    folder=$(MISMATCH_RUNS)/fast_cold_sample_$$sample; \
	    if grep -q '^detector_error_db' $$folder/post.log 2>/dev/null; then \
	      grep -h '^detector_error_db' $$folder/post.log | sed "s/^/sample $$sample: /"; \
	    else echo "sample $$sample: no result"; status=1; fi; \
	  done; \
	} > doc/records/detector_mismatch.txt; \
	cat doc/records/detector_mismatch.txt; exit $$status
