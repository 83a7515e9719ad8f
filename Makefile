SHELL := bash
SIGNOFF ?= signoff
CONFIG := signoff/fesca.toml
PYTHON ?= python3
CORNERS := typical slow fast
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := slow_hv fast_lv slow_bcs fast_wcs
BLOCK_BENCHES := ota_loop leakage cancel_loop bias ctrl

.PHONY: all rtl layout flow chain sequencer records plots offset stretch check pytest test signoff review inventory inventory-extracted injector tolerance zero_vgs settling blocks crossings phases sense range sigma sigma-attempt sigma-proof drawn-gds clean

all: chain

# the sequencer's logic model and the board's clock, which every bench of the macro takes
rtl: build/rtl/fesca_seq.vvp build/board_clock.sp

build/rtl/fesca_seq.vvp: rtl/fesca_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/board_clock.sp: tb/board_clock.py
	$(PYTHON) $<

# the drawn blocks' GDS and their pictures in doc/img, each drawn by its KLayout script
DRAWN ?= fesca_core fesca_ota fesca_bias

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder,
# so each run gets a folder of its own to keep builds that run side by side apart.
layout:
	mkdir -p build/gds
	for cell in $(DRAWN); do \
	  tmp=$$(mktemp -d) && \
	  TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$$cell.py; \
	  status=$$?; rm -rf $$tmp; [ $$status = 0 ] || exit 1; \
	done

# the sequencer routed by the stock OpenROAD flow, and its SPICE netlist, in build/flow
flow:
	flow/run.sh

# main job: the whole chain at typical, step and INL
chain: rtl layout
	$(SIGNOFF) sim $(CONFIG) chain --corner typical | tee build/chain.typical.log
	@grep -E 'step_fs_v|inl_pct' build/chain.typical.log >/dev/null

# the sequencer's Icarus testbench and reset test, outside the sign-off
sequencer:
	bash tb/sequencer.sh build/sequencer

# pytest is the only package the tests add to the Python that the benches use
pytest:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --root-user-action=ignore numpy pytest

test: pytest
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any that fails fails the target
signoff: rtl layout flow
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the model's records, too long for CI: residual leakage over 0 to 70 C and 1.08 to 1.32 V, the
# transfer curve in 5 pA steps and the output noise spectrum, at each process corner
records: rtl layout
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model_records --corner $$corner --out build/records/$$corner > build/records.$$corner.log 2>&1 & \
	done; wait
	{ for corner in $(CORNERS); do \
	    echo "$$ signoff sim $(CONFIG) model_records --corner $$corner"; \
	    grep -v '^record_' build/records.$$corner.log; \
	    log=build/records/$$corner/spec/model_records/$$corner/command.log; \
	    grep -q '^error_mv = ' $$log || { echo "no model figures for $$corner" >&2; exit 1; }; \
	    grep '^record_' $$log | sed "s/^/$$corner /"; \
	  done; } > doc/runs/model_records.txt

# output offset at 0 pA over the 30 mismatch samples at typical, which no row bounds
offset: rtl layout
	$(SIGNOFF) sim $(CONFIG) offset --corner typical --samples 30 --out build/offset > build/offset.log
	{ echo "$$ signoff sim $(CONFIG) offset --corner typical --samples 30"; cat build/offset.log; \
	  $(PYTHON) -m fesca_meas.offset build/offset/spec/offset/typical_sample_*/run.log; } > doc/runs/offset.txt

# the first 1 ms of the chain at typical with ngspice's time points, iterations and CPU time.
# The deck prints no figure, so signoff's status is not used and the log is checked instead.
stretch: rtl layout
	{ echo "$$ signoff sim $(CONFIG) chain_stretch --corner typical"; \
	  $(SIGNOFF) sim $(CONFIG) chain_stretch --corner typical --out build/stretch >/dev/null 2>&1; \
	  log=build/stretch/spec/chain_stretch/typical/run.log; \
	  grep -q '^Transient timepoints' $$log || { echo "no run statistics in $$log" >&2; exit 1; }; \
	  ! grep -qiE 'aborted|too small|^error' $$log || { echo "the run failed, see $$log" >&2; exit 1; }; \
	  grep -E '^(Transient (timepoints|iterations|analysis time)|Accepted timepoints|Rejected timepoints|Matrix load time)' $$log; \
	} > doc/runs/stretch.txt

