# ==============================================================================
# Makefile  Build, test and sign-off targets
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/lane.toml

.PHONY: check install test signoff lane bench plots clean harness

HARNESS := build/logic/harness/fingerprint

# full check, as CI runs it
check: install lint synth test signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test,plot]"

test:
	$(PYTHON) -m pytest -q

signoff: $(HARNESS)
	@echo "open items in signoff/pending:"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# one bench at one corner while working
lane: $(HARNESS)
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench: $(HARNESS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Verilator build of the logic harness that the benches read; a bench whose
# sources differ from the stamp builds its own
harness: $(HARNESS)

$(HARNESS): $(wildcard logic/rtl/*.sv) logic/tb/harness.sv logic/tb/runner.py
	$(PYTHON) logic/tb/runner.py build

# plots committed under doc/
plots:
	$(PYTHON) channel/plot_loss.py doc/channel_loss.png
	$(PYTHON) benches/plot_eye.py build/signoff/lane.sim.lane/spec/lane/tt doc/eye_tt.png
	$(PYTHON) model/plot_margin.py tests/cases/model_ss.toml doc/margin_scan.png

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

LOGIC_RTL   := $(wildcard logic/rtl/*.sv)
LOGIC_SYNTH := build/logic/synth

.PHONY: lint synth reset

lint:
	verilator --lint-only -Wall --top-module link_logic $(LOGIC_RTL)

# fails on any latch cell or combinational loop, and prints the cells of the top
synth:
	mkdir -p $(LOGIC_SYNTH)
	TMPDIR=/tmp yosys -q -l $(LOGIC_SYNTH)/yosys.log \
	  -p "read_slang $(LOGIC_RTL) --top link_logic --keep-hierarchy; hierarchy -check -top link_logic; proc; synth -top link_logic; check -assert; tee -q -o $(LOGIC_SYNTH)/stat.txt stat"
	! grep -i "latch inferred" $(LOGIC_SYNTH)/yosys.log
	awk '/^=== design hierarchy/ { hierarchy = 1 } \
	  /^=== / && !hierarchy { split($$2, part, "$$"); module = part[1]; seen[module] = 1 } \
	  !hierarchy && /\$$_DLATCH|\$$_SR_|\$$dlatch|\$$adlatch|\$$sr / { latches[module] += $$1 } \
	  hierarchy && $$2 == "link_logic" { top = $$1 } \
	  END { for (m in seen) { printf "%-18s %s\n", m, latches[m] ? latches[m] " latch cells" : "no latch"; bad += latches[m] } \
	        if (top == "") { print "no cell count for link_logic"; exit 1 } \
	        printf "link_logic cells = %d\n", top; exit bad > 0 }' $(LOGIC_SYNTH)/stat.txt

reset:
	$(PYTHON) benches/logic_reset.py

# self-checking bench on the loop model; trace-plot follows a bench run
.PHONY: logic-bench logic-sweep trace-plot receiver-extremes

logic-bench: $(HARNESS)
	$(PYTHON) benches/logic.py

# phase sweep at ff, about 22 CPU minutes, recorded in the datasheet
logic-sweep:
	$(PYTHON) benches/logic.py --sweep

trace-plot:
	$(PYTHON) logic/tb/plot_trace.py build/logic/bench/trace_tt.txt doc/training_trace.png

# clock receiver at extreme input duty, not run by CI; a few minutes a corner
receiver-extremes:
	for corner in tt ss ff; do \
	  $(PYTHON) benches/receiver_extremes.py --corner $$corner --out build/receiver_extremes || exit 1; \
	done

# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------

# Each block's shortest bench at the corners of benches/crossed.toml, outside
# CI. A missed row fails its bench's line but not the target, so that every
# bench runs; the results are in the datasheet.
CROSSED := ss_cold,ff_hot_low_supply,ss_passives_low,ff_passives_high

.PHONY: crossed

crossed: $(HARNESS)
	-signoff sim benches/crossed.toml channel --corner $(CROSSED) --out build/crossed/channel
	-signoff sim benches/crossed.toml tx --corner $(CROSSED) --out build/crossed/tx
	-signoff sim benches/crossed.toml sampler --corner $(CROSSED) --out build/crossed/sampler
	-signoff sim benches/crossed.toml slicer --corner $(CROSSED) --samples 0 --out build/crossed/slicer
	-signoff sim benches/crossed.toml dcc --corner $(CROSSED) --at duty_in_pct=50 --samples 0 --out build/crossed/dcc
	-signoff sim benches/crossed.toml clock --corner $(CROSSED) --at duty_in_pct=50 --samples 0 --out build/crossed/clock
	-signoff sim benches/crossed.toml deskew --corner $(CROSSED) --samples 0 --out build/crossed/deskew
	-signoff sim benches/crossed.toml common --corner $(CROSSED) --samples 0 --out build/crossed/common

# ------------------------------------------------------------------------------
# Lane duty under mismatch
# ------------------------------------------------------------------------------

# Clock bench at CORNER in 16 mismatch samples on MISMATCH_JOBS cores,
# outside CI. Each sample's DAC code for 50 % at ck is printed with its
# distance from either end, or the trial code at which it lost the clock,
# then the spread of the unsampled lane's duty over the samples that kept
# one. A sample outside the row's band fails the row but not the target; a
# sample that gave no value for another reason fails the target.
# MISMATCH_SEED draws other samples.
MISMATCH_SAMPLES := 16
MISMATCH_OUT     ?= build/clock_mismatch
MISMATCH_SEED    ?=
MISMATCH_JOBS    ?= 2

# Committed parameter sets from model bench runs at the three corners
SET_OUT ?= build/sets

.PHONY: parameter-sets

parameter-sets: $(HARNESS)
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(SET_OUT)/$$corner; \
		$(PYTHON) blocks/commit_set.py $$corner $(SET_OUT)/$$corner/spec/model/$$corner/model_$$corner.toml || exit 1; \
	done

.PHONY: clock-mismatch

clock-mismatch:
	-signoff sim $(CONFIG) clock --corner $(CORNER) --at duty_in_pct=50 \
	  --samples $(MISMATCH_SAMPLES) $(if $(MISMATCH_SEED),--seed $(MISMATCH_SEED)) -j $(MISMATCH_JOBS) \
	  --out $(MISMATCH_OUT)/$(CORNER)
	$(PYTHON) benches/clock_path.py --spread $(MISMATCH_OUT)/$(CORNER) --samples $(MISMATCH_SAMPLES)
