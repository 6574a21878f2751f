# licspine datasheet

licspine multiplies a 312.5 MHz reference by N = 12 to 16 and delivers 3.75 to 5.0 GHz at the far end of a three-segment reflection spine. This page gives the interface of the loop and spine and the figures measured so far. Every figure is from the schematic (transistors with estimated wire loads, no extraction) unless it says otherwise, and names the bench that made it.

## Top-level ports

The upper level `licspine` (`circuits/licspine.sp`) has these ports. The control inputs are driven by the control logic (`licspine_ctrl` in `rtl/`, `doc/logic.md`). The transistor benches drive them from sources through a source resistance, and the logic bench closes the logic around the model.

| port | direction | function |
|---|---|---|
| refin | in | 312.5 MHz reference, through its source impedance |
| clkout | out | clock at the spine's far end |
| div | out | divided clock for the logic, one pulse per N ring cycles |
| early, wide | out | detector samplers for the logic: feedback first, and error beyond about 15 ps |
| band0..band3 | in | coarse band, band 15 fastest |
| trim0..trim4 | in | signed detector trim, two's complement |
| nsel0..nsel2 | in | N = 12 + code, codes 0 to 4 |
| en | in | reference buffer, bias and ring on |
| track | in | detector and pump on; low resets the detector and tristates the pump |
| injen | in | injection on |
| rst | in | aligned start: the ring follows the reference while high |
| preset | in | ties vctrl to mid-rail |
| vdd, vdds, vss | supply | loop supply, spine supply, ground |

## Blocks

| block | contents | devices |
|---|---|---|
| refbuf | NAND gate and taper that square the reference | 10 FinFETs |
| ring | NAND injection mux, three starved inverters at l = 40 nm, 16 bands of switched MOS loads, fb and clk buffers | 83 FinFETs |
| vbias | fixed current from an NMOS at vdd/2 plus a vctrl-tuned part, PMOS and NMOS diodes | 13 FinFETs |
| divider | 8-stage TSPC twisted-ring counter on the falling clock edge, window enable latch and one-gate select driver timed from clk and the ring's fb, a seven-gate bound on every window, `injen` clearing the window enable directly, synchronised release of `rst` | 244 FinFETs |
| pd | tri-state detector of two arms with reset delay, 5-bit MOS-load trim line and its replica, `early` and `wide` mutexes and flops | 224 FinFETs |
| cpump | current-steering pump with replica branch and amplifier, switched-capacitor current reference | 42 FinFETs |
| filter | 0.25 pF capacitor and a preset switch to a resistive mid-rail divider | 6 FinFETs |
| spine_driver | receiver, three taper stages at fanout 4, final stage of 1600n/2000p fins | 10 FinFETs |
| spine_line | 4.2 mm copper line, 21 skin-effect ladder sections of 0.2 mm | ideal R, L, C |

## Measured figures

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

The table is the README's Results table, with the run of each figure in its row: the `m3_*` and `m4_*` runs on the merged circuits, the filter runs, and the `v_*` runs of the pdcp, acquisition and loop benches after their CPU cuts (issue 35, `signoff sim ... BENCH --corner X`, three corners side by side with other benches on the machine). The paragraphs below tell the history of each bench's figures. The earlier ring figures were from the CI run of commit b31eda1, whose ring, bias and reference buffer are unchanged. The spine figures are from `signoff sim ... spine --corner X` on the ladder with half a section's shunt at each end, which moved the correction down by 0.1 to 0.15 points from the earlier runs. The window figures are from `signoff sim ... window --corner X` on this divider. Run `s3_pdcp` is `signoff sim signoff/licspine.toml pdcp --corner X -j 1` and run `s2_loop` is the same for the loop bench, both on this commit's netlists (the three corners of both benches side by side, 10 to 20 simulations on 8 cores).

The loop bench runs at N = 16 in two parts, as the specification allows when a whole transistor run of the loop takes over 30 minutes a corner. Two settling runs start off in frequency, fast and slow, with the trim code that the detector's own `early` votes pick at that corner, settle for 24 reference cycles and hold for 8. They keep every block of the loop on transistors, the ring and the divider included, and cut the spine to its first driver into the line's whole capacitance (0.85 pF), because the ladder takes over half of a whole run's time and the loop sees nothing of the line but the driver's input. A run counts as locked only if its error stays inside the detector's `wide` window, vctrl travels 0.7 to 1.3 of the way to its lock value, and the settled error lies within 3 ps of the detector's zero-charge offset. Alongside them, one whole run with the spine complete starts at its lock value, settles for 6 cycles, holds for 8 and then takes a 20 ps reference phase step for 8 more. It must count exactly N mux output edges in every reference cycle, pump down in the first window after the step (the ring is then early), and hold its error inside the `wide` window over the spur window and the last 4 cycles. The bench prints each cycle's error after the step for the model, and takes the spur at the spine's far end and the power from the settled cycles before the step. The whole run is stopped if the settling runs do not lock. A shorter whole run, ended one cycle into the step with the 8 cycles of response taken from the fast settling run instead, was tried for CPU and moved model agreement to 40.09% at ss and 27.47% at ff (runs v1_loop_ss and v1_loop_ff), so it was not kept.

