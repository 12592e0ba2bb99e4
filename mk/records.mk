# mk/records.mk: the records on the real-number model, run outside CI (docs/records.md). Included by the top
# Makefile; `make test` runs none of it.
#   make model-params  the model bench at tt, ss_cold and ff_hot, three at once, for fresh parameters:
#                      build/records/sim/model_CORNER/spec/model/CORNER/chola.params (and its command.log)
#   make record-thd    model-params, the thd bench on transistors at the three corners, then THD against amplitude
#                      on the model at each corner (tools/model_records.py thd)
#   make record-noise  model-params, the noise bench on transistors at tt, then its density as a seeded input
#                      record through the model and the model's output spectrum (tools/model_records.py noise)
#   make record-trim   model-params, then fc at each of the 32 codes on the model at each corner, against the
#                      transistors' trim curve at tt of make trim-curve (its run folder must exist)
#   make records       all of them: model-params, then the transistor runs (thd x 3, noise, trim-curve) three at
#                      a time, then the three records on the model, JOBS Icarus runs at once
# Each signoff run is a case BENCH.CORNER: its printout is build/records/sim/BENCH.CORNER.txt, ending with
# signoff's exit status, the seconds taken and a status line (status = ran: the bench printed its figures, its
# rows met or missed; status = FAILED TO RUN: refused, crashed or timed out, never a pass), as make crossings
# keeps them. A record's printout is build/records/RECORD.txt (commit, date, seconds); its files are in
# build/records/model/ (tools/plots.py draws them: make record-plots).

REC_DIR       := build/records
REC_SIM       := $(REC_DIR)/sim
REC_MODEL     := $(REC_DIR)/model
MODEL_CORNERS := tt ss_cold ff_hot
JOBS          ?= 3
MODEL_CASES   := $(foreach c,$(MODEL_CORNERS),$(REC_SIM)/model.$(c).txt)
THD_CASES     := $(foreach c,$(MODEL_CORNERS),$(REC_SIM)/thd.$(c).txt)
NOISE_CASES   := $(REC_SIM)/noise.tt.txt
REC_RUNS       = $(REC_SIM) $(TRIM_DIR)

.PHONY: model-params record-thd record-noise record-trim records record-cases record-plots

# $(call rec_clean,CASES) empties the cases' printouts and run folders; $(call rec_check,CASES) fails if any did
# not run; $(call rec_cases,CASES) cleans, runs them JOBS at once and checks.
define rec_clean
	@mkdir -p $(REC_SIM); for f in $(1); do b=$$(basename $$f .txt); rm -rf $$f $(REC_SIM)/$${b%%.*}_$${b#*.}; done
endef
define rec_check
	@failed=$$(for f in $(1); do grep -qx 'status = ran' $$f 2>/dev/null || echo $$f; done); \
	  if [ -n "$$failed" ]; then echo "records: FAILED TO RUN: $$failed"; exit 1; fi
endef
define rec_cases
	$(call rec_clean,$(1))
	@$(MAKE) --no-print-directory -j$(JOBS) $(1)
	$(call rec_check,$(1))
endef

# $(call rec_model,RECORD): tools/model_records.py RECORD on the runs above, into an emptied build/records/model/
# RECORD_model (all: the three); its printout into build/records/RECORD.txt.
define rec_model
	@rm -rf $(if $(filter all,$(1)),$(foreach r,thd noise trim,$(REC_MODEL)/$(r)_model),$(REC_MODEL)/$(1)_model)
	@mkdir -p $(REC_MODEL); start=$$(date +%s); \
	  { echo "== model_records $(1): commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' (with changes)'), $$(date -u '+%F %T') UTC"; \
	    $(PYTHON) tools/model_records.py $(1) $(REC_MODEL) $(REC_RUNS) --jobs $(JOBS); echo "exit = $$?"; \
	    echo "seconds = $$(( $$(date +%s) - start ))"; } 2>&1 | tee $(REC_DIR)/$(1).txt; \
	  grep -qx 'exit = 0' $(REC_DIR)/$(1).txt
endef

model-params: build
	$(call rec_cases,$(MODEL_CASES))

record-thd: model-params
	$(call rec_cases,$(THD_CASES))
	$(call rec_model,thd)

record-noise: model-params
	$(call rec_cases,$(NOISE_CASES))
	$(call rec_model,noise)

record-trim: model-params
	$(call rec_model,trim)

records: model-params
	$(call rec_clean,$(THD_CASES) $(NOISE_CASES))
	@$(MAKE) --no-print-directory -k -j$(JOBS) $(THD_CASES) $(NOISE_CASES) trim-curve
	$(call rec_check,$(THD_CASES) $(NOISE_CASES))
	$(call rec_model,all)

# The model records' curves into docs/img/ (tools/plots.py; matplotlib)
record-plots:
	$(PYTHON) tools/plots.py docs/img $(REC_MODEL) $(REC_SIM) $(TRIM_DIR) --only thd_vs_amplitude,noise_spectrum_tt,fc_vs_code_model

# A case: BENCH.CORNER of signoff/chola.toml, alone (-j 1), no mismatch sample, into build/records/sim/BENCH_CORNER.
# signoff sim exits 1 both for a row missed and for a run that failed, so the status is read from the printout:
# the run prints "BENCH CORNER: name=value, ..." when it ran, and its error in place of the figures when not.
$(REC_SIM)/%.txt:
	@case=$*; bench=$${case%%.*}; corner=$${case#*.}; start=$$(date +%s); \
	echo "== $$bench $$corner: commit $$(git rev-parse --short HEAD), $$(date -u '+%F %T') UTC" > $@.part; \
	$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1 --out $(REC_SIM)/$${bench}_$$corner >> $@.part 2>&1; \
	rc=$$?; echo "exit = $$rc" >> $@.part; echo "seconds = $$(( $$(date +%s) - start ))" >> $@.part; \
	runs=$$(grep -Ec "^$$bench $$corner( [^:]*)?: " $@.part); \
	good=$$(grep -Ec "^$$bench $$corner( [^:]*)?: [A-Za-z_][A-Za-z0-9_]*=" $@.part); \
	if [ $$rc -le 1 ] && [ $$runs -gt 0 ] && [ $$good -eq $$runs ]; \
	then echo "status = ran" >> $@.part; else echo "status = FAILED TO RUN" >> $@.part; fi; \
	mv $@.part $@; echo "== $$case: $$(tail -n 1 $@), $$(grep -h '^seconds' $@) s"
