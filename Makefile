# ============================================================================
# Makefile  build, tests and sign-off of the EDEFA converter
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/edefa.toml
CORNER  ?= tt
RTL     := rtl/edefa_cosim.sv rtl/edefa_logic.sv rtl/edefa_encoder.sv \
           rtl/edefa_search.sv rtl/edefa_wake.sv
COSIM   := build/logic/edefa_cosim.so
LAYOUT  := build/gds/fold_core.gds

.PHONY: all logic layout layout-picture test sine powerdown wakeup startup trim trim-samples crossed check clean

all: logic layout

# ----------------------------------------------------------------------------
# Logic behind d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its output after the first .v argument, so an all-.sv build
# comes out as .so and is renamed here.
logic: $(COSIM)

$(COSIM): $(RTL) scripts/cosim_ports.py
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- --top-module edefa_cosim $(addprefix ../../,$(RTL)) \
	  > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/logic/.so || (cat build/logic/vlnggen.log; exit 1)
	mv build/logic/.so $@
	$(PYTHON) scripts/cosim_ports.py build/logic/_obj_dir/outputs.h build/logic/_obj_dir/inputs.h

# ----------------------------------------------------------------------------
# Layout of fold_core
# ----------------------------------------------------------------------------
layout: $(LAYOUT)

$(LAYOUT): scripts/fold_core_layout.py
	$(PYTHON) scripts/fold_core_layout.py $@

layout-picture: doc/img/fold_core_layout.png

doc/img/fold_core_layout.png: $(LAYOUT)
	$(PYTHON) scripts/fold_core_layout.py --png $@ $<

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

sine powerdown wakeup startup: all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/signoff/sim-$@-$(CORNER)

# one trim sample without mismatch, its three runs
trim: all
	signoff sim $(CONFIG) trim_nominal --corner $(CORNER) --out build/signoff/sim-trim-$(CORNER)

# the eight mismatch samples of the trim row, each run whole, which CI
# cannot afford (about 37 CPU minutes a sample)
trim-samples: all
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 8 -D trim_runs=all \
	  --out build/signoff/sim-trim-samples-$(CORNER)

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------
# Each block bench once at each corner of benches/crossed.toml; every log
# stays in build/crossed for the table in doc/crossed_corners.rst.
CROSSED_CORNERS := sf fs ff_hot_low ss_cold_high ss_passives_low ff_passives_high
CROSSED_BENCHES := th_track th_busy th_hold clockgen bias fold comparator coarse preamp_shift \
                   preamp_gain preamp_headroom dac_step ladder_kick mux_settle
CROSSED_RUNS    := $(foreach c,$(CROSSED_CORNERS),$(foreach b,$(CROSSED_BENCHES),build/crossed/$(b)@$(c).log))

crossed: $(CROSSED_RUNS)

build/crossed/%.log:
	mkdir -p build/crossed
	signoff sim benches/crossed.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	  --out build/crossed/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part; mv $@.part $@

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
# Every configuration runs, and the target fails if any of them does.
check: all test
	status=0; for config in $(CONFIG) signoff/fold_core.toml; do \
	  signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
