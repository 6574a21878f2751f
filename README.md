# licspine

licspine is a multiplying DLL and its clock spine for the PHY of a wide stacked-memory interface, on ASAP7 at 0.7 V ±5% from 0 to 105 °C. A 312.5 MHz reference is multiplied by N = 12 to 16 to 3.75 to 5.0 GHz. The ring oscillator's feedback edge is replaced by the reference edge once every N cycles, so the phase error that the ring gathers is thrown away each reference cycle, and a charge pump on one capacitor trims the ring's frequency. The clock then crosses three segments of a thick copper spine whose reflections pull the duty cycle toward 50% at 5.0 GHz, after "A 5GHz Duty-Cycle Correcting Clock Distribution Network for the POWER6 Microprocessor" (ISSCC Digest of Technical Papers, paper 21.3); at 3.75 GHz they push it away from 50% (`doc/spine.md`).

It is a pre-layout design on the kit's predictive FinFET models. Circuits are hand-written SPICE subcircuits in `circuits/`, benches are Python scripts that write plain ngspice decks, the loop's control logic is synthesisable SystemVerilog in `rtl/` (`doc/logic.md`), and `licspine/model.py` is an edge-by-edge Python model of the loop whose parameters come from short transistor runs of the blocks at each corner.

```
 refin ─Rs─► refbuf ──ref──┬──────────────────────────────────┐
                           │        ┌──────── ring ────────────┴──┐
                           │        │ NAND mux ─x─► starved inv ×3 ─┬─► fbi ──► fb
                           │        │   ▲ sel   │  ▲ band[3:0]      │
                           │        │   │       └──┼───────────────── clk ──► spine ─► clkout
                           │        └───┼──────────┼─────────────────┘     (3 × driver + 4.2 mm line)
                           ▼            │       vbp, vbn ◄── vbias ◄── vctrl ◄── filter (C)
                          pd ◄── fb ────┤                                ▲
                   up/dn ─► cpump ──────┼────────────────────────────────┘
                 early, wide            │
                                     divider (TSPC ÷N, select pulse) ◄── clk
```

The divider is clocked from the mux output, and its select window closes on the later of the injected edge and the ring's own feedback edge, so a late feedback edge never meets a falling select (see `doc/failures.md`).

## Results

Figures from the runs named in each row. "Schematic" means transistor-level netlists with estimated wire loads and no extraction. Nothing here is extracted from a layout. "Model" means the edge-by-edge model with parameters fitted to block runs at that corner.

