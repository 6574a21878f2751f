# licspine make targets
PYTHON ?= python3
CONFIG := signoff/licspine.toml
TT := tt_0p70v_25c

.PHONY: test check lock ring pdcp spine spine-sweep divider behavioural plots clean

test:
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

lock:
	signoff sim $(CONFIG) loop --corner $(TT)
	$(PYTHON) benches/plot_lock.py build/signoff/licspine.sim.loop/spec/loop/$(TT)/loop_cycles.csv doc/plots/lock.png

ring pdcp spine divider:
	signoff sim $(CONFIG) $@ --corner $(TT)

spine-sweep:
	$(PYTHON) benches/spine_sweep.py

behavioural:
	$(PYTHON) benches/behavioural/loop_bhv.py

clean:
	rm -rf build
