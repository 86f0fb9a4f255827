COMPOSE := python3 benches/design/compose.py

.PHONY: curvature curvature-rings curvature-cores curvature-circuit mismatch

# ring tables take about 15 minutes a corner and do not depend on the cores
curvature-rings: netlists
	$(COMPOSE) rings

curvature-cores: netlists
	$(COMPOSE) cores

curvature: curvature-cores
	@test -d build/sim_cores/ring_freq_fast || $(MAKE) curvature-rings
	$(COMPOSE) report

# whole analog circuit at five temperatures a corner, about an hour on one job
curvature-circuit: curvature-cores
	$(COMPOSE) circuit

mismatch: netlists
	@test -d build/sim_cores/ring_freq_fast || $(MAKE) curvature-rings
	$(COMPOSE) mismatch