# the second range's chain at every corner, the transfer curve of the datasheet's plot. The row at
# typical alone reads as missed at the other corners, so the exit status is not used and each
# corner's figures must be in its output instead.
range: rtl layout
	set -o pipefail; { for corner in $(CORNERS); do \
	    echo "$$ signoff sim $(CONFIG) chain_hi --corner $$corner"; \
	    $(SIGNOFF) sim $(CONFIG) chain_hi --corner $$corner --out build/range/$$corner > build/range.$$corner.log 2>&1; \
	    cat build/range.$$corner.log; \
	    grep -q "^chain_hi $$corner: .*step_fs_v=" build/range.$$corner.log || { echo "no chain_hi figures at $$corner" >&2; exit 1; }; \
	  done; } | tee doc/runs/chain_hi.txt

# the datasheet's plots, from the records, the typical chain run of `make` and the layout
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --root-user-action=ignore matplotlib
	$(PYTHON) doc/plots.py

# design-review runs, recorded under doc/runs
review: inventory injector tolerance zero_vgs settling

# each record starts with the commands that made it. These runs split the core into its blocks or
# probe its devices by name, so they take the core's schematic. The part of the record from the
# extracted inventory's heading on is kept, since inventory-extracted writes it.
EXTRACTED_HEADING := Extracted layout against the schematic

inventory injector zero_vgs: rtl
	mkdir -p build
	set -o pipefail; { for corner in $(CORNERS); do \
	    echo "$$ signoff sim $(CONFIG) $@ --corner $$corner --schematic"; \
	    $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner --schematic || exit 1; \
	  done; } | tee build/$@.txt
	{ cat build/$@.txt; [ ! -f doc/runs/$@.txt ] || \
	  awk 'index($$0, "$(EXTRACTED_HEADING)") == 1 { print ""; keep = 1 } keep' doc/runs/$@.txt; } > build/$@.record
	mv build/$@.record doc/runs/$@.txt

# the drawn blocks' GDS must already be in build/gds, for the runs that use it without redrawing it
drawn-gds:
	@for cell in $(DRAWN); do \
	  test -f build/gds/$$cell.gds || { echo "no layout of $$cell, run make layout" >&2; exit 1; }; \
	done

# each device's current into iin and vrep on the cancel bench at fast, extracted against schematic,
# outside CI. It rewrites the part of doc/runs/inventory.txt after the line "$ make inventory-extracted".
inventory-extracted: rtl drawn-gds
	$(PYTHON) -m fesca_meas.inventory --signoff $(SIGNOFF) --out build/inventory --record doc/runs/inventory.txt

tolerance: rtl layout
	{ for bench in leakage leakage_tight; do \
	    echo "$$ signoff sim $(CONFIG) $$bench --corner fast --samples 0"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner fast --samples 0 || exit 1; \
	  done; } | tee doc/runs/$@.txt

settling: rtl layout
	{ echo "$$ signoff sim $(CONFIG) $@ --corner slow"; \
	  $(SIGNOFF) sim $(CONFIG) $@ --corner slow || exit 1; } | tee doc/runs/$@.txt

# short block benches at the normal corners and at the crossings of the supply, temperature and
# passive ranges, outside CI. A run that fails is recorded with its exit status and the rest still run.
TIMEFORMAT := cpu %U s user, %S s system
export TIMEFORMAT

blocks: rtl layout
	{ for corner in $(CORNERS); do \
	    for bench in $(BLOCK_BENCHES); do \
	      samples=; [ $$bench = leakage ] && samples=" --samples 0"; \
	      echo "$$ signoff sim $(CONFIG) $$bench --corner $$corner$$samples"; \
	      time $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner$$samples || echo "exit status $$?"; \
	    done; \
	  done; } 2>&1 | tee doc/runs/blocks.txt

