PYTHON ?= python3
CONFIG := signoff/kauri.toml
CORNER ?= tt

.PHONY: check test smoke signoff loop dco bbpd div32 behave plots clean

# TESTS AND SIGN-OFF
check: test smoke signoff

test:
	$(PYTHON) -m pytest -q tests benches/behave

smoke:
	bash tb/run_smoke.sh

signoff:
	signoff run $(CONFIG); status=$$?; echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES, ONE CORNER
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/sim-loop
	$(PYTHON) plots/lock_transient.py build/sim-loop/spec/loop/$(CORNER)/cycles.csv plots/lock_transient.png

dco:
	signoff sim $(CONFIG) dco --corner $(CORNER) --out build/sim-dco

bbpd:
	signoff sim $(CONFIG) bbpd --corner $(CORNER) --out build/sim-bbpd

div32:
	signoff sim $(CONFIG) div32 --corner $(CORNER) --out build/sim-div32

# BEHAVIOURAL LOOP
behave:
	bash benches/behave/run.sh

plots:
	$(PYTHON) plots/tuning_curves.py build/sim-dco/spec/dco/$(CORNER)/tuning.csv plots/tuning_curves.png

clean:
	rm -rf build
