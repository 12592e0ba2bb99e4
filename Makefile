# CHOLA: nanowatt gaus1 wavelet band-pass on SKY130.
#   make        build everything from source, then run the whole chip (chip bench) at tt
#   make test   the measurement code's own tests, then the project's sign-off (signoff run)
#   make cells  regenerate the gm cells and the ladder from tools/gen_cells.py
#   make layout draw the blocks of layout/ into build/layout (Magic)
#   make flow   the sequencer through the stock OpenROAD flow (flow/run.sh, into build/flow): routing and slack
#   make logic  the sequencer's self-checking bench around the model and its reset test, in Icarus (benches/logic.sh)
# Longer runs that CI does not run are targets of their own (README, "Records"):
#   make slow-ramp   the start-up with a 10 ms supply ramp, once at tt
#   make tolerance   every bench at tt with reltol, abstol and vntol ten times tighter (docs/tolerance.md)
#   make crossings   each block's shortest bench once at the crossings of the ranges (docs/crossings.md)
#   make trim-curve  fc at each of the 32 trim codes on transistors, once at tt (docs/records.md)
#   make thd-range   the input range for THD -40 dB at each scale on transistors, at tt, ss_cold, ff_hot, and on
#                    slow transistors at 70 C at 1.62 and 1.98 V (docs/records.md)
#   make thd-crossings  THD at 100 mV at every crossing of 1.62 / 1.98 V and 0 / 70 C on each process corner
#                    (mk/crossings.mk, docs/crossings.md)
#   make records     on the model, with fresh parameters from the model bench at each corner: THD against
#                    amplitude, the long noise spectrum at tt, the trim curve (mk/records.mk, docs/records.md)
# The datasheet's curves (docs/img/, tools/plots.py, which needs matplotlib; CI runs neither):
#   make curve-runs  the hand runs they are drawn from, one bench at a time, into build/curves
#   make plots       draws docs/img/*.png from build/curves and the trim curve's run
#   make record-plots draws the model records' curves (docs/img/) from build/records

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/chola.toml
export PYTHONPATH := $(CURDIR)/tools

.PHONY: all build cells check-cells test unit signoff chip flow logic clean slow-ramp tolerance crossings trim-curve \
        thd-range thd-crossings curve-runs plots

all: build chip

include mk/cosim.mk
include mk/layout.mk
include mk/crossings.mk
include mk/records.mk

build: check-cells cosim layout

cells:
	$(PYTHON) tools/gen_cells.py cells

