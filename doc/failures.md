# Design failures

Each note is a failure met while building licspine, with its cause and its fix, or why it is still open and its key in `signoff/pending`.

## Behavioural loop

**Ring stalled after a late first edge.** In the first behavioural loop (`make behavioural`, N = 16) the divider was clocked from the ring's feedback node, and a ring 80 ps late met a reference already high when `sel` rose. The window stayed open until the reference fell 1.6 ns later, the detector saw no feedback edge (review R4) and vctrl ran to the rail. The divider is now clocked from the mux output through a buffer, so `sel` falls a fixed delay after whichever edge the mux passed. Pull-in from larger errors stands in `pull_in`.

**RC stages gave the late start.** RC low-pass stages made the first half period after the aligned start 40% longer than the free-running one, because a stage settled at a rail is slow to leave it. Slew-limited stages behave like starved inverters and removed the 80 ps error.

## Ring and bias generator

**Ring too slow.** The first ring (rvt, 2 fins) ran at 3.9 GHz unstarved, because the fixed wire loads outweighed the devices. The core is now slvt with 24 fins a stage.

**Tuning slope spread four times over corners.** The fixed bias current came from a resistor, which does not track the transistors. An NMOS biased at vdd/2 cut the spread to 2.4 times (ring bench, every corner).

**Mux offset of -6.8 ps.** The starved feedback edge took 44 ps from 20% to 80% against 4.8 ps for the reference, and the NAND mux's delay depends on slew. Two unstarved inverters sharpen the feedback, and the offset is -0.45 to -0.91 ps at every corner.

**Band 8 slower than band 7.** About 0.29 fF of wire on each load net made the small banks outweigh the top bit. Long (l = 200 nm) load devices keep the weights binary.

**Injection strength of -0.97, then 0.59.** Under `uic` the reference buffer crossed mid-rail and moved its timing by 200 ps, so the bench times the buffer from a calibration pulse. At ss with doubled wire loads the mux output glitched when `sel` fell, so `sel` now reaches the reference branch through two inverters and the feedback branch through one, with stronger control devices.

## Divider and window

**TSPC outputs drooped and dipped.** Held-high outputs drooped 40% by charge sharing with the stack node and dipped 0.35 to 0.6 V at each clock edge. The clock device sits next to the output, the middle and output NMOS have 4 and 2 fins, and the flops rest in the state without the dip.

**Slow select and short decode.** The select flops on the loaded counter clock gave 91 ps at tt, so they got their own clock branch and slvt devices (42.5, 56.6 and 34.2 ps at tt, ss and ff). The decode had half a period at 6 GHz at ss, so the counter moved to the falling edge and the window is registered one count early.

**Reset faults.** At ss with doubled wire loads the release was missed by one edge, because one TSPC output drove twelve reset gates, and the reset is now buffered. The aligned start needed three cycles of `rst` while the counter's reset went through the synchroniser, and `rst` now resets the counter directly. `sel` sat at 0.66 V from coupling into a floating input of its own driver, which reordering the inputs cured.

**The window opened at the feedback edge at ss (review L1).** 18 ps of mux, about 15 ps of buffer and 57 ps of select delay put the window's opening within about 1 ps of the feedback edge it must contain at 5.0 GHz, so the loop did not lock at ss and the window bench read a lead of -1.0 ps. The select flops were replaced by an enable latched while clk is high and one select gate of clk, the enable and `rst` (lead 46 ps at ss).

**Closing the window late or early.** A close two stages behind clk let `sel` fall 65 to 72 ps after the injected edge and held the ring late, so the close comes from clk through a weaker pull-down. A close one gate after clk then let a start 1.75% slow at ss meet its edge 67 ps late, and the mux's runt counted as a cycle (error -398 ps, 20 cycles to recover). The window now closes on the later of clk and the ring's fb behind two inverters, and the enable latch is clocked by the same pair.

**Window bench slips.** The bench's ring ran 0.35% slow on vctrl fitted from the ring bench, which lacks the window netlist's loads, so the bench fits vctrl on its own netlist. A divider port named `fb` shorted a counter net of that name and is now `rfb`. The run has a 0.4 ns tail, because the last window at ss and 0 °C with doubled wire loads closed too near its end.

