# Logic cosimulation

The logic bench closes `licspine_ctrl` around the edge-by-edge model. Icarus runs the RTL, and a cocotb coroutine (`licspine/cosim.py`) plays the analog loop one reference slot at a time. At every reference edge it reads the logic's outputs, hands them to `model.Loop.step` as a `Controls`, and drives the clocks and flags that the returned `Slot` describes. The RTL is zero-delay, so the harness places every edge itself.

## Harness timing

Reference edges sit on a fixed grid of TREF = 3.2 ns and `pclk` runs at 100 MHz. The start phase of a measurement, a share of the reference period (0.25 is 0.8 ns), shifts `pclk`, and with it every register write, against that grid, and it places the free-running ring's first edge after enable. The logic's outputs are read 1 fs after each reference edge, so a change that the logic makes on that edge already belongs to the slot.

| input | driven |
|---|---|
| `ref_clk` | rises at the slot start while the case has a reference and `en` is high (the reference buffer holds it low otherwise), falls half a period later |
| `div_clk` | rises at each of the slot's `div_rises` and stays high for half a divider period |
| `early`, `wide` | change 1.6 ns after the slot's reference edge |
| `bound` | rises 1 fs after the `div_clk` edge that ends the bounded window, so the logic takes it on the next `div_clk` edge |
| `rst` release | 40 ps after the reference edge on which the logic drops `rst` (`release` in `Controls`) |

Outputs that are X or Z fail the case at once. An exception in the model or the harness stops the run with an error instead, so the bench never counts it as a logic failure.

## Cases

Every case resets the logic through `presetn`, writes RATIO and CTRL over APB and runs for a fixed count of reference cycles. The Params are the fitted typical file `tests/cases/model_tt_0p70v_25c.json`. The measurement tests use `tests/cases/model_plan_tt.json`, which `tests/cases/make_plan_params.py` makes from the plan's typical figures, so they do not move with each new fit.

| case | checks |
|---|---|
| `power_up_n{12,16}_worst_residual` | target halfway between bands 7 and 8: lock within 625 cycles (2 µs), no `lor` during acquisition, no `cal_fail`, no edge lost by the ring, ring within 0.5% of N × 312.5 MHz |
| `power_up_n{12,16}_{fast,slow}{3,6}` | as above with the band nearest the target 3% or 6% off it (steps widened so the search must land there) |
| `ratio_12` to `ratio_16` | as above with the fitted bands |
| `ratio_change_running` | lock drops within 8 cycles of a RATIO write, at least 256 free-running search cycles follow, relock at N = 13 |
| `ratio_change_in_standby` | a RATIO write in standby makes the wake run a full search |
| `standby_relock` | relock within 40 cycles of clearing standby after 1 µs, no search, band kept |
| `search_cannot_succeed` | every band at 40% of its frequency: `cal_fail` set and lock never asserted |
| `div_stops_in_search` | `div_clk` stops 40 cycles after enable: `cal_fail`, no lock |
| `reference_lost_and_returning` | reference stops low: `lor`, lock low within 3 cycles of the first missing edge, relock after it returns, `lor` cleared by its write |
| `reference_stops_in_window` | as above with the reference stuck high after its last edge |
| `enable_without_reference` | `lor` within 200 cycles through the `pclk` timeout, `en` kept high, no lock |
| `untrimmed_offset_beyond_wide` | pump zero-charge point moved 3 LSB beyond `wide_late`: lock within 2500 cycles, the trim at least 3 codes toward the offset, and lock held with the error inside `wide` 32 cycles later |
| `ratio_out_of_range` | RATIO writes of 11, 17, 0 and 31 set `ratio_err` and keep N, a valid write clears it |
| `late_release` | `rst` released 1.2 ns after the reference edge: lock with no lost edge |

A case that fails stays in the bench and is listed with its reason. The bench prints `failures`, `cases` and `reset_unknowns`, the last from the rtl reset check.

## Lock time measurements

`cold_lock` times the lock output's first rising edge from the CTRL enable write and gives up after 1250 cycles (4 µs). `relock` enters standby 16 cycles after lock, holds it for 313 cycles, and counts reference cycles from the write that clears standby to lock, up to 200. Both return `math.inf` without a lock and raise `CosimError` when Icarus, cocotb or the model fails. The Icarus image is built once per working folder.

A relock run is a cold lock up to its first lock edge, so `lock_times` takes both figures from one relock run. The model bench uses it for each of its 20 ratio and phase cases, and runs Icarus 20 times instead of 40.

Set `COSIM_TRACE` to a folder to get a CSV of every slot of every case (controls, div edges, error, flags, vctrl, frequency, lost edges and lock).

## Model bench CPU

The model bench's own CPU is mostly ngspice. Icarus and the rest of the cosimulation took 0.35 to 0.44 CPU minutes a corner in the CI run of commit 11de1c6 (/work/ci29), where the bench took 20.26, 18.93 and 26.55 minutes at tt, ss and ff. At ff 15.0 of them were retries. Eleven detector and pump-curve decks stopped in "timestep too small" under trap (2.95 minutes) and were run again with gear (12.05 minutes). Each stop came about 170 ps after the reference source's falling edge, with `refin`, `sel` or `fbr` named as the trouble node.

Two cuts were taken. Neither changes a deck that is kept, because each removes only the cycles at the end of a deck.

