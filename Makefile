# GAYBO: `make` runs the main job (the whole circuit at the typical corner, with its spectrum
# plot); `make test` runs the measurement tests and the whole sign-off of the three
# configurations. `signoff` is a tool the project needs (on PATH); only SIGNOFF PASS on its last
# line is signed off.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
COSIM := build/cosim/gaybo_cal_fsm_cosim.so
VENV := build/venv
PY := $(VENV)/bin/python

.PHONY: all main test meas-tests signoff cosim vgs-list units layout fold curves clean
all: main

# the FSM as a d_cosim library (Verilator through ngspice's vlnggen); never committed
cosim: $(COSIM)
$(COSIM): rtl/gaybo_cal_fsm_cosim.v rtl/gaybo_cal_fsm.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/gaybo_cal_fsm_cosim.v ../../rtl/gaybo_cal_fsm.sv > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	test -f $(COSIM)

# the drawn leaves: Magic runs layout/gaybo_switch_pair.tcl and layout/gaybo_hold_network.tcl
# (the kit's generators) into build/layout/ (GDS and .mag, never committed); each rule removes
# only its own cell (the generated devices' .mag files are named by their parameters);
# `make layout` also redraws their pictures
LAYOUT := build/layout/gaybo_switch_pair.gds
HOLD_LAYOUT := build/layout/gaybo_hold_network.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
$(LAYOUT): layout/gaybo_switch_pair.tcl spice/gaybo_switch_well.spice
	rm -f $(LAYOUT) build/layout/gaybo_switch_pair.mag build/layout/magic.log && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gaybo_switch_pair.tcl > build/layout/magic.log 2>&1 \
	  || { tail -30 build/layout/magic.log; exit 1; }
	! grep -E 'must be at least|[Ee]rror|invalid command' build/layout/magic.log
	a=$$(sed -n 's/^pwell area_um2 = \([0-9.]*\) perimeter_um = \([0-9.]*\).*/area=\1 pj=\2/p' build/layout/magic.log); \
	  test -n "$$a" && grep -q "$$a" spice/gaybo_switch_well.spice \
	  || { echo "spice/gaybo_switch_well.spice: the junction is not the drawn p-well ($$a)"; exit 1; }
	test -f $(LAYOUT)
doc/plots/gaybo_switch_pair.png: $(LAYOUT) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) $@
$(HOLD_LAYOUT): layout/gaybo_hold_network.tcl
	rm -f $(HOLD_LAYOUT) build/layout/gaybo_hold_network.mag && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gaybo_hold_network.tcl > build/layout/gaybo_hold_network.log 2>&1 \
	  || { tail -30 build/layout/gaybo_hold_network.log; exit 1; }
	! grep -E 'must be at least|[Ee]rror|invalid command' build/layout/gaybo_hold_network.log
	test -f $(HOLD_LAYOUT)
doc/plots/gaybo_hold_network.png: $(HOLD_LAYOUT) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(HOLD_LAYOUT) $@
layout: $(LAYOUT) $(HOLD_LAYOUT) doc/plots/gaybo_switch_pair.png doc/plots/gaybo_hold_network.png

# the OTA and the trim DAC as their drawn units, one instance line a unit, typed out by
# spice/gaybo_units.py; build/units/ holds the fresh copy that signoff's rebuilt check compares
# with the committed netlists
UNITS := build/units/gaybo_ota.spice build/units/gaybo_trimdac.spice
$(UNITS) &: spice/gaybo_units.py
	python3 spice/gaybo_units.py build/units
units: $(UNITS)
	cp $(UNITS) spice/

# the OTA and the trim DAC are written as their drawn units; every run simulates them from
# build/fold/, each group of parallel units folded into one instance with m and the group's
# mismatch (bench/fold_units.tcl; th_step at tt took 92 CPU-s folded against 211 as units, with
# the same held values)
FOLDED := build/fold/gaybo_ota.spice build/fold/gaybo_trimdac.spice
build/fold/%.spice: spice/%.spice bench/fold_units.tcl
	mkdir -p build/fold
	tclsh bench/fold_units.tcl $< $@
fold: $(FOLDED)
# everything that a whole-circuit run needs built
LEAVES := $(COSIM) $(LAYOUT) $(HOLD_LAYOUT) $(FOLDED)

# the gate-source pairs of the sampling path, generated from the netlists: build/ holds the
# fresh copy that signoff's rebuilt check compares with the committed bench/vgs_devices.spice
build/vgs_devices.spice: meas/vgs_list.tcl spice/gaybo_th.spice spice/gaybo_switch_pair.spice spice/gaybo_hold_network.spice
	mkdir -p build
	tclsh meas/vgs_list.tcl > $@
vgs-list: build/vgs_devices.spice
	cp build/vgs_devices.spice bench/vgs_devices.spice

# plotting only: matplotlib from PyPI into a venv of the project's own
$(PY):
	python3 -m venv $(VENV)
	$(PY) -m pip install -q matplotlib numpy