**The aligned start is 13 ps late at 3.75 GHz.** With the release retimed, the window bench's sweep gave a first error of 7.9 ps at N = 16 and 13.3 ps at N = 12 at tt (run rel_window_tt), and 5.2 and 12.2 ps at ss (rel_window_ss). Releasing the divider straight from the port gave 13.17 to 13.19 ps for releases 10 to 80 ps after the edge, so the lateness is the ring's first period after the injected edge, not the release. 

**The retimed release is not merged.** The retime latch on `rst`, a `track` a period and a half after the launching edge and `PUMP_WAIT` 0 were merged with the standby hold on branch land and are kept in `doc/unmerged/release_and_standby_hold.patch`, which applies to commit 23d5631. On it the loop bench locked at every corner (runs land_loop_tt, land_loop_ss and lead_loop_ff), but at tt the pdcp bench's new draws put the spur over seeds at -33.58 dBc (lead_pdcp_tt2). Two decks stopped on "timestep too small" at a 20 ps step limit, and the patch repeats them at 5 ps. It waits for the two holds below (`release_retime`).

## Detector

**Early detector faults.** Up and down overlapped by 120 ps through a four-stage reset, which is now one NOR with `en`. `early` took a flop's setup offset and the wrong sign for large errors, so the samplers latch both edges and decide with a mutex. Thresholds spread ±7 ps on 1- and 2-fin devices and about ±4 ps on 4 fins. A 2-fin clear driver left `early` and `wide` stuck high and is now 8/4 fins.

**Trim line and its replica.** The trim line ran 12 ps faster than its replica, because its loads kick the code nets while the replica's were tied to the rails, so copies of the code buffers drive the replica's nets. The replica line narrowed the gated feedback pulse to 20 ps and the arm never fired, so `sel` reaches the gate through two inverters. At ss with doubled wire loads the arm failed again on a 60 ps edge, fixed with 6-fin input gates, 2-fin seld devices and 8-fin input inverters.

**Feedback arm missed a late edge at ff.** The slow start at ff came 47.6 ps late and vctrl ran from 0.336 to 0.688 V in one cycle (run lead_loop). The replica line cut fb's 29 ps pulse to a 10 ps runt, and the fb edge latch held a stale edge from while the detector slept. The trim and replica lines are driven from the edge latches, held in clear while `en` is low, and the loop bench then locked at every corner (run s2_loop).

**Static phase of -9.7 ps in the typical loop.** The detector and pump's -8 ps offset at code 0 added to the 10 ps of the ring's fb buffer, which only the feedback passed (-26 dBc). The detector's reference now passes through a copy of that buffer.

**Step across the sign bit.** The five-bit trim was not monotonic from code -1 to 0, cured by decoupling, stronger buffers and an 84-fin sign bit. On the six-bit trim the step was 5.7 ps at ss, and it came from the code nets' settling, not the bit's size. Buffers of 48 to 288 fins, 72 to 1440 fF of decoupling and a sign bit of exactly 32 units brought it to 0.86 and 0.85 ps at ss and tt (runs thr_pdcp_ss and thr_pdcp_tt).

**Static phase rests on the `early` threshold.** The trim moves the pump's zero-charge point onto the threshold, so the threshold's own offset is what is left. Over seeds 1 to 16 at ss (branch rep) it spread with σ 3.22 ps, 1.32 ps of it from the two 3-fin buffers ahead of the detector, and its nominal 2.54 ps came from the reference's slower edge into its buffer copy. The threshold revision gives each gate's fins to the device that times the edge, widens the fb buffer and its copy to 6 and 12 fins and loads `fbs` with 10 fins to cancel their skew. The nominal threshold is then -0.19, -0.16 and -0.49 ps at tt, ss and ff, and its σ 1.17 and 0.70 ps at ss and tt (thr_pdcp_ss, thr_pdcp_tt). A static phase that holds on any draw needs a σ of about 1.3 ps, and the offset budget at ss one near 0.5 ps (`static_phase_draws`).

**Trim cover misses over seeds.** The code-0 offset at tt spread with σ 5.28 ps from the pump, 3.22 ps from the detector and 6.62 ps in all. A five-bit trim of 27-fin units with longer pump devices (branch trim) put every seed in range at ss but left static phase at 6.77 ps and cost headroom, so it was dropped. A six-bit trim of 24-fin units (36 fins did not settle in 0.8 ns) missed mean ± 4σ by 4.06 ps at ss on its non-additive weights. With stiff code nets the cover was +2.00 and +1.51 ps at ss and tt, but -6.70 and -3.42 ps on the merged circuits (runs m_pdcp_ss2 and m_pdcp_tt3), likely on new draws. The spread is mostly the pump (`trim_cover`).

