PYTHON ?= python3
CONFIG := signoff/kauri.toml
CORNER ?= tt

.PHONY: check deps test smoke signoff loop loop-step dco bbpd div32 behave plots clean

# TESTS AND SIGN-OFF
check: test smoke signoff

# The Python packages that the tests, benches and plots import.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests benches/behave

smoke:
	bash tb/run_smoke.sh

signoff:
	signoff run $(CONFIG); status=$$?; echo "== signoff/pending"; cat signoff/pending; exit $$status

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

bbpd:
	signoff sim $(CONFIG) bbpd --corner $(CORNER) --out build/sim-bbpd

div32:
	signoff sim $(CONFIG) div32 --corner $(CORNER) --out build/sim-div32

# BEHAVIOURAL LOOP
behave: deps
	bash benches/behave/run.sh

plots: deps
	$(PYTHON) plots/tuning_curves.py build/sim-dco/spec/dco/$(CORNER)/tuning.csv plots/tuning_curves.png

clean:
	rm -rf build