# The committed cells must be what the generator writes (a generated file is committed with its generator).
check-cells:
	@rm -rf build/gen && mkdir -p build/gen
	$(PYTHON) tools/gen_cells.py build/gen
	@for f in build/gen/*.spice; do cmp -s $$f cells/$$(basename $$f) || { echo "cells/$$(basename $$f) differs from tools/gen_cells.py's output: run make cells"; exit 1; }; done
	@echo "cells match tools/gen_cells.py"

chip: build
	$(SIGNOFF) sim $(CONFIG) chip --corner tt

# The sequencer through the stock sky130hd flow; signoff runs the same script as the bench flow.
flow:
	bash flow/run.sh

# The sequencer in Icarus, around the real-number model; signoff runs the same script as the bench logic.
logic:
	bash benches/logic.sh

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration in signoff/ (the locked limits file is included by chola.toml, not run). All are run
# whatever one says; the target fails if any verdict is FAIL or ERROR (exit status non-zero).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || status=1; done; exit $$status

test: build unit signoff

clean:
	rm -rf build

slow-ramp: build
	$(SIGNOFF) sim $(CONFIG) startup --corner tt -D startup_args=--slow-ramp

TIGHT   := reltol=1e-4 abstol=1e-13 vntol=1e-6
BENCHES := ac nodes scales thd noise power startup servo_loop cell_loop cell_gm chip

# Each bench at tt twice, with the options CI uses and with them tightened tenfold; each run's printout is
# kept in build/tolerance/ (the figures are compared in docs/tolerance.md).
tolerance: build
	@mkdir -p build/tolerance
	@for b in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt > build/tolerance/$$b.ci.txt 2>&1; \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt -D "tol=$(TIGHT)" > build/tolerance/$$b.tight.txt 2>&1; \
	done; echo "build/tolerance: one printout a bench and option set"

# The trim curve on transistors: benches/trim_curve.py through signoff/records/trim_curve.toml (chola.toml with that
# bench; CI runs signoff/*.toml only), at tt, one .ac a code at 27 C and 1.8 V; 7.5 minutes at cb11a78. Its figures are
# printed, its run folder keeps trim_curve.csv (docs/records.md, "Trim curve on transistors (tt)").
TRIM_DIR := build/records/trim_curve

trim-curve: build
	@echo "trim-curve: commit $$(git rev-parse --short HEAD), $$(date -u '+%F %T') UTC"
	@start=$$(date +%s); $(SIGNOFF) sim signoff/records/trim_curve.toml trim_curve --corner tt -j 1 --out $(TRIM_DIR); \
	  rc=$$?; echo "trim-curve: $$(( $$(date +%s) - start )) s"; \
	  grep -h '^note: code ' $(TRIM_DIR)/spec/trim_curve/tt/command.log || true; exit $$rc

# The input range for THD at most -40 dB at each scale on transistors: benches/thd_range.py through
# signoff/records/thd_range.toml (chola.toml with that bench; CI runs signoff/*.toml only) at each case of
# THD_RANGE_CORNERS, THD_RANGE_JOBS at once (each one ngspice run on one thread), no mismatch sample. A case is a
# corner, or CORNER_tTEMP_vVDD: that corner's process, resistors and capacitors at TEMP C and VDD V (signoff sim
# --at), as ss_cold_t70_v1.62, slow transistors at 70 C, where V_TUNE is highest. Each case's run folder is
# build/records/thd_range/CASE (its thd_range.csv), its printout CASE.txt beside it (commit, date, seconds, exit
# status); the target fails if any case did (docs/records.md, "THD input range on transistors").
THD_RANGE_DIR     := build/records/thd_range
THD_RANGE_CORNERS := tt ss_cold ff_hot ss_cold_t70_v1.62 ss_cold_t70_v1.98
THD_RANGE_JOBS    ?= 2

thd-range: build
	@mkdir -p $(THD_RANGE_DIR); status=0; \
	  $(MAKE) --no-print-directory -j$(THD_RANGE_JOBS) $(foreach c,$(THD_RANGE_CORNERS),thd-range.$(c)) || status=1; \
	  grep -H '^range\|^exit' $(foreach c,$(THD_RANGE_CORNERS),$(THD_RANGE_DIR)/$(c).txt) || true; exit $$status

thd-range.%:
	@out=$(THD_RANGE_DIR)/$*; rm -rf $$out; start=$$(date +%s); \
	  echo "== thd_range $*: commit $$(git rev-parse --short HEAD), $$(date -u '+%F %T') UTC" > $$out.txt; \
	  case=$*; corner=$${case%%_t*}; at=""; \
	  if [ "$$corner" != "$$case" ]; then rest=$${case#$${corner}_t}; at="--at temp=$${rest%%_v*} --at vdd=$${rest#*_v}"; fi; \
	  $(SIGNOFF) sim signoff/records/thd_range.toml thd_range --corner $$corner $$at --samples 0 -j 1 --out $$out >> $$out.txt 2>&1; \
	  rc=$$?; cat $$out/spec/thd_range/*/command.log >> $$out.txt 2>/dev/null; \
	  echo "seconds = $$(( $$(date +%s) - start ))" >> $$out.txt; echo "exit = $$rc" >> $$out.txt; \
	  echo "thd-range $*: exit $$rc, $$(( $$(date +%s) - start )) s"; exit $$rc

# The hand runs that the datasheet's curves are drawn from: BENCH.CORNER, each alone (-j 1), no mismatch
# samples, each into build/curves/BENCH_CORNER with its printout beside it (BENCH_CORNER.txt: commit, date, seconds).
CURVE_DIR  := build/curves
CURVE_RUNS := ac.tt ac.ss_cold ac.ff_hot chip.tt scales.tt noise.tt startup.tt

curve-runs: build
	@mkdir -p $(CURVE_DIR); status=0; for r in $(CURVE_RUNS); do \
	  bench=$${r%%.*}; corner=$${r#*.}; out=$(CURVE_DIR)/$${bench}_$${corner}; rm -rf $$out; start=$$(date +%s); \
	  echo "== $$bench $$corner: commit $$(git rev-parse --short HEAD), $$(date -u '+%F %T') UTC" | tee $$out.txt; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1 --out $$out >> $$out.txt 2>&1 || status=1; \
	  echo "seconds = $$(( $$(date +%s) - start ))" >> $$out.txt; tail -n +2 $$out.txt; \
	done; exit $$status

# Draws every curve of tools/plots.py into docs/img/ from the runs above (PLOT_RUNS: other folders, such as a whole
# signoff run's build/signoff/chola).
PLOT_RUNS ?= $(CURVE_DIR) $(TRIM_DIR)

plots:
	$(PYTHON) tools/plots.py docs/img $(PLOT_RUNS)