**Trim search stalls.** Votes near the threshold alternate, so the search stops on a repeated pair and keeps the codes that straddle it. When no pair straddled, it measures the codes next to the one settled nearest the threshold, at most three times.

**Bench calibration and search.** At ss with doubled wire loads the port calibration paired edges by nearness and came 200 ps off, so each port is timed against its own source edge. No late `wide` edge was found up to 21 ps at ss, so the search runs a coarse ±38 ps grid and then a fine run.

**Doubled-wire offset from a long extrapolation.** In run s3_pdcp the doubled-wire offset at ss was -12.1 ps from cycles at +0.9 and +3.9 ps. `settled_points` now measures such a root once more about itself and stops if it moves by more than the cycles' span, and the move at ss was -16.8 ps (run s4_pdcp). What is left stands in `wire2_offset_ss`.

## Pump and filter

**Operating point diverged.** The detector and pump have no converging operating point, so every bench that holds them starts with `uic` and `.ic` on the arms, the filter's switch nodes and the pump's bias, worked out by a short idle run at each corner.

**Replica off vctrl.** The replica node sat 150 mV off vctrl on mismatch seeds, because a compensated amplifier slewed too slowly, and a diode-load amplifier with lvt sources holds it. Larger mirrors then did not narrow the offset spread while 1-fin diode loads let `vrep` sit off vctrl, so the loads are l = 320 nm.

**Static phase of 37 to 104 ps came from the bench.** Seeds started from the nominal pump bias, and the switched-capacitor reference takes hundreds of ns to settle, so vbp and nb drifted 4 to 5 mV a cycle through the measured runs. Each seed's pump now settles alone for 410 ns first, and a seed run stops if vbp or nb moves more than 5 mV. Note that any added device shifts the draws of every device after it, so a new device means new seeds.

**Start transient of the merged pdcp bench.** Seed 7's bias moved 58.3 mV through its first trim run at ss (run rep_pdcp_ss), because under `uic` the devices' internal nodes start at 0 V. Every deck but the calibration now starts from an operating point with each undriven node held by `.ic` at the seed's bias or the calibration's idle point (`wrnodev`), and seed 7 starts at 0.3670 V (runs m_pdcp_ss2, m_pdcp_tt3).

**Zero-charge point moves with vctrl.** At code 0 it is 9.68, 2.62 and 5.49 ps at 0.24, 0.35 and 0.43 V at tt (run bench_base_tt), against 1 ps, while the pump alone on ideal pulses gives 2.05, 1.59 and 1.67 ps, so the switches' response to the detector's real edges moves it. Twelve switch variants were tried in the curve deck at tt (4 to 16 fins, lvt and slvt, gates towards `vrep` or vctrl, antiphase dummies, an amplifier offset, runs bc_*_tt). The flattest, within 0.84 ps, moved the mid-rail point by about +10 ps, so none was kept and the trim takes up the move (`pump_range_balance`).

**The filter misses the 8 MHz floor at ss.** The filter bench reads 0.2796 pF at ss against the 0.260 pF ceiling that the plan's 8 MHz floor gives with full injection (run filter_ss_0p665v_105c), because the ring's slope is lowest there (0.63 to 0.73 /V) and the pump's current dips to 17.1 µA, so g falls to 0.138 at N = 14 on band 12. A drawn capacitor of about 0.18 to 0.23 pF would meet every corner's window, but none has been run (`filter_capacitance_ceiling`).

**Pump bias collapses when the reference stops.** To keep the switched-capacitor bias while the reference is stopped, a timer restarted by each reference edge opens its paths to x and vgf. The first lvt switch leaked about 8 nA at 105 °C (worst cycle 3.2% at ss), and an rvt one leaks 0.73 nA. On branch land seed 8's timer fired every cycle and its bias moved 10.9 mV (run land_pdcp_ss), because the timer's source Nhc is one fin at 40 nm near threshold. Four fins at 160 nm cleared it in scratch decks but are not in the patch in `doc/unmerged/` (`pump_standby_bias`).

