# design records outside CI: the whole-circuit temperature sweep, the ripple crossings and
# the corner crossings; each writes its record in doc/results from scratch

RESULTS   := doc/results
SIM_OUT   := build/sim_records
SIM_JOBS  ?= 2
SIGNOFF   ?= signoff
CROSSINGS_CONFIG := benches/crossings.toml
TIME      := /usr/bin/time -f %U+%S -a -o

# the circuit that signoff/anotherm.toml simulates, and the commit of its sources
circuit = core as drawn and extracted by Magic (capacitance only), level buffers as schematic, \
  circuit sources xschem, spice and layout of commit $$(git log -1 --format=%h -- xschem spice layout) \
  $$(git status --porcelain -- xschem spice layout | grep -q . && echo with || echo without) uncommitted changes there

# cpu seconds of the runs below one or more signoff sims, as summed by /usr/bin/time
cpu_seconds = $$(cat $(1) | grep -v '^Command' | paste -sd+ | bc)

# circuit and decks that each part below depends on, so that a changed circuit runs it again
CIRCUIT_FILES := $(CELLS:%=$(NETLIST)/%.spice) $(wildcard spice/*.sp) $(LAYOUT)/anotherm_core.mag \
  $(LAYOUT)/anotherm_core.spice $(CONFIG)

.PHONY: sweep supply-sweep ripple-crossings crossings

SWEEP_CORNERS ?= slow typical fast
SWEEP_TEMPS   ?= -40 -25 -10 0 5 20 35 50 65 80 95 100 110 125
SWEEP_RUNS    := $(SIM_OUT)/sweep
SWEEP_POINTS   = $(foreach corner,$(SWEEP_CORNERS),$(SWEEP_TEMPS:%=$(SWEEP_RUNS)/$(corner)_%.txt))

# one signoff sim a point, at the corner's own supply. A point that fails leaves no point
# file, so the next make runs it alone. POINT.circuit names the circuit it ran on, and
# POINT.time holds its start (epoch), the jobs allowed, and its wall, user and system seconds.
$(SWEEP_RUNS)/%.txt: $(CIRCUIT_FILES) benches/sweep.sp
	@mkdir -p $(@D)
	rm -f $@ $(@:.txt=.time) $(@:.txt=.circuit)
	echo "$(circuit)" > $(@:.txt=.circuit)
	start=$$(date +%s); \
	/usr/bin/time -f "$$start $(SIM_JOBS) %e %U %S" -o $(@:.txt=.time) $(SIGNOFF) sim $(CONFIG) sweep \
	  --corner $(firstword $(subst _, ,$*)) --at temp=$(lastword $(subst _, ,$*)) -j 1 --out $(@:.txt=) \
	  > $(@:.txt=.log) 2>&1 && cp $(@:.txt=)/spec/sweep/*/point.txt $@

# the first start and the last end of every point run, and the most jobs allowed
sweep_span = $$(cat $(SWEEP_POINTS:.txt=.time) 2>/dev/null | awk '$$1 ~ /^[0-9]+$$/ { end = $$1 + $$3; \
  if (!first || $$1 < first) first = $$1; if (end > last) last = end; if ($$2 > jobs) jobs = $$2 } \
  END { if (first) printf "%d %.0f %d", first, last - first, jobs }')

# every record is written, with the points that did not run, before the target fails
sweep: all
	@mkdir -p $(RESULTS)
	-$(MAKE) --no-print-directory -k -j $(SIM_JOBS) $(SWEEP_POINTS)
	read first wall jobs <<< "$(sweep_span)"; \
	if [ -n "$$first" ]; then \
	  span="The point runs of corners $(SWEEP_CORNERS) started at $$(date -u -d @$$first '+%Y-%m-%d %H:%M UTC')"; \
	  span="$$span and took $$wall s of wall time, at most $$jobs side by side."; fi; \
	failed=0; for corner in $(SWEEP_CORNERS); do \
	  points=; missing=; \
	  for temp in $(SWEEP_TEMPS); do \
	    run=$(SWEEP_RUNS)/$${corner}_$$temp; \
	    if [ -f $$run.txt ]; then points="$$points $$run.txt"; else missing="$$missing $$run"; failed=1; fi; \
	  done; \
	  cpu=$$(for point in $$points; do cat $${point%.txt}.time; done | awk '{ print $$4 + $$5 }' | sort -g \
	    | awk '{ sum += $$1 } NR == 1 { low = $$1 } END { printf "%.0f s, %.0f to %.0f s a point", sum, low, $$1 }'); \
	  circuits=$$(for point in $$points; do cat $${point%.txt}.circuit; done | sort -u); \
	  { echo "Ring ratio of anotherm_analog from $(firstword $(SWEEP_TEMPS)) to $(lastword $(SWEEP_TEMPS)) C at the $$corner corner and its own supply."; \
	    echo "Written by make sweep (mk/sweeps.mk) on $$(date -u '+%Y-%m-%d %H:%M UTC') from the bench sweep (benches/sweep.sp),"; \
	    echo "one signoff sim a point with its own extraction of the core; table by python3 -m anotherm sweep."; \
	    echo "The corner is trimmed alone at 0 and 100 C."; \
	    echo; \
	    if [ -n "$$points" ]; then \
	      echo "$$circuits" | sed 's/^/Circuit: /; s/$$/./'; \
	      [ $$(echo "$$circuits" | wc -l) -eq 1 ] || { failed=1; echo "The points ran on more than one circuit."; }; \
	      echo "$$(echo $$points | wc -w) of $(words $(SWEEP_TEMPS)) points ran, CPU time $$cpu. $$span"; \
	      echo; \
	      python3 -m anotherm sweep --bits 11 $$points 2>&1 || { failed=1; for point in $$points; do paste -sd' ' $$point; done; }; \
	    else echo "No point ran."; fi; \
	    for run in $$missing; do \
	      echo "did not run: $${run##*_} C, see $$(ls $$run/spec/sweep/*/run.log 2>/dev/null || echo $$run.log)"; done; \
	  } > $(RESULTS)/sweep_$$corner.txt; \
	  cat $(RESULTS)/sweep_$$corner.txt; \
	done; exit $$failed

RIPPLE_CORNERS ?= typical slow fast
CROSSING_TEMPS ?= -40,0,40,80,125
RIPPLE_PARTS   := $(RIPPLE_CORNERS:%=$(SIM_OUT)/ripple_pull_%.txt) $(SIM_OUT)/ripple_step.txt

# a failed part leaves its text in PART.failed and no PART, so that the next make runs it again
ripple-crossings: all
	@mkdir -p $(RESULTS)
	failed=0; for part in $(RIPPLE_PARTS); do $(MAKE) --no-print-directory $$part || failed=1; done; \
	{ echo "Ring pull by supply ripple at the ripple crossings, corners $(RIPPLE_CORNERS), $(circuit)."; \
	  echo "Written by make ripple-crossings (mk/sweeps.mk) on $$(date -u '+%Y-%m-%d %H:%M UTC')."; \
	  echo; \
	  echo "Each crossing is placed from quiet runs of the sweep bench at the corner's supply ($(CROSSING_TEMPS) C)."; \
	  echo "At each crossing, rounded to 0.25 C, benches/ripple_pull.sp runs a quiet copy of anotherm_analog and a copy"; \
	  echo "under the ripple bench's ripple with its period 2% short, so that the ripple phase turns against the ring."; \
	  echo "lock_c is the span of the ring's frequency change over the ripple phase, divided by the ring's relative"; \
	  echo "slope: the ring locks to the subharmonic over that many C. reading_c is half of it at the ratio's slope,"; \
	  echo "and temp_c the crossing placed by the quiet copy. A lock range above 0.5 C is a design failure."; \
	  for part in $(RIPPLE_PARTS); do \
	    echo; if [ -f $$part ]; then cat $$part; elif [ -f $$part.failed ]; then cat $$part.failed; \
	    else echo "$$(basename $$part .txt): no figures, see its log in $(SIM_OUT)"; fi; done; \
	} > $(RESULTS)/ripple_crossings.txt; \
	cat $(RESULTS)/ripple_crossings.txt; exit $$failed

# quiet frequencies at a few temperatures at the corner's supply place each crossing
$(SIM_OUT)/crossing_coarse_%.txt: $(CIRCUIT_FILES) benches/sweep.sp
	@mkdir -p $(@D)
	rm -f $@ $@.cpu
	$(TIME) $@.cpu $(SIGNOFF) sim $(CONFIG) sweep --corner $* --at temp=$(CROSSING_TEMPS) -j $(SIM_JOBS) \
	  --out $(SIM_OUT)/crossing_coarse_$* > $(SIM_OUT)/crossing_coarse_$*.log 2>&1; \
	find $(SIM_OUT)/crossing_coarse_$*/spec -name point.txt | sort > $@.points; \
	python3 -m anotherm crossings --temps $$(cat $@.points) > $@.temps 2>&1 \
	  || { mv $@.temps $(SIM_OUT)/ripple_pull_$*.txt.failed; exit 1; }; \
	mv $@.points $@

# one pull run at each crossing, at its temperature rounded to 0.25 C
$(SIM_OUT)/ripple_pull_%.txt: $(SIM_OUT)/crossing_coarse_%.txt benches/ripple_pull.sp
	rm -f $@ $@.failed $@.cpu
	pull=$(SIM_OUT)/crossing_pull_$*; points=$$(cat $<); temps=$$(cat $<.temps); \
	$(TIME) $@.cpu $(SIGNOFF) sim $(CONFIG) ripple_pull --corner $* --at temp=$$temps -j $(SIM_JOBS) \
	  --out $$pull > $$pull.log 2>&1; \
	{ python3 -m anotherm crossings --corner $* $$points --pulls $$(find $$pull/spec -name pull.txt) 2>&1 \
	    || { echo "pull runs at $$temps C:"; grep -E '^ripple_pull ' $$pull.log; }; \
	  echo "ngspice cpu time $(call cpu_seconds,$<.cpu $@.cpu) s (the coarse runs and the pull runs)"; } > $@.failed; \
	if python3 -m anotherm crossings --corner $* $$points --pulls $$(find $$pull/spec -name pull.txt) > /dev/null 2>&1; \
	then mv $@.failed $@; else exit 1; fi

RATIO_OPTIONS = --ptat clk_ptat --ref clk_ref --skip 1.5e-6

# the ripple bench at typical, -40 C, at its own step limit and at half of it. Both shifts are
# scaled by the trims of quiet sweep runs at 0 and 100 C, because the two-copy trim run at 100 C
# of the ripple bench stops with 'timestep too small' at node vdda_on on this circuit.
STEP_RUN = $(SIM_OUT)/ripple_step_$(1)

$(SIM_OUT)/ripple_step_%.done: $(CIRCUIT_FILES) benches/ripple_step.sp $(CROSSINGS_CONFIG)
	@mkdir -p $(@D)
	rm -f $@ $@.cpu
	$(TIME) $@.cpu $(SIGNOFF) sim $(CROSSINGS_CONFIG) ripple_step --corner typical --at temp=-40 --at ripple_step=$* \
	  --at trims=0 -j 1 --out $(call STEP_RUN,$*) > $(call STEP_RUN,$*).log 2>&1; \
	find $(call STEP_RUN,$*)/spec -name ripple_on.raw | grep -q . && touch $@

$(SIM_OUT)/ripple_trims.done: $(CIRCUIT_FILES) benches/sweep.sp
	@mkdir -p $(@D)
	rm -f $@ $@.cpu
	$(TIME) $@.cpu $(SIGNOFF) sim $(CONFIG) sweep --corner typical --at temp=0,100 -j $(SIM_JOBS) \
	  --out $(SIM_OUT)/ripple_trims > $(SIM_OUT)/ripple_trims.log 2>&1; \
	[ $$(find $(SIM_OUT)/ripple_trims/spec -name point.txt | wc -l) -eq 2 ] && touch $@

STEP_PARTS := $(SIM_OUT)/ripple_step_100p.done $(SIM_OUT)/ripple_step_50p.done $(SIM_OUT)/ripple_trims.done

$(SIM_OUT)/ripple_step.txt: $(CIRCUIT_FILES) benches/ripple_step.sp $(CROSSINGS_CONFIG) benches/sweep.sp
	rm -f $@ $@.failed
	failed=0; for part in $(STEP_PARTS); do $(MAKE) --no-print-directory $$part || failed=1; done; \
	trims=$(SIM_OUT)/ripple_trims/spec/sweep/typical_temp; \
	{ echo "Step limit of the rippled run of the ripple bench (benches/ripple_step.sp) at typical, -40 C,"; \
	  echo "both scaled by the trims of quiet sweep runs at 0 and 100 C:"; echo; \
	  for step in 100p 50p; do \
	    run=$$(find $(call STEP_RUN,$$step)/spec -name ripple_on.raw | head -1); run=$${run%/*}; \
	    figures=$$(python3 -m anotherm shift --trim0 $${trims}_0.0/sweep.raw --trim100 $${trims}_100.0/sweep.raw \
	      --a $$run/ripple_off.raw --b $$run/ripple_on.raw $(RATIO_OPTIONS) 2>&1) \
	      || { echo "$$step: no shift ($$figures)"; grep -h '^ripple_step ' $(call STEP_RUN,$$step).log; continue; }; \
	    echo "$$step: $$(echo $$figures | sed 's/ = /=/g')"; \
	  done; \
	  echo; echo "ngspice cpu time $(call cpu_seconds,$(STEP_PARTS:%=%.cpu)) s"; } > $@.failed; \
	if [ $$failed -eq 0 ] && [ $$(grep -c ': shift_c=' $@.failed) -eq 2 ]; then mv $@.failed $@; else exit 1; fi

# the shortest bench of each block once at each corner that the locked limits leave out:
# startup for the cores and the start-up circuit, ring_frequency for the rings and buffers
CROSSING_CASES   ?= slow_cold_fast_rc:-40:1.08 fast_hot_low:125:1.08 fast_hot_slow_rc:125:1.32 \
  typical_slow_rc:27:1.2 typical_fast_rc:27:1.2
CROSSING_BENCHES ?= startup ring_frequency

CROSSING_PARTS := $(foreach case,$(CROSSING_CASES),$(SIM_OUT)/crossings_$(firstword $(subst :, ,$(case))).done)
case_field = $(word $(2),$(subst :, ,$(filter $(1):%,$(CROSSING_CASES))))

$(SIM_OUT)/crossings_%.done: $(CIRCUIT_FILES) $(CROSSINGS_CONFIG) benches/startup.sp benches/ring_frequency.sp
	@mkdir -p $(@D)
	rm -f $@ $@.cpu
	$(TIME) $@.cpu $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $* \
	  --at temp=$(call case_field,$*,2) --at vdd=$(call case_field,$*,3) -j $(SIM_JOBS) --out $(SIM_OUT)/crossings_$* \
	  > $(SIM_OUT)/crossings_$*.log 2>&1; touch $@

crossings: all
	@mkdir -p $(RESULTS) $(SIM_OUT)
	for part in $(CROSSING_PARTS); do $(MAKE) --no-print-directory $$part || exit 1; done; \
	{ echo "Corner crossings"; echo "================"; echo; \
	  echo "Each block's shortest bench was run once at corners that the locked limits leave out (startup for"; \
	  echo "the bias cores and the start-up circuit, ring_frequency for the rings and level buffers). The corners"; \
	  echo "are those of benches/crossings.toml. The runs are on the $(circuit)."; \
	  echo "They were written by make crossings (mk/sweeps.mk) on $$(date -u '+%Y-%m-%d %H:%M UTC'), with an ngspice"; \
	  echo "cpu time of $(call cpu_seconds,$(CROSSING_PARTS:%=%.cpu)) s."; \
	  echo; echo ".. list-table::"; echo "   :header-rows: 1"; echo; \
	  echo "   * - Case"; echo "     - Process, passives, supply, temperature"; echo "     - Rows"; echo "     - Outcome"; \
	  failed=0; for case in $(CROSSING_CASES); do \
	    IFS=: read corner temp vdd <<< "$$case"; log=$(SIM_OUT)/crossings_$$corner.log; \
	    corner_line=$$(grep -A6 "name = \"$$corner\"" $(CROSSINGS_CONFIG) | grep -E '^(process|res|cap)' | sed 's/process = //; s/ = / /; s/"//g' | paste -sd, | sed 's/,/, /g'); \
	    rows=$$(grep -c '^row ' $$log); unmet=$$(grep '^row ' $$log | grep -vc ', met '); \
	    stopped=$$(for bench in $(CROSSING_BENCHES); do \
	      grep -qE "^$$bench [^:]*: [a-z_]+=[-0-9.]" $$log || echo "$$bench ($$(grep -m1 "^$$bench " $$log | sed 's/^[^:]*: ngspice: //; s/,.*//'))"; done | paste -sd, | sed 's/,/, /g'); \
	    if [ -n "$$stopped" ]; then outcome="no figures from $$stopped"; failed=1; \
	    elif [ $$unmet -gt 0 ]; then outcome="$$unmet of $$rows rows missed"; failed=1; else outcome="every block works, $$rows rows met"; fi; \
	    echo "   * - $$corner"; echo "     - $$corner_line, $$vdd V, $$temp C"; \
	    echo "     - $$(grep '^row ' $$log | sed 's/^row \([a-z_]*\), not measured:.*/\1 not measured/; s/^row \([a-z_]*\), \([a-z ]*\) on the schematic: \([^(]*\) (.*/\1 \3 (\2)/' | paste -sd, | sed 's/,/, /g')"; \
	    echo "     - $$outcome"; \
	  done; \
	  for case in $(CROSSING_CASES); do \
	    corner=$${case%%:*}; echo; echo "$$corner"; echo "$$corner" | tr '[:print:]' '-'; echo; echo "::"; echo; \
	    grep -vE '^(Not a sign-off|\s*$$)' $(SIM_OUT)/crossings_$$corner.log | sed 's/^/   /'; \
	  done; exit $$failed; } > $(RESULTS)/crossings.rst; \
	status=$$?; cat $(RESULTS)/crossings.rst; exit $$status

# the reading against supply at 27 C, each corner trimmed at its own supply; corners side by side
SUPPLY_CORNERS ?= slow typical fast

supply-sweep: all
	@mkdir -p $(RESULTS) $(SIM_OUT)
	for corner in $(SUPPLY_CORNERS); do \
	  rm -rf $(SIM_OUT)/supply_sweep_$$corner; \
	  $(SIGNOFF) sim $(CONFIG) supply_sweep --corner $$corner --out $(SIM_OUT)/supply_sweep_$$corner \
	    > $(SIM_OUT)/supply_sweep_$$corner.log 2>&1 & \
	done; wait
	failed=0; record=$(RESULTS)/supply_sweep.txt; \
	{ echo "Reading of anotherm_analog against supply at 27 C, corners $(SUPPLY_CORNERS), $(circuit)."; \
	  echo "Written by make supply-sweep (mk/sweeps.mk) on $$(date -u '+%Y-%m-%d %H:%M UTC') from the bench supply_sweep"; \
	  echo "(python3 -m anotherm supply-sweep): whole circuits on transistors, each from its dc walk, ratio over 1 us,"; \
	  echo "read in C on the two-point trim at 0 and 100 C at the corner's own supply."; } > $$record; \
	for corner in $(SUPPLY_CORNERS); do \
	  run=$$(ls -d $(SIM_OUT)/supply_sweep_$$corner/spec/supply_sweep/*/ 2>/dev/null | head -1); \
	  echo >> $$record; echo "$$corner, run folder $${run%/}:" >> $$record; \
	  if [ -f "$$run/supply_sweep.txt" ]; then grep -h -E '^[a-z_0-9]+ = ' $$run/command.log >> $$record; cat $$run/supply_sweep.txt >> $$record; \
	  else failed=1; echo "no table, see $(SIM_OUT)/supply_sweep_$$corner.log" >> $$record; fi; \
	done; cat $$record; exit $$failed
