# ---------------------------------------------------------------------------
# Makefile    build, tests, sign-off and characterisation runs
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON      ?= python3
CONFIG      := signoff/alchron.toml
BUILD       := build
RTL_VVP     := $(BUILD)/rtl/alchron_cal_cosim.vvp
CHAR        := $(BUILD)/char

.PHONY: all setup rtl test calibrate signoff pending clean
.PHONY: char char-line char-cell char-mirror char-dnl char-pd char-front char-mux char-fbb

all: rtl

# ---------------------------------------------------------------------------
# Set-up and build
# ---------------------------------------------------------------------------

setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(RTL_VVP)

# The drawn fine section: build/gds/fine_line.gds and doc/fine_line_layout.png.
.PHONY: layout
PYTHON_EXE  ?= python3

layout:
	$(PYTHON_EXE) layout/fine_line.py

# The wrapper comes first so that its timescale covers the RTL too.
$(RTL_VVP): benches/cosim/alchron_cal_cosim.sv rtl/alchron_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

calibrate: setup rtl
	signoff sim $(CONFIG) top --corner tt

signoff: setup rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Characterisation runs outside CI
# ---------------------------------------------------------------------------

# Each run appends what the bench printed to build/char/BENCH.txt.
define characterise
	mkdir -p $(CHAR)
	for corner in $(2); do \
	  echo "== $(1) $$corner" >> $(CHAR)/$(1).txt; \
	  signoff sim $(CONFIG) $(1) --corner $$corner | tee -a $(CHAR)/$(1).txt || exit 1; \
	done
endef

char: char-line char-cell char-mirror char-dnl char-pd char-front char-mux char-fbb

char-line: setup
	$(call characterise,line_span,tt slow slow_cold fast)

char-cell: setup
	$(call characterise,cell_current,tt)

char-mirror: setup
	$(call characterise,mirror_settle,tt slow slow_cold)

char-dnl: setup
	$(call characterise,dac_dnl,tt slow_cold fast)

char-pd: setup
	$(call characterise,pd_aperture,tt slow slow_cold fast)

char-front: setup
	$(call characterise,front_skew,tt slow_cold fast)

char-mux: setup
	$(call characterise,mux_skew,tt slow slow_cold fast)

char-fbb: setup
	$(call characterise,fbb_recovery,slow)

clean:
	rm -rf $(BUILD)