**vctrl drifts in standby.** The vctrl hold ties `vm` to `vrep` while `preset` is low, with a standby bench and a 400 µs `pclk` timer, in `doc/unmerged/release_and_standby_hold.patch`. Alone it drifted 6.70 mV in 100 µs at ss (run sb2_ss), but with the bias hold 8.19, 7.78 and 12.53 mV at tt, ss and ff against 7.5 (runs land_standby_*), with the replica up to 74 mV below vctrl. The bench starts the new nodes xs and vgr at 0 V (`standby_hold`).

## Closed loop

**Transient aborted at ff at a 4 ps step limit.** The loop stopped at 9.96 ns on a static control net and ran through at 2 ps and 1 ps with edges within 0.3 ps, so the loop bench uses 2 ps.

**vctrl ran to the rail in the first cycle.** Woken at the release of `rst`, the detector took a reference edge that came through the trim line after the enable, and the pump ran up for 3 ns. The detector and pump wake half a reference period after the release, and the logic does the same.

**Start aims missed by the first cycle after the release.** The ring's first period after the release is 9 to 11 ps longer than the free ring's, so the slow start at ff came 67.47 ps late, past the lead, and missed lock by one cycle. The bench fits its starts on the free ring in its own deck, probes each to its first window and adds the measured lateness.

**Slow start beyond the lead on the merged circuits.** The mutex keeps such a ring on its own cycle until the pump pulls it in. At ss it came inside `wide` only 15 cycles after the first comparison, so the 16-cycle hold test failed (run m3_loop_ss), and the settling runs take 24 cycles (run m4_loop_ss).

**A settling run stopped on the preset source (review N5).** The slow start at N = 12 at ss stopped at 25.79 ns on the branch current of an ideal 0 V source on `preset`, a net with only gate currents, as the merged fast run at N = 16 did at 22.59 ns (run i_loop_ss). Holding `preset` low through 1 kΩ ran the deck through with every edge within 0.002 ps (build/loopn_n5_fix). That line moved the slow start at ff into the runt before the handover gate (CI run of commit ae9fe41), so it came in with the merge. With the probes run at code 0 the fast start at ss stopped in the same way on the ideal `en` source at 22.59 ns (run v2_loop_ss), so `en` also goes through 1 kΩ.


**The slow start at N = 12 settles off the offset (review M6).** At ss (run build/loopn_n12_ss_fix, band 8, lock value 0.390 V) the first comparison was 48.10 ps late and travel 0.957, but the error settled at 6.86 ps against the 3.03 ps offset found at 0.35 V, outside the 3 ps test. The pump's zero-charge point is near 2.3 ps at 0.35 V and 23 ps at 0.50 V at ss. At about 13.5 CPU minutes a corner it waits for the pump and for CI time (`lock_n12`).

**Spur rose to about -36 dBc on the merged circuits.** The whole run gave -36.37 dBc at tt against -53.89 before (run m3_loop_tt, CI run of commit a74d2b5), and -35.86 at ff against -55.25 (runs i_loop_ff, c1_loop_ff). The loop settles with the ring's edge 1.0 ps ahead of the reference, where `early` puts it, but the injected edge leaves the mux about 2 ps later than the ring's own would, so each injection moves the edge by about 3 ps. The handover gate's extra series device is the likely cause. Putting the threshold where the two edges match needs a detector and mux revision, not yet done.

## Acquisition

**A late ring is cut into a runt and stops.** When the reference is already high as `sel` opens, the mux hands over at once and leaves a low phase of half a ring period less the lead, which the starved stages swallow. The acquisition bench at tt lost 8 counts with a ring 264 ps late at N = 12. A mutex of `sel` and the reference keeps a ring later than the lead on its own cycle, and a handover gate on the ring's second stage holds the reference branch until the low phase reaches it, for shortest low phases of 74.1, 76.6 and 81.6 ps at ff, tt and ss. It landed in commit 5dd0ece and costs late-side injection strength and 1.6% of speed at ff.

**A window without a reference never closed.** With the reference stopped low the ring, divider and output stopped and vctrl fell 172 mV a period. A seven-stage bound chain now clears the window 507 to 706 ps after `sel` rises, above the longest normal window of about 345 ps, and `injen` low clears it directly. Every stage is reset by the start signal, or the chain closes a later window. The detector resets both arms at a close that missed one and raises `bound`, and holds the arms in reset while it is high, because clearing only the edge latches pumped down 64 mV over four missing windows. Loss of reference moves vctrl 9.68 and 8.99 mV in the first missing window and about 0.02 mV a period after at ss and tt (m_pdcp_ss2, m_pdcp_tt3).

