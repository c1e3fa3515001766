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

# LONG RECORDS
# The model's records, too long for CI, with its parameters made fresh at each corner: the
# bench model writes params.svh, and trim_span with its eight mismatch samples gives the trim
# step and its spread. Icarus then runs the model: SFDR against input frequency and against
# amplitude at every corner, a long spectrum at tt, and the calibration over drawn offsets and
# trim steps. Outputs stay in build/records; doc/model_records.md holds the figures.
# `make -j4 model-records` runs the four corners at once.
RECORDS := build/records
CORNERS := tt ss_cold ss_hot ff_hot
MODEL_DEPS := $(COSIM) $(LAYOUT) bench/model.sh bench/th_sfdr.spice bench/gaybo_stim.spice \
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
$(POINTS)/points.txt: $(COSIM) $(LAYOUT) bench/th_sfdr.spice bench/gaybo_stim.spice $(wildcard spice/*.spice) $(SFDR_MEAS)
	rm -rf $(POINTS) && mkdir -p $(POINTS)
	echo 'include = "signoff/gaybo.toml"' > $(POINTS)/points.toml
	for k in $(POINT_BINS); do \
	  fin=$$(awk -v k=$$k 'BEGIN{printf "%.1f", k * 10e6 / 64}'); \
	  { echo "th_sfdr_bin$$k: whole circuit, full-scale $$fin Hz (bin $$k of 64) at 10 MS/s, 64 held samples"; \
	    tail -n +2 bench/th_sfdr.spice | sed "s/^xsrc vinp vinn 0 gaybo_source amp=0.3$$/& fin=$$fin/"; \
	  } > $(POINTS)/th_sfdr_bin$$k.spice; \
	  grep -q "gaybo_source amp=0.3 fin=$$fin$$" $(POINTS)/th_sfdr_bin$$k.spice; \
	  printf '%s\n' '[[bench]]' "name = \"th_sfdr_bin$$k\"" "deck = \"$(POINTS)/th_sfdr_bin$$k.spice\"" \
	    "post = \"tclsh meas/sfdr.tcl -bin $$k \$$SIGNOFF_DIR/th_sfdr && tclsh meas/pick.tcl \$$SIGNOFF_DIR/vgs.txt vgs_max_v\"" \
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
