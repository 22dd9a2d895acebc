PYTHON ?= python3
CONFIG := signoff/kauri.toml
CORNER ?= tt

.PHONY: check test smoke signoff loop dco bbpd div32 behave plots clean

# TESTS AND SIGN-OFF
check: test smoke signoff

test:
	$(PYTHON) -m pytest -q tests

smoke:
	bash tb/run_smoke.sh

signoff:
	signoff run $(CONFIG); status=$$?; echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES, ONE CORNER
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) plots/lock_transient.py build/signoff/kauri/spec/loop/$(CORNER)/cycles.csv plots/lock_transient.png

dco:
	signoff sim $(CONFIG) dco --corner $(CORNER)

bbpd:
	signoff sim $(CONFIG) bbpd --corner $(CORNER)

div32:
	cd benches && bash run_div32.sh $(CORNER)

# BEHAVIOURAL LOOP
behave:
	bash benches/behave/run.sh

plots:
	$(PYTHON) plots/tuning_curves.py build/signoff/kauri/spec/dco/$(CORNER)/tuning.csv plots/tuning_curves.png

clean:
	rm -rf build
