RESULTS      := doc/results
SIM_OUT      := build/sim_benches
SIM_JOBS     ?= 2
SWEEP_TEMPS  ?= $(shell seq -s, -40 5 125)
SWEEP_VDD    ?= 1.08,1.32
CORNERS      ?= typical slow fast
CROSSINGS    := benches/crossings.toml
CIRCUIT       = $$(git describe --always --dirty) (netlist digest $$(cat $(NETLIST)/*.spice | md5sum | cut -c1-8))

.PHONY: sweep ripple-crossings crossings

# every point must run; a missing one is written down and fails the target
sweep: all
	@mkdir -p $(RESULTS)
	set -o pipefail; for corner in $(CORNERS); do \
	  out=$(SIM_OUT)/sweep_$$corner; \
	  signoff sim $(CONFIG) sweep --corner $$corner --at temp=$(SWEEP_TEMPS) --at vdd=$(SWEEP_VDD) \
	    -j $(SIM_JOBS) --out $$out | tee $$out.log; \
	  points=$$(find $$out -name point.txt | sort); \
	  expected=$$(( $$(echo $(SWEEP_TEMPS) | tr , '\n' | wc -l) * $$(echo $(SWEEP_VDD) | tr , '\n' | wc -l) )); \
	  { echo "Ring ratio of anotherm_analog against temperature at the $$corner corner, schematic with estimated wire loads,"; \
	    echo "netlists of $(CIRCUIT). Written by make sweep (mk/sweeps.mk): signoff sim of the bench sweep"; \
	    echo "(benches/sweep.sp) at each point, then python3 -m anotherm sweep. Each supply is trimmed alone."; \
	    echo; \
	    python3 -m anotherm sweep --bits 11 $$points; \
	    found=$$(echo $$points | wc -w); \
	    if [ $$found -ne $$expected ]; then echo "only $$found of $$expected points ran, see $$out.log"; exit 1; fi; \
	  } > $(RESULTS)/sweep_$$corner.txt || { cat $(RESULTS)/sweep_$$corner.txt; exit 1; }; \
	done

# quiet frequencies at a few temperatures find each crossing, then one run at each crossing
# measures the pull of the ring there
CROSSING_TEMPS ?= -40,0,40,80,125

ripple-crossings: all
	@mkdir -p $(RESULTS)
	set -o pipefail; for corner in $(CORNERS); do \
	  out=$(SIM_OUT)/crossing_coarse_$$corner; \
	  signoff sim $(CONFIG) sweep --corner $$corner --at temp=$(CROSSING_TEMPS) -j $(SIM_JOBS) --out $$out | tee $$out.log; \
	  temps=$$(python3 -m anotherm crossings --temps $$(find $$out -name point.txt)) || exit 1; \
	  if [ -n "$$temps" ]; then \
	    out=$(SIM_OUT)/crossing_pull_$$corner; \
	    signoff sim $(CONFIG) ripple_pull --corner $$corner --at temp=$$temps -j $(SIM_JOBS) --out $$out | tee $$out.log; \
	  fi; \
	done
	{ echo "Ring pull by supply ripple at the crossings, schematic with estimated wire loads,"; \
	  echo "netlists of $(CIRCUIT)."; \
	  echo "Written by make ripple-crossings (mk/sweeps.mk) with python3 -m anotherm crossings."; \
	  echo; \
	  for corner in $(CORNERS); do \
	    python3 -m anotherm crossings --corner $$corner $$(find $(SIM_OUT)/crossing_coarse_$$corner -name point.txt) \
	      --pulls $$(find $(SIM_OUT)/crossing_pull_$$corner -name pull.txt 2>/dev/null) || exit 1; \
	    echo; \
	  done; } > $(RESULTS)/ripple_crossings.txt || { cat $(RESULTS)/ripple_crossings.txt; exit 1; }
	@# a missed ripple row still gives its figures, which are all that is wanted here
	-signoff sim $(CROSSINGS) ripple_fine --corner typical --at temp=-40 -j 1 \
	  --out $(SIM_OUT)/ripple_step_100p > $(SIM_OUT)/ripple_step_100p.log
	-signoff sim $(CROSSINGS) ripple_fine --corner typical --at temp=-40 --at ripple_step=50p -j 1 \
	  --out $(SIM_OUT)/ripple_step_50p > $(SIM_OUT)/ripple_step_50p.log
	{ echo "Step limit of the rippled run of the ripple bench at typical, -40 C:"; \
	  for step in 100p 50p; do \
	    line=$$(grep -h "^ripple_fine .*shift_c=" $(SIM_OUT)/ripple_step_$$step.log) || exit 1; \
	    echo "$$step: $${line#*: }"; \
	  done; } >> $(RESULTS)/ripple_crossings.txt || { echo "a step run gave no shift, see $(SIM_OUT)"; exit 1; }

# the shortest bench of each block once at each corner that the locked limits leave out; the
# start-up rows list their own temperatures, so that bench is held at the corner's
CROSSING_CORNERS ?= slow_cold_fast_rc:-40 fast_hot_low:125 fast_hot_slow_rc:125 typical_slow_rc:27 typical_fast_rc:27
CROSSING_BENCHES ?= power conversion
comma := ,
empty :=
crossing_names = $(subst $(empty) $(empty),$(comma),$(foreach pair,$(CROSSING_CORNERS),$(firstword $(subst :, ,$(pair)))))

crossings: all
	@mkdir -p $(RESULTS)
	-for pair in $(CROSSING_CORNERS); do \
	  corner=$${pair%%:*}; temp=$${pair##*:}; \
	  signoff sim $(CROSSINGS) startup --corner $$corner --at temp=$$temp -j $(SIM_JOBS) \
	    --out $(SIM_OUT)/crossings_startup_$$corner > $(SIM_OUT)/crossings_startup_$$corner.log; \
	done
	-for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(crossing_names) -j $(SIM_JOBS) \
	    --out $(SIM_OUT)/crossings_$$bench > $(SIM_OUT)/crossings_$$bench.log; \
	done
	{ echo "Corner crossings"; echo "================"; echo; \
	  echo "Written by make crossings (mk/sweeps.mk) from signoff sim of benches/crossings.toml, schematic with"; \
	  echo "estimated wire loads, netlists of $(CIRCUIT). The corners are listed in that file."; \
	  for log in $(SIM_OUT)/crossings_startup_*.log $(foreach bench,$(CROSSING_BENCHES),$(SIM_OUT)/crossings_$(bench).log); do \
	    echo; echo "$$(basename $$log .log)"; echo; echo "::"; echo; sed 's/^/   /' $$log; \
	  done; } > $(RESULTS)/crossings.rst
	@# a run that gave no value fails the target once the record is written
	! grep -l "not measured\|ngspice:" $(SIM_OUT)/crossings_*.log
