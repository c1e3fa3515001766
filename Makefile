# GAYBO: `make` runs the main job (the whole circuit at the typical corner, with its spectrum
# plot); `make test` runs the measurement tests and the whole sign-off of both configurations. `signoff` is a tool
# the project needs (on PATH); only SIGNOFF PASS on its last line is signed off.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
COSIM := build/cosim/gaybo_cal_fsm_cosim.so
VENV := build/venv
PY := $(VENV)/bin/python

.PHONY: all main test meas-tests signoff cosim vgs-list layout curves clean
all: main

# the FSM as a d_cosim library (Verilator through ngspice's vlnggen); never committed
cosim: $(COSIM)
$(COSIM): rtl/gaybo_cal_fsm_cosim.v rtl/gaybo_cal_fsm.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/gaybo_cal_fsm_cosim.v ../../rtl/gaybo_cal_fsm.sv > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	test -f $(COSIM)

# the drawn switch pair: Magic runs layout/gaybo_switch_pair.tcl (the kit's generators) into
# build/layout/ (GDS and .mag, never committed); `make layout` also redraws its picture
LAYOUT := build/layout/gaybo_switch_pair.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
$(LAYOUT): layout/gaybo_switch_pair.tcl spice/gaybo_switch_well.spice
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gaybo_switch_pair.tcl > build/layout/magic.log 2>&1 \
	  || { tail -30 build/layout/magic.log; exit 1; }
	! grep -E 'must be at least|[Ee]rror|invalid command' build/layout/magic.log
	a=$$(sed -n 's/^pwell area_um2 = \([0-9.]*\) perimeter_um = \([0-9.]*\).*/area=\1 pj=\2/p' build/layout/magic.log); \
	  test -n "$$a" && grep -q "$$a" spice/gaybo_switch_well.spice \
	  || { echo "spice/gaybo_switch_well.spice: the junction is not the drawn p-well ($$a)"; exit 1; }
	test -f $(LAYOUT)
doc/plots/gaybo_switch_pair.png: $(LAYOUT) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) $@
layout: $(LAYOUT) doc/plots/gaybo_switch_pair.png

# the gate-source pairs of the sampling path, generated from the netlists: build/ holds the
# fresh copy that signoff's rebuilt check compares with the committed bench/vgs_devices.spice
build/vgs_devices.spice: meas/vgs_list.tcl spice/gaybo_th.spice spice/gaybo_switch_pair.spice
	mkdir -p build
	tclsh meas/vgs_list.tcl > $@
vgs-list: build/vgs_devices.spice
	cp build/vgs_devices.spice bench/vgs_devices.spice

# plotting only: matplotlib from PyPI into a venv of the project's own
$(PY):
	python3 -m venv $(VENV)
	$(PY) -m pip install -q matplotlib numpy

# the main job: th_sfdr at tt through signoff, its SFDR, and doc/plots/th_sfdr_tt.png
main: $(COSIM) $(LAYOUT) $(PY)
	signoff sim signoff/gaybo.toml th_sfdr --corner tt | tee build/th_sfdr_tt.log
	sfdr=$$(sed -n 's/^th_sfdr tt:.*sfdr_db=\([-0-9.]*\).*/\1/p' build/th_sfdr_tt.log); test -n "$$sfdr"; \
	$(PY) doc/plot_spectrum.py build/signoff/gaybo.sim.th_sfdr/spec/th_sfdr/tt/th_sfdr \
	  "th_sfdr at tt (make): whole circuit, 4.84375 MHz full scale, SFDR $$sfdr dBc" doc/plots/th_sfdr_tt.png

# reset in sampling and again in the search, whole circuit at tt, outside CI: th_reset runs as
# the one bench of a configuration in build/th_reset that includes signoff/gaybo.toml
.PHONY: th-reset
th-reset: $(COSIM) $(LAYOUT)
	rm -rf build/th_reset && mkdir -p build/th_reset
	printf '%s\n' 'include = "signoff/gaybo.toml"' '[[bench]]' 'name = "th_reset"' \
	  'deck = "bench/th_reset.spice"' \
	  'post = "tclsh meas/offset.tcl $$SIGNOFF_DIR/th_reset.rec 4 offset_mv"' > build/th_reset/th_reset.toml
	signoff sim build/th_reset/th_reset.toml th_reset --corner tt --out build/th_reset/sim -j 1 \
	  | tee build/th_reset/th_reset_tt.log
	@# ready falls before the next clock edge (63 ns later), the restarted search makes six
	@# decisions, and the held offset and the time to ready hold their limits
	sed -n 's/^th_reset tt: //p' build/th_reset/th_reset_tt.log | tr -d ' ' | tr ',' '\n' | awk -F= \
	  '{ v[$$1] = $$2 } END { ok = ("ready_low_ns" in v) && ("offset_mv" in v) && ("t_ready_us" in v) \
	    && ("ready_early" in v) && ("decisions_3" in v) && v["ready_low_ns"] < 1 && v["ready_early"] == 0 \
	    && v["decisions_3"] == 6 && v["offset_mv"] <= 1.5 && v["t_ready_us"] <= 10; \
	    print "th-reset: " (ok ? "met" : "missed"); exit !ok }'

# the datasheet's step and calibration curves: th_step and th_ready at tt, doc/plots
curves: $(COSIM) $(LAYOUT) $(PY)
	signoff sim signoff/gaybo.toml th_step --corner tt --samples 0 --out build/curves_step -j 1 | tee build/curves_step.log
	signoff sim signoff/gaybo.toml th_ready --corner tt --samples 0 --out build/curves_ready -j 1 | tee build/curves_ready.log
	$(PY) doc/plot_curves.py build/curves_step/spec/th_step/tt build/curves_ready/spec/th_ready/tt doc/plots \
	  "tt, extracted pair, make curves"

meas-tests:
	tclsh meas/tests/run.tcl

# the whole sign-off, both configurations: the drawn pair alone, then the whole circuit; fails
# on SIGNOFF FAIL or ERROR in either (SIGNOFF OPEN: every failure is pending)
verdict = tail -n 1 $(1) | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
signoff: $(COSIM) build/vgs_devices.spice $(LAYOUT)
	mkdir -p build
	rp=0; signoff run signoff/gaybo_switch_pair.toml 2>&1 | tee build/signoff_switch_pair.log || rp=$$?; \
	rc=0; signoff run signoff/gaybo.toml 2>&1 | tee build/signoff.log || rc=$$?; \
	echo "---- signoff/pending (rows not met or not built yet)"; cat signoff/pending; \
	echo "---- verdicts"; \
	echo "signoff/gaybo_switch_pair.toml: $$(tail -n 1 build/signoff_switch_pair.log)"; \
	echo "signoff/gaybo.toml: $$(tail -n 1 build/signoff.log)"; \
	$(call verdict,build/signoff_switch_pair.log) && [ $$rp -eq 0 ] && \
	$(call verdict,build/signoff.log) && [ $$rc -eq 0 ]

test: meas-tests signoff

clean:
	rm -rf build
