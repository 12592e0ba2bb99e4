# mk/crossings.mk: the crossings of the operating ranges, a record run outside CI (docs/crossings.md).
# Each block's shortest bench once at each crossing corner of signoff/records/crossings_corners.toml, through
# signoff sim on signoff/records/crossings_BLOCK.toml (CI runs signoff/*.toml only, never this folder).
# Included by the top Makefile. `make crossings` empties build/crossings, runs every case two at a time and
# keeps each case's printout as build/crossings/CONFIG.BENCH.CORNER.txt, ending with the exit status of
# signoff sim, the seconds taken and the case's status line:
#   status = ran             the bench printed its figures (its rows met or missed, as signoff printed them)
#   status = FAILED TO RUN   signoff refused the case (exit 2), or the bench printed no figures: a crash, a
#                            simulation error or a time-out, which is never a pass
# Every case is run whatever the others did; the target fails at the end if any case failed to run.

CROSS_DIR     := build/crossings
CROSS_CORNERS := ss_1v62_0c ff_1v62_70c ss_rc_low ff_rc_high
# CONFIG.BENCH: signoff/records/crossings_CONFIG.toml, bench BENCH; the whole chip's ac first, the longest
CROSS_BENCHES := chola.ac gm_in.gm servo.vtune chola.biasgen_op chola.outpath
CROSS_CASES   := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(CROSS_DIR)/$(b).$(c).txt))

.PHONY: crossings crossing-cases

crossings: build
	@rm -rf $(CROSS_DIR) && mkdir -p $(CROSS_DIR)
	@echo "crossings: $(words $(CROSS_CASES)) cases, two at a time, printouts in $(CROSS_DIR)/ (commit $$(git rev-parse --short HEAD), $$(date -u +%F))"
	@$(MAKE) --no-print-directory -j2 crossing-cases
	@echo "== crossings: what each case printed of its rows"
	@for f in $(CROSS_CASES); do echo "-- $$(basename $$f .txt): $$(grep -h '^status = ' $$f), $$(grep -h '^seconds = ' $$f) s"; \
	  grep -h '^row ' $$f || true; done
	@failed=$$(for f in $(CROSS_CASES); do grep -qx 'status = ran' $$f 2>/dev/null || echo $$f; done); \
	  if [ -n "$$failed" ]; then echo "crossings: FAILED TO RUN: $$failed"; exit 1; fi; \
	  echo "crossings: every case ran (rows missed are results, listed above and in docs/crossings.md)"

crossing-cases: $(CROSS_CASES)

# A case: CONFIG.BENCH.CORNER (no dots in any of the three). signoff sim exits 1 both for a row missed and for
# a run that failed, so the status is read from the printout: each run of the case (the corner, and the
# temperatures of a row's `at`, as the fc row's 0 and 70 C) prints "BENCH CORNER[ temp=T]: name=value, ..."
# when it ran, and its error in place of the figures when it did not.
$(CROSS_DIR)/%.txt:
	@case=$*; cfg=$${case%%.*}; rest=$${case#*.}; bench=$${rest%%.*}; corner=$${rest#*.}; \
	start=$$(date +%s); echo "== $$case started $$(date -u +%T)"; \
	$(SIGNOFF) sim signoff/records/crossings_$$cfg.toml $$bench --corner $$corner --samples 0 -j 1 \
	  --out $(CROSS_DIR)/runs/$$case > $@.part 2>&1; rc=$$?; \
	echo "exit = $$rc" >> $@.part; echo "seconds = $$(( $$(date +%s) - start ))" >> $@.part; \
	runs=$$(grep -Ec "^$$bench $$corner( [^:]*)?: " $@.part); \
	good=$$(grep -Ec "^$$bench $$corner( [^:]*)?: [A-Za-z_][A-Za-z0-9_]*=" $@.part); \
	if [ $$rc -le 1 ] && [ $$runs -gt 0 ] && [ $$good -eq $$runs ]; \
	then echo "status = ran" >> $@.part; else echo "status = FAILED TO RUN" >> $@.part; fi; \
	mv $@.part $@; echo "== $$case: $$(tail -1 $@), $$(grep -h '^seconds' $@)"

# THD at the crossings of the supply and temperature ranges (docs/crossings.md, "THD at every crossing"): the thd
# bench of signoff/chola.toml (100 mV peak differential at fc, the trim found at 27 C and 1.8 V and held) on each
# process corner of the specification (tt; ss with resistors and capacitors high; ff with them low) at 1.62 and
# 1.98 V and at 0 and 70 C, 12 runs, THD_CROSS_JOBS at once, one thread each, no mismatch sample. The printout is
# build/records/thd_crossings.txt (commit, date, each run's figures and rows, seconds, exit status of signoff sim);
# the target fails unless all 12 runs printed their figures (a crash or a time-out is never a pass).
THD_CROSS_DIR  := build/records/thd_crossings
THD_CROSS_JOBS ?= 4

.PHONY: thd-crossings

thd-crossings: build
	@mkdir -p $(dir $(THD_CROSS_DIR)); rm -rf $(THD_CROSS_DIR); start=$$(date +%s); out=$(THD_CROSS_DIR).txt; \
	echo "== thd-crossings: commit $$(git rev-parse --short HEAD), $$(date -u '+%F %T') UTC" > $$out; \
	$(SIGNOFF) sim $(CONFIG) thd --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=0,70 --samples 0 \
	  -j $(THD_CROSS_JOBS) --out $(THD_CROSS_DIR) >> $$out 2>&1; rc=$$?; \
	echo "seconds = $$(( $$(date +%s) - start ))" >> $$out; echo "exit = $$rc" >> $$out; \
	good=$$(grep -Ec '^thd (tt|ss_cold|ff_hot) [^:]*: trim_code=' $$out); \
	grep -E '^thd |^row ' $$out | sed -E 's/, x1_dc_v=.*//'; echo "thd-crossings: $$good of 12 runs printed figures, exit $$rc"; \
	[ $$good -eq 12 ] && [ $$rc -le 1 ]