**First charge read before it arrived.** On the merged circuits a ring slow by half a lead at ss moved vctrl 0.031 mV against the 0.25 mV floor (run i_acquire_ss), because the detector's clock now comes 143.3 ps after the reference against 115.4 ps. The bench reads the first charge just before the next window opens, and the case reads 2.44 mV (runs m_acquire_*).

## Spine

**Bench aborted on op warnings.** The driver chains fail the first Newton solve, and gmin stepping warns of a singular matrix on BSIM-CMG internal nodes. The bench sets `.nodeset` on every chain node, and the runner takes that warning for no failure.

**Ladder errors.** A bare shunt conductance leaked about 3.5 kΩ a segment at DC and made 44% and 56% asymmetric, so the loss sits in series with a tenth of the section capacitance. Half a section's shunt at each end brought the 0.2 mm ladder within 0.06 points and 0.8 ps of a 0.05 mm one. Sections longer than 0.2 mm ring on the driver's 5 ps edges (up to 3.4 ps at 0.6 mm), so the spine keeps 21 sections of 0.2 mm.

**Driver and receivers.** A three-inverter driver at fanout 12 gave no correction, because its output stage was high-impedance through its slow edges, and a five-inverter taper at fanout 4 fixed the sign. 8/10-fin receivers cut the threshold spread from ±0.7 to ±0.45 point.

**Duty correction short of 1 point.** The three recorded attempts are in the attempt table of `doc/spine.md`. The files hold attempt 2, whose worst seed gives 0.650, 0.932 and 0.490 points at 44% and 0.696, 1.004 and 0.520 at 56% at tt, ss and ff with the symmetric ladder, against 1. The line is slower than assumed, with its quarter wave at 5.6 mm at ss against 4.2 mm (`duty_44`, `duty_56`).

## Control logic

**The trim cycled over three codes.** The loop takes several cycles to follow a trim step, so the first votes after one voted the old code back. Six samples after each step are left uncounted (`TRIM_BLANK`) and every logic case passes. With 8 the 6% cases ran out of time at a vctrl away from mid-rail, where we take the pump's moved zero-charge point to be the cause.

**Relock at ss took 44.9 cycles.** The wake from standby preset vctrl 29 mV above its lock value. It now keeps vctrl (`keep_vctrl`), decided 4 cycles out of reset because the synchroniser holds the old flag on the first, and relock takes 28 to 29 cycles.

**A fast-side pick of the last band.** At ff the search leaves N = 12 1.9% slow, and its +70 ps first error stalled the ring (`cold_lock`). Picking the slower band only when it counts fast made 11 of 26 logic cases fail at tt, so the nearest band stays.

## Model bench

**The pump recovery run stopped on "timestep too small".** At a 100 ps step limit it stopped on `refin` at ss and ff. Tanh edges, default trtol, 30 fF on `refin` and 20 ps all failed at ss, and 5 ps holds. An ideal reference at 20 ps was taken out again because it loosened the step limit and dropped the buffer, with every row as before (runs c6_model_*).

**A pump curve of 8 points stopped the model's lock.** Each cycle of the curve deck carries up to 0.03 fC of the one before, so the cut curve moved the zero-charge error at 0.35 V from 1.65 to 1.39 ps and the model's trim never settled at tt. The curve keeps 13 points.

**Csc a decade high is no fault.** At 460 fF the charge slope rose only 1.56 times, because the reference saturates, and bandwidth stayed at 29.9 MHz. The filter capacitor at 0.12 pF (47.8 MHz at tt) is the fault (`tests/faults/filter_cap_low.patch`).

**Stops at ff from refin's tolerance.** Eleven decks at ff stop under trap about 170 ps after the reference falls and rerun with gear, 15.0 of 26.55 CPU minutes (run mcpu_2_ff), as do a third of the pdcp bench's. They ran through with default reltol, chgtol at 1e-16, 100 fF on refin or a 5 Ω source, so the stop sits on refin, held near 0 V where reltol 1e-4 leaves only vntol. A realistic pad capacitance changes every bench's stimulus and was not taken.

## CI and bench time

