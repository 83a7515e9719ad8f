SIGNOFF ?= signoff
CONFIG := signoff/fesca.toml
PYTHON ?= python3
CORNERS := typical slow fast

.PHONY: all rtl chain check test signoff review inventory injector tolerance clean

all: chain

rtl: build/rtl/fesca_seq.vvp

build/rtl/fesca_seq.vvp: rtl/fesca_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# main job: the whole chain at typical, step and INL
chain: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner typical | tee build/chain.typical.log
	@grep -E 'step_fs_v|inl_pct' build/chain.typical.log >/dev/null

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# design-review runs, recorded under doc/runs
review: inventory injector tolerance

inventory: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) inventory --corner $$corner; done | tee doc/runs/inventory.txt

injector: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) injector --corner $$corner; done | tee doc/runs/injector.txt

tolerance: rtl
	$(SIGNOFF) sim $(CONFIG) leakage --corner fast | tee doc/runs/tolerance.txt
	$(SIGNOFF) sim $(CONFIG) leakage_tight --corner fast | tee -a doc/runs/tolerance.txt

clean:
	rm -rf build