The starts and the lock values come from the ring running free in the loop's own decks (`injen`, `rst` and `track` held low). The settling deck is fitted on three vctrl values. The ladder slows the ring by the same share over the band (0.16 to 0.17% at tt), so the whole deck takes the settling deck's fit scaled by one run at the settling lock value (lock values 0.3413 V in the settling deck and 0.3395 V in the whole deck at tt). The first ring period after the release runs several ps long, so each start is first run to just past its first window, aimed on the ring bench's fit, and the lateness that this probe shows against the settling deck's fit is taken off its aim. The fast start's first comparison is aimed 56 ps early and the slow start's 56 ps late, and each run's measured first comparison must be at least 45 ps in its own sign or the bench reads unlocked (`start_errors_hold`). At ss the lead is 52 ps, so the slow start's ring is later than the lead and keeps its own cycles until the detector and pump have pulled it in. Its error first grows to about 114 ps and is back inside the `wide` window 15 cycles after the first comparison, which is why the settling runs get 24 cycles. Each probe must also move vctrl the right way by at least 0.25 mV in its first window (about 4 mV at tt), or the bench reads unlocked. The probes run ahead of the trim search, at trim code 0, because the trim sets only the detector's reference arm, which is not in the path of the first comparison, and a 56 ps error charges the same way at any code. A dead pump or detector therefore ends the bench after the preset, the pump's bias run and the two probes, about 2.7 CPU minutes at tt.

The model comparison reads only the parameters that a step response at the whole run's band and lock value needs (`StepParams` in `licspine/model.py`), and the loop bench measures them itself once the settling runs have locked, beside the whole run. The band's tuning comes from the preset's ring runs at 0.31, 0.35 and 0.39 V, the pump's charge curve from the pdcp bench's deck with vctrl held at the whole run's lock value, the correction from seven windows between -28 and +16 ps of error at that band and lock value with the pump asleep, and the `wide` edges, the trim LSB and the pump's range from the detector's and the pump's short runs. Cold lock, relock, bandwidth, the release table and the pump's recovery belong to the model bench.

Runs `two_tt`, `two_ss` and `two_ff` (`signoff sim signoff/licspine.toml loop --corner X` on commit 20c1757, tt and ff side by side and ss after them, with other benches on the machine) gave these figures. At tt the first comparisons were -55.91 and +47.70 ps, the settling runs moved vctrl 0.977 and 1.037 of the way and settled at 1.89 and 2.62 ps against an offset of 1.58 ps at code -1. At ff they were -56.34 and +49.31 ps, with travels of 0.999 and 1.030 and settled errors of 1.29 and 1.60 ps against 0.95 ps at code -6. At ss they were -55.94 and +47.86 ps, with travels of 0.936 and 1.029 and settled errors of 1.06 and 4.17 ps against 3.03 ps at code 1. In the whole runs every reference cycle held 16 edges (21 cycles counted), the first error after the step was -17.69 ps at tt, -16.33 ps at ss and -18.40 ps at ff, and the pump moved vctrl down by 1.57, 1.36 and 1.79 mV in that window. The spur was -53.67 dBc at tt, -41.85 dBc at ss and -55.00 dBc at ff, and the loop drew 0.487 mW at tt without the spine (11.33 mW for the spine). Each settling run took 8.1 to 8.7 CPU minutes, the whole run 20.5 (tt), 17.1 (ss) and 22.2 (ff), and the bench 41 to 48 CPU minutes a corner in all, against three whole runs of 40.6 to 44.9 CPU minutes each before. The fresh-clone CI run of commit ffe79c5 gave the same figures, with settling runs of 10.1 to 10.7 CPU minutes, whole runs of 18.8 to 24.3 and 47 to 57 CPU minutes a corner for the bench.

On the merged circuits (the threshold revision with the six-bit trim, the mux's mutex and handover gate and the detector's close reset, commit 5dd0ece on) runs m3_loop_tt, m4_loop_ss and m3_loop_ff gave first comparisons of -55.84 and +56.05 ps at tt, -56.02 and +55.98 ps at ss and -56.16 and +56.08 ps at ff, travels of 0.966 to 1.070 and settled errors of -0.80 to -2.49 ps against offsets of -0.21, -0.64 and -0.79 ps at codes -4, -3 and -8. The spur was -36.37, -36.66 and -35.86 dBc, because the injected edge leaves the mux about 2 ps later than the ring's own edge would, which `early` does not see (`doc/failures.md`). Model agreement was 11.80, 21.52 and 10.54%, and the bench took 74.9, 62.7 and 84.3 CPU minutes. The ss run had 24 settling cycles and the tt and ff runs 16, which CI now runs as 24.

The pdcp bench settles each mismatch seed's pump bias on its own before it measures the seed, because the pump's switched-capacitor reference takes hundreds of ns to settle and a seed's reference amplifier can move it by 0.1 V. Static phase then meets its limit at every corner on the bench's eight seeds with the code that `early` picks, including seeds that stop at an end of the trim. On 16 further seeds at ss (seeds 9 to 24, run `pdcp_draws_ss` on the merged circuits of commit d1758f4) it reaches 3.76 ps, with no seed above 5 ps, but those seeds were not run at tt and ff and the trim cover over them is -1.70 ps (`static_phase_draws`). The trim does not cover the needed trim's mean ± 4σ over seeds (`trim_cover`), and the offset moves by 16.8 ps at slow when wire loads double (run `s4_pdcp`); both are in `signoff/pending`.