**Gear and a lumped spine were cheaper and wrong.** On the first 13.6 ns of the ff slow start, gear took 1.8 CPU minutes against 3.2 with trap, but the ring ran 0.35 ps a period slower and vctrl ran away. Trap with `trtol=15` slipped to 239 ps, and `xmu=0.4` ran the ring 1.2 ps a period fast. A lumped spine took 1.4 CPU minutes, with the same 0.35 ps error because the driver's input sees the line. The bench keeps trap at 2 ps and the ladder in its whole run.

**A behavioural ring core could not stand in.** Sharp behavioural stages snapped edges to the 2 ps grid (run s8_loop), and with a soft threshold they had low gain and swallowed the 40 ps pulse after a late edge that the transistor ring passes (run s2_loop). On branch tworun, with the counter in Icarus (`d_cosim`'s 1 ns default delay set to 0.1 ps), the slow start at ff still stalled (runs s9_loop, s10_loop), so that bench stays on its branch.

**Three whole runs a corner did not fit in CI.** The CI run of commit 78397d5 did not finish in 120 minutes. The settling runs now cut the spine to its first driver into its lumped 0.85 pF with the ring and divider on transistors, and one whole run carries the spine, count, step and spur (8.1 to 8.7 and 17.1 to 22.2 CPU minutes, runs two_*). The merged circuits took the loop bench to 75.2 CPU minutes at ff (run i_loop_ff, `loop_cpu`).

**The model bench's CPU could not be halved.** It took 24.6 to 33.1 CPU minutes a corner in the CI run of commit c4fc0d8, against 20. Dropping fit points moved bandwidth or cold lock by 7.5 to 19%, and cutting the late correction window and the sign-step codes saved under 0.4 minutes a corner (runs mcpu_2_*). Every deck feeds a fitted parameter, and at ff half the CPU is decks that stop under trap on `refin` and rerun with gear (doc/cosim.md, `model_cpu`).

**Faults sat on long benches.** The bandwidth fault reran the model bench on one core (62 CPU minutes, CI run of commit c4fc0d8) and the lock fault took 10.1 CPU minutes on the loop bench. The capacitor fault now fails the filter bench in seconds, the band fault reruns only the ring's tuning decks (`ring` and `inject` split), and the loop bench's probes run ahead of the trim search.

**The step response moved into a settling run did not agree with the model.** Ending the whole run one cycle into the step and taking the 8 cycles of response from the fast settling run cut the loop bench to 51 to 62 CPU minutes a corner (runs v1_loop_*), but model agreement went to 40.09% at ss and 27.47% at ff from 21.52 and 10.54, because that run's response after cycle 0 peaked at 1.8 ps. The step stays in the whole run (`loop_cpu`).

**The pdcp bench grew a third with the merged rows.** It took 52.0 to 63.7 CPU minutes a corner and 22.9 for its doubled-wire copy in the CI run of commit c4fc0d8. Aimed seed runs, two scans at the range ends and a doubled-wire copy cut to what its seeds need took it to 27.9, 29.0 and 44.3 minutes, and the copy to 13.5 to 16.9 (runs v_pdcp_*), with every row's verdict unchanged. At ff 25 minutes are trap stops rerun with gear (`pdcp_cpu`).

**The bias generator's mid-rail divider set the jitter.** The jitter estimate at ss read 5.52 ps against 3.5 (model estimate, run jit_model_ss), and 5.32 ps of it was the bias generator. `Nfix` takes its gate from `vref`, a divider of two 50 kΩ resistors (60 kΩ at ss) with no capacitor, so their thermal noise reached the ring's current unfiltered, and the fixed part's tenfold share of the current multiplied it about six times when referred to vctrl. The divider is now two 5 kΩ resistors with the enable switch `Nrefe` widened from 4 to 40 fins, which cuts the noise power tenfold and leaves `vref` where it was. The estimate now reads 2.75 ps (model estimate, run bias_model_ss). A capacitor on `vref` was not used because it would slow the wake from standby (`doc/datasheet.md`, Jitter).

**The release of rst misses its window in the flow.** The flow's slow corner puts the fall of `rst` 253 ps after the reference edge against 0 to 40 ps (run flow_run1), from 122 ps of clock tree, 84 ps of the flop's clock to output and 47 ps of inverter and output buffer, and the fast corner 101 ps. The flop alone exceeds the window, so no placement or tree fixes it. The fix is to retime the release inside the analog block, as `doc/unmerged/release_and_standby_hold.patch` does with a latch, and until that is merged flow_setup stays open.
