Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan. A second review of the plan followed, and the first behavioural loop added one more case. The first closed loop on transistors was then reviewed from its netlists, benches and runs (rows L1 to L8), and so was the loop that locks at every corner (rows M1 to M6). The acquisition bench and the two-run loop bench added rows N1 to N3. The review of the budgets after the merge added Q6, which follows P6 on CI time, and Q3 on the jitter budget, which is the last row. The table keeps every case that held, with the fix that the plan or the design now carries and the test or run that covers it. Rows marked *pending* wait for a part that is not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The band search counted ``div`` with a ``ref``-clocked counter. Near the target that counter sees only the beat, so at N = 16 a ring 3% fast and one 3% slow both give about 2 edges in 64 cycles.
     - serious
     - Count in the ``div`` domain. The ``ref`` domain opens and closes the window with a synchronised toggle and takes the count back by handshake.
     - Logic bench cases at ±3% and ±6% at N = 12 and 16 (met at tt), and the ``cold_lock`` row (met at tt and ss, *pending* at ff, where the late-ring stall of M2 stops the first lock).
   * - R2
     - The band ladder's ends leaned on the fine range. A 4-step search never counts band 0, so at ss N = 15 and 16 ended at band 0 still slow and at ff N = 12 and 13 at band 15 still fast.
     - serious
     - Band centres alone cover 3.75 to 5.0 GHz at every corner with a band of margin. A last count picks the nearer band, and ``cal_fail`` needs that count beyond the fine range.
     - The ring bench prints ``centre_band0_ghz`` and ``centre_band15_ghz`` at each corner. ``cold_lock`` at N = 12 to 16 (*pending* at ff) and the logic bench's search that cannot succeed.
   * - R3
     - Injection started at an arbitrary phase after the search or standby. A first error of up to 1.6 ns moved vctrl 80 mV a cycle and relock took 70 cycles.
     - serious
     - Aligned start. While ``rst`` is high the divider holds ``sel`` high, the ring follows the reference, and ``rst`` is released just after a reference edge.
     - Divider bench (``make divider``) with the ring slaved under ``rst`` and the first window at rising edge N. The loop bench starts through the same release. ``relock`` with the start phase swept, in the model bench (*pending* at ff).
   * - R4
     - On loss of reference the detector's feedback flop stayed set, the pump ran vctrl to a rail, and lock stayed asserted because it is clocked by ``ref``.
     - serious
     - A ``div``-domain path resets the detector and tristates the pump in the first select window with no reference edge, and clears lock.
     - The pdcp bench drops ``en`` with the reference stopped and prints ``lor_vctrl_drift_mv``. Logic bench cases of a lost and returning reference and of a reference that stops inside a window. The detector's own close reset is *pending* (``window_end``).
   * - R5
     - The loop gain was about half the aim with a 2.8 times spread, the bandwidth rule was a small-g estimate, and the loop equation had no injection term.
     - serious
     - Sampled loop equation with the injection strength. g aimed at 0.25 and held within 0.15 to 0.40 by the switched-capacitor pump reference and the split bias.
     - The ring bench prints the tuning slope at the band ends. ``bandwidth`` worst over ratios, bands and vctrl at every corner (11.7 to 17.5 MHz in scratch runs). The filter bench holds the capacitor to the window of C that keeps g within 0.148 to 0.400 at every lock point, and the fault ``tests/faults/filter_cap_low.patch`` must fail its ``filter_capacitance`` row. At ss the capacitor reads 0.2796 pF against the window's 0.260 pF ceiling, g = 0.138 at N = 14 on band 12 (run ``filter_ss_0p665v_105c``). *Pending*: ``filter_capacitance_ceiling``.
   * - R6
     - The spine's L and C were back-computed from 50 Ω and 150 mm/ns. The cross-section solves to a line near 38 Ω, so a 25 to 35 Ω driver is not below Z0 at ss.
     - serious
     - R, L, C and G are derived from the cross-section with a stated dielectric and compared with 50 Ω and 150 mm/ns. Drivers are sized below the derived Z0 at every corner after a length and driver sweep.
     - ``tests/test_line.py`` against a closed form, the spine bench at every corner with mismatch, and ``make spine-sweep``.
   * - R7
     - The spur window sat in the tail of the 20 ps phase step, which took the spur to about -35 dBc with a 3 ps offset.
     - moderate
     - The spur is taken over 8 settled cycles before the step.
     - The loop bench's ``spur_dbc``.
   * - R8
     - A reference missing at power-up was never reported, because the sequencer runs on ``ref`` and ``div`` never toggled.
     - moderate
     - The CTRL enable bit in the ``pclk`` domain starts the bias and a free-running ring.
     - Logic bench case of enable with no reference.
   * - S1
     - Loss of reference fires during acquisition. A ring 6% slow after the search puts the reference edge about 190 ps outside the select window at N = 16, so the window holds no reference edge, the loop restarts from the same codes and never locks.
     - serious
     - Declare loss only when no reference edge comes within half a reference period of the select window, and preset vctrl before a relock.
     - Logic bench starts at ±6% at N = 12 and 16, with no ``lor`` during acquisition.
   * - S2
     - A new ratio is used with the old band. After standby with RATIO changed from 12 to 16 the kept band sits near 3.75 GHz, vctrl goes to its limit, and neither ``cal_fail`` nor ``lol`` is set.
     - serious
     - Any change of RATIO marks the kept band stale. The divider is held in reset while the ratio changes, and a full band search runs.
     - Logic bench cases of a ratio change in standby and while running.
   * - S3
     - When ``ref`` or ``div`` stops, the logic that should report it stops too: a reference lost during the aligned start, enable with no reference, and a ring that does not run during the search all leave the flags low.
     - serious
     - A timeout on ``pclk``, active while enabled. With no ``ref`` edges it sets ``lor`` and releases ``rst``, and with no ``div`` edges during a search it sets ``cal_fail``.
     - Logic bench cases of enable with no reference and of ``div`` stopping during a search.
   * - S4
     - Automatic trim can run to its end stop. If ``early`` samples the trimmed reference, every code gives the same vote and the trim walks about 16 ps away, a spur near -22 dBc.
     - serious
     - ``early`` is taken from the undelayed reference and the feedback as the mux sees them. The pdcp bench lets ``early`` pick each seed's code and then measures the static phase at that code.
     - The pdcp bench's ``static_phase_ps`` over 8 seeds, which still misses (10.7 ps at tt) because the trim range is smaller than the detector and pump offset spread (*pending*).
   * - B1
     - With the divider clocked from the ring's feedback node, a ring late by more than half a period less the select delay stalls. The reference is already high when ``sel`` rises, the feedback edge that should end the window never comes, and ``sel`` stays high until the reference falls.
     - serious
     - The divider is clocked from the mux output through a buffer, so ``sel`` falls a fixed delay after whichever edge the mux passed.
     - ``make behavioural`` and the loop bench. Pull-in from errors beyond the clean window in the model (*pending* at ff, ``pull_in``).
   * - B2
     - Clocked from the mux output through a buffer, the divider opens the select window a fixed delay after the mux output falls. At ss, 18 ps of mux, about 15 ps of buffer and a 57 ps select delay put the window's opening 1 ps before the feedback edge it must contain.
     - serious
     - Fixed with L1 below.
     - The ``window`` bench's ``window_lead`` row at every corner.
   * - L1
     - At ss at 5.0 GHz the select window opened about 1 ps before the rising feedback edge that the reference replaces, so the detector missed it and the loop did not lock. The divider bench reported 41 ps of margin because it timed ``sel`` against its own ideal clock.
     - serious
     - The select flops are gone. ``win`` is latched while clk and the ring's fb are both high, and ``sel`` is one gate of clk, fb (behind two inverters), the latched enable and ``rst``. The window opens one gate after the mux output falls and closes one gate after the later of the injected edge and the ring's own edge, so a late feedback edge never meets a falling ``sel``.
     - The ``window`` bench runs the ring and divider together at 5.0 GHz with N = 16 and 3.75 GHz with N = 12 and keeps ``window_lead`` (at least 36 ps) and ``window_close`` (at least 20 ps) at every corner and at ss and 0 °C. ``lock_corners``.
   * - L2
     - The lock test could not fail on a dead pump. It started 1% off in vctrl with a 30 ps phase error that the first injection removed, so with the pump held off the error stayed inside the 15 ps lock bound.
     - serious
     - The loop bench starts two runs 1.75% off in frequency, fast and slow (about 56 ps a reference cycle at N = 16). Each passes only if its error holds inside the ``wide`` window, vctrl travels 0.7 to 1.3 of the way to the lock value, and the settled error lies within 3 ps of the detector's zero-charge offset at the preset code.
     - ``tests/test_loop_measure.py`` and the fault ``tests/faults/pump_source_open.patch``, which must fail ``lock_typical``. In run ``s2_loop`` both starts lock at every corner, the started-slow run at ff after the detector's lines were moved onto its edge latches (``doc/failures.md``).
   * - L3
     - The detector's feedback gate was NAND(fb, seld), with seld behind two slow inverters, so a short lead let seld time the feedback arm and ``early`` saw the same gated edge.
     - moderate
     - The gate is fb and (``sel`` or ``seld``): it opens on ``sel`` itself and closes on the later of the two. The reference gate is the same AOI.
     - The pdcp bench's lead sweep from 50 to 20 ps at code 0.
   * - L4
     - Matched paths carried different wire loads (refpdn 0.95 fF against fbn 0.55 fF), and the code-0 offset moved by 7.6 ps with doubled wire loads.
     - moderate
     - One load estimate for each pair of matched nets, a dummy of the divider's fb input on the reference side, and a pdcp bench that drives the detector through copies of the loop's own buffers and loads.
     - The pdcp bench's ``offset_wire2_move_ps``: 0.07 ps at ff, but -16.8 ps at ss (run ``s4_pdcp``, measured about its own root), pending as ``wire2_offset_ss``.
   * - L5
     - The detector and pump offset spread from -17 to +10 ps over seeds, beyond the trim's ±10 ps, so static phase was 10.7 ps at tt and 21.3 ps at ss.
     - serious
     - The offset is budgeted device by device in ``doc/pdcp.md``, and the pump's sources, replica and amplifier are long and wide for matching.
     - ``static_phase`` over 8 seeds at every corner with the code that ``early`` picks, each seed on its own settled pump bias: 1.72 ps at tt, 3.01 at ss and 2.37 at ff (run ``s3_pdcp``). The trim's cover of the needed trim's mean ± 4σ (own row ``trim_cover``) misses by about 21 ps and is pending.
   * - L6
     - Lock and trim waited for each other, and the ``wide`` mutexes were single-fin.
     - serious
     - The trim runs from the detector's wake and lock is declared once it has settled (``doc/logic.md``). The window mutexes have matched 4-fin devices.
     - The pdcp bench prints the ``wide`` window edges over seeds. The logic bench case with an untrimmed offset beyond the window.
   * - L7
     - The spur run used trim code 0, not the code that the bench's own votes find.
     - moderate
     - The loop bench finds the code with the detector's ``early`` votes at its corner (``nominal_trim`` in the pdcp bench, mismatch off) and presets it.
     - ``spur`` at every corner.
   * - L8
     - The whole-loop run took 32 to 43 CPU minutes a corner, mostly for the spine's 63 ladder sections.
     - moderate
     - No section longer than 0.2 mm keeps the spine within 0.05 points and 0.5 ps of the 0.2 mm ladder (``doc/spine.md``), so the ladder stays. The loop bench instead splits the schedule over three transistor runs made side by side, fast start with spur window, slow start, and the phase step from the lock value, each under 30 CPU minutes.
     - The loop bench prints each run's CPU minutes.
   * - M1
     - The pump fault never reached the closed loop. The loop bench first finds its trim code in the pdcp deck, and with no up current that search finds no zero crossing, so the bench printed ``locked = 0`` before any loop run. The start points, the lock value and the 45 ps floor came from the ring bench's free rings, which lack the loop's loads.
     - moderate
     - The trim pre-check is its own figure (``trim_precheck``) and row (``loop_trim_precheck``). The start points and the lock value come from the ring running free in the loop's own deck (``injen``, ``rst`` and ``track`` low, three vctrl values), which the divider's clear from ``injen`` made possible. Each start is first probed to its first window, and its aim takes the release lateness that the probe measured (4 to 10 ps). The first comparison measured in each run must be at least 45 ps early for the fast start and 45 ps late for the slow one (``start_errors_hold``, row ``loop_start_errors``), and a run that misses it is not locked. Both starts are aimed 56 ps off, the slow one beyond the lead at ss, which the repaired mux keeps whole (M2). Travel is read with the supply's kick at the release. The lock fault now puts the pump's output on a stray net in the upper level (``tests/faults/pump_output_stray.patch``). The trim search's own deck does not use the upper level, so the pre-check passes and the loop's settling runs must fail on travel.
     - ``tests/test_loop_measure.py`` (``start_errors_hold``, ``release_lateness``, ``start_frequency``, ``start_kick``, ``free_frequency``). The loop bench at ss and ff outside CI (runs ``loop_ss`` and ``loop4_ff``, ``doc/datasheet.md``) and at every corner in CI. *Pending*: ``fault_lock_loop``.
   * - M2
     - A late ring edge is cut into a fixed short pulse. When the reference rises before ``sel`` opens, the mux hands over at once and leaves a low phase of half a ring period less the lead, which the starved stages swallow. The ring stops with the window open.
     - serious
     - A mutex of ``sel`` and the reference in the ring's select, so a ring late by more than the lead keeps its own cycle, and a handover gate on the ring's second stage for a ring late by a little less than the lead (commit 5dd0ece). A slow start beyond the lead gets no injection until the pump has pulled it in, so the loop bench's settling runs take 24 cycles before their hold window, and its slow start is aimed at 56 ps again.
     - The ``acquire`` bench at every corner (ring slow by 0.5, 1 and 2 leads and by the search's residual, fast by the residual, at N = 12 and 16), with rows for count errors, short phases of the mux output and the sign of the first charge: no count error and no short phase at any corner (runs ``m3_acquire_tt``, ``m3_acquire_ss`` and ``m3_acquire_ff``), against 2 to 3 lost counts a corner before.
   * - M3
     - A select window cannot end without a reference edge. A reference that stops low freezes the ring, the divider and the output, and the fired feedback arm keeps the pump running down.
     - serious
     - A seven-gate chain in the divider clears the window enable 506 to 705 ps after ``sel`` rises (acquire bench, CI run of commit f38f7b5), and ``injen`` low clears it directly (commit f8e34a1). The detector resets both arms at a close that missed one and raises ``bound`` for the logic's loss-of-reference path (commit 5dd0ece).
     - The ``acquire`` bench's cases with the reference stopped low and with enable and no reference from both states of the window latch: the longest window ends at most 0.43 ps past the bound and ``div`` never stalls, at every corner (runs ``m3_acquire_*``). The pdcp bench's loss-of-reference run with rows that the pump is off at every missing close, vctrl holds within 0.1 mV a period, and ``bound`` rises in the first missing window, stays up and clears at the first close with a reference.
   * - M4
     - Static phase and spur were met only on the pdcp bench's own eight seeds. On eight other seeds at ss one seed ended at the trim's end stop with 7.18 ps against 5, and the worst seed's 3.01 ps implies about -36.4 dBc, which the loop deck without mismatch never shows.
     - serious
     - The detector's early paths were matched by fins, the ring's fb buffer and its copy widened to 6 and 12 fins, and a six-bit trim built, which brought the mismatch-free ``early`` threshold to -0.19, -0.16 and -0.49 ps at tt, ss and ff and its sigma over the bench's seeds to 0.83 ps at tt and 1.38 ps at ss. A later rebuild found the sign-bit step to be the code nets' settling, not the bit's size, and made them stiff: static phase 2.90 and 1.99 ps, trim cover +2.00 and +1.51 ps and threshold sigma 1.17 and 0.70 ps at ss and tt (runs ``thr_pdcp_ss`` and ``thr_pdcp_tt``), with the spur budget over seeds at 4.08 ps (-33.8 dBc) at ss. It landed with the window repairs (commit 5dd0ece). On the merged circuits static phase is 2.18, 2.93 and 2.11 ps at tt, ss and ff, but the trim misses mean ± 4σ of the need by 3.42 to 6.54 ps and the offset budget over seeds is 3.50, 4.47 and 3.01 ps (-33.0 dBc at ss), with the mux's branch mismatch now measured by the pdcp bench over its seeds (runs ``m3_pdcp_*``).
     - The pdcp bench's rows ``static_offset_budget`` and ``spur_over_seeds`` at every corner. *Pending*: ``static_offset_budget``, ``spur_over_seeds``, ``static_phase_draws``, ``trim_cover``.
   * - M5
     - CI was near its hard limit before the model, logic, flow and jitter are added: 79 to 97.5 minutes on fresh clones, mostly six pdcp runs of 57 to 70 CPU minutes and nine loop runs of 31 to 53.
     - serious
     - The doubled-wire stretch rows run at the slow corner only in CI. The loop bench takes the two-run replacement: settling runs of both signs on a deck whose spine is cut to its first driver into the line's capacitance, and one whole run with the spine complete, started at its lock value, that counts the edges of each reference cycle, checks the sign of the pump's charge after a 20 ps phase step and gives the step response and the spur. The ring and the divider stay on transistors in the settling runs, because a behavioural ring stage of low gain swallowed the mux's short pulses that the transistor ring passes (``doc/failures.md``). The bench fell from about 135 to 41 to 57 CPU minutes a corner (runs ``two_tt``, ``two_ss`` and ``two_ff``, and the CI run of commit ffe79c5). The pdcp bench's doubled-wire copy runs only what static phase needs. The fresh-clone CI runs of commits ffe79c5 and 0e2801b took 63 and 58 minutes.
     - Each bench prints its CPU minutes, the loop bench each run's and its own. The fresh-clone CI run of commit ff5e931 took 69.3 minutes and 445.2 CPU minutes.
   * - M6
     - At 3.75 GHz the loop failed its own lock test at ss, because the pump's balance holds only near mid-rail: the zero-charge point is about 2.3 ps at vctrl 0.35 V but 11 to 13 ps at 0.20 V and 8 to 23 ps at 0.50 V.
     - serious
     - The lock vctrl range is 0.24 to 0.43 V, from the ring bench's bands and the search's rule (``benches/lock_range.py``). The pdcp bench measures static phase after trim at both ends on the nominal circuit, with the trim walked there (rows ``static_phase_range_low`` and ``static_phase_range_high``). The pump itself is not yet balanced over the range: its zero-charge point at code 0 still moves from about 2.6 ps at mid-rail to 6 to 10 ps at the ends, and the trim takes it up. A slow start at N = 12 was built in the loop bench and locked at the wrong offset at ss, so it is not merged.
     - The pdcp bench's range-end rows at every corner. *Pending*: ``pump_range_balance``, ``lock_n12``.
   * - N1
     - The time at which ``rst`` falls was not constrained. Released more than about 75 ps after the reference edge at the mux, the ring takes its phase from the release: in the window bench's netlist at tt at 5.0 GHz, releases 30, 75, 110 and 150 ps after the edge gave first errors of 7.6, 4.9, +41.0 and +86.7 ps, the last past the lead and into the runt of M2.
     - serious
     - The logic releases ``rst`` on a rising edge of ``ref_clk``, and ``doc/logic.md`` states the clean range (0 to 40 ps after the reference edge at the mux) as a timing constraint for the flow. A latch that retimes the release by the reference inside the analog block was built again on the merged circuits, judged by the restated rows (spread of the first error over the release sweep within 3 ps, first error inside the lead), which it met at every corner in the window and acquisition benches. It was merged with the standby hold on one branch and is kept as ``doc/unmerged/release_and_standby_hold.patch``. On that branch the loop bench locked at every corner, but the bias hold of N2 fires on a draw and the standby drift misses, so the branch is not in the design.
     - The model bench's release sweep (``release_error`` in its Params). The logic bench's case ``late_release``. *Pending*: ``release_retime``.
   * - N2
     - The pump's switched-capacitor current reference collapses whenever the reference stops, which standby does: 1 µs after the stop the up current was 1.3% of its settled value, and it took about 19 cycles to recover after the reference returned. Relock was budgeted with the pump at full current from the wake.
     - serious
     - The logic holds ``rst`` high through a pump wait of 19 reference cycles after the reference returns, and a wake from standby keeps vctrl. A hold timer in the switched-capacitor reference, restarted by each reference edge, was built and kept the up current within 1.14% of settled after a 1 µs stop at tt (3.2% at ss, 0.8% at ff). It was built again with a rvt switch that leaks 0.73 nA at 105 °C, kept the up current within 0.66% after a 1 µs stop at every corner, and waits with the retiming latch in the same patch (N1). On the merged branch its timer fired every cycle on one draw at ss (seed 8 in the pdcp bench), because its 1-fin source at 40 nm runs near threshold. A 4-fin source at 160 nm cleared that seed in scratch decks and is not yet in the patch.
     - The model bench's ``relock_cycles`` at every corner and the logic bench's standby cases. *Pending*: ``pump_standby_bias``.
   * - N3
     - ``model_error_pct`` could not catch a factor of 2 in loop gain. It scaled the largest per-cycle difference by the response's peak, which is cycle 0 and set by the stimulus alone, so a model with half or double the pump gain differed by about 11% and passed.
     - moderate
     - The comparison runs from cycle 1 onward, as a share of the peak of the transistors' own response over those cycles, and takes the worse of that and the same figure for the per-cycle moves of vctrl.
     - ``tests/test_model.py`` on the recorded step at tt (``tests/cases/loop_step_tt.json``): 13.5% with the run's own pump gain, 72.5% halved and 340.8% doubled. ``model_agreement`` at every corner.
   * - N4
     - Static phase held on the pdcp bench's own draws only. On eight further seeds it read 12.99, 11.42 and 14.90 ps at tt, ss and ff against 5, with a seed at the trim's end stop at every corner and, at ss, a seed on an ``early`` threshold of 5.14 ps around a nominal 3.69 ps.
     - serious
     - As M4: the threshold's nominal value and spread were brought to about zero and 1.4 ps at ss, and a six-bit trim built (M4, landed in commit 5dd0ece). ``make pdcp-draws`` runs the pdcp bench on seeds 9 to 24 at ss outside CI; on the merged circuits it gives 3.76 ps worst, no seed above 5 ps, and a threshold sigma of 1.52 ps (run ``pdcp_draws_ss`` on commit d1758f4).
     - *Pending*: ``static_phase_draws``, ``trim_cover``.
   * - N5
     - The loop bench could not simulate N = 14 at ss: its fast settling run stopped at 17.79 ns in "timestep too small" in the middle of a ring cycle.
     - moderate
     - The loop deck held the filter's ``preset`` low with an ideal source on a net that carries only gate currents, and ngspice stopped on that source's branch current (reproduced at N = 12 at ss at 25.79 ns). The loop and acquisition decks now hold ``preset`` low through 1 kΩ, as the other register outputs are driven, which let the same deck run through with every edge before the stop within 0.002 ps. On the repaired mux the fast settling run at N = 16 at ss, which had stopped there at 22.59 ns, ran through (run ``m4_loop_ss``). The review's own stop at N = 14 was not reproduced.
     - Settling runs at N = 13 at tt, 14 at ss and 15 at ff outside CI (``doc/failures.md``), which locked, and the loop bench at N = 16 at every corner.
   * - P1
     - vctrl is not held through standby when hot, yet the wake after any standby skips the preset. With ``preset`` low the divider's midpoint floats, the sram pull-up out-leaks the pull-down at 105 °C, and the lvt preset switch leaks the midpoint's 0.58 V into vctrl at 1 to 2 mV/µs, so a wake after about 28 µs of standby at ss relocks in more than 40 cycles.
     - serious
     - Hold vctrl in standby by driving the midpoint from a copy of vctrl with the pump's bias kept, state the longest standby that the hold serves, and make a longer standby wake through the preset by a ``pclk`` timer. Built on the merged circuits and kept as ``doc/unmerged/release_and_standby_hold.patch``: the worst drift at ss was 6.70 mV in 100 µs, for a hold of about 460 µs with a 400 µs timer, but only ss on one seed was run, and the hold needs the pump's bias hold (N2). With both merged the drift read 8.19, 7.78 and 12.53 mV at tt, ss and ff with the replica up to 74 mV below vctrl, so the hold does not yet work there.
     - *Pending*: ``standby_hold``.
   * - P6
     - CI was 17 minutes short of its 120-minute limit (103 minutes and 628 CPU minutes on a fresh clone) before the flow, the jitter estimate and the N = 12 runs were added, because the loop bench repeated the model bench's whole fit and cosimulation, and the bandwidth fault reran the model bench's mostly serial fits at every corner on one core.
     - serious
     - The loop bench measures only what its step comparison reads (``StepParams``), reuses its detector runs, scales the whole deck's tuning from one run, runs the side presets on the chosen band alone, and ends unlocked before its settling runs when a probe's first window does not charge the right way, so the planted lock fault costs about 10 CPU minutes. The model bench's fits take fewer points and one cosimulation serves cold lock and relock. ``.ci/run`` prints each bench's and each fault's CPU minutes and the whole run's CPU and wall time.
     - The fresh-clone CI run of commit a74d2b5: 83.5 minutes and 458.8 CPU minutes (103 minutes and 628 before), the faults 55.7 CPU minutes, loop 51.5 to 65.1 and model 12.5 to 14.6 a corner. The merged circuits add about 110 CPU minutes (pdcp 51 to 69, loop 63 to 84, model 22 to 29 a corner, runs ``m3_*`` and ``m4_*``). A second attempt on the model bench cut its late correction run's last window and the trim run's sign-step codes, which left every fitted figure unchanged and saved under half a CPU minute a corner (runs ``mcpu_2_*``). Each tuning and pump-curve vctrl moved a row by 5 to 19%, and at ff 15 of its 26.6 CPU minutes are decks repeated after stopping on ``refin``, which runs through with a larger pad capacitance (not yet taken). *Pending*: ``loop_cpu``, ``model_cpu``.
   * - Q6
     - CI stands at its limit. The fresh-clone CI run of commit c4fc0d8 took 120.0 minutes of the 120 allowed (7,147 s of 7,200) and 671 CPU minutes. signoff runs the faults after the benches, each on one core, and reruns the row's bench at each of its corners in turn, so the bandwidth fault's three model reruns took 62 CPU minutes and 41 minutes of wall time. The lock fault's rerun at tt took 10.1 CPU minutes and 6.8 minutes, mostly in the trim search, the start fits and the probes before the probes end it. The pdcp bench grew from 28 to 34 CPU minutes a corner to 45 to 64 with the merged rows.
     - serious
     - Every fault is caught by a row of a bench that takes at most 6 CPU minutes over all its corners, with a filter bench of its own for the filter capacitor fault. Each bench gets a budget of CPU minutes a corner (loop 60, pdcp 35 and 15 for its doubled-wire copy, model 20, acquire 12), and the whole run must finish within 80 minutes and 480 CPU minutes on 8 cores. No accuracy setting is loosened to get there.
     - ``.ci/run`` prints each bench's CPU minutes, each fault's CPU minutes and wall time, and the whole run's CPU and wall time. The capacitor fault fails the filter bench's ``filter_capacitance`` row, the band fault reruns the ring's tuning decks alone (``ring`` split from ``inject``), and the loop bench runs its probes ahead of the trim search, so a dead pump ends it after the probes. The pdcp bench took 27.9, 29.0 and 44.3 CPU minutes at tt, ss and ff and the acquisition bench 8.2 to 9.5 (runs ``v_pdcp_*`` and ``v_acquire_*``), with every row's verdict unchanged. A shorter whole loop run with the step response from a settling run moved model agreement to 40.09% at ss and was not kept. The fresh-clone CI run of commit ff5e931 took 69.3 minutes and 445.2 CPU minutes, with each fault's reruns at 5.4 CPU minutes or less (the band fault's three ring corners), so ``ci_time`` is met. The loop (65.6 to 72.2 CPU minutes at tt and ff), pdcp (35.7 at tt, 45.1 at ff) and model (22.7 at ff) benches stay over their budgets. *Pending*: ``loop_cpu``, ``model_cpu``, ``pdcp_cpu``.
   * - P7
     - Static phase still failed on draws that the benches never use once the threshold revision was in: on eight such seeds it read 5.32 ps at tt and 11.98 ps at ss, with the worst seeds settled at large negative codes where their early votes flipped 4.5 to 12 ps away from the threshold measured at code 0.
     - serious
     - Measure each seed's early threshold at its settled code, trim where the early sampler cannot see it if the trim moves it, and cut the pump's zero-charge spread over seeds so that mean ± 4σ of the needed trim lies inside the trim with 3 ps to spare. Not built yet. The mux's branch mismatch in the offset budget is now measured by the pdcp bench over its seeds (0.87 and 1.06 ps at tt and ss). On the merged circuits ``make pdcp-draws`` gave a worst static phase of 3.76 ps over seeds 9 to 24 at ss (mean 1.84 ps, thresholds' σ 1.52 ps), with the trim cover over those seeds at -1.70 ps (run ``pdcp_draws_ss``).
     - *Pending*: ``static_phase_draws``, ``trim_cover``.
   * - Q3
     - The ring's 1.0 ps jitter term assumed power that the ring does not draw. The whole loop takes 0.515 mW at tt, a ring at its white-noise floor on that power gives about 0.36 ps over N = 16 at 105 °C, and a starved ring usually sits 6 to 10 dB above it before flicker. The jitter row had no estimate at all.
     - serious
     - The estimate is built and runs in the model bench at ss: the ring's sensitivity from charge kicks, ``.noise`` at 24 bias points over the ring's cycle and at the steady bias of the other blocks, and the MDLL's sampled transfer with the measured injection strength. The ring gives 0.396 ps of white noise a period at N = 12 and a term of 1.43 ps with 332 µA into the ring and its bias, under half of the row, so the ring keeps its current. The estimate also found a larger source that the plan did not budget: the bias generator's mid-rail divider, which reaches ``Nfix`` unfiltered and gave 5.32 ps on two 50 kΩ resistors. The divider is now two 5 kΩ resistors with a 40-fin enable switch, which leaves ``vref`` unchanged and takes the bias generator's term to 2.31 ps for 44 µW more at tt.
     - ``jitter_ps`` with each source's share at ss, 2.75 ps (model estimate, run ``bias_model_ss``, 5.52 ps in run ``jit_model_ss`` on the 50 kΩ divider), the phase-noise plot ``doc/plots/phase_noise.png`` and ``tests/test_jitter.py``.
