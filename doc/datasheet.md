# licspine datasheet

licspine multiplies a 312.5 MHz reference by N = 12 to 16 and delivers 3.75 to 5.0 GHz at the far end of a three-segment reflection spine. This page gives the interface of the loop and spine and the figures measured so far. Every figure is from the schematic (transistors with estimated wire loads, no extraction) unless it says otherwise, and names the bench that made it.

## Top-level ports

The upper level `licspine` (`circuits/licspine.sp`) has these ports. The control inputs are driven by the logic, which is not built yet, so benches drive them from sources through a source resistance.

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
| range_low (GHz) | ≤ 3.75 | 2.54 | 2.20 | 2.83 | ring bench | schematic |
| range_high (GHz) | ≥ 5.0 | 8.34 | 6.60 | 9.94 | ring bench | schematic |
| band_overlap (%) | ≥ 10 | 47.1 | 41.9 | 42.8 | ring bench | schematic |
| static_phase (ps) | ≤ 5 | 1.72 | 3.01 | 2.37 | pdcp bench, 8 seeds, run s3_pdcp | schematic |
| trim_cover (ps), own row | ≥ 0 | -19.2 | -21.2 | -22.3 | pdcp bench, 8 seeds, run s3_pdcp | schematic |
| duty_44 (points) | ≥ 1 | 0.650 | 0.932 | 0.490 | spine bench, 8 seeds | schematic |
| duty_56 (points) | ≥ 1 | 0.696 | 1.004 | 0.520 | spine bench, 8 seeds | schematic |
| lock_typical, lock_corners | locked | yes | yes | yes | loop bench, three runs, CI run of commit f38f7b5 | schematic |
| spur (dBc) | ≤ -35 | -54.46 | -48.14 | -52.48 | loop bench, CI run of commit f38f7b5 | schematic |
| loop_power (mW) | ≤ 12 at tt | 0.485 | | | loop bench, run s2_loop (spine apart: 11.3 mW) | schematic |
| window_lead (ps), own row | ≥ 36 | 57.9 | 45.8 (50.7 at 0 °C) | 64.6 | window bench, CI run of commit f38f7b5 | schematic |
| window_close (ps), own row | ≥ 20 | 44.1 | 61.3 (54.8 at 0 °C) | 34.9 | window bench, CI run of commit f38f7b5 | schematic |
| acquire count errors, own row | 0 | 8 | 7 | 9 | acquire bench, CI run of commit 5c2c2a8 (no window bound measured, so every acquire row is unmet and pending) | schematic |
| acquire div stalls, own row | 0 | 2 | 2 | 2 | same | schematic |
| acquire_count_errors, own row | 0 | 3 | 2 | 3 | acquire bench, CI run of commit f38f7b5 | schematic |
| acquire_short_phases, own row | 0 | 0 | 1 | 0 | same | schematic |
| acquire_longest_window (ps past the bound), own row | ≤ 20 | 0.72 (bound 569) | 1.11 (bound 705) | 1.00 (bound 506) | same | schematic |
| acquire_wrong_first_charges, own row | 0 | 0 | 0 | 0 | same | schematic |
| acquire_div_stalls, own row | 0 | 0 | 0 | 0 | same | schematic |
| cold_lock, relock, bandwidth, jitter, model_agreement | | not built | | | model | |
| logic_bench, logic_reset, flow rows | | not built | | | logic | |

The ring figures are from the CI run of commit b31eda1, whose ring, bias and reference buffer are unchanged. The spine figures are from `signoff sim ... spine --corner X` on the ladder with half a section's shunt at each end, which moved the correction down by 0.1 to 0.15 points from the earlier runs. The window figures are from `signoff sim ... window --corner X` on this divider. Run `s3_pdcp` is `signoff sim signoff/licspine.toml pdcp --corner X -j 1` and run `s2_loop` is the same for the loop bench, both on this commit's netlists (the three corners of both benches side by side, 10 to 20 simulations on 8 cores).

The loop bench makes three transistor runs at N = 16 side by side. Two start off in frequency, fast and slow, with the trim code that the detector's own `early` votes pick at that corner, settle for 16 reference cycles and hold for 8. A run counts as locked only if its error stays inside the detector's `wide` window, vctrl travels 0.7 to 1.3 of the way to its lock value, and the settled error lies within 3 ps of the detector's zero-charge offset. In run `s2_loop` every run locked at every corner: at typical the fast run moved vctrl 0.981 of the way and settled at 1.97 ps and the slow run 1.004 and 2.83 ps, against an offset of 1.73 ps at code -1; at slow 0.807 / 1.55 ps and 1.199 / 2.52 ps against 3.05 ps at code 1, with the started-slow run meeting the feedback 92 ps late in its third cycle and pulling in without a slip; at fast 1.088 / 1.48 ps and 0.901 / 1.81 ps against 0.99 ps at code -6. The started-slow run at fast used to lose its first comparison, with the feedback 47.6 ps late: the replica line narrowed the short feedback pulse that a late edge leaves to a runt, and a stale feedback latch from before the detector's wake stood in its place. The detector's trim and replica lines are now driven from its edge latches, and the latches are held clear while the detector sleeps (`doc/failures.md`). The third run starts at the lock value and takes a 20 ps reference phase step, and the bench prints the error of each cycle after it for the model. The spur comes from the fast run's 8 settled cycles at the spine's far end. Each run cost 31.5 to 34.1 CPU minutes at typical, 24.3 to 26.5 at slow and 32.1 to 34.7 at fast in run `s2_loop`, over the 30 minutes that the specification allows at typical and fast, and listed in `signoff/pending` with the three attempts to bring it down.

