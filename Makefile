# Arksense build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
BENCH ?= read
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/array.spice benches/read.sp benches/pattern.sp benches/address.sp benches/power.sp

BLOCK_DECKS := $(wildcard benches/blocks/*.sp)
STUDY_DECKS := $(wildcard benches/blocks/study/*.sp)
BLOCK_CORNERS ?= tt ss ff

export PDK = ihp-sg13g2

.PHONY: all setup generated rtl unit signoff test read bench blocks sigma crossings drift plots flow controller pins check-generated clean

all: generated rtl layout

# packages, on a fresh machine
setup:
	@if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
	  DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch rsync git util-linux >/dev/null; \
	fi
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# generated netlists and benches
generated: $(GENERATED)

spice/array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

benches/read.sp benches/pattern.sp benches/address.sp benches/power.sp &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

# logic
rtl: build/rtl/trim_ctrl.vvp build/rtl/model_reads.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# read path model and its read testbench
build/rtl/model_reads.vvp: model/arksense_model.sv model/model_reads.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# tests
check-generated:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_benches.py
	git diff --exit-code -- $(GENERATED) benches/*.json

unit: all
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the drawn core's short runs fill the cores that the
# macro's last long runs leave idle; each log is printed once its run ends.
CORE_JOBS ?= 2

signoff: all
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=""; [ "$$name" = sense_core ] && jobs="-j $(CORE_JOBS)"; \
	  echo "== signoff run $$config $$jobs, log in build/signoff-$$name.log"; \
	  $(SIGNOFF) run $$config $$jobs > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	exit $$status

# signoff judges a statistic over one value a sample; the offset bench prints four, one a slice,
# so the sigma over all of them is taken here from the run's logs
test: setup check-generated unit signoff
	$(PYTHON) scripts/offset_sigma.py build/signoff/arksense

# one bench at one corner while designing
read: setup all
	$(SIGNOFF) sim signoff/arksense.toml read --corner $(CORNER) --out build/signoff/read-$(CORNER) | grep -E 'access_ns|split_mv'

bench: all
	$(SIGNOFF) sim signoff/arksense.toml $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)-$(CORNER)

# offset of the codes found at tt, applied at ss and ff, after a whole signoff run
drift:
	$(PYTHON) scripts/trim_drift.py build/signoff/arksense

# datasheet plots, after a whole signoff run
plots:
	$(PYTHON) scripts/plots.py build/signoff/arksense --out doc

# block decks and the slice study's decks at named corners, results kept in build/blocks
blocks:
	@for deck in $(BLOCK_DECKS) $(STUDY_DECKS); do \
	  for corner in $(BLOCK_CORNERS); do \
	    bash scripts/run_block.sh $$deck $$corner || exit 1; \
	  done; \
	done

# block decks at the crossings of the supply and temperature ranges, recorded in doc/crossings.md
# Every run goes on after a failure, so the record shows each one.
CROSSING_CORNERS := ss_hot ff_low sf fs tt_wcs tt_bcs
CROSSING_JOBS ?= 1

crossings:
	@mkdir -p build/blocks
	@for deck in $(BLOCK_DECKS); do for corner in $(CROSSING_CORNERS); do echo "$$deck $$corner"; done; done | \
	  xargs -P $(CROSSING_JOBS) -L 1 sh -c 'name=$$(basename $$0 .sp)_$$1; \
	    bash scripts/run_block.sh $$0 $$1 > build/blocks/$$name.out 2>&1; status=$$?; \
	    echo "exit $$status" >> build/blocks/$$name.out; echo "$$name: exit $$status"'
	$(PYTHON) scripts/crossings.py --corners "$(CROSSING_CORNERS)" --out doc/crossings.md

# untrimmed offset sigma of a slice study candidate, 30 mismatch samples of four slices at tt
SIGMA_CANDIDATE ?= benches/blocks/study/first.spice
SIGMA_JOBS ?= 2

sigma:
	$(PYTHON) scripts/slice_sigma.py $(SIGMA_CANDIDATE) --jobs $(SIGMA_JOBS) --out build/slice_sigma

# trim controller through the OpenROAD flow, results in build/flow
# The flow's make does not rebuild after a change of config.mk or the SDC, so every run starts clean.
flow:
	rm -rf build/flow
	bash scripts/controller_flow.sh build/flow

# trim controller benches in logic simulation
controller:
	$(SIGNOFF) sim signoff/arksense.toml controller_bench --out build/signoff/controller_bench
	$(SIGNOFF) sim signoff/arksense.toml controller_reset --out build/signoff/controller_reset

# setup and hold of the input pins on the control block, outside CI; table in build/pins
PIN_CORNERS ?= tt ss ff
PIN_JOBS ?= 2

pins:
	$(PYTHON) scripts/pin_timing.py --corners "$(PIN_CORNERS)" --jobs $(PIN_JOBS) --out build/pins

clean:
	rm -rf build

# drawn sense core, from the kit's PCells
.PHONY: layout
layout: build/gds/sense_core.gds

build/gds/sense_core.gds doc/sense_core_layout.png &: layout/sense_core.py spice/sense_core.spice
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sense_core.py
