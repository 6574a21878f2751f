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

The divider is clocked from the mux output, and its select window closes on the later of the injected edge and the ring's own feedback edge, so a late feedback edge never meets a falling select (see `doc/failures.md`).

## Results

Figures from the runs named in each row. "Schematic" means transistor-level netlists with estimated wire loads and no extraction. Nothing here is extracted from a layout, and no figure comes from the model yet, because the model is not built.

| row | limit | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.75 | 2.54 | 2.20 | 2.83 | ring bench | schematic |
| range_high (GHz) | ≥ 5.0 | 8.34 | 6.60 | 9.94 | ring bench | schematic |
| band_overlap (%) | ≥ 10 | 47.1 | 41.9 | 42.8 | ring bench | schematic |
| static_phase (ps) | ≤ 5 | 1.72 | 3.01 | 2.37 | pdcp bench, 8 seeds, run s3_pdcp | schematic |
| trim_cover (ps), own row | ≥ 0 | -19.2 | -21.2 | -22.3 | pdcp bench, 8 seeds, run s3_pdcp | schematic |
| duty_44 (points) | ≥ 1 | 0.650 | 0.932 | 0.490 | spine bench, 8 seeds | schematic |
| duty_56 (points) | ≥ 1 | 0.696 | 1.004 | 0.520 | spine bench, 8 seeds | schematic |
| lock_typical, lock_corners | locked | yes | yes | yes | loop bench, three runs, run s2_loop | schematic |
| spur (dBc) | ≤ -35 | -54.68 | -47.84 | -52.30 | loop bench, run s2_loop | schematic |
| loop_power (mW) | ≤ 12 at tt | 0.485 | | | loop bench, run s2_loop (spine apart: 11.3 mW) | schematic |
| window_lead (ps), own row | ≥ 36 | 58.0 | 46.2 (50.9 at 0 °C) | 64.7 | window bench | schematic |
| window_close (ps), own row | ≥ 20 | 43.9 | 61.0 (54.5 at 0 °C) | 34.6 | window bench | schematic |
| cold_lock, relock, bandwidth, jitter, model_agreement | | not built | | | model | |
| logic_bench, logic_reset, flow rows | | not built | | | logic | |

The ring figures are from the CI run of commit b31eda1, whose ring, bias and reference buffer are unchanged. The spine figures are from `signoff sim ... spine --corner X` on the ladder with half a section's shunt at each end, which moved the correction down by 0.1 to 0.15 points from the earlier runs. The window figures are from `signoff sim ... window --corner X` on this divider. Run `s3_pdcp` is `signoff sim signoff/licspine.toml pdcp --corner X -j 1` and run `s2_loop` is the same for the loop bench, both on this commit's netlists (the three corners of both benches side by side, 10 to 20 simulations on 8 cores).

The loop bench makes three transistor runs at N = 16 side by side. Two start 1.75% off in frequency, fast and slow (about 56 ps a reference cycle), with the trim code that the detector's own `early` votes pick at that corner, settle for 16 reference cycles and hold for 8. A run counts as locked only if its error stays inside the detector's `wide` window, vctrl travels 0.7 to 1.3 of the way to its lock value, and the settled error lies within 3 ps of the detector's zero-charge offset. In run `s2_loop` every run locked at every corner: at typical the fast run moved vctrl 0.981 of the way and settled at 1.97 ps and the slow run 1.004 and 2.83 ps, against an offset of 1.73 ps at code -1; at slow 0.807 / 1.55 ps and 1.199 / 2.52 ps against 3.05 ps at code 1, with the started-slow run meeting the feedback 92 ps late in its third cycle and pulling in without a slip; at fast 1.088 / 1.48 ps and 0.901 / 1.81 ps against 0.99 ps at code -6. The started-slow run at fast used to lose its first comparison, with the feedback 47.6 ps late: the replica line narrowed the short feedback pulse that a late edge leaves to a runt, and a stale feedback latch from before the detector's wake stood in its place. The detector's trim and replica lines are now driven from its edge latches, and the latches are held clear while the detector sleeps (`doc/failures.md`). The third run starts at the lock value and takes a 20 ps reference phase step, and the bench prints the error of each cycle after it for the model. The spur comes from the fast run's 8 settled cycles at the spine's far end. Each run cost 31.5 to 34.1 CPU minutes at typical, 24.3 to 26.5 at slow and 32.1 to 34.7 at fast in run `s2_loop`, over the 30 minutes that the specification allows at typical and fast, and listed in `signoff/pending` with the three attempts to bring it down.

The pdcp bench settles each mismatch seed's pump bias on its own before it measures the seed, because the pump's switched-capacitor reference takes hundreds of ns to settle and a seed's reference amplifier can move it by 0.1 V. Static phase then meets its limit at every corner with the code that `early` picks, including seeds that stop at an end of the trim. The trim does not cover the needed trim's mean ± 4σ over seeds (`trim_cover`), and the offset moves by 14.7 ps at slow when wire loads double; both are in `signoff/pending`.

Rows not met, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Running

Two commands cover the work:

| command | what it does |
|---|---|
| `make check` | unit tests, then `signoff run signoff/licspine.toml` (every bench at every corner, faults included) |
| `make lock` | the closed loop on transistors at the typical corner, and `doc/plots/lock.png` |

`.ci/run` installs the Python packages, runs `make check` and prints `signoff/pending`. Block benches run one corner at a time with `make ring`, `make pdcp`, `make spine`, `make divider` and `make window` (typical corner), or `signoff sim signoff/licspine.toml BENCH --corner CORNER`. `make spine-sweep` runs the spine's length, frequency and driver sweep at every corner and rewrites `doc/spine_sweep.csv`. `make behavioural` runs the first closed loop on behavioural blocks.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also uses ngspice 45 with the kit's BSIM-CMG OSDI model, Icarus Verilog (for the behavioural loop), Python 3 with numpy, scipy, matplotlib, pytest and cocotb (`requirements.txt`), and the ASAP7 kit under `$PDK_ROOT`.

## Layout of the repository

| path | contents |
|---|---|
| `circuits/` | one subcircuit a block; `licspine.sp` and `spine.sp` are upper levels that benches include |
| `benches/` | command benches (`ring`, `pdcp`, `spine`, `loop`, `divider`, `window`), sweeps and plots; `behavioural/` holds the first behavioural loop |
| `licspine/` | ngspice runner, measurements, line derivation |
| `tests/` | unit tests of the measurements; `faults/` holds planted test bugs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failures, spine and logic notes, plots |