crossings: blocks
	{ for corner in $(CROSSINGS); do \
	    for bench in $(BLOCK_BENCHES); do \
	      samples=; [ $$bench = leakage ] && samples=" --samples 0"; \
	      echo "$$ signoff sim tb/crossings.toml $$bench --corner $$corner$$samples"; \
	      time $(SIGNOFF) sim tb/crossings.toml $$bench --corner $$corner$$samples || echo "exit status $$?"; \
	    done; \
	  done; } 2>&1 | tee doc/runs/crossings.txt

# pd released at eight phases of the clock and at a runt of the synchroniser's clock gate, on the
# wake and rail_dip benches at every corner, outside CI. Each run is one ngspice, JOBS at a time.
# A run that fails is recorded with ngspice's message and the rest still run.
JOBS ?= 6

phases: rtl layout
	$(PYTHON) -m fesca_meas.phases --jobs $(JOBS) --signoff $(SIGNOFF) --config $(CONFIG) --record doc/runs/phases.txt

# the wake bench with an lv NMOS in weak inversion as the leaking domain in place of the ideal source,
# at every corner, released at the bench's own trel and at SENSE_RELEASES, outside CI. The runs go
# JOBS at a time on the drawn blocks' GDS already in build/gds. A run that fails, or whose first
# window draws more than 1 % away from 100 pA, is recorded with its exit status and fails the target.
SENSE_OUT ?= build/sense
SENSE_RELEASES ?= 30u 37.3u

sense: rtl drawn-gds
	mkdir -p $(SENSE_OUT)
	git describe --always --dirty --exclude '*' > $(SENSE_OUT)/commit
	for corner in $(CORNERS); do for release in default $(SENSE_RELEASES); do echo $$corner $$release; done; done | \
	  xargs -P $(JOBS) -L 1 bash -c 'at=; [ $$1 = default ] || at=" --at trel=$$1"; \
	    { time $(SIGNOFF) sim $(CONFIG) wake_sense --corner $$0$$at --out $(SENSE_OUT)/$$0_$$1; \
	      echo "exit status $$?"; } > $(SENSE_OUT)/$$0_$$1.log 2>&1'
	status=0; { echo "at commit $$(cat $(SENSE_OUT)/commit)"; \
	  for corner in $(CORNERS); do for release in default $(SENSE_RELEASES); do \
	    at=; [ $$release = default ] || at=" --at trel=$$release"; \
	    echo "$$ signoff sim $(CONFIG) wake_sense --corner $$corner$$at"; \
	    grep -v '^exit status 0$$' $(SENSE_OUT)/$${corner}_$$release.log; \
	    grep -q '^exit status 0$$' $(SENSE_OUT)/$${corner}_$$release.log || status=1; \
	  done; done; } > doc/runs/sense.txt; exit $$status

# the residual's spread at fast by source, on the core's schematic, outside CI: 30 samples on each of
# two fixed seeds with every device's mismatch, then with each group's alone and the same draws.
# The groups are the table in fesca_meas/sigma.py, and the record is appended to doc/runs/sigma.txt.
sigma: rtl
	$(PYTHON) -m fesca_meas.sigma --signoff $(SIGNOFF) budget

# the residual of the extracted core at fast over seeds 1001 to 1008 of 30 samples, pooled, and the
# configured set against its rows, outside CI. Each attempt is appended to doc/runs/sigma.txt under
# its name, and a sample that fails or prints no figure fails the target.
sigma-proof: sigma-attempt rtl layout
	$(PYTHON) -m fesca_meas.sigma --signoff $(SIGNOFF) proof --attempt "$(ATTEMPT)"

sigma-attempt:
	@test -n "$(ATTEMPT)" || { echo "name the attempt: make sigma-proof ATTEMPT=name" >&2; exit 1; }

clean:
	rm -rf build