| row | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.75 | 2.52 | 2.18 | 2.80 | ring bench, fresh-clone CI run of commit c4ae446 | schematic |
| range_high (GHz) | ≥ 5.0 | 8.12 | 6.43 | 9.67 | same | schematic |
| band_overlap (%) | ≥ 10 | 47.7 | 42.3 | 43.7 | same | schematic |
| static_phase (ps) | ≤ 5 | 1.90 | 3.01 | 1.79 | pdcp bench, 8 seeds, sel from the copy of the loop's select path, same CI run (2.14, 2.95 and 1.90 in runs v_pdcp_* on the ideal sel) | schematic |
| trim_cover (ps) | ≥ 0 | -3.34 | -5.98 | -5.94 | same | schematic |
| static_offset_budget (ps), own row | ≤ 3 | 3.21 | 4.55 | 2.94 | same (mux mismatch measured over the seeds) | schematic |
| spur_over_seeds (dBc), own row | ≤ -35 | -35.88 | -32.86 | -36.66 | same | schematic |
| static phase over seeds 9 to 24 (ps), worst, mean and σ | ≤ 5 (worst) | | 3.76, 1.84, 0.86 | | pdcp bench on the merged circuits at ss, 16 seeds outside CI, run pdcp_draws_ss (`make pdcp-draws` on commit d1758f4); `early` thresholds -0.49 ps mean, σ 1.52 ps; tt and ff not run | schematic |
| static_phase_range_low (ps), own row, vctrl 0.24 V, nominal | ≤ 5 | 1.01 | 1.23 | 1.01 | pdcp bench, same CI run | schematic |
| static_phase_range_high (ps), own row, vctrl 0.43 V, nominal | ≤ 5 | 0.86 | 0.56 | 0.50 | same | schematic |
| lor rows (pump off, hold drift, bound), own rows | see `signoff/licspine.toml` | met (0.027 mV) | met (0.031 mV) | met (0.021 mV) | same | schematic |
| duty_44 (points) | ≥ 1 | 0.650 | 0.932 | 0.490 | spine bench, 8 seeds, same CI run | schematic |
| duty_56 (points) | ≥ 1 | 0.696 | 1.004 | 0.520 | same | schematic |
| lock_typical, lock_corners | locked | yes | yes | yes | loop bench, two settling runs and one whole run, same CI run | schematic |
| loop_trim_precheck, own row | 1 | 1 | 1 | 1 | same | schematic |
| loop_start_errors (first comparisons, ps), own row | ≥ 45 both signs | -55.93 / +56.08 | -56.01 / +55.84 | -56.56 / +56.91 | same | schematic |
| spur (dBc) | ≤ -35 | -36.31 | -36.66 | -35.87 | loop bench, whole run, same CI run | schematic |
| loop_power (mW) | ≤ 12 at tt | 0.559 | | | loop bench, whole run, same CI run (0.515 in run v_loop_tt on the 50 kΩ divider; the spine apart, 11.33 mW) | schematic |
| window_lead (ps), own row | ≥ 36 | 62.6 | 51.6 (56.5 at 0 °C) | 68.3 | window bench, same CI run | schematic |
| window_close (ps), own row | ≥ 20 | 41.4 | 60.6 (53.1 at 0 °C) | 31.4 | same | schematic |
| acquire_count_errors, own row | 0 | 0 | 0 | 0 | acquire bench, same CI run | schematic |
| acquire_short_phases, own row | 0 | 0 | 0 | 0 | same | schematic |
| acquire_longest_window (ps past the bound), own row | ≤ 20 | 0.38 | 0.43 | 0.29 | same | schematic |
| acquire_wrong_first_charges, own row | 0 | 0 | 0 | 0 | same | schematic |
| acquire_div_stalls, own row | 0 | 0 | 0 | 0 | same | schematic |
| filter_capacitance (pF), own row | ≥ 0.166 | 0.2546 | 0.2796 | 0.2296 | filter bench, same CI run | schematic |
| filter_capacitance_ceiling (pF), own row | ≤ 0.260 | 0.2546 | 0.2796 (missed) | 0.2296 | same, the window of C that keeps g within 0.148 to 0.400 at every lock point (`doc/datasheet.md`, Filter) | schematic |
| filter_preset (mV from vdd/2), own row | ±10 | -2.43 | -3.76 | -1.82 | same | schematic |
| bandwidth (MHz) | ≤ 31 | 17.7 | 11.1 | 21.2 | model bench, same CI run | model |
| cold_lock (µs) | ≤ 2 | 1.89 | 1.75 | 2.03 | same, the logic deciding | model |
| relock (cycles), after 1 µs of standby with vctrl held (model); at 105 °C vctrl drifts 1 to 2 mV/µs, so a standby longer than about 28 µs at ss relocks in more than 40 cycles (`standby_hold`) | ≤ 40 | 29 | 29 | 29 | same | model |
| model_agreement (%) | ≤ 20 | 8.16 | 30.89 | 15.52 | loop bench against the model on its own step fit, same CI run (4.59, 26.50 and 9.49 in runs v_loop_*) | model and schematic |
| jitter (ps), estimate | ≤ 3.5 at ss | not run | 2.75 (N = 12) | not run | model bench, same CI run and run bias_model_ss (`doc/datasheet.md`, Jitter; 5.52 in run jit_model_ss on the 50 kΩ divider) | model estimate |
| logic_bench (failed cases) | 0 | 0 of 26 | | | logic bench on the recorded typical fit from before the merge, run m6_logic (22 of 26 on a fit of the merged circuits, `signoff/pending` logic_merged_fit) | model and RTL |
| logic_reset (unknown outputs) | 0 | 0 | | | same | RTL |
| flow_setup (ps) | ≥ 0 | -214.22 | | | flow bench, same CI run and run flow_run4, at the flow's slow corner, all of it the release of `rst` (254 ps after the reference edge against 0 to 40, `doc/logic.md`, Flow); 633.82 ps on every other endpoint | routed layout |
| flow_hold (ps) | ≥ 0 | 22.22 | | | same, at the flow's fast corner | routed layout |
| flow_route (violations) | 0 | 0 | | | same | routed layout |

Most figures come from the fresh-clone CI run of commit c4ae446 (`.ci/run` with an empty HOME, `signoff run` on every bench at every corner). How the loop bench decides lock, the earlier runs behind each figure and what changed in the detector and the pdcp bench are written out once, in `doc/datasheet.md` under Results. `doc/wire_loads.md` gives every row with doubled wire loads and at the corner crossings.

