# design runs of the bias cores, outside CI; results land in build/sim_cores and doc/results

COMPOSE := python3 benches/design/compose.py

.PHONY: core-rings core-sweeps curvature core-circuit mismatch

# each ring alone against input current and temperature, about two hours on one core
core-rings: netlists
	$(COMPOSE) rings

core-sweeps: netlists
	$(COMPOSE) cores

# ring ratio composed from the core sweeps and the ring tables, error after trim
curvature: core-sweeps
	$(COMPOSE) report

# whole analog circuit at -40, 0, 27, 100 and 125 C at each corner, against the composed ratio
core-circuit: netlists
	$(COMPOSE) circuit

mismatch: netlists
	$(COMPOSE) mismatch
