# licspine

licspine is a multiplying DLL and its clock spine for the PHY of a wide stacked-memory interface, on ASAP7 at 0.7 V ±5% from 0 to 105 °C. A 312.5 MHz reference is multiplied by N = 12 to 16 to 3.75 to 5.0 GHz. The ring oscillator's feedback edge is replaced by the reference edge once every N cycles, so the phase error that the ring gathers is thrown away each reference cycle, and a charge pump on one capacitor trims the ring's frequency. The clock then crosses three segments of a thick copper spine whose reflections pull the duty cycle toward 50%, after "A 5GHz Duty-Cycle Correcting Clock Distribution Network for the POWER6 Microprocessor" (ISSCC Digest of Technical Papers, paper 21.3).

It is a pre-layout design on the kit's predictive FinFET models. Circuits are hand-written SPICE subcircuits in `circuits/`, benches are Python scripts that write plain ngspice decks, and the loop's control logic (not built yet) will be SystemVerilog.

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

The divider is clocked from the mux output, so the select pulse always closes a fixed delay after the edge that the mux actually passed (see `doc/failures.md`).

## Results

Figures from the last runs named in each row. "Schematic" means transistor-level netlists with estimated wire loads and no extraction. Nothing here is extracted from a layout, and no figure comes from the model yet, because the model is not built.

| row | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.75 | 2.54 | 2.20 | 2.83 | ring bench | schematic |
| range_high (GHz) | ≥ 5.0 | 8.34 | 6.60 | 9.94 | ring bench | schematic |
| band_overlap (%) | ≥ 10 | 47.1 | 41.9 | 42.8 | ring bench | schematic |
| static_phase (ps) | ≤ 5 | 10.7 | 21.3 | 6.0 | pdcp bench, 8 seeds | schematic |
| duty_44 (points) | ≥ 1 | 0.767 | 1.088 | 0.623 | spine bench, 8 seeds, attempt 2 | schematic |
| duty_56 (points) | ≥ 1 | 0.800 | 1.114 | 0.647 | spine bench, 8 seeds, attempt 2 | schematic |
| lock_typical, lock_corners | locked | yes | no | yes | loop bench, 12 + 8 cycles | schematic |
| spur (dBc) | ≤ -35 | -26.0 | -5.3 (unlocked) | -43.1 | loop bench | schematic |
| loop_power (mW) | ≤ 12 at tt | 0.45 | | | loop bench (spine apart: 11.7 mW) | schematic |
| cold_lock, relock, bandwidth, jitter, model_agreement | | not built | | | model | |
| logic_bench, logic_reset, flow rows | | not built | | | logic | |

The block figures are from the ring, pdcp and spine benches of the fresh-clone CI run of commit b31eda1 (`signoff run`), whose circuits are those of this commit. With doubled wire loads the pdcp bench at ss found no zero of the pump charge within ±50 ps, so that stretch row is not measured. Stretch rows (doubled wire loads, duty cycle at 3.75 GHz) are printed by `signoff run` and gate nothing. With doubled wire loads the ring still covers the range (2.37 to 7.30 GHz at tt, overlap 47.3%), and the spine's correction at 3.75 GHz is negative at every corner (-1.0 points at tt).

The loop figures come from `signoff sim signoff/licspine.toml loop` at each corner (the run that `make lock` repeats at typical), on the netlists of this commit, and the ff figures from the CI run. At typical the loop locked from band 10 with vctrl 1% below its lock value and a 30 ps reference phase error. The error at the mux settled within 4 reference cycles to -9.7 ps and held there to 0.05 ps, which is the static phase error that sets the -26 dBc spur. At ss the select window opens only about 1 ps before the feedback edge, so the detector misses the edge and the loop does not lock (see `doc/failures.md`). The whole-loop run costs 32 to 43 minutes of CPU a corner, over the 30 minutes that the specification allows before the two-run replacement.


Rows not met, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Running

Two commands cover the work:

| command | what it does |
|---|---|
| `make check` | unit tests, then `signoff run signoff/licspine.toml` (every bench at every corner, faults included) |
| `make lock` | the closed loop on transistors at the typical corner, and `doc/plots/lock.png` |

`.ci/run` installs the Python packages, runs `make check` and prints `signoff/pending`. Block benches run one corner at a time with `make ring`, `make pdcp`, `make spine` and `make divider` (typical corner), or `signoff sim signoff/licspine.toml BENCH --corner CORNER`. `make spine-sweep` runs the spine's length, frequency and driver sweep at every corner and rewrites `doc/spine_sweep.csv`. `make behavioural` runs the first closed loop on behavioural blocks.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also uses ngspice 45 with the kit's BSIM-CMG OSDI model, Icarus Verilog (for the behavioural loop), Python 3 with numpy, scipy, matplotlib, pytest and cocotb (`requirements.txt`), and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one subcircuit a block; `licspine.sp` and `spine.sp` are upper levels that benches include |
| `benches/` | command benches (`ring`, `pdcp`, `spine`, `loop`, `divider`), sweeps and plots; `behavioural/` holds the first behavioural loop |
| `licspine/` | ngspice runner, measurements, line derivation |
| `tests/` | unit tests of the measurements; `faults/` holds planted test bugs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failures, spine and logic notes, plots |