The starts and the lock value come from the ring running free in the loop's own deck, with `injen`, `rst` and `track` held low at three vctrl values. The first ring period after the release runs several ps long, so each start is first run to just past its first window, and the lateness that this probe measures against the fit (5.2 and 4.0 ps at ss, 8.9 ps for the fast start at ff) is taken off its aim. The fast start's first comparison is aimed 56 ps early and the slow start's 48 ps late, and each run's measured first comparison must be at least 45 ps in its own sign or the bench reads unlocked (`start_errors_hold`). The slow aim stays below 56 ps because at ff a ring 56 ps late stops on the runt that today's mux cuts (`doc/failures.md`, `signoff/pending` ring_stall). In run `loop_ss` (commit e36d51b, both starts still aimed at 56 ps) at ss the first comparisons were -56.16 and +56.12 ps, both runs locked with travels of 0.939 and 1.037 and settled errors of 1.16 and 3.55 ps against an offset of 3.03 ps, and the spur was -45.21 dBc. In runs `loop4_tt` and `loop4_ff` (`signoff sim signoff/licspine.toml loop --corner X` on commit ae22752, both corners side by side with a third job on the machine) the probes measured 7.5 and 7.9 ps of lateness at tt and 8.9 and 8.3 ps at ff, and the first comparisons were -55.99 and +47.74 ps at tt and -55.98 and +49.34 ps at ff. Every run locked: at tt travels of 0.980 and 1.030 and settled errors of 1.97 and 2.77 ps against an offset of 1.58 ps, at ff 1.000 and 1.028 and 1.50 and 1.82 ps against 0.95 ps. The spur was -54.68 dBc at tt and -51.97 dBc at ff, and the loop drew 0.486 mW at tt without the spine (11.33 mW for the spine). The settling runs took 40.6 to 44.9 CPU minutes and the probes about 3.

The pdcp bench settles each mismatch seed's pump bias on its own before it measures the seed, because the pump's switched-capacitor reference takes hundreds of ns to settle and a seed's reference amplifier can move it by 0.1 V. Static phase then meets its limit at every corner with the code that `early` picks, including seeds that stop at an end of the trim. The trim does not cover the needed trim's mean ± 4σ over seeds (`trim_cover`), and the offset moves by 16.8 ps at slow when wire loads double (run `s4_pdcp`); both are in `signoff/pending`.


## Select window

The divider opens the mux's reference branch once every N ring cycles. `win` is registered on the counter's falling clk edge one count early, and a latch that is open while clk and the ring's fb are both high passes it on as `enb`. The select gate is `sel = !(((clk & fbd) | enb) & !rst)`, where fbd is fb behind two small inverters. `sel` rises one gate after the first of clk and fbd falls, and falls one gate after both are high again, so the window opens on the mux output's fall and closes on the later of the injected edge and the ring's own edge. Under `rst` the gate holds `sel` high, and at the release `enb` is high, so `sel` falls at once.

Every window also ends. A chain of seven rvt gates, started by `sel` and held clear under `rst`, clears the window enable 506 ps (ff), 569 ps (tt) and 705 ps (ss) after `sel` rises (acquire bench, CI run of commit f38f7b5), which is above the longest normal window (about 345 ps, a ring 6% fast at 3.75 GHz whose edge the mux holds until the reference comes), and `injen` low clears the enable directly. A ring late by more than the lead is still handed over at once, and the starved stages can swallow what is left of its low phase (`signoff/pending`, `ring_stall`).

We measure the window against the ring's own feedback edge at the mux with the ring and divider together (`window` bench). The lead is the rising fbi minus the rising `sel`, and the close margin is the falling `sel` minus the later of the reference and fbi edges. Lock holds the error inside the detector's ±15 ps window and static phase is held to 5 ps, so an error of up to 20 ps either way must inject cleanly. An early reference edge passes only once `sel` has reached the reference branch through the ring's two select inverters (seld, at most 16 ps at ss and 105 °C), so the lead must be at least 36 ps, and the close margin must be at least 20 ps. The window also has an upper limit, because the reference branch must let go before fbi falls half a period after the injected edge, or the mux holds the ring late. That handover margin is smallest at ss at 5.0 GHz (11.6 ps, window bench). With doubled wire loads at ss the previous version of the gate, which closed on clk alone, left a lead of 22.6 ps against 36, because the ring's clk buffer takes 32 to 38 ps into the doubled route. This version has not been run with doubled wire loads (see `signoff/pending`).

## Tuning

![tuning curves](plots/tuning.png)

The ring bench at typical gives band centres from 2.97 GHz (band 0) to 7.67 GHz (band 15) at vctrl = 0.35 V, a fine span of 18 to 33% over vctrl = 0.20 to 0.50 V, and a relative tuning slope of 0.51 to 1.12 /V over all bands and vctrl.

## Lock

![lock transient](plots/lock.png)

The plot shows the error between the feedback and reference edges at the mux, and vctrl, at each reference cycle of the two typical runs that start 1.75% fast and 1.75% slow (loop bench, run `s2_loop`, schematic). It is made by `make lock`.
