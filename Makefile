# Arksense build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
BENCH ?= read
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/array.spice benches/read.sp benches/pattern.sp benches/address.sp benches/power.sp

.PHONY: all generated rtl unit signoff test read bench blocks check-generated clean

all: generated rtl

# generated netlists and benches
generated: $(GENERATED)

spice/array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

benches/read.sp benches/pattern.sp benches/address.sp benches/power.sp &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

# logic
rtl: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# tests
check-generated:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_benches.py
	git diff --exit-code -- $(GENERATED) benches/*.json

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: check-generated unit signoff

# one bench at one corner while designing
read: all
	$(SIGNOFF) sim signoff/arksense.toml read --corner $(CORNER) | grep -E '^\s*(access_ns|split_mv)|access_ns|split_mv'

bench: all
	$(SIGNOFF) sim signoff/arksense.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