# the main job: th_sfdr at tt through signoff, its SFDR, and doc/plots/th_sfdr_tt.png
main: $(LEAVES) $(PY)
	signoff sim signoff/gaybo.toml th_sfdr --corner tt | tee build/th_sfdr_tt.log
	sfdr=$$(sed -n 's/^th_sfdr tt:.*sfdr_db=\([-0-9.]*\).*/\1/p' build/th_sfdr_tt.log); test -n "$$sfdr"; \
	$(PY) doc/plot_spectrum.py build/signoff/gaybo.sim.th_sfdr/spec/th_sfdr/tt/th_sfdr \
	  "th_sfdr at tt (make): whole circuit, 4.84375 MHz full scale, SFDR $$sfdr dBc" doc/plots/th_sfdr_tt.png

# reset in sampling and again in the search, whole circuit at tt, outside CI: th_reset runs as
# the one bench of a configuration in build/th_reset that includes signoff/gaybo.toml
.PHONY: th-reset
th-reset: $(LEAVES)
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
curves: $(LEAVES) $(PY)
	signoff sim signoff/gaybo.toml th_step --corner tt --samples 0 --out build/curves_step -j 1 | tee build/curves_step.log
	signoff sim signoff/gaybo.toml th_ready --corner tt --samples 0 --out build/curves_ready -j 1 | tee build/curves_ready.log
	$(PY) doc/plot_curves.py build/curves_step/spec/th_step/tt build/curves_ready/spec/th_ready/tt doc/plots \
	  "tt, extracted pair, make curves"

