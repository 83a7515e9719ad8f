SIGNOFF ?= signoff
CONFIG := signoff/fesca.toml
PYTHON ?= python3
CORNERS := typical slow fast

.PHONY: all rtl layout chain check pytest test signoff review inventory injector tolerance zero_vgs clean

all: chain

rtl: build/rtl/fesca_seq.vvp

build/rtl/fesca_seq.vvp: rtl/fesca_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the cancellation core's GDS and its picture in doc/img, drawn by the KLayout script
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fesca_core.py

# main job: the whole chain at typical, step and INL
chain: rtl layout
	$(SIGNOFF) sim $(CONFIG) chain --corner typical | tee build/chain.typical.log
	@grep -E 'step_fs_v|inl_pct' build/chain.typical.log >/dev/null

# pytest is the only package the tests add to the Python that the benches use
pytest:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --root-user-action=ignore numpy pytest

test: pytest
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# design-review runs, recorded under doc/runs
review: inventory injector tolerance zero_vgs

# each record starts with the commands that made it
inventory injector zero_vgs: rtl layout
	{ for corner in $(CORNERS); do \
	    echo "$$ signoff sim $(CONFIG) $@ --corner $$corner"; \
	    $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner || exit 1; \
	  done; } | tee doc/runs/$@.txt

tolerance: rtl layout
	{ for bench in leakage leakage_tight; do \
	    echo "$$ signoff sim $(CONFIG) $$bench --corner fast --samples 0"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner fast --samples 0 || exit 1; \
	  done; } | tee doc/runs/$@.txt

clean:
	rm -rf build
