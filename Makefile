# ---------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of the dynamic zoom ADC
# ---------------------------------------------------------------------------
CONFIG  ?= signoff/zoom_adc.toml
CORNER  ?= tt
BENCH   ?= ota1_dc
PYTHON  ?= python3

VVP     := build/rtl/zoom_ctrl.vvp
BENCHES := ota1_dc ota1_loop cmfb1_loop cds_offset ota1_op ota1_cds_pm vcmo_mc \
           ota2_loop cmfb2_loop comp_offset comp_speed clkgen_timing \
           switch_ron sar_codes startup zoom_tone zoom_dc

.PHONY: all build test ci signoff tone bench crossed $(BENCHES) clean

all: build

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
build: $(VVP)

$(VVP): rtl/zoom_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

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

tone: build
	signoff sim $(CONFIG) zoom_tone --corner tt --out build/signoff/tone
	grep -h '^k:' build/signoff/tone/spec/zoom_tone/*/command.log

# ---------------------------------------------------------------------------
# Crossed corners
# ---------------------------------------------------------------------------
# OTA1 operating point, gain and both loops at sf, -40 C, 1.62 V and at ss,
# 85 C, cap high; the figures land in build/crossed.txt.
CROSSED_BENCHES := ota1_op ota1_dc ota1_loop ota1_cds_pm

crossed:
	mkdir -p build
	: > build/crossed.txt
	for corner in sf_cold ss_hot; do \
	  for bench in $(CROSSED_BENCHES); do \
	    signoff sim sweeps/crossed.toml $$bench --corner $$corner 2>&1 | tee -a build/crossed.txt; \
	  done; \
	done

clean:
	rm -rf build