# LONG RECORDS
# The model's records, too long for CI, with its parameters made fresh at each corner: the
# bench model writes params.svh, and trim_span with its eight mismatch samples gives the trim
# step and its spread. Icarus then runs the model: SFDR against input frequency and against
# amplitude at every corner, a long spectrum at tt, and the calibration over drawn offsets and
# trim steps. Outputs stay in build/records; doc/model_records.md holds the figures.
# `make -j4 model-records` runs the four corners at once.
RECORDS := build/records
CORNERS := tt ss_cold ss_hot ff_hot
MODEL_DEPS := $(LEAVES) bench/model.sh bench/th_sfdr.spice bench/gaybo_stim.spice \
  model/extract.tcl $(wildcard model/extract_*.spice) model/gaybo_th_model.sv \
  model/gaybo_th_model_tb.sv $(wildcard spice/*.spice) meas/sfdr.tcl meas/gaybo_meas.tcl
SFDR_MEAS := meas/sfdr.tcl meas/gaybo_meas.tcl

# 100-sample records put the input on a 0.1 MHz grid (odd bins with no factor 5, 0.1 to
# 4.9 MHz); the 64-sample bins are those of the transistor points and th_sfdr's own
FREQ_BINS := 1 3 7 9 11 13 17 19 21 23 27 29 31 33 37 39 41 43 47 49
POINT_BINS := 3 11 21 27
# 4.84375 MHz (31 of 64), -42 to 0 dBFS in 3 dB steps
AMP_DBFS := -42 -39 -36 -33 -30 -27 -24 -21 -18 -15 -12 -9 -6 -3 0
# 4.8413 MHz, the odd bin nearest th_sfdr's input
LONG_N := 4096
LONG_BIN := 1983
# held offset at code 32, worst of 16 mismatch samples a corner (th_offset_pre_mv, CI run of
# commit 24575cb); the drawn OTA offsets take their spread from it
PRE_WORST_MV_tt := 4.48
PRE_WORST_MV_ss_cold := 3.89
PRE_WORST_MV_ss_hot := 4.65
PRE_WORST_MV_ff_hot := 4.88
CAL_DRAWS := 1000
CAL_SEED := 1
# No bench prints the StrongARM's input noise, so 1 mV rms is taken; the open-loop gain of
# about 250 ahead of it makes any figure of this order negligible.
CAL_CMP_NOISE_MV := 1.0
OFFSET_LIMIT_MV := 1.5

# one model record and its SFDR: $(call model_point,VVP,DIR/NAME,N,BIN,AMP)
model_point = vvp -n $(1) +n=$(3) +bin=$(4) +amp=$(5) +rec=$(2).rec > $(2).log \
  && tclsh meas/sfdr.tcl -record -n $(3) -bin $(4) $(2) > $(2).sfdr \
  || { cat $(2).log >&2; exit 1; }
# a row of figures from a point's .sfdr file
sfdr_row = awk -v lead="$(2)" '/^sfdr_db = /{s=$$3} /^hd2_db = /{h2=$$3} /^hd3_db = /{h3=$$3} \
  END { if (s == "" || h2 == "" || h3 == "") exit 1; print lead, s, h2, h3 }' $(1)

.PRECIOUS: $(RECORDS)/%/params.svh $(RECORDS)/%/trim.txt $(RECORDS)/%/trim.svh \
  $(RECORDS)/%/sweep.vvp $(RECORDS)/%/cal.vvp $(RECORDS)/%/cal.txt

# signoff sim also exits 1 when a row of the bench is missed: the records are still made from
# such a run and its miss is printed, but a run with no figures stops them.
$(RECORDS)/%/params.svh: $(MODEL_DEPS)
	rm -rf $(@D)/model && mkdir -p $(@D)
	rc=0; signoff sim signoff/gaybo.toml model --corner $* --out $(@D)/model -j 1 > $(@D)/model.log 2>&1 || rc=$$?; \
	grep -E '^model $*: .*sfdr_db=' $(@D)/model.log || { tail -20 $(@D)/model.log; exit 1; }; \
	grep '^row ' $(@D)/model.log || true; [ $$rc -eq 0 ] || echo "model $*: a row missed, see $(@D)/model.log"
	cp $(@D)/model/spec/model/$*/params.svh $@

$(RECORDS)/%/trim.txt: bench/trim_span.spice spice/gaybo_ota.spice spice/gaybo_trimdac.spice meas/trim_step.tcl meas/gaybo_meas.tcl
	rm -rf $(@D)/trim_span && mkdir -p $(@D)
	rc=0; signoff sim signoff/gaybo.toml trim_span --corner $* --out $(@D)/trim_span -j 1 > $(@D)/trim_span.log 2>&1 || rc=$$?; \
	grep '^row ' $(@D)/trim_span.log || { tail -20 $(@D)/trim_span.log; exit 1; }; \
	[ $$rc -eq 0 ] || echo "trim_span $*: a row missed, see $(@D)/trim_span.log"
	tclsh meas/trim_step.tcl $(@D)/trim_span/spec/trim_span/$*/run.log \
	  $(@D)/trim_span/spec/trim_span/$*_sample_*/run.log > $@.tmp
	mv $@.tmp $@

$(RECORDS)/%/trim.svh: $(RECORDS)/%/trim.txt
	awk '/^lsb_mv = /{l=$$3} /^lsb_sigma_pct = /{s=$$3} END { if (l == "" || s == "") exit 1; \
	  printf "localparam real TRIM_LSB = %.6e;  // V, input-referred\nlocalparam real TRIM_LSB_SIGMA = %.6e;\n", \
	  l * 1e-3, s / 100 }' $< > $@.tmp
	mv $@.tmp $@

$(RECORDS)/%/sweep.vvp: $(RECORDS)/%/params.svh model/gaybo_th_model.sv model/gaybo_th_model_tb.sv
	iverilog -g2012 -I $(@D) -o $@ model/gaybo_th_model.sv model/gaybo_th_model_tb.sv

$(RECORDS)/%/cal.vvp: $(RECORDS)/%/params.svh $(RECORDS)/%/trim.svh rtl/gaybo_cal_fsm.sv \
  model/gaybo_th_model.sv model/gaybo_th_model_cal_tb.sv
	iverilog -g2012 -I $(@D) -o $@ rtl/gaybo_cal_fsm.sv model/gaybo_th_model.sv model/gaybo_th_model_cal_tb.sv

# SFDR against input frequency, full scale: n bin fin_mhz sfdr_db hd2_db hd3_db
$(RECORDS)/%/sfdr_freq.txt: $(RECORDS)/%/sweep.vvp $(SFDR_MEAS)
	mkdir -p $(@D)/freq
	echo "# n bin fin_mhz sfdr_db hd2_db hd3_db" > $@.tmp
	for k in $(FREQ_BINS); do \
	  $(call model_point,$<,$(@D)/freq/n100_bin$$k,100,$$k,0.3); \
	  $(call sfdr_row,$(@D)/freq/n100_bin$$k.sfdr,100 $$k $$(awk -v k=$$k 'BEGIN{printf "%.6f", k / 10}')) >> $@.tmp; \
	done
	for k in $(POINT_BINS) 31; do \
	  $(call model_point,$<,$(@D)/freq/n64_bin$$k,64,$$k,0.3); \
	  $(call sfdr_row,$(@D)/freq/n64_bin$$k.sfdr,64 $$k $$(awk -v k=$$k 'BEGIN{printf "%.6f", k * 10 / 64}')) >> $@.tmp; \
	done
	mv $@.tmp $@

# SFDR against amplitude at 4.84375 MHz: dbfs amp_v sfdr_db hd2_db hd3_db
$(RECORDS)/%/sfdr_amp.txt: $(RECORDS)/%/sweep.vvp $(SFDR_MEAS)
	mkdir -p $(@D)/amp
	echo "# dbfs amp_v sfdr_db hd2_db hd3_db" > $@.tmp
	for a in $(AMP_DBFS); do \
	  v=$$(awk -v a=$$a 'BEGIN{printf "%.6g", 0.3 * 10 ^ (a / 20)}'); \
	  $(call model_point,$<,$(@D)/amp/dbfs$$a,64,31,$$v); \
	  $(call sfdr_row,$(@D)/amp/dbfs$$a.sfdr,$$a $$v) >> $@.tmp; \
	done
	mv $@.tmp $@

# the long spectrum, full scale: its record and figures
$(RECORDS)/%/long.sfdr: $(RECORDS)/%/sweep.vvp $(SFDR_MEAS)
	$(call model_point,$<,$(@D)/long,$(LONG_N),$(LONG_BIN),0.3)

# calibration: one line a draw, then its statistics
$(RECORDS)/%/cal.txt: $(RECORDS)/%/cal.vvp
	vvp -n $< +draws=$(CAL_DRAWS) +seed=$(CAL_SEED) +pre_worst_mv=$(PRE_WORST_MV_$*) \
	  +cmp_noise_mv=$(CAL_CMP_NOISE_MV) +out=$@.tmp > $(@D)/cal.log \
	  || { cat $(@D)/cal.log; exit 1; }
	mv $@.tmp $@
$(RECORDS)/%/cal_stats.txt: $(RECORDS)/%/cal.txt meas/cal_stats.tcl meas/gaybo_meas.tcl
	tclsh meas/cal_stats.tcl $< $(CAL_DRAWS) $(OFFSET_LIMIT_MV) > $@.tmp
	mv $@.tmp $@

RECORD_FILES := $(foreach c,$(CORNERS),$(addprefix $(RECORDS)/$(c)/,sfdr_freq.txt sfdr_amp.txt cal_stats.txt trim.txt)) \
  $(RECORDS)/tt/long.sfdr

# each record's worst figure at each corner, against the whole circuit's 62 dBc and the held
# offset's 1.5 mV
.PHONY: model-records
model-records: $(RECORD_FILES)
	{ printf '%-8s %-9s %-9s %-8s %-8s %-19s %-16s %-9s %-9s %-8s %-6s %s\n' corner circuit model err_db lsb_mv \
	    freq_min_dbc amp_min_dbc offset_mv rms_mv over_1.5 codes ends/wraps; \
	  for c in $(CORNERS); do \
	    d=$(RECORDS)/$$c; \
	    f=$$(awk '!/^#/ && (m == "" || $$4 < m) { m = $$4; at = $$3 } END { if (m == "") exit 1; printf "%s@%sMHz", m, at }' $$d/sfdr_freq.txt); \
	    a=$$(awk '!/^#/ && (m == "" || $$3 < m) { m = $$3; at = $$1 } END { if (m == "") exit 1; printf "%s@%sdBFS", m, at }' $$d/sfdr_amp.txt); \
	    pick() { sed -n "s/^$$1 = \([-0-9.eE+]*\)$$/\1/p" $$2; }; \
	    l=$$(pick lsb_mv $$d/trim.txt); om=$$(pick offset_max_mv $$d/cal_stats.txt); \
	    orms=$$(pick offset_rms_mv $$d/cal_stats.txt); ov=$$(pick over_limit $$d/cal_stats.txt); \
	    c0=$$(pick code_min $$d/cal_stats.txt); c1=$$(pick code_max $$d/cal_stats.txt); \
	    ce=$$(pick code_ends $$d/cal_stats.txt); w=$$(pick wraps $$d/cal_stats.txt); \
	    m=$$(sed -n "s/^model $$c: .*circuit_sfdr_db=\([-0-9.]*\),.* sfdr_db=\([-0-9.]*\), sfdr_err_db=\([-0-9.]*\).*/\1 \2 \3/p" $$d/model.log); \
	    test -n "$$m" -a -n "$$l" -a -n "$$om" -a -n "$$orms" -a -n "$$ov" -a -n "$$c0" -a -n "$$c1" -a -n "$$ce" -a -n "$$w"; \
	    printf '%-8s %-9s %-9s %-8s %-8s %-19s %-16s %-9s %-9s %-8s %-6s %s\n' $$c $$m $$l $$f $$a $$om $$orms $$ov $$c0..$$c1 $$ce/$$w; \
	  done; \
	  echo "long spectrum at tt, $(LONG_N) samples, bin $(LONG_BIN): $$(grep -E '^(sfdr|hd2|hd3)_db' $(RECORDS)/tt/long.sfdr | tr '\n' ' ')"; \
	} | tee $(RECORDS)/summary.txt

# SFDR at tt on the whole circuit at other input frequencies (bins of 64 at 10 MS/s), outside
# CI: th_sfdr with the source's frequency changed, one bench a bin in a configuration in
# build/th_sfdr_points that includes signoff/gaybo.toml; about 3 CPU-minutes a run
POINTS := build/th_sfdr_points
.PHONY: th-sfdr-points
th-sfdr-points: $(POINTS)/points.txt
$(POINTS)/points.txt: $(LEAVES) bench/th_sfdr.spice bench/gaybo_stim.spice $(wildcard spice/*.spice) $(SFDR_MEAS)
	rm -rf $(POINTS) && mkdir -p $(POINTS)
	echo 'include = "signoff/gaybo.toml"' > $(POINTS)/points.toml
	for k in $(POINT_BINS); do \
	  fin=$$(awk -v k=$$k 'BEGIN{printf "%.1f", k * 10e6 / 64}'); \
	  { echo "th_sfdr_bin$$k: whole circuit, full-scale $$fin Hz (bin $$k of 64) at 10 MS/s, 64 held samples"; \
	    tail -n +2 bench/th_sfdr.spice | sed "s/^xsrc vinp vinn 0 gaybo_source amp=0.3$$/& fin=$$fin/"; \
	  } > $(POINTS)/th_sfdr_bin$$k.spice; \
	  grep -q "gaybo_source amp=0.3 fin=$$fin$$" $(POINTS)/th_sfdr_bin$$k.spice; \
	  printf '%s\n' '[[bench]]' "name = \"th_sfdr_bin$$k\"" "deck = \"$(POINTS)/th_sfdr_bin$$k.spice\"" \
	    "post = \"tclsh meas/sfdr.tcl -bin $$k \$$SIGNOFF_DIR/th_sfdr && tclsh meas/pick.tcl \$$SIGNOFF_DIR/vgs.txt vgs_max_v && tclsh meas/pick.tcl \$$SIGNOFF_DIR/vds.txt vds_max_v\"" \
	    >> $(POINTS)/points.toml; \
	done
	signoff sim $(POINTS)/points.toml $(addprefix th_sfdr_bin,$(POINT_BINS)) --corner tt --out $(POINTS)/sim -j 2 \
	  | tee $(POINTS)/points_tt.log
	echo "# bin fin_mhz sfdr_db hd2_db hd3_db vgs_max_v" > $@.tmp
	for k in $(POINT_BINS); do \
	  sed -n "s/^th_sfdr_bin$$k tt: //p" $(POINTS)/points_tt.log | tr -d ' ' | tr ',' '\n' | awk -F= -v k=$$k \
	    '{ v[$$1] = $$2 } END { if (!("sfdr_db" in v) || !("hd2_db" in v) || !("hd3_db" in v) || !("vgs_max_v" in v)) exit 1; \
	      printf "%d %.6f %s %s %s %s\n", k, k * 10 / 64, v["sfdr_db"], v["hd2_db"], v["hd3_db"], v["vgs_max_v"] }' >> $@.tmp; \
	done
	mv $@.tmp $@

# the records' plots under doc/plots, each titled with the targets that made it
.PHONY: records-plots
records-plots: model-records $(POINTS)/points.txt $(PY)
	$(PY) doc/plot_model_sfdr_freq.py $(RECORDS) $(POINTS)/points.txt \
	  "SFDR against input frequency, full scale (make model-records; whole circuit: make th-sfdr-points)" \
	  doc/plots/model_sfdr_freq.png
	$(PY) doc/plot_model_sfdr_amp.py $(RECORDS) \
	  "Model SFDR against amplitude at 4.84375 MHz (make model-records)" doc/plots/model_sfdr_amp.png
	sfdr=$$(sed -n 's/^sfdr_db = //p' $(RECORDS)/tt/long.sfdr); test -n "$$sfdr"; \
	$(PY) doc/plot_model_spectrum.py $(RECORDS)/tt/long.rec \
	  "Model at tt, $(LONG_N) samples of 4.8413 MHz, full scale: SFDR $$sfdr dBc (make model-records)" \
	  doc/plots/model_spectrum_tt.png

meas-tests:
	tclsh meas/tests/run.tcl

# the whole sign-off, three configurations: the drawn pair alone, the drawn hold network alone,
# then the whole circuit; fails on SIGNOFF FAIL or ERROR in any (SIGNOFF OPEN: every failure is
# pending)
verdict = tail -n 1 $(1) | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
signoff: $(LEAVES) build/vgs_devices.spice $(UNITS)
	mkdir -p build
	rp=0; signoff run signoff/gaybo_switch_pair.toml 2>&1 | tee build/signoff_switch_pair.log || rp=$$?; \
	rh=0; signoff run signoff/gaybo_hold_network.toml 2>&1 | tee build/signoff_hold_network.log || rh=$$?; \
	rc=0; signoff run signoff/gaybo.toml 2>&1 | tee build/signoff.log || rc=$$?; \
	echo "---- signoff/pending (rows not met or not built yet)"; cat signoff/pending; \
	echo "---- verdicts"; \
	echo "signoff/gaybo_switch_pair.toml: $$(tail -n 1 build/signoff_switch_pair.log)"; \
	echo "signoff/gaybo_hold_network.toml: $$(tail -n 1 build/signoff_hold_network.log)"; \
	echo "signoff/gaybo.toml: $$(tail -n 1 build/signoff.log)"; \
	$(call verdict,build/signoff_switch_pair.log) && [ $$rp -eq 0 ] && \
	$(call verdict,build/signoff_hold_network.log) && [ $$rh -eq 0 ] && \
	$(call verdict,build/signoff.log) && [ $$rc -eq 0 ]

test: meas-tests signoff

clean:
	rm -rf build

# SWITCH PAIR: LOAD AND BODY TIE
# The switch pair's own transistor runs, outside CI, from configurations and deck copies that
# each target writes under build/: switch_sfdr against its sampling capacitor on the extracted
# pair (switch-load), and switch_sfdr and th_sfdr with the main switches' body at vss beside the
# bulk-tied product, both on the schematic (body-tie). Beside them, the model's switch path:
# bench model_switch (bench/model.sh --switch-only) builds the model at a corner, and Icarus runs
# its switch alone at each point. A missed row makes signoff sim exit 1: the miss is printed and
# the table still made; a point with no figure stops the target.
SWITCH_LOAD := build/switch_load
BODY_TIE := build/body_tie
# the leaf cells of signoff/gaybo.toml's [library], which bench model lists too
LEAF_CELLS := $(shell sed -n '/^\[library\]/,/^schematic/p' signoff/gaybo.toml | grep -o '"gaybo_[a-z_]*"' | tr -d '"')
empty :=
space := $(empty) $(empty)
comma := ,
LEAF_TOML := [$(subst $(space),$(comma)$(space),$(patsubst %,"%",$(LEAF_CELLS)))]
SW_POST := tclsh meas/sfdr.tcl $$SIGNOFF_DIR/switch_sfdr
TH_POST := tclsh meas/sfdr.tcl $$SIGNOFF_DIR/th_sfdr && tclsh meas/pick.tcl $$SIGNOFF_DIR/vgs.txt vgs_max_v && tclsh meas/pick.tcl $$SIGNOFF_DIR/vds.txt vds_max_v
MODEL_SWITCH_BENCH := '[[bench]]' 'name = "model_switch"' 'command = "bash bench/model.sh --switch-only"' \
  'cell = $(LEAF_TOML)'
MODEL_SWITCH_DEPS := $(COSIM) bench/model.sh $(wildcard model/*.sv model/*.tcl model/*.spice) $(SFDR_MEAS)
# a run's figures from a signoff sim log, in the order named: $(call sim_figs,LOG,BENCH,CORNER,NAMES)
sim_figs = sed -n "s/^$(2) $(3): //p" $(1) | tr -d ' ' | tr ',' '\n' | awk -F= -v run="$(2) $(3)" -v names="$(4)" \
  '{ v[$$1] = $$2 } END { n = split(names, k, " "); s = ""; for (i = 1; i <= n; i++) { \
    if (!(k[i] in v)) { print run ": no " k[i] > "/dev/stderr"; exit 1 }; s = s " " v[k[i]] }; print substr(s, 2) }'
# the model's switch alone at one point: $(call switch_point,VVP,DIR/NAME,CL_F,FIN_HZ)
switch_point = vvp -n $(1) +path=switch +cl=$(3) +fin=$(4) +rec=$(2).rec > $(2).log \
  && tclsh meas/sfdr.tcl -record $(2) > $(2).sfdr || { cat $(2).log >&2; exit 1; }

# SFDR AGAINST LOAD
# switch_sfdr on the extracted pair with 0.2 to 4 pF a side at tt, ss_hot and ff_hot, one deck
# copy a load in a configuration that includes signoff/gaybo.toml. Below 2 pF each side keeps one
# MIM, its side the product's 31.5 um times sqrt(C / 2 pF), so that plate and series resistance
# scale as drawn; the perimeter term leaves 0.2 pF 2% over a tenth of the 2 pF plate at tt. 4 pF
# is two of the product's plates a side, separate instances (a draw of mismatch each).
LOAD_PF := 0.2 0.5 1 2 4
LOAD_CORNERS := tt ss_hot ff_hot
LOAD_COLS := %-9s %-7s %8s %8s %8s %10s
.PHONY: switch-load
switch-load: $(SWITCH_LOAD)/load.txt
$(SWITCH_LOAD)/transistors.txt: $(LEAVES) bench/switch_sfdr.spice $(wildcard spice/*.spice) signoff/gaybo.toml \
  signoff/gaybo.limits.toml $(SFDR_MEAS)
	test -n "$(LEAF_CELLS)"
	rm -rf $(SWITCH_LOAD) && mkdir -p $(SWITCH_LOAD)
	echo 'include = "signoff/gaybo.toml"' > $(SWITCH_LOAD)/load.toml
	for c in $(LOAD_PF); do \
	  n=switch_sfdr_$$(echo $$c | tr . p)pf; \
	  if [ $$c = 4 ]; then \
	    side=31.5; mims=4; what="two 2 pF MIMs per side (31.5 x 31.5 um each)"; \
	    edit='s/^\(xcs[pn]\) \(b[pn] vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5\)$$/&\n\1b \2/'; \
	  else \
	    side=$$(awk -v c=$$c 'BEGIN { printf "%g", int(31.5 * sqrt(c / 2) * 100 + 0.5) / 100 }'); mims=2; \
	    what="$$c pF MIM per side ($$side x $$side um)"; \
	    edit="s/^\(xcs[pn] b[pn] vss sky130_fd_pr__cap_mim_m3_1\) w=31.5 l=31.5$$/\1 w=$$side l=$$side/"; \
	  fi; \
	  { echo "$$n: gaybo_switch_pair samples a full-scale 4.84375 MHz differential input onto $$what at 10 MS/s; SFDR of v(B+)-v(B-) over 64 held samples"; \
	    tail -n +2 bench/switch_sfdr.spice | sed "$$edit"; } > $(SWITCH_LOAD)/$$n.spice; \
	  test "$$(grep -cx "xcs[pnb]* b[pn] vss sky130_fd_pr__cap_mim_m3_1 w=$$side l=$$side" $(SWITCH_LOAD)/$$n.spice)" = $$mims; \
	  printf '%s\n' '[[bench]]' "name = \"$$n\"" "deck = \"$(SWITCH_LOAD)/$$n.spice\"" 'post = "$(SW_POST)"' \
	    >> $(SWITCH_LOAD)/load.toml; \
	done
	printf '%s\n' $(MODEL_SWITCH_BENCH) >> $(SWITCH_LOAD)/load.toml
	signoff validate $(SWITCH_LOAD)/load.toml
	rc=0; signoff sim $(SWITCH_LOAD)/load.toml $(foreach c,$(LOAD_PF),switch_sfdr_$(subst .,p,$(c))pf) \
	  --corner $(subst $(space),$(comma),$(LOAD_CORNERS)) --out $(SWITCH_LOAD)/sim -j 3 2>&1 \
	  | tee $(SWITCH_LOAD)/sim.log || rc=$$?; \
	[ $$rc -eq 0 ] || echo "switch-load: signoff sim exited $$rc (a missed row or a failed run), see $(SWITCH_LOAD)/sim.log"
	{ printf '$(LOAD_COLS)\n' '# load_pf' corner sfdr_db hd2_db hd3_db se_hd2_db; \
	  for c in $(LOAD_PF); do for k in $(LOAD_CORNERS); do \
	    n=switch_sfdr_$$(echo $$c | tr . p)pf; \
	    f=$$($(call sim_figs,$(SWITCH_LOAD)/sim.log,$$n,$$k,sfdr_db hd2_db hd3_db se_hd2_db)); \
	    printf '$(LOAD_COLS)\n' $$c $$k $$f; \
	  done; done; } | tee $@.tmp
	mv $@.tmp $@
# the model's switch at each load: one model a corner, then Icarus at each load
$(SWITCH_LOAD)/model.txt: $(SWITCH_LOAD)/transistors.txt $(MODEL_SWITCH_DEPS)
	rm -rf $(SWITCH_LOAD)/model && mkdir -p $(SWITCH_LOAD)/model/points
	signoff sim $(SWITCH_LOAD)/load.toml model_switch --corner $(subst $(space),$(comma),$(LOAD_CORNERS)) \
	  --out $(SWITCH_LOAD)/model/sim -j 3 2>&1 | tee $(SWITCH_LOAD)/model/sim.log
	{ echo "# load_pf corner model_sfdr_db model_hd2_db model_hd3_db"; \
	  for k in $(LOAD_CORNERS); do for c in $(LOAD_PF); do \
	    p=$(SWITCH_LOAD)/model/points/$${k}_$$(echo $$c | tr . p)pf; \
	    $(call switch_point,$(SWITCH_LOAD)/model/sim/spec/model_switch/$$k/model.vvp,$$p,$${c}e-12,4.84375e6); \
	    $(call sfdr_row,$$p.sfdr,$$c $$k); \
	  done; done; } > $@.tmp
	mv $@.tmp $@
$(SWITCH_LOAD)/load.txt: $(SWITCH_LOAD)/transistors.txt $(SWITCH_LOAD)/model.txt
	awk -v fmt='$(LOAD_COLS) %14s\n' 'NR == FNR { if (!/^#/) m[$$1 " " $$2] = $$3; next } \
	  /^#/ { printf fmt, "# load_pf", "corner", "sfdr_db", "hd2_db", "hd3_db", "se_hd2_db", "model_sfdr_db"; next } \
	  { k = $$1 " " $$2; if (!(k in m)) { print "switch-load: no model figure at " k > "/dev/stderr"; exit 1 }; \
	    printf fmt, $$1, $$2, $$3, $$4, $$5, $$6, m[k] }' $(SWITCH_LOAD)/model.txt $(SWITCH_LOAD)/transistors.txt \
	  | tee $@.tmp
	mv $@.tmp $@

# WHAT THE BODY TIE BUYS
# switch_sfdr and th_sfdr on the schematic pair, bulk-tied as designed and with xm1p's and xm1n's
# body at vss (a conventional bootstrapped switch; the tie devices stay), at 4.84375 MHz and at
# 24.84375 MHz (bin 31 + 2 x 64, undersampled onto the same bin), at tt and ss_hot. Each version
# is a configuration that includes the locked limits and points [library] at its own cells: the
# product's spice/, or a folder of copies whose pair differs in those two body terminals alone.
# The switch alone samples on its own edge, which the input crosses 5x faster at 24.84 MHz:
# there reltol 1e-5 read 0.4 dB high against 1e-6 and 1e-7, so that copy runs at 1e-6.
# th_sfdr's copy keeps reltol 1e-4 (0.2 dB from 1e-5 at tt): the whole circuit's sampling
# instant is the bottom plate's (S2), not the input's crossing of S1's edge.
BODY_CORNERS := tt ss_hot
BODY_VARIANTS := product body_vss
BODY_FMT := '%-12s %-9s %-7s %15s %14s %14s %16s %15s %15s\n'
.PHONY: body-tie
body-tie: $(BODY_TIE)/body_tie.txt
$(BODY_TIE)/transistors.txt: $(COSIM) bench/switch_sfdr.spice bench/th_sfdr.spice bench/gaybo_stim.spice \
  bench/vgs_devices.spice $(wildcard spice/*.spice) signoff/gaybo.toml signoff/gaybo.limits.toml $(SFDR_MEAS) meas/pick.tcl
	test -n "$(LEAF_CELLS)"
	rm -rf $(BODY_TIE) && mkdir -p $(BODY_TIE)/cells_body_vss
	cp $(foreach c,$(LEAF_CELLS),spice/$(c).spice) $(BODY_TIE)/cells_body_vss/
	sed -e 's/^\(xm1p bp gp inp\) wellp /\1 vss /' -e 's/^\(xm1n bn gn inn\) welln /\1 vss /' \
	  spice/gaybo_switch_pair.spice > $(BODY_TIE)/cells_body_vss/gaybo_switch_pair.spice
	test "$$(diff spice/gaybo_switch_pair.spice $(BODY_TIE)/cells_body_vss/gaybo_switch_pair.spice | grep -c '^[<>]')" = 4
	test "$$(grep -cE '^xm1[pn] b[pn] g[pn] in[pn] vss ' $(BODY_TIE)/cells_body_vss/gaybo_switch_pair.spice)" = 2
	{ echo "switch_sfdr_24m: gaybo_switch_pair samples a full-scale 24.84375 MHz differential input (undersampled onto bin 31 of 64) onto 2 pF MIM per side at 10 MS/s; SFDR of v(B+)-v(B-) over 64 held samples"; \
	  tail -n +2 bench/switch_sfdr.spice | sed -e 's/^\(vs[pn] s[pn] 0 sin(0.9 0.3\) 4.84375meg /\1 24.84375meg /' \
	    -e 's/^\.options reltol=1e-5 /.options reltol=1e-6 /'; } > $(BODY_TIE)/switch_sfdr_24m.spice
	test "$$(grep -cE '^vs[pn] s[pn] 0 sin\(0.9 0.3 24.84375meg |^\.options reltol=1e-6 ' $(BODY_TIE)/switch_sfdr_24m.spice)" = 3
	{ echo "th_sfdr_24m: whole circuit, full-scale 24.84375 MHz (undersampled onto bin 31 of 64) at 10 MS/s, 64 held samples"; \
	  tail -n +2 bench/th_sfdr.spice | sed 's/^xsrc vinp vinn 0 gaybo_source amp=0.3$$/& fin=24.84375e6/'; } \
	  > $(BODY_TIE)/th_sfdr_24m.spice
	grep -qx 'xsrc vinp vinn 0 gaybo_source amp=0.3 fin=24.84375e6' $(BODY_TIE)/th_sfdr_24m.spice
	for v in $(BODY_VARIANTS); do \
	  lib=spice; [ $$v = product ] || lib=$(BODY_TIE)/cells_$$v; \
	  printf '%s\n' 'include = "signoff/gaybo.limits.toml"' '[library]' 'cells = $(LEAF_TOML)' \
	    "schematic = \"$$lib/{cell}.spice\"" '[spice]' 'init = ["set num_threads=1"]' \
	    '[[bench]]' 'name = "switch_sfdr"' 'deck = "bench/switch_sfdr.spice"' 'post = "$(SW_POST)"' \
	    '[[bench]]' 'name = "switch_sfdr_24m"' 'deck = "$(BODY_TIE)/switch_sfdr_24m.spice"' 'post = "$(SW_POST)"' \
	    '[[bench]]' 'name = "th_sfdr"' 'deck = "bench/th_sfdr.spice"' 'post = "$(TH_POST)"' \
	    '[[bench]]' 'name = "th_sfdr_24m"' 'deck = "$(BODY_TIE)/th_sfdr_24m.spice"' 'post = "$(TH_POST)"' \
	    $(MODEL_SWITCH_BENCH) > $(BODY_TIE)/$$v.toml; \
	  signoff validate $(BODY_TIE)/$$v.toml; \
	done
	for v in $(BODY_VARIANTS); do \
	  rc=0; signoff sim $(BODY_TIE)/$$v.toml switch_sfdr switch_sfdr_24m th_sfdr th_sfdr_24m \
	    --corner $(subst $(space),$(comma),$(BODY_CORNERS)) --out $(BODY_TIE)/sim_$$v -j 3 2>&1 \
	    | tee $(BODY_TIE)/$$v.log || rc=$$?; \
	  [ $$rc -eq 0 ] || echo "body-tie $$v: signoff sim exited $$rc (a missed row or a failed run), see $(BODY_TIE)/$$v.log"; \
	done
	{ printf $(BODY_FMT) '# bench' fin_mhz corner product_sfdr_db product_hd2_db product_hd3_db \
	    body_vss_sfdr_db body_vss_hd2_db body_vss_hd3_db; \
	  for b in switch_sfdr th_sfdr; do for f in 4.84375 24.84375; do for k in $(BODY_CORNERS); do \
	    n=$$b; [ $$f = 4.84375 ] || n=$${b}_24m; \
	    p=$$($(call sim_figs,$(BODY_TIE)/product.log,$$n,$$k,sfdr_db hd2_db hd3_db)); \
	    q=$$($(call sim_figs,$(BODY_TIE)/body_vss.log,$$n,$$k,sfdr_db hd2_db hd3_db)); \
	    printf $(BODY_FMT) $$b $$f $$k $$p $$q; \
	  done; done; done; } | tee $@.tmp
	mv $@.tmp $@
# the model's switch path with its body-effect terms, 2 pF, in each version's configuration
$(BODY_TIE)/model.txt: $(BODY_TIE)/transistors.txt $(MODEL_SWITCH_DEPS)
	for v in $(BODY_VARIANTS); do \
	  rm -rf $(BODY_TIE)/model_$$v && mkdir -p $(BODY_TIE)/model_$$v/points; \
	  signoff sim $(BODY_TIE)/$$v.toml model_switch --corner $(subst $(space),$(comma),$(BODY_CORNERS)) \
	    --out $(BODY_TIE)/model_$$v/sim -j 2 2>&1 | tee $(BODY_TIE)/model_$$v/sim.log; \
	done
	for f in 4.84375 24.84375; do for k in $(BODY_CORNERS); do \
	  row="model_switch $$f $$k"; \
	  for v in $(BODY_VARIANTS); do \
	    p=$(BODY_TIE)/model_$$v/points/$${k}_$$(echo $$f | tr . p); \
	    $(call switch_point,$(BODY_TIE)/model_$$v/sim/spec/model_switch/$$k/model.vvp,$$p,2e-12,$${f}e6); \
	    row="$$row $$($(call sfdr_row,$$p.sfdr,))"; \
	  done; \
	  printf $(BODY_FMT) $$row; \
	done; done > $@.tmp
	mv $@.tmp $@
$(BODY_TIE)/body_tie.txt: $(BODY_TIE)/transistors.txt $(BODY_TIE)/model.txt
	cat $(BODY_TIE)/transistors.txt $(BODY_TIE)/model.txt | tee $@.tmp
	mv $@.tmp $@
