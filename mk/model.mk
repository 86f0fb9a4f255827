# records of the sensor model (anotherm/model.py), each made by the model bench of
# signoff/anotherm.toml on the extracted core and written in doc/results from scratch

MODEL_OUT     := build/sim_records
MODEL_CORNERS ?= slow typical fast
MISMATCH_SAMPLES ?= 20
# sample runs side by side at each corner, one ngspice job each
MISMATCH_JOBS ?= 3

# each corner at its own supply, looked up by the shell loops below
SUPPLIES := slow=1.08 typical=1.2 fast=1.32
supply_of = $$(echo $(SUPPLIES) | tr ' ' '\n' | sed -n "s/^$(1)=//p")

# circuit comes from mk/sweeps.mk, which is included first

.PHONY: sweep-model mismatch mismatch-record

# the three corners run side by side
sweep-model: all
	@mkdir -p $(RESULTS) $(MODEL_OUT)
	for corner in $(MODEL_CORNERS); do \
	  rm -rf $(MODEL_OUT)/model_$$corner; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --at vdd=$(call supply_of,$$corner) \
	    --out $(MODEL_OUT)/model_$$corner > $(MODEL_OUT)/model_$$corner.log 2>&1 & \
	done; wait
	failed=0; for corner in $(MODEL_CORNERS); do \
	  run=$$(ls -d $(MODEL_OUT)/model_$$corner/spec/model/*/ | head -1); \
	  { echo "Ratio of the sensor model from -40 to 125 C at the $$corner corner and $(call supply_of,$$corner) V, nominal devices,"; \
	    echo "$(circuit)."; \
	    echo "Written by make sweep-model (mk/model.mk) on $$(date -u '+%Y-%m-%d %H:%M UTC') from the bench model"; \
	    echo "(signoff sim model --corner $$corner --samples 0 --at vdd=$(call supply_of,$$corner)), run folder $${run%/}."; \
	    echo "The ratio is the model's, with parameters from block runs of the extracted core; error_c is the"; \
	    echo "reading error after this corner's own two-point trim at 0 and 100 C; f_ptat_mhz and f_ref_mhz are the"; \
	    echo "model's ring frequencies."; \
	    echo; \
	    grep -h -E '^[a-z_0-9]+ = ' $$run/command.log; \
	    echo; \
	    python3 -m anotherm model-sweep $$run/model_sweep.txt 2>&1 || { failed=1; echo "no model sweep, see $$run/command.log"; }; \
	  } > $(RESULTS)/sweep_model_$$corner.txt; \
	  head -12 $(RESULTS)/sweep_model_$$corner.txt; \
	done; exit $$failed

# 20 samples a corner at about 8 minutes of cpu each; the corners run side by side,
# each with MISMATCH_JOBS samples at once
mismatch: all
	@mkdir -p $(MODEL_OUT)
	for corner in $(MODEL_CORNERS); do \
	  out=$(MODEL_OUT)/mismatch_$$corner; rm -rf $$out; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples $(MISMATCH_SAMPLES) --at vdd=$(call supply_of,$$corner) \
	    -j $(MISMATCH_JOBS) --out $$out > $$out.log 2>&1 & \
	done; wait
	$(MAKE) --no-print-directory mismatch-record

# the record from the sample runs of the model bench under MISMATCH_RUNS, which can also
# be the spec folder of a signoff run (its trim_error row runs five samples a corner)
MISMATCH_RUNS ?= $(MODEL_CORNERS:%=$(MODEL_OUT)/mismatch_%/spec/model)
MISMATCH_FROM ?= signoff sim model --samples $(MISMATCH_SAMPLES), each corner at its own supply

mismatch-record:
	@mkdir -p $(RESULTS)
	failed=0; record=$(RESULTS)/mismatch.rst; \
	{ echo "Mismatch of the sensor model"; \
	  echo "============================"; \
	  echo; \
	  echo "Written by make mismatch-record (mk/model.mk) on $$(date -u '+%Y-%m-%d %H:%M UTC') from the sample runs of"; \
	  echo "the bench model in $(MISMATCH_RUNS) ($(MISMATCH_FROM), the kit's mismatch"; \
	  echo "models, fixed seeds), $(circuit)."; \
	  echo "Each sample's cores and rings are run as blocks, composed by the model and trimmed at 0 and 100 C on their own."; \
	  echo "Currents, ratio and slope are read at 27 C; slope is the code's rise a degree at N = 11; cores and rings"; \
	  echo "give the largest error after trim of the cores' current ratio alone and the rest, which the rings add."; \
	  echo; } > $$record; \
	for corner in $(MODEL_CORNERS); do \
	  samples=$$(for dir in $(MISMATCH_RUNS); do grep -l -E "^\* $$corner( .*)? sample [0-9]+" $$dir/*/header.spice 2>/dev/null; done \
	    | xargs -r -n1 dirname); \
	  runs=; missing=; for run in $$samples; do \
	    if [ -f $$run/model_sweep.txt ]; then runs="$$runs $$run"; else missing="$$missing $$run"; fi; done; \
	  count=$$(echo $$runs | wc -w); [ $$count -eq $(MISMATCH_SAMPLES) ] || failed=1; \
	  { echo "Error after each mismatch sample's own trim at 0 and 100 C, model, $$corner corner at its own supply."; \
	    echo "Written by make mismatch-record (mk/model.mk) with mismatch.rst, from the same runs ($(MISMATCH_FROM))."; \
	    echo; python3 -m anotherm mismatch-errors $$runs 2>&1 || failed=1; } > $(RESULTS)/mismatch_errors_$$corner.txt; \
	  { python3 -m anotherm mismatch --corner $$corner $$runs 2>&1 || failed=1; \
	    echo; \
	    echo "$$count of $(MISMATCH_SAMPLES) samples ran."; \
	    for run in $$missing; do \
	      echo "Did not run: $$run, $$(grep -h -m1 'error' $$run/command.log 2>/dev/null | cut -c1-160)"; done; \
	    echo; } >> $$record; \
	done; \
	cat $$record; exit $$failed
