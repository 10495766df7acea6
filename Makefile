# ---------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of the dynamic zoom ADC
# ---------------------------------------------------------------------------
CONFIG  ?= signoff/zoom_adc.toml
CORNER  ?= tt
BENCH   ?= ota1_dc
PYTHON  ?= python3
SHELL   := /bin/bash

# KLayout's Python module (klayout.db) for the layout script
PYTHON_EXE ?= python3
GDS     := build/gds/ota1.gds
PLOT_RUNS := build/plots

VVP     := build/rtl/zoom_ctrl.vvp
BENCHES := ota1_dc ota1_loop cmfb1_loop cds_offset ota1_op ota1_cds_pm vcmo_mc \
           ota2_loop cmfb2_loop comp_offset comp_speed clkgen_timing fine_hold \
           switch_ron sar_codes comp_tolerance startup zoom_dc zoom_tone \
           model logic_bench logic_reset logic_flow decim_bench decim_reset decim_flow
TONE    := build/signoff/tone
TONE_LOG := $(TONE)/spec/zoom_tone/tt_amp_dbfs_-1.5_fin_hz_20000/command.log

.PHONY: all build layout plots test ci signoff tone bench crossed $(BENCHES) clean

all: build

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
build: $(VVP) $(GDS)

$(VVP): rtl/zoom_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# OTA1 with its CMFB, drawn by a script; the GDS is built, never committed.
layout: $(GDS)

$(GDS): layout/ota1.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/ota1.py $@

# The committed plots of the datasheet. The curves come from signoff sim
# runs at tt (the loop gain at all three corners) and from the tone run of
# make tone, which must have run first; the layout from its GDS.
plots: $(GDS) doc/plots.py layout/plot_layout.py
	@test -d $(TONE) || { echo "plots: run make tone first"; exit 1; }
	signoff sim $(CONFIG) ota1_loop --corner tt,ss_cold,ff_hot --out $(PLOT_RUNS)/loop
	signoff sim $(CONFIG) startup --corner tt --out $(PLOT_RUNS)/startup
	signoff sim $(CONFIG) model --corner tt --out $(PLOT_RUNS)/model
	$(PYTHON) doc/plots.py $(PLOT_RUNS) $(TONE) doc/img
	klayout -zz -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/img/ota1_layout.png

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

ci:
	bash .ci/run

# ---------------------------------------------------------------------------
# Benches at one corner
# ---------------------------------------------------------------------------
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The tone at tt: the coarse path's 103 periods and the whole converter's
# 13 side by side, about 4 minutes on two cores.
# The bench's progress lines are shown while it runs, then its figures.
tone: build
	@echo "zoom_tone at tt: coarse path and whole converter on a -1.5 dBFS 20 kHz tone"
	@rm -rf $(TONE); mkdir -p $(TONE)
	@signoff sim $(CONFIG) zoom_tone --corner tt --out $(TONE) > $(TONE).log 2>&1 & \
	sim=$$!; tail -F --pid=$$sim $(TONE_LOG) 2>/dev/null; \
	wait $$sim; status=$$?; cat $(TONE).log; exit $$status

# ---------------------------------------------------------------------------
# Crossed corners
# ---------------------------------------------------------------------------
# Each block's shortest bench once at each crossed corner, JOBS runs at a
# time, then every figure, failures too, into doc/crossed_corners.md. A run
# that fails leaves its exit status for the table, so the loop goes on.
JOBS            ?= 2
CROSSED         := sweeps/crossed.toml
CROSSED_RUNS    := build/crossed/runs
CROSSED_CORNERS := sf_cold fs_cold ff_hot_low ss_hot ss_cold_low_rc ff_hot_high_rc
CROSSED_BENCHES := ota1_op ota1_dc ota1_loop cmfb1_loop ota1_cds_pm cds_offset \
                   vcmo_mc ota2_loop cmfb2_loop comp_speed comp_offset \
                   switch_ron sar_short clkgen_timing fine_hold
CROSSED_SAMPLED := cds_offset vcmo_mc comp_offset
SAR_SHORT_CODES := 0 1 15 16 29 31

crossed_status := $(foreach bench,$(CROSSED_BENCHES),\
                    $(foreach corner,$(CROSSED_CORNERS),$(CROSSED_RUNS)/$(bench)/$(corner).status))

crossed: build
	rm -rf $(CROSSED_RUNS)
	mkdir -p $(CROSSED_RUNS)
	$(PYTHON) benches/sar_codes_gen.py build/crossed/sar_short.sp $(SAR_SHORT_CODES)
	@echo "crossed: $(words $(crossed_status)) runs, $(JOBS) at a time"
	@$(MAKE) --no-print-directory -j $(JOBS) $(crossed_status)
	$(PYTHON) sweeps/crossed_report.py --config $(CROSSED) --runs $(CROSSED_RUNS) \
	  --benches "$(CROSSED_BENCHES)" --corners "$(CROSSED_CORNERS)" \
	  --command "make crossed" --out doc/crossed_corners.md \
	  --note "The short SAR run (sar_short) converts inputs for the codes $(SAR_SHORT_CODES), written by benches/sar_codes_gen.py." \
	  --revision "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- circuits benches)" || echo ' with uncommitted changes in circuits/ or benches/')"

# signoff's own exit status is kept, not obeyed: a missed row exits 1 too.
$(CROSSED_RUNS)/%.status:
	@mkdir -p $(dir $@)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	echo "crossed: $$bench at $$corner"; \
	TIMEFORMAT='user=%U sys=%S'; \
	{ time signoff sim $(CROSSED) $$bench --corner $$corner -j 1 \
	    $(if $(filter $(word 1,$(subst /, ,$*)),$(CROSSED_SAMPLED)),--samples 30) \
	    --out $(CROSSED_RUNS)/$* > $(CROSSED_RUNS)/$*.log 2>&1; } 2> $@.time; \
	echo "exit=$$? $$(cat $@.time)" > $@; rm -f $@.time

clean:
	rm -rf build
