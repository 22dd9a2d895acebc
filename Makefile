PYTHON ?= python3
CONFIG := signoff/kauri.toml
CORNER ?= tt

.PHONY: check deps test smoke logic flow signoff loop loop-step dco dco-law bbpd div32 model settle model-sweep dco-noise crossings behave plots clean

# TESTS AND SIGN-OFF
check: test smoke signoff

# The Python packages that the tests, benches and plots import.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests benches/behave tb/test_logic_checks.py

smoke:
	bash tb/run_smoke.sh

logic: deps
	$(PYTHON) tb/logic_bench.py --out build/logic/bench

# NUM_CORES=N sets the flow's cores (2 by default).
flow:
	$(PYTHON) flow/run_flow.py --out build/flow

# Sign-off starts its runs in the order of the rows, one a slot, with four slots for each core that
# this process may run on. More runs than cores let the nice levels below, rather than the start order,
# decide what runs, but each extra run shares a core: on 2 cores with 32 slots the loops took about 1.5
# times the CPU minutes they took on 8. Four a core gives 32 on 8 cores, as before. The fifteen dco,
# model, loop and settle runs come first in the rows, so fewer slots than that would hold the loops
# back behind the dco runs; 2 cores therefore get 16 slots, not 8.
# The cores are counted from the CPU affinity because nproc follows OMP_NUM_THREADS.
SLOTS ?= $(shell $(PYTHON) -c 'import os; print(max(16, 4 * len(os.sched_getaffinity(0))))')
# With 32 slots every dco, model, loop and settle run starts at once beside 17 of the detector bench's
# 60 short decks, and the logic, div32 and bias runs start once those decks have all begun. The faults
# check then plants its three faults side by side, with 8 slots each.
# Every command bench sets its own nice level from the serial CPU minutes it has left (set_priority
# in kauri/runs.py). The CFS weight grows with the square of that work, 4 minutes left is nice 0,
# the level of the detector decks, and no run drops below it. The loops, the longest chains, keep a
# core each from the start (the tt loop at nice -15, ss and ff near -12) and keep the level of their
# preset rounds to the end, the short runs fill in around them, and the settle runs lower their
# priority as their cycles pass. A short run can then stretch towards the end of the check, so the
# wall-clock limits in the configuration allow for the whole check. Weights in plain proportion to the work left gave the tt loop's preset pair
# about a third of a core each at the start of the CI run of 6372de2.
signoff:
	signoff run -j $(SLOTS) $(CONFIG); status=$$?; echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES, ONE CORNER
# The loop bench prints its progress from the logic's trace into command.log, which is followed here.
loop: deps
	rm -rf build/sim-loop
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/sim-loop & run=$$!; \
	while kill -0 $$run 2>/dev/null; do sleep 30; tail -n 1 build/sim-loop/spec/loop/$(CORNER)/command.log 2>/dev/null; done; \
	wait $$run
	$(PYTHON) plots/lock_transient.py build/sim-loop/spec/loop/$(CORNER)/cycles.csv plots/lock_transient.png

# The fine walks of the step comparison are centred on the loop's threshold at typical (loop bench, 5 ps).
WALK_CENTRE ?= 8.8e-12
loop-step: deps
	KAURI_WALK_CENTRE=$(WALK_CENTRE) signoff sim $(CONFIG) loop_step --corner tt --out build/sim-loop-step

dco:
	signoff sim $(CONFIG) dco --corner $(CORNER) --out build/sim-dco

# The dco bench with its step-rule runs at 50, 100 and 200 steps a cycle (trap_law_err_ppm), outside
# CI. The result is recorded in the design notes.
dco-law:
	DCO_LAW=1 signoff sim $(CONFIG) dco --corner $(CORNER) --out build/sim-dco-law

bbpd:
	signoff sim $(CONFIG) bbpd --corner $(CORNER) --out build/sim-bbpd

div32:
	signoff sim $(CONFIG) div32 --corner $(CORNER) --out build/sim-div32

model: deps
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim-model
	$(PYTHON) plots/phase_noise.py build/sim-model/spec/model/$(CORNER)/phase_noise.csv plots/phase_noise.png

settle: deps
	signoff sim $(CONFIG) settle --corner $(CORNER) --out build/sim-settle

# The model's cold-lock and relock sweeps around the plant fitted at the corner, outside sign-off
# (about 20 minutes a corner). Cases, summary and traces go to build/model_sweep/CORNER.
model-sweep: deps
	signoff sim $(CONFIG) model_sweep --corner $(CORNER) --out build/model_sweep/sim-$(CORNER)

# The DCO noise fit at 200 and 400 steps a cycle from one settled start, with the model's rj_ps at
# each, outside sign-off (about 10 minutes a corner). Fits and figures go to build/dco_noise/CORNER.
dco-noise: deps
	signoff sim $(CONFIG) dco_noise --corner $(CORNER) -j 2 --out build/dco_noise/$(CORNER)
	grep -h "_200 =\|_400 =\|_difference =\|push_" build/dco_noise/$(CORNER)/spec/dco_noise/$(CORNER)/command.log

# CROSSINGS, OUTSIDE CI
# The dco rows sweep both temperatures, so the dco bench runs once for the cold crossings and once
# for the hot ones, each at its own temperature. Every step runs even after a failure.
crossings:
	rm -rf build/crossings
	status=0; \
	signoff sim benches/crossings.toml bias_unit cml2cmos_unit div2_cml_unit div_sync_unit outbuf_unit tspc_div2_unit bias_crossing div32_crossing bbpd \
		--corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 2 --out build/crossings/blocks || status=1; \
	signoff sim benches/crossings.toml dco --corner ss_cold,ff_passives_high --at temp=-40 -j 2 --out build/crossings/dco_cold || status=1; \
	signoff sim benches/crossings.toml dco --corner ff_hot_low,ss_passives_low --at temp=125 -j 2 --out build/crossings/dco_hot || status=1; \
	exit $$status

# BEHAVIOURAL LOOP
behave: deps
	bash benches/behave/run.sh

plots: deps
	$(PYTHON) plots/tuning_curves.py build/sim-dco/spec/dco/$(CORNER)/tuning.csv plots/tuning_curves.png

clean:
	rm -rf build