Lock can sit anywhere from 0.24 to 0.43 V of vctrl over N = 12 to 16 and the three corners (0.289 to 0.416 V at tt, 0.243 to 0.430 V at ss, 0.310 to 0.429 V at ff), from the ring bench's tuning tables and the band search's rule (`benches/lock_range.py`, ring bench runs of this commit's ring). The pump's zero-charge point still moves by about 7 ps between mid-rail and those ends, and the trim takes it up, so static phase after trim stays within 3.3 ps there without mismatch (the range-end rows above). With doubled wire loads the range widens to 0.222 to 0.437 V.


The model and logic rows are from the fresh-clone CI run of commit 65816dd, whose figures matched the scratch runs before it (model bench on commits 004387b and 301e0dd, with the cold lock and relock sweeps rerun through `licspine.cosim` on the logic of commit a316ea0) but for model agreement at ss (25.70% against 25.64%). With the logic before the wake kept vctrl, the model bench gave relock figures of 33 (tt) and 44.9 (ss) cycles. At ff the search leaves N = 12, 14 and 15 slightly slow, and the ring stalls on the first late error (see Model below). Model agreement compares the whole transistor run's 20 ps phase step with the model's step response on the loop bench's own step fit at that corner, from cycle 1 on, as a share of the transistors' own peak over those cycles, together with the per-cycle vctrl moves. On the loop bench's fit it read 12.76%, 20.32% and 7.57% at tt, ss and ff in the fresh-clone CI run of commit a74d2b5, against 8.18%, 25.70% and 7.29% on the model bench's Params (CI run of commit 65816dd). At ss the row still misses by 0.32 points on the first cycle after the step (model 7.09 ps and a 0.250 mV move, transistors 6.78 ps and 0.208 mV). At ss the model's settled error had sat 1.6 ps above the transistors', and the pump's curve taken at the lock value (0.3122 V) instead of interpolated between 0.22 and 0.35 V removed it (cycle 7: 4.62 ps model, 4.87 ps transistors). Runs c2_loop_tt, c1_loop_ss and c1_loop_ff of the same bench outside CI gave spurs of -53.89, -41.97 and -55.25 dBc, as the CI run did, and took 54.9, 53.7 and 67.2 CPU minutes (58.8, 51.5 and 65.1 in CI), of which the whole run took 23.2, 22.0 and 28.1.

## CI time

CPU minutes a corner of each bench in the fresh-clone CI run of commit c4ae446 (`.ci/run` with an empty HOME, alone on the 8 cores), against the budgets that CI keeps for the rest of the specification. The whole run took 66.4 minutes and 436.8 CPU minutes, against 80 and 480 (69.3 and 445.2 in the CI run of commit ff5e931, before the flow bench, the jitter estimate and the pdcp bench's select path).

| bench | tt | ss | ff | budget | CI run of commit ff5e931 |
|---|---|---|---|---|---|
| loop | 56.7 | 50.1 | 62.5 | 60 (`loop_cpu`) | 65.6, 59.0, 72.2 |
| pdcp | 37.4 | 33.3 | 51.5 | 35 (`pdcp_cpu`) | 35.7, 32.2, 45.1 |
| pdcp, doubled wire loads (ss) | | 23.3 | | 15 (`pdcp_cpu`) | 15.1 |
| model, jitter estimate included at ss | 15.9 | 20.5 | 20.1 | 20, and 15 for the estimate at ss (`model_cpu`) | 17.1, 16.0, 22.7 |
| acquire | 9.0 | 8.7 | 9.1 | 12 | 10.5, 10.6, 11.4 |
| flow | 6.3 | | | 10 | new |
| window | 2.2 | 2.1 (2.2 at 0 °C) | 2.2 | | 2.8, 2.5, 2.4 |
| ring | 1.7 | 1.6 (1.6 with doubled wire loads) | 1.8 | | 1.8, 1.7, 2.0 |
| spine | 1.5 | 1.2 (1.1 with doubled wire loads) | 1.8 | | 1.4, 1.1, 1.6 |
| filter | 0.02 | 0.02 | 0.02 | | 0.02 |
| logic | 0.1 | | | | 0.1 |

The pdcp bench's copy of the loop's select path costs about a quarter more a deck, and its doubled-wire copy now runs the window search as well. The loop bench came in under its budget at tt and ss in this run with no change to the bench, so the loop's figures vary by several minutes from run to run.

| fault | row | CPU minutes, all its corners | wall minutes | budget |
|---|---|---|---|---|
| ring_band3_weight | band_overlap | 4.3 | 4.3 | 6 |
| flow_route_cap | flow_route | 3.8 | 3.8 | 6 |
| pump_output_stray | lock_typical | 1.9 | 1.1 | 6 |
| filter_cap_low | filter_capacitance | 0.1 | 0.1 | 6 |
| ctrl_search_inverted | logic_bench | 0.1 | 0.1 | 6 |
| ctrl_rst_unreset | logic_reset | 0.0 | 0.0 | 6 |

signoff runs only benches that a row reads, so `inject` and `divider` are not run in CI; their figures come from `make inject` and `make divider`.

## Select window

The divider opens the mux's reference branch once every N ring cycles. `win` is registered on the counter's falling clk edge one count early, and a latch that is open while clk and the ring's fb are both high passes it on as `enb`. The select gate is `sel = !(((clk & fbd) | enb) & !rst)`, where fbd is fb behind two small inverters. `sel` rises one gate after the first of clk and fbd falls, and falls one gate after both are high again, so the window opens on the mux output's fall and closes on the later of the injected edge and the ring's own edge. Under `rst` the gate holds `sel` high, and at the release `enb` is high, so `sel` falls at once.

Every window also ends. A chain of seven rvt gates, started by `sel` and held clear under `rst`, clears the window enable 506 ps (ff), 569 ps (tt) and 705 ps (ss) after `sel` rises (acquire bench, CI run of commit f38f7b5), which is above the longest normal window (about 345 ps, a ring 6% fast at 3.75 GHz whose edge the mux holds until the reference comes), and `injen` low clears the enable directly. A ring late by more than the lead keeps its own cycle, because a mutex of `sel` and the reference in the ring's select lets the reference branch in only while `sel` leads. A ring late by a little less than the lead is handed over only after the mux output's low phase has reached the ring's second stage (the handover gate), so the starved stages never see a runt. The acquisition bench finds no lost count and no short phase at any corner (runs m3_acquire_tt, m3_acquire_ss and m3_acquire_ff).

We measure the window against the ring's own feedback edge at the mux with the ring and divider together (`window` bench). The lead is the rising fbi minus the rising `sel`, and the close margin is the falling `sel` minus the later of the reference and fbi edges. Lock holds the error inside the detector's ±15 ps window and static phase is held to 5 ps, so an error of up to 20 ps either way must inject cleanly. An early reference edge passes only once `sel` has reached the reference branch through the ring's two select inverters (seld, at most 16 ps at ss and 105 °C), so the lead must be at least 36 ps, and the close margin must be at least 20 ps. The window also has an upper limit, because the reference branch must let go before fbi falls half a period after the injected edge, or the mux holds the ring late. That handover margin is smallest at ss at 5.0 GHz (11.6 ps, window bench). With doubled wire loads at ss the previous version of the gate, which closed on clk alone, left a lead of 22.6 ps against 36, because the ring's clk buffer takes 32 to 38 ps into the doubled route. This version has not been run with doubled wire loads (see `signoff/pending`).

## Tuning

![tuning curves](plots/tuning.png)

The ring bench at typical gives band centres from 2.97 GHz (band 0) to 7.67 GHz (band 15) at vctrl = 0.35 V, a fine span of 18 to 33% over vctrl = 0.20 to 0.50 V, and a relative tuning slope of 0.51 to 1.12 /V over all bands and vctrl.

## Lock

![lock transient](plots/lock.png)

The plot shows the error between the feedback and reference edges at the mux, and vctrl, at each reference cycle of the two typical runs that start 1.75% fast and 1.75% slow (loop bench, run `s2_loop`, schematic). It is made by `make lock`.

### Settling runs at N = 13 to 15

These settling runs were made outside CI before the merge (branch loopn) with the trim code, offset and buffer delay of the CI run of commit 65816dd.

| N | corner | start | band | lock value (V) | first comparison (ps) | settled error (ps) | offset (ps) | travel | locked | run |
|---|---|---|---|---|---|---|---|---|---|---|
| 13 | tt | fast | 6 | 0.366 | -56.01 | 1.22 | 1.58 | 0.977 | yes | `build/loopn_n13_tt_fast` |
| 14 | ss | fast | 11 | 0.317 | -56.05 | 1.47 | 3.03 | 0.934 | yes | `build/loopn_n14_ss` |
| 14 | ss | slow | 11 | 0.317 | 47.99 | 4.83 | 3.03 | 1.033 | yes | `build/loopn_n14_ss_slow` |
| 15 | ff | fast | 7 | 0.319 | -55.59 | 2.15 | 0.95 | 1.016 | yes | `build/loopn_n15_ff_fast` |

## Filter

The filter is one 0.25 pF capacitor on vctrl and a preset switch to a mid-rail divider of two 40 kΩ resistors, which draws current only while `preset` is high. The filter bench (`benches/filter.py`, `make filter`) runs the filter alone with vctrl's route from the upper level (4.55 fF) in one deck of 80 ns at each corner. With `preset` low, a 20 µA step into vctrl gives the capacitance from the slope of vctrl over 1 ns, starting at 0.30 V. With `preset` high, vctrl starts at 0.15 V in one copy and at 0.55 V in another, and the bench reads both 80 ns later and reports the one farther from vdd/2. The figures below are from runs filter_tt_0p70v_25c, filter_ss_0p665v_105c and filter_ff_0p735v_0c (`signoff sim signoff/licspine.toml filter --corner X --out build/signoff/filter_X`, schematic).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| capacitance at vctrl (pF), `filter_capacitance` | ≥ 0.166 | 0.2546 | 0.2796 | 0.2296 |
| same, `filter_capacitance_ceiling` | ≤ 0.260 | 0.2546 | 0.2796 (missed) | 0.2296 |
| preset less vdd/2 (mV), `filter_preset` | ±10 | -2.43 | -3.76 | -1.82 |
| time to settle within 5 mV from 0.2 V away (ns) | | 23.9 | 33.8 | 16.8 |

The capacitance is the model's C (filter and route), and it agrees with the value the model reads from the netlist. The planted capacitor of 0.12 pF (`tests/faults/filter_cap_low.patch`) reads 0.125, 0.137 and 0.113 pF and fails `filter_capacitance` at every corner (scratch copy, runs fault_filter_X). The bench takes 0.02 to 0.04 CPU minutes a corner, and the fault's three corners one after another take under 10 s with signoff's own work.

### Capacitance window

The limits come from the plan's bandwidth budget of 8 to 26 MHz for the sampled loop with full injection. The loop gain a reference cycle is g = Tref · s · Icp / C. With β = 1 the closed loop is g / (z - (1 - g)), whose -3 dB point lies at 8 MHz for g = 0.148 and at 26 MHz for g = 0.400 (`gain_for_bandwidth` in `licspine/filter_measure.py`). A corner's window of C runs from Tref times the largest s · Icp over 0.400 to Tref times the smallest s · Icp over 0.148.

We take s · Icp at every lock point, which is each ratio N = 12 to 16 on every band that the search can keep there (nearest count, with one edge of count error, as in `benches/lock_range.py`), with the preset at vdd/2 and 10 mV either side. s is the relative slope of the band's parabola at its lock vctrl, from the ring bench's tuning tables (runs fring_tt_0p70v_25c, fring_ss_0p665v_105c and fring_ff_0p735v_0c, `--at wire_scale=1`, on the ring of commit 7dd1c93, which this branch does not change). Icp is the model's pump current at tt, the slope of the charge curve at its zero-charge point (`tests/cases/model_tt_0p70v_25c.json`, 17.1 to 22.3 µA over 0.24 to 0.43 V), scaled to each corner by the pdcp bench's pump current (20.4, 19.5 and 21.3 µA, run s3_pdcp). The scaling assumes that the pump curve keeps its shape over vctrl at ss and ff, which no run has checked. `benches/filter_window.py` prints every point and the windows:

    python3 benches/filter_window.py tt=TT_TUNING:0.70:20.4 ss=SS_TUNING:0.665:19.5 ff=FF_TUNING:0.735:21.3 \
        --pump-params tests/cases/model_tt_0p70v_25c.json --pump-at 20.4 --preset-tolerance 0.01

| corner | lock vctrl (V) | s (1/V) | Icp (µA) | C for g ≤ 0.400 (pF) | C for g ≥ 0.148 (pF) | measured C (pF) | g at measured C | bandwidth, β = 1 (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.281 to 0.390 | 0.787 to 0.920 | 17.9 to 22.3 | 0.154 | 0.337 | 0.2546 | 0.196 to 0.242 | 10.9 to 13.9 |
| ss | 0.245 to 0.382 | 0.627 to 0.733 | 17.1 to 21.0 | 0.119 | 0.261 | 0.2796 | 0.138 to 0.170 | 7.4 to 9.3 |
| ff | 0.315 to 0.419 | 0.788 to 0.906 | 18.0 to 23.2 | 0.165 | 0.309 | 0.2296 | 0.200 to 0.288 | 11.1 to 17.1 |

The rows use one window at every corner, the largest floor (ff's, 0.166 pF) and the smallest ceiling (ss's, 0.260 pF), which is stricter than each corner's own. The floor holds with room at every corner. The ceiling is missed at ss, where g falls to 0.138 (7.4 MHz) at N = 14 on band 12 (0.279 V), because the ring's slopes are lowest at ss (0.63 to 0.73 /V) and the pump current dips to 17.1 µA at that point. With a flat 19.5 µA the ss ceiling would still be 0.264 pF. Counting the route and cap_scale, a drawn capacitor of about 0.18 to 0.23 pF would meet every corner's window, but no such circuit has been run. A preset 20 mV off mid-rail would lower the ss ceiling to 0.245 pF, because the search then keeps band 8 at N = 12 with lock at 0.421 V, so the preset is held to 10 mV.

These rows hold the capacitor to the budget and catch a wrong capacitor in seconds. The bandwidth row itself stays a model row, judged by the model bench at each corner as the worst over ratios, bands and its vctrl grid.

## Wire loads

Nothing analog is drawn, so the margins against wire loads come from running the benches again with every estimated wire load doubled (`wire_scale` = 2). `doc/wire_loads.md` holds every row at both scales and the corner crossings, generated by `make wire-report` from the runs `build/wire/*` on the circuits of commit e9e6606 (schematic, and the model bench's figures from the model fitted to it). The rows that move most are below.

| row | corner | wire 1 | wire 2 | run |
|---|---|---|---|---|
| range_high (GHz) | ss | 6.43 | 5.56 | ring_ss_w1, ring_ss_w2 |
| band_overlap (%) | ss | 42.4 | 42.0 | same |
| window_lead (ps) | tt, ff | 62.6, 68.3 | 50.2, 59.1 | window_tt_w*, window_ff_w* |
| window_lead (ps) | ss | 51.6 | no figure, `seld` does not rise in a window | window_ss_w1, window_ss_w2 |
| lead at N = 16 in the acquisition bench (ps) | ss | 51.2 | 29.4 | acquire_ss_w1, acquire_ss_w2 |
| acquire_div_stalls | ss | 0 | 1 | same |
| duty_56 (points) | ss | 1.004 | 0.909 | spine_ss_w1, spine_ss_w2 |
| cold_lock (µs) | tt, ff | 1.89, 2.03 | 1.82, 1.96 | CI run of commit ff5e931 at wire 1, model_tt_w2 and model_ff_w2 |
| cold_lock, relock, bandwidth | ss | met | no figure, the fits find no window closed without a reference edge | model_ss_w2 |

So the slow corner loses the select window's lead with doubled wire loads, and the model bench and the window bench stop there. The loop and pdcp benches were not run at both scales. In the pdcp bench on the loop's select path the lead at ss falls from 55.7 to 38.6 ps and static phase reads 3.67 ps with doubled loads (run sel_pdcp_ss). The rows are stretch rows, and the open items are in `signoff/pending` (`wire_load_report`, `wire2_offset_ss`, `wire2_window_search`).

At the corner crossings (slow devices at 0 °C, fast devices at 105 °C on 0.665 V, and each extreme with the other's passives) the ring, window and filter rows hold wherever they hold at the base corner. The spine's correction follows the passives more than the devices (duty_44 0.133 points at ss with fast passives, 0.964 at ff with slow ones), and the acquisition bench stops at ss and 0 °C and at ss with fast passives in its own fit and bias decks before any case runs (`corner_crossings`).

## Control logic

`licspine_ctrl` (`rtl/`) holds the APB registers, the start-up sequencer, the band search, the trim and the lock, loss-of-lock and loss-of-reference detectors. Its registers, flags, parameters and the timing that its flow must meet are in `doc/logic.md`. The logic bench runs 26 cases in Icarus with cocotb, each with the model as the analog loop (`doc/cosim.md`), and the reset test checks that no output is unknown after `presetn`.

| case group | what is checked |
|---|---|
| power-up at N = 12 and 16 | lock within 2 µs with the ring at the search's worst residual and 3% and 6% off, no `lor` during acquisition, no lost edge |
| N = 12 to 16 | lock at every ratio, ring within 0.5% of its target |
| ratio changes | a change while running and one in standby rerun the search |
| standby | relock within 40 cycles from kept codes after 1 µs of standby with vctrl held by the model, band and trim kept |
| search that cannot succeed, `div` stopping in a search | `cal_fail`, lock low |
| lost reference, reference stopping in a window, enable with no reference | `lor`, lock cleared, relock on return |
| untrimmed offset beyond `wide` | the trim settles and lock follows |
| RATIO outside 12 to 16 | `ratio_err`, value kept |
| late release of `rst` (1.2 ns after the edge) | lock with the first error that the release sweep gives |

## Model

The model (`licspine/model.py`) steps the loop one reference period at a time and edge by edge inside it. Its parameters come from short transistor runs of the blocks at each corner, made by the model bench (`benches/loop.py model`, runs in `benches/model_fits.py`). The figures below are from the CI run of commit 65816dd. Since then the correction runs use the window bench's netlist (the pump is asleep and vctrl held, so the detector, pump and filter are replaced by their input loads), take 17 windows instead of 29 and give the release points at 40 and 80 ps. That took the bench from 24.5 to 26.6 CPU minutes a corner to 14.5 to 16.1 (runs c6_model_tt, c6_model_ss and c6_model_ff, three at once), with the injection strength within 0.5%, the window bound within 0.5 ps and the bandwidth within 0.6% of the figures below, and cold lock and relock unchanged.

| parameter | block run | tt | ss | ff |
|---|---|---|---|---|
| tuning surface | ring, 16 bands at vctrl 0.15 to 0.55 V | | | |
| correction of each window's error | ring, divider, detector and pump, pump asleep, errors about -250 to +300 ps | held early errors leave +2 to +4 ps | | late errors past +51 ps stall the ring |
| first error against the release of `rst` | window bench's netlist | 7.8 ps at 0 to 40 ps | 4.8 to 5.3 ps | 9.5 ps |
| pump charge Q(e, vctrl) | detector and pump at 0.22, 0.35 and 0.48 V, nominal trim code | code -1 | code 1 | code -6 |
| pump current after a 1 µs stop | pump and reference buffer | 1.3% of settled for 7 cycles | 2.9% | 0.9% |
| C | netlist, filter and vctrl's wire | 0.255 pF | 0.280 pF | 0.230 pF |
| `early` threshold | detector | 1.84 ps | 2.80 ps | 0.75 ps |
| `wide` window | detector | -12.2 / +14.7 ps | -17.1 / +21.6 ps | -9.5 / +11.9 ps |
| trim LSB | detector | 0.642 ps | 0.657 ps | 0.636 ps |
| window bound | acquisition circuit | 570 ps | 705 ps | 507 ps |

At ff the correction run at band 8 shows a window met 51 ps late leaving the ring 407 ps late on the next one. That is the runt that today's mux cuts from a late ring (`signoff/pending`, `ring_stall`), and the model carries it as measured, so cold lock and relock fail at ff wherever the search leaves the ring slow enough for its first error to pass about +51 ps.


## Jitter

Integrated jitter is a model estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we take the ring's sensitivity to charge from kicked transients, the device noise from `.noise` at bias points, and combine them in a sampled model of the loop. No random jitter is ever read from a noiseless transient. The model bench runs the estimate at ss only, where the row sits, at the lock points that its own Params give for N = 16 (band 13 at 0.342 V) and N = 12 (band 9 at 0.322 V), and reports the worse. The decks are in `benches/jitter_decks.py` and the arithmetic in `licspine/jitter.py`. At tt and ff the bench prints a line saying that the estimate was not run.

### Loop transfer

We follow the ring edge that the injection corrects, once a reference cycle. With t(k) its timing, r(k) the reference edge's and u(k) the change of the N periods that the pump has made,

    t(k+1) = (1 - β) t(k) + β r(k) - u(k+1) + n(k)
    u(k+1) = u(k) + g (t(k) - r(k))

where n(k) is the timing noise that the ring gathers over its N periods. β is the injection strength from the model's correction curve (0.970 at ss) and g the loop gain a cycle from the pump curve, the tuning slope and C (0.152 at N = 16, 0.178 at N = 12). Each source enters through one transfer, with D = z² - (2 - β - g) z + (1 - β), the model's own closed-loop denominator:

| source | enters as | transfer to the edge error |
|---|---|---|
| ring | timing noise gathered over N periods | (z - 1) / D |
| bias generator | vctrl-referred noise through the tuning slope, gathered over N periods | (z - 1) / D |
| reference buffer | timing noise of the reference edge, seen by the mux and the detector | (β (z - 1) + g z) / D |
| detector paths | timing noise of the detector's view of either edge | g z / D |
| pump | charge noise while both arms are on, as a detector error | g z / D |

Each one-sided spectrum is integrated from 10 kHz to 156 MHz, and the sources add in power. The edge that the injection corrects is the latest of its reference cycle, so the ring's own noise is counted at its largest, not as the rms over all N edges.

### Ring

The ring bench's loaded ring runs free with its own bias at the lock point. One transient for each kind of node carries 24 charge kicks of 0.05 fC, three periods apart and stepping through the period: the starved stage output `a`, the mux output `x` and the sharpener output `fbi`. Each kick's delay is read on the rising `fbi` edges against a run with the same source at zero charge, so that both runs take the same time steps (trap, 200 steps a period). At N = 16 the stage node is kicked again with 0.1 fC, and the two sensitivities differ by at most 7.2% of their peak.

Then 24 snapshots over one cycle of the kick-free run give the bias points. In each, every switching node (`a`, `b`, `fbr`, `x`, `pf`, `fbm`, `fbi`) is held at its voltage through 1 Ω and the starving biases by ideal sources, and `.noise` gives every ring device's current into every held node, with its flicker part apart. `b` and `fbr` take the stage node's sensitivity, `pf` the mux output's and `fbm` the sharpener's, each moved by the delay between its rising edges and those of the kicked node. White current noise S adds h²S/2 of timing variance a second, h being the sensitivity in s/C. A device's flicker moves every period alike by the sum of h times its noise amplitude over the cycle, so it adds coherently within a device and in power across devices. At N = 16 the ring's white noise comes to 0.319 ps a period (0.398 ps at N = 12), with 381 µA into the ring and its bias at N = 12.

### Other blocks

The bias generator runs at the lock value, and its noise is taken at `vbn` and at `vbp` and referred to vctrl. A device that moves both rails is averaged in amplitude, because each rail sets about half of the period. Its load is the route's wire alone, which leaves the noise unfiltered to several GHz, but the starving gates would only filter far above the band.

The pump runs with both arms on, its output held at the lock value through 1 Ω and the reference low. Its source noise reaches vctrl only during the detector's reset overlap, which is taken as 30 ps and not measured here. Doubling it would raise the pump's term by √2, which moves the total by less than 0.01 ps.

The reference buffer and the detector's reference path (the upper level's copy of the fb buffer and the detector's first gate, `rn`) are driven from an ideal edge through 50 Ω, with `ref` loaded by a copy of every gate on it. They get the same kicks and snapshots on single rising edges, kicked in turn on `n1`, `n3`, `n4`, `ref`, `refpdn`, `refpd` and `rn`, and the delay is read at `ref` for the buffer and at `rn` for the detector path. The detector's feedback side is a copy of its reference side, so its term is counted twice. The TSPC arms inside `pd` are not estimated.

The reference source is taken as ideal. Its 50 Ω source resistance is held out of the snapshots, so it contributes nothing. A real reference adds its own jitter through the reference buffer's transfer, which passes it unchanged below the loop bandwidth, and its floor adds in power to the figures below.

The ASAP7 model cards set no noise parameters, so `.noise` through the BSIM-CMG OSDI model gives that model's default thermal and flicker noise. Every flicker figure here comes from those defaults. Their flicker current falls exactly as 1/f, with its corner at 0.2 to 0.35 MHz for the conducting ring devices and at 0.3 to 0.7 MHz for the bias generator's diodes and `Nfix` at ss.

### Results

Model estimate at ss, run `bias_model_ss` (`signoff sim signoff/licspine.toml model --corner ss_0p665v_105c --out build/bias_model_ss`), in ps rms from 10 kHz to 156 MHz:

| source | N = 16, white | N = 16, flicker | N = 12, white | N = 12, flicker |
|---|---|---|---|---|
| ring | 1.33 | 0.04 | 1.44 | 0.04 |
| bias generator (vbias) | 1.93 | 0.13 | 2.31 | 0.15 |
| reference buffer (refbuf) | 0.37 | 0.01 | 0.37 | 0.01 |
| detector's reference and feedback paths (pd) | 0.04 | 0.00 | 0.04 | 0.00 |
| pump (cpump) | 0.07 | 0.00 | 0.07 | 0.00 |
| total | 2.37 | | 2.75 | |

On the 50 kΩ divider the same bench gave 4.63 ps at N = 16 and 5.52 ps at N = 12, 4.43 and 5.31 ps of it white noise of the bias generator (run `jit_model_ss`).

The estimate adds 5.7 CPU minutes to the model bench at ss (19.6 in all for run `bias_model_ss`, two decks at a time).

![Phase noise by source, model estimate](plots/phase_noise.png)

The plot shows the edge error's spectrum as single-sideband phase noise at the output frequency, by source (run `bias_model_ss`, model estimate). It is made by `make phase-noise`.

### Budget

The estimate replaces the plan's jitter budget as follows (model estimate, worse ratio N = 12, run `bias_model_ss`):

| source | plan (ps) | estimate (ps) |
|---|---|---|
| ring | 1.0 | 1.44 |
| bias generator and pump | 0.5 | 2.31 |
| reference buffer | 0.5 | 0.37 |
| detector | 0.3 | 0.04 |
| total | about 1.3 | 2.75 |

The ring's term takes less than half of the 3.5 ps row, so the ring keeps its current. It would still stay within half down to about 259 µA, by the rule that a ring widened k times draws k times the current and shows 1/k of the timing variance.

### Bias generator's divider

Before this change the bias generator set the figure (5.32 ps of the 5.52 ps at N = 12, run `jit_model_ss`), and almost all of its term was the thermal noise of the mid-rail divider (`Rref1` and `Rref2`, then 50 kΩ each, 60 kΩ at ss). `vref` carries no capacitor, so that noise reaches the gate of `Nfix` unfiltered, and because the fixed part carries ten times the tuned part's current it is multiplied by about six when referred to vctrl. The bias generator's devices alone give 1.77 ps at N = 12.

We cut the divider's resistance rather than filter `vref`. A pole at 1 MHz would need about 5.3 pF on the old divider's 30 kΩ, and `vref` would then take about a microsecond to settle to 1 mV after `en` rises, which delays the wake from standby and the start of the band search. The divider is now two 5 kΩ resistors, and the enable switch `Nrefe` is widened from 4 to 40 fins, so it carries ten times the current at the same drop and `vref` stays where it was. The options were compared on the estimate's own arithmetic, rerunning only the bias generator's `.noise` deck at the lock points of run `jit_model_ss` and keeping the other sources' terms from that run (scratch run `options`, schematic, script not kept):

| divider | `Nrefe` fins | bias generator, N = 16 (ps) | total, N = 16 (ps) | bias generator, N = 12 (ps) | total, N = 12 (ps) |
|---|---|---|---|---|---|
| 2 × 50 kΩ (before) | 4 | 4.43 | 4.63 | 5.32 | 5.52 |
| 2 × 10 kΩ | 20 | 2.34 | 2.71 | 2.81 | 3.18 |
| 2 × 6.25 kΩ | 32 | 2.04 | 2.45 | 2.44 | 2.86 |
| 2 × 5 kΩ (built) | 40 | 1.93 | 2.36 | 2.31 | 2.74 |
| 2 × 4 kΩ | 50 | 1.84 | 2.29 | 2.20 | 2.65 |

Below 5 kΩ the bias generator's own devices dominate and each step buys little, while the divider's current keeps growing.

A small deck steps `en` from 0 to vdd in 10 ps with the bias generator loaded as in the noise deck (vctrl at 0.33 V, no mismatch) and reads `vref` (scratch run `settle`, schematic, script not kept). The settled `vref` is unchanged to within 10 µV at every corner, and it settles to 1 mV about four times faster at ss and ff. At tt it takes 28.5 ps against 21, because there most of the step on either divider comes from `Nfix`'s gate coupling as its source falls.

| corner | `vref` (V) | settling to 1 mV, before (ps) | settling to 1 mV, now (ps) | bias generator's current, before (µA) | now (µA) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.35427 | 21 | 28.5 | 237 | 299 |
| ss_0p665v_105c | 0.33703 | 128 | 34.5 | 168 | 217 |
| ff_0p735v_0c | 0.37206 | 118 | 24 | 349 | 431 |

The divider's current rises from about 7 to 69 µA at tt, which adds 44 µW to the loop's power. The loop bench at tt gives 0.559 mW (run `bias_loop_tt`, schematic) against 0.515 mW on the 50 kΩ divider (run `v_loop_tt`), and its other rows at tt hold: both settling runs lock, the spur is -36.33 dBc, model agreement is 5.51% and the first comparisons are -55.93 and +56.08 ps.

The ring bench gives the same range and overlap at every corner, with and without doubled wire loads, to within 0.05% in range and 0.2 points in overlap (runs `bias_ring_tt_0p70v_25c`, `bias_ring_ss_0p665v_105c` and `bias_ring_ff_0p735v_0c` against the same bench on the 50 kΩ divider, runs `main_ring_*`, schematic). The small shift comes from the bench's 1.3 ns tuning runs, which start from zero, where `vref` on the old divider took about 0.3 ns at ss to reach its value. The model bench at ss gives the same bandwidth, cold lock and relock as before (10.75 MHz, 1.747 µs and 29 cycles, run `bias_model_ss`).
