# licspine make targets
PYTHON ?= python3
CONFIG := signoff/licspine.toml
TT := tt_0p70v_25c
LOOP_RUN := build/signoff/licspine.sim.loop/spec/loop/$(TT)
MODEL_RUN := build/signoff/licspine.sim.model/spec/model/$(TT)
SS := ss_0p665v_105c
JITTER_RUN := build/bias_model_ss
CORNERS := tt_0p70v_25c ss_0p665v_105c ff_0p735v_0c
SWEEP_GRID := --lengths 3.5 4.2 5 --frequencies 3.75 5 --drivers 0.6 1

# numpy's own threads only fight the simulator for cores
export OPENBLAS_NUM_THREADS := 1

.PHONY: setup test check lock model-cases ring inject pdcp pdcp-draws spine spine-sweep divider window acquire filter model logic flow behavioural plots phase-noise wire-report corner-crossings clean

# Python packages and the apt tools that a fresh machine may lack (patch for signoff's
# planted faults, GNU time for the ORFS makefiles); the simulators, the flow and signoff
# come with the machine.
setup:
	@command -v patch >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch; }
	@test -x /usr/bin/time || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq time; }
	@test -d "$$FLOW_HOME/platforms/asap7" || { echo "missing ORFS: FLOW_HOME=$$FLOW_HOME" >&2; exit 1; }
	@for tool in ngspice iverilog yosys verilator openroad klayout signoff; do \
	  command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool" >&2; exit 1; }; done
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

lock: setup
	signoff sim $(CONFIG) loop --corner $(TT)
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/loop_cycles_fast.csv $(LOOP_RUN)/loop_cycles_slow.csv doc/plots/lock.png

# The logic bench reads this file, so it is committed. signoff sim exits non-zero while
# a model row is unmet (jitter), so the copy itself is the check.
model-cases: setup
	-signoff sim $(CONFIG) model --corner $(TT)
	cp $(MODEL_RUN)/model_$(TT).json tests/cases/model_$(TT).json

ring inject pdcp spine divider window acquire filter model: setup
	signoff sim $(CONFIG) $@ --corner $(TT)

logic: setup
	signoff sim $(CONFIG) logic

# The jitter estimate runs in the model bench at the slow corner only. signoff sim
# exits non-zero while the jitter row is unmet, so the plot is made regardless.
phase-noise: setup
	-signoff sim $(CONFIG) model --corner $(SS) --out $(JITTER_RUN)
	$(PYTHON) benches/plot_phase_noise.py $(JITTER_RUN)/spec/model/$(SS)/jitter_spectra.csv doc/plots/phase_noise.png --run $(notdir $(JITTER_RUN))

flow: setup
	signoff sim $(CONFIG) flow

# The pdcp bench on 16 seeds that CI never draws, at the slow corner, outside CI.
# wire_scale = 1 keeps the doubled-wire copy out of this run.
pdcp-draws: setup
	PDCP_SEEDS=9-24 signoff sim $(CONFIG) pdcp --corner ss_0p665v_105c --at wire_scale=1 --out build/signoff/pdcp_draws_ss

spine-sweep: setup
	for corner in $(CORNERS); do $(PYTHON) benches/spine_sweep.py --corner $$corner $(SWEEP_GRID) || exit 1; done

# Each bench at wire_scale 1 and 2 at every corner and the blocks' benches at the corner
# crossings, outside CI. It rewrites doc/wire_loads.md, and WIRE_OPTIONS can choose
# benches and corners or reuse finished runs. One sim at a time is the default because
# the acquire, model, spine and pdcp benches run two decks at once on their own.
WIRE_JOBS ?= 1
wire-report: setup
	$(PYTHON) benches/wire_report.py --jobs $(WIRE_JOBS) $(WIRE_OPTIONS)

corner-crossings: setup
	$(PYTHON) benches/wire_report.py --jobs $(WIRE_JOBS) --only crossing $(WIRE_OPTIONS)

behavioural: setup
	$(PYTHON) benches/behavioural/loop_bhv.py

clean:
	rm -rf build