| cut | why it holds |
|---|---|
| the late correction run stops after its 320 ps target | the 250 ps window after it only timed the 320 ps window, and without it the table loses its last point (528, 607 and 474 ps at tt, ss and ff), which moved no row |
| the model's trim run simulates codes 0, 1, 2, 4, 8, 16, -32 and 31 | the pdcp bench's trailing -1 and repeated 0 check the sign step, which the model does not read |

Every row and every fitted parameter that both runs print came out identical at every corner. The table below gives the runs side by side (today from the CI run, ours from runs mcpu_2_tt, mcpu_2_ss and mcpu_2_ff, all from the model).

| figure | tt today | tt ours | ss today | ss ours | ff today | ff ours | change |
|---|---|---|---|---|---|---|---|
| bandwidth_mhz | 17.093 | 17.093 | 10.738 | 10.738 | 21.188 | 21.188 | 0% |
| bandwidth_worst (ratio, band, vctrl) | 13, 4, 0.250 | 13, 4, 0.250 | 12, 7, 0.350 | 12, 7, 0.350 | 12, 0, 0.350 | 12, 0, 0.350 | none |
| cold_lock_us | 1.8876 | 1.8876 | 1.7468 | 1.7468 | 2.0284 | 2.0284 | 0% |
| cold_lock_worst (ratio, phase) | 13, 0.25 | 13, 0.25 | 12, 0.25 | 12, 0.25 | 12, 0.25 | 12, 0.25 | none |
| relock_cycles | 29 | 29 | 29 | 29 | 29 | 29 | 0% |
| relock_worst (ratio, phase) | 13, 0.00 | 13, 0.00 | 16, 0.25 | 16, 0.25 | 13, 0.00 | 13, 0.00 | none |
| fitted parameters, largest change | 195 compared | 0% | 195 compared | 0% | 195 compared | 0% | 0% |
| bench_cpu_minutes | 20.26 | 14.27 | 18.93 | 13.31 | 26.55 | 19.22 | |
| bench_cpu_minutes at CI's load (estimate) | 20.26 | 19.89 | 18.93 | 18.66 | 26.55 | 26.35 | |

Note that most of the drop in `bench_cpu_minutes` comes from a quieter machine, not from the cuts. Our runs shared the 8 cores with fewer simulations than CI, which runs every bench at once, and the decks that were not cut took 0.720, 0.714 and 0.727 of their CI time at tt, ss and ff. The last line scales our runs by that factor, so the cuts save 0.37, 0.27 and 0.20 CPU minutes at tt, ss and ff at CI's load. The bench stays above its budget of 10 minutes at every corner (`model_cpu` in `signoff/pending`).

### Where the time goes

The table gives the typical corner's decks in run mc3_before_model_tt, which took 18.07 CPU minutes on a machine about as busy as CI (17.69 of them ngspice). The cosimulation's 20 Icarus runs took 0.38 CPU minutes and 24 s of wall time.

| decks | count | CPU s | what reads them |
|---|---|---|---|
| detector: skew, trim, scan, pick and window | 8 | 241 | pump trim, early threshold, wide edges, trim LSB |
| pump curves at 0.22, 0.35 and 0.48 V | 3 | 237 | charge table, 13 errors each |
| tuning surface, 5 vctrl by 2 band groups | 10 | 185 | tuning table |
| correction, early and late | 2 | 214 | correction table and window bound |
| pump recovery | 1 | 140 | recovery shares |
| release at 1500 ps, range, pump bias, buffer delay | 4 | 45 | release table, vrange, vpreset, start biases |

Every deck feeds a fitted parameter that the model reads, and none repeats another. The recovery run spends most of its time in the 1 µs without reference edges at its 5 ps step limit, and the 8-ring tuning decks already step at their 2 ps print step, so splitting them would not save time points. Saving only the probed vectors (`save`) made no difference on the scan and recovery decks (46.6 against 47.7 and 123.6 against 124.9 CPU s). So no deck was cut in this attempt.

### The stops at ff

At ff the bench took 23.70 CPU minutes in run mc3_model_ff, and 12.96 of them were the 11 detector and pump-curve decks that stop in "timestep too small" under trap (2.73 minutes) and their gear reruns (10.22 minutes). We looked for a start state that avoids the stop on the scan deck at ff (scratch decks, not kept), and found none. The stop stays at 2.98 ns, 180 ps after the reference's first fall, when the deck starts from uic or with an extra warm-up cycle. Without the calibration's node guesses the operating point fails. With the first cycle's reference edge left out, the deck passes the next two falls and stops 180 ps after the third. That is where the detector's reference-arm clock (`xpd.ckr`) and the clocks of its early and wide samplers fall, while `refin` holds within a few pV of 0 V.

So the stop belongs to the trap integrator at the stiff source nodes, not to the start state. The 50 Ω and 10 fF on `refin` give a time constant of 0.5 ps against a 5 ps step, and the skew deck stops in the same way on `fbr` (50 Ω and 5 fF). With 20 fF on `refin` the scan deck ran on to 28.58 ns and stopped with `sel` as the trouble node, and with 30 fF it stopped at 2.98 ns again. Of the reruns that pass, gear at 5 ps took 61 CPU s and trap at 2 ps took 86 s, so the present order of attempts is already the cheaper one. Ending the reruns needs a stimulus that is not stiff at every source node of the pdcp bench's decks (`refin`, `fbr` and `sel`), checked against the rows of both benches at every corner.