Rows not met, and parts not built yet, are listed in `signoff/pending` with their reasons.

### CI time

The fresh-clone CI run of commit c4ae446 took 66.4 minutes and 436.8 CPU minutes on 8 cores, against 80 and 480 (69.3 and 445.2 in the CI run of commit ff5e931, before the flow bench and the jitter estimate), and each planted fault's reruns took 4.3 CPU minutes or less over all its corners. The loop, pdcp and model benches stay over their CPU budgets at some corners (`loop_cpu`, `pdcp_cpu` and `model_cpu` in `signoff/pending`). Each bench's and fault's figures are in `doc/datasheet.md`, CI time. The fresh-clone CI run of commit 6a2354f, whose benches are those of c4ae446, took 88.5 minutes and 590.7 CPU minutes on a machine slower per core, with every figure unchanged, so the run's total, the acquisition bench and one fault are over their budgets there as well (`ci_time`, `acquire_cpu` and `fault_cpu` in `signoff/pending`).

## Running

Two commands cover the work:

| command | what it does |
|---|---|
| `make check` | unit tests, then `signoff run signoff/licspine.toml` (every bench at every corner, faults included) |
| `make lock` | the closed loop on transistors at the typical corner, and `doc/plots/lock.png` |

Both start with `make setup`, which installs the Python packages of `requirements.txt` and Debian's `patch` and `time` where they are missing, and stops if ngspice, Icarus, Yosys, Verilator, OpenROAD, KLayout, the flow under `$FLOW_HOME` or signoff is not on the machine. `.ci/run` does the same set-up, runs `make check`, prints each bench's CPU minutes, each planted fault's CPU minutes and wall time (from its bench logs' start and end times), and the whole run's CPU and wall time, and prints `signoff/pending`. Block benches run one corner at a time with `make ring`, `make inject`, `make pdcp`, `make spine`, `make divider`, `make window`, `make acquire`, `make filter` and `make model` (typical corner), or `signoff sim signoff/licspine.toml BENCH --corner CORNER`. The ring's tuning table and band rows (`ring`) and its injection strength and mux timing (`inject`) are two modes of one script, so that the planted band fault reruns only the tuning decks. `make pdcp-draws` runs the pdcp bench at the slow corner on seeds 9 to 24, which CI never draws (about an hour of CPU, outside CI), and prints the spread of the `early` threshold and of static phase over them. `make wire-report` runs the benches with rows at wire_scale 1 and 2 at every corner, and the blocks' shortest benches at the corner crossings, and rewrites `doc/wire_loads.md` (`make corner-crossings` starts the crossings only and takes the rest from finished runs in `build/wire`). `make spine-sweep` runs the spine's length, frequency and driver sweep at every corner and rewrites `doc/spine_sweep.csv`. `make logic` runs the logic's cocotb cases around the model in a few seconds (set `COSIM_TRACE` to a folder for a slot-by-slot CSV of each case). `make model-cases` runs the model bench at typical and rewrites `tests/cases/model_tt_0p70v_25c.json`, the Params that the logic bench reads. `make behavioural` runs the first closed loop on behavioural blocks. `make flow` takes the logic through the kit's OpenROAD flow on one core (about 6 CPU minutes) and prints its slack and route figures.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also uses ngspice 45 with the kit's BSIM-CMG OSDI model, Icarus Verilog (for the logic benches and the behavioural loop), Yosys and Verilator (the logic's synthesis and lint tests), OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME` (the logic's flow), Python 3 with numpy, scipy, matplotlib, pytest and cocotb (`requirements.txt`), and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one subcircuit a block; `licspine.sp` and `spine.sp` are upper levels that benches include |
| `rtl/` | control logic, one module a file, top level `licspine_ctrl` |
| `flow/` | the logic's ORFS run: script, settings, constraints and the corner report |
| `benches/` | command benches (`ring` and `inject` from one script, `pdcp`, `spine`, `loop` and `model` from one script, `divider`, `window`, `acquire`, `filter`, `logic`, `flow`), the filter's capacitance window, the CI's CPU report, sweeps and plots; `behavioural/` holds the first behavioural loop |
| `licspine/` | ngspice runner, measurements, line derivation, the loop model, its fits and the logic cosimulation |
| `tests/` | unit tests of the measurements and the model; `logic/` holds the cocotb cases and the reset test, `cases/` the inputs that the project writes, `faults/` the planted test bugs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failures, spine, logic and cosimulation notes, plots |
