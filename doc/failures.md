# Design failures

Each entry is a failure met while building licspine, with what caused it and how it was fixed. The run that showed it is named with each.

## Behavioural loop

**Ring stalled for half a reference period after a late first edge.** In the first behavioural loop (`make behavioural`, N = 16) the divider was clocked from the ring's feedback node. The ring came out of the aligned start about 80 ps late, so the reference was already high when `sel` rose. The mux passed the high reference, the feedback edge that should have ended the window never came, and `sel` stayed high until the reference fell 1.6 ns later. vctrl then ran to the rail. The fix is to clock the divider from the mux output through a buffer, so that `sel` always falls a fixed delay after the edge that the mux actually passed, whichever input it came from.

**Detector saw no feedback edge in the window.** In the same run the next window held no feedback edge, so the detector's reference flop stayed set for a whole cycle and the pump ran away, as in design-review finding R4. It follows from the stall above and went away with the same fix. The pull-in from errors beyond the clean window is still to be shown by the model (see `signoff/pending`).

**Behavioural ring fitted from the wrong stage model.** Delay stages built as RC low-passes made the first half period after the aligned start 40% longer than the free-running one, because a stage that has settled at a rail takes longer to leave it. That gave the 80 ps start error above. Slew-limited stages (a vctrl-controlled current into a capacitor) behave like starved inverters and removed it.

## Ring and bias generator

**Ring too slow.** The first ring, rvt at l=40n with 2-fin devices, ran at 3.9 GHz even unstarved, because the fixed wire loads outweighed the devices. The core was moved to slvt and made much wider (24 fins a stage at l=40n).

**Tuning slope spread four times over corners.** The first bias generator took its fixed current from a resistor, which does not track the transistors, and its PMOS moved with the supply. The fixed part now comes from an NMOS biased at vdd/2, and the spread of s over corners and bands fell to 2.4 times (ring bench, every corner).

**Mux offset of -6.8 ps.** The starved feedback edge took 44 ps from 20% to 80% against 4.8 ps for the reference, and the NAND mux's delay depends on its input slew. Two unstarved inverters now sharpen the feedback ahead of the mux, and the offset is -0.45 to -0.91 ps at every corner.

**Band 8 slower than band 7.** Each load net carries about 0.29 fF of wire, as much as a small MOS load unit, so the three small banks together outweighed the top bit. Long (l=200n) load devices make the binary weights hold.

**Injection strength of -0.97 in the first bench.** Under `uic` the reference buffer crossed mid-rail at the start, which moved its timing by 200 ps. The bench now times the buffer from a calibration pulse.

**Injection strength of 0.59 at ss with doubled wire loads.** When `sel` fell, the mux output glitched low and a slow control PMOS let the reference hold it high past the ring's own falling edge. `sel` now reaches the reference branch through two inverters and the feedback branch through one, with stronger control devices.

## Spine

**Bench aborted on op warnings.** The large driver chains fail the first Newton solve, and ngspice's gmin stepping prints "singular matrix" warnings on BSIM-CMG internal nodes, which the ngspice runner then treated as an abort. The spine bench sets `.nodeset` on every chain node, and the runner no longer treats that warning as a failure (a real abort still ends in "timestep too small" or a missing end marker).

**Mean level pulled down at the far end.** A bare conductance to vss in each ladder section leaked about 3.5 kΩ a segment at DC, which shifted the clock's mean level and made 44% and 56% asymmetric. The shunt loss now sits in series with a tenth of the section capacitance, so it conducts only where dielectric loss does.

**First driver gave no correction.** A three-inverter driver at fanout 12 has slow pre-driver edges, so the output stage is high-impedance through its own edge and the reflection cannot act on it. A five-inverter taper at fanout 4 fixed the sign, but the correction stayed near zero (first attempt, see the spine's attempt table).

**Mismatch spread of ±0.7 point.** 4/5-fin receivers gave that spread from their thresholds alone. 8/10 fins brought it to ±0.45.

**Coarse ladders differed by 0.12 points and 2 ps even at 0.3 mm.** Each section ended in a whole section's shunt, so the far end carried 18 fF of line capacitance on the receiver and the error fell only in proportion to the section length. The generator now puts half a section's shunt at each end, which brought the 0.2 mm ladder within 0.06 points and 0.8 ps of a 0.05 mm one. The duty figures moved down by 0.1 to 0.15 points with it (spine bench at each corner).

**No ladder section longer than 0.2 mm holds 0.05 points and 0.5 ps.** The driver's 5 ps edges carry the spectrum to about 70 GHz, so a 0.6 mm section, whose cutoff is 73 GHz, rings on every edge and moves the delay by up to 3.4 ps. The spine keeps 21 sections of 0.2 mm, and the loop bench splits its schedule over three transistor runs instead (see the closed loop below).

## Divider

**Held-high TSPC outputs drooped 40% at every precharge.** The output charge-shared with the stack node below it. The clock device now sits next to the output.

**Held-high outputs dipped 0.35 to 0.6 V at each clock edge.** The output pull-down conducted before the internal node discharged. The middle-stage NMOS is now 4 fins and the output NMOS 2 fins, and the select flops rest in the state that has no dip.

**Select delay of 91 ps at tt.** The select flops sat on the loaded counter clock behind a weak gate. They now have their own clock branch, a stronger output gate and super-low-Vt devices (42.5 ps at tt, 56.6 ps at ss, 34.2 ps at ff).

**Window decode had half a period at 6 GHz at ss.** The counter moved to the falling edge and the window is registered one count early.

**Release missed by one edge, and the second window one edge late, at ss with doubled wire loads.** A TSPC output drove twelve reset gates directly and a three-high PMOS stack was too weak. The reset is now buffered, the clock buffer is larger and the stack is wider.

**`sel` sat at 0.66 V inside the window.** The rising `sel` coupled back into a floating input of its own driver. The inputs of the output gate were reordered so that the floating ones sit away from `sel`.

**Aligned start needed three reference cycles of `rst`.** The counter's reset went through the synchroniser. `rst` now resets the counter directly and only its release is synchronised.

**Window opened after the feedback edge at ss.** The window bench on the old select path gave a lead of -1.0 ps at 5.0 GHz (L1 in the design review), because 85 ps passed from the mux output's fall to `sel`. The enable is now latched while clk is high and `sel` is one gate of clk, the enable and `rst` (lead 46 ps at ss, window bench).

**Ring 0.35% slow in the window bench.** The first ss run reached 4.983 GHz, 17 ps of error a window, because the ring bench's free rings lack the window netlist's loads. The window bench fits vctrl from free runs of its own netlist.

**Window closing on a delayed clk held the ring late.** A trial that closed `sel` two stages behind clk let it fall 65 to 72 ps after the injected edge at ss, so the reference branch let go 0.7 ps after fbi had fallen. The close comes from clk itself through a weaker pull-down.

**Count slip on a late start at ss.** With `sel` closing one gate after clk, the loop started 1.75% slow at ss met a feedback edge 67 ps late, past the close. `sel` fell while fbi was still low, the mux output threw a runt pulse, the counter took it as a cycle, and the error jumped to -398 ps. The loop came back through the detector's frequency detection only 20 cycles later (loop bench at ss). The window now closes on the later of clk and the ring's fb behind two inverters, and the enable latch is clocked by the same pair.

**Divider port shorted the counter's feedback.** The new port was first called `fb`, the name of a net inside the counter, so the ring's fb buffer fought the counter's own gate and fb swung only to mid-rail (window bench at ss). The port is `rfb` inside the divider.

**Window bench stopped on its last window.** At ss and 0 °C with doubled wire loads the last window closed too near the end of the run ("no pr edge"). The run has a 0.4 ns tail.

## Closed loop on transistors

**Transient aborted at ff with a 4 ps step limit.** The full loop stopped at 9.96 ns with "timestep too small" on a static control net. With a 2 ps or 1 ps limit the same deck ran through, with edge times within 0.3 ps of each other, so the loop bench uses 2 ps.

**vctrl ran to the rail in the first cycle.** The detector and pump were enabled at the release of `rst`, 30 ps after a reference edge. The reference reached the detector's flop through the trim line after the enable, so the reference flop fired, and the next feedback edge was a whole reference period away. The pump ran up for 3 ns. The detector and pump now wake half a reference period after the release, so the first reference edge they see is the one that meets the first select window. The logic must do the same.

**No lock at ss: the select window opened at the feedback edge.** With the divider clocked from the mux output, the select delay counted from the mux output's falling edge plus the clk buffer. At ss that was 18 ps of mux, about 15 ps of buffer and 57 ps of divider select delay, about half a period at 5 GHz, so `sel` rose 1 ps before the feedback edge that it must contain. The detector missed the edge, vctrl ran to 0.56 V, and the loop did not lock (loop bench at ss). The select flops were replaced by a latched enable and one select gate (see the divider entries above).

**No lock at ff from a slow start.** In the loop run at ff that starts 1.75% slow, the first comparison found the feedback 47.6 ps late. The detector's feedback arm missed that edge, so the pump ran up for a whole reference period and took vctrl from 0.336 V to 0.688 V in one cycle. The loop then sat with vctrl at the rail and the select window 566 ps ahead of the reference (loop bench at ff, run `lead_loop`). The first ~13.6 ns of that deck, rerun with the detector's inner nets saved, showed two causes, neither the seld tail guessed first. (1) After a late ring edge the injected reference edge pulls the ring's fb down half a ring period after it, so fb was high for only 33 ps at the mux; the gated pulse was 29 ps wide, and the replica line narrowed it to a 10 ps runt at `ckf` that never fired the arm. (2) The fb edge latch had been set 139 ps into the run, while the detector slept, by a select window's fb pulse; nothing cleared it until the first clear after the wake, so the first comparison saw a stale fb edge. Fix: the trim and replica lines are driven from the two edge latches instead of the gated pulses, so both arm clocks are held until the clear whatever the pulse width, and the latches are held in clear while `en` is low. Rerun of the same 13.6 ns at ff: the fb arm fires 50 ps after the ref arm (the 47.6 ps error), up and down end together, vctrl moves 5 mV and the next error is 13.5 ps. The whole loop bench at ff then locked in all three runs (run `s2_loop`).

**Gear at a 2 ps step ran the loop 40% cheaper, and wrong.** The first 13.6 ns of the ff slow-start deck took 3.2 CPU minutes with trap and a 2 ps step limit, and 1.8 with gear. Under gear the ring ran 0.35 ps a period slower, the first compared edge came about 150 ps off instead of 48 ps late, and vctrl ran away. Trap and gear at a 0.5 ps step agreed with trap at 2 ps (first errors 46.6, 48.9 and 47.6 ps, ring periods within 0.1 ps), so the loop bench keeps trap at 2 ps. Trap with `trtol=15` (2.6 CPU minutes) met the first feedback edge 50.2 ps late and then slipped to 239 ps, and trap with `xmu=0.4` (2.3 CPU minutes) ran the ring 1.2 ps a period fast; neither stands in. The same comparison put the spine ladder at about half of the loop's CPU time: the deck with the ladder replaced by a lumped load took 1.4 CPU minutes against 3.2, but its ring also ran 0.35 ps a period slower, because the spine driver's input sees the line, so the lumped load is no stand-in either.

**The ring swallows a short half period after a late edge.** In that gear run the ring was about 55 ps late at the first window. The ring's fb fell at the mux 43 ps before the reference rose (`sel` rose 11 ps before the reference), so the mux output's low half period was cut to about 43 ps, and the starved stages at vctrl 0.336 V swallowed it (the mux output itself was not saved). The ring then sat still with the mux output following the reference, fb never rose, and the window, which waits for the ring's own edge, stayed open for a whole reference period. The accurate runs passed the pulse, so the loop at ff locks, but the margin is thin: the pulse left after a late edge is, by estimate, half a ring period less the lead of `sel` (100 - 65 ps at ff), and the band search can leave the ring far later than that. Not fixed: a window that also closes a bounded time after the injected edge, and a detector that does not pump for a whole cycle when the fb edge is lost, are the candidates (`signoff/pending`, `ring_stall`).

**Static phase error of -9.7 ps in the typical loop.** The typical loop run locked with the feedback edge 9.7 ps ahead of the reference at the mux, which sets a -26 dBc spur. The detector and pump's own zero-charge offset is -8 ps at code 0 at typical and spreads from -17 to +10 ps over mismatch seeds, and the trim reaches only about ±10 ps (pdcp bench). The detector's reference now passes through a copy of the ring's fb buffer, so the 10 ps of that buffer no longer adds to the offset.

**A behavioural ring core could not stand in for the ring.** The first settling runs kept the ring's mux, sharpener and buffers on transistors and replaced its starved core by three behavioural stages, their current fitted at the corner to the preset band's tuning (period within 0.06% of the fit at both starts and at the lock value, run `s8_loop`). A sharp stage threshold snapped each edge to the 2 ps time grid, and the period over five nearby currents moved in steps of 0.7 to 2.0 ps where a 0.5 ps step gave a smooth 1.1 to 1.8 ps. A threshold spread over about ±0.2 V gave periods that matched the 0.5 ps step's to 0.01 ps, but it made each stage one of low gain. In the runs that started slow at tt and ff, about 49 ps late at the first window, the low pulse of about 40 ps that the injected edge leaves on the mux output was swallowed, and the ring stalled with vctrl at the rail. At ss that run locked. The transistor ring passes the same pulse (run `s2_loop`, 55 ps late at tt). The settling runs were then made with the ring on transistors, the divider's counter in Icarus and the spine cut to its first driver (branch `tworun`).

**The first behavioural window came a nanosecond late.** The counter's `win` reached the latch 1 ns after its falling clk edge, so the first errors read 898 and 573 ps. `d_cosim` has a default output delay of 1 ns, like every XSPICE digital model. On the branch `tworun` it is set to 0.1 ps. The counter's own 40 ps delay is shorter than the transistor flop's (about 80 ps at ss), which does not matter, because the window latch takes `win` only half a period later.

**The two-run loop bench's slow start stalled at ff.** With the ring on transistors, the divider's counter in Icarus and the spine cut to its first driver, the settling run that starts slow at ff met its first window 60 ps late, the short pulse after the injected edge was lost, and vctrl ran to the rail, at 1.5% slow (run `s9_loop`) and at 46 ps a reference cycle (run `s10_loop`) alike. The whole transistor loop of this commit, started from nearly the same vctrl after the supply's kick (0.3364 V against 0.3359 V), met that window 47.6 ps late and locked (run `s2_loop`). Its ring ran 202.47 ps a period where the settling deck's ran 203.03 ps, 9 ps more each reference cycle, read from the saved waveforms of both runs without a new simulation. The likely cause is the lumped line, because the spine driver's input sees the line (the gear study above found 0.35 ps a period); it has not been confirmed by a run. At tt the same run passed 57.6 ps late and at ss 61.5 ps late. The first cycle after the release runs about 11 ps later than the ring bench's fit gives, which a lock test that starts at 45 ps must allow for. The two-run bench stays on its branch and the loop bench keeps its three transistor runs (`signoff/pending`, `loop_cpu` and `ring_stall`).

**Three whole runs a corner did not fit in CI.** The landing CI run of commit 78397d5 did not finish within its 120 minutes. The loop bench made three whole transistor runs a corner of 40 to 58 CPU minutes each, with the machine loaded near 20 on 8 cores in the earlier CI runs. Timed on a quiet machine at tt, the same deck with the spine cut to its first driver into the line's lumped 0.85 pF took 109 CPU seconds for the first 20 ns, against 251 with the ladder. The settling runs now use that deck, with the ring and the divider still on transistors and their starts fitted in it, and one whole run from the lock value carries the spine, the count, the step and the spur. The settling runs took 8.1 to 8.7 CPU minutes and the whole run 17.1 to 22.2 (runs `two_tt`, `two_ss` and `two_ff`).

**A settling run stopped on the preset source (review finding N5).** The slow start at N = 12 at ss stopped at 25.79 ns with "timestep too small", and ngspice named the branch current of `vpreset`, the ideal 0 V source on the filter's `preset` input (run folder `build/loopn_n12_ss`). As in the review's N = 14 run, which stopped at 17.79 ns, the reference, `sel` and fbi were all low, in the middle of a ring cycle. The `preset` net carries only the gate currents of the filter's preset devices, so Newton had to converge that branch current to 1 pA with nothing on the net but gate leakage and coupling. The loop deck was made to hold `preset` low through 1 kΩ to ground, as a register output would. Then the net is a node voltage with a 1 µV tolerance, and no branch current is left to converge. With only that line changed, the same deck ran through 28 ns, and every fbi and `sel` edge before 25.7 ns stayed within 0.002 ps of the failed run (`build/loopn_n5_fix`). The review's own stop was not reproduced: on the deck before the fix, the fast start at N = 14 at ss ran to its end and locked (first comparison -56.05 ps, settled error 1.47 ps, run `build/loopn_n14_ss`). The slow start at N = 14 at ss, on the fixed deck, also locked (first comparison 47.99 ps, settled error 4.83 ps against the 3.03 ps offset, run `build/loopn_n14_ss_slow`). The acquisition bench's deck has the same ideal source on `preset`. In the fresh-clone CI run of commit ae9fe41 that one line moved the slow start at ff into the late-ring runt (`ring_stall`): its probe read 45.51 ps against 45.84 ps before, and its first comparison, 49.31 ps late in the CI run of commit 65816dd, was lost, the ring met the next window 20.6 ps early, and spur, lock_corners and loop_start_errors had no figure or failed at ff. The slow start at ff sits at the edge of the runt that today's mux leaves, so a change of a tenth of a picosecond at the first window decides it. The 1 kΩ hold was taken out again, and it waits for the mux's handover gate, which keeps such a ring whole.

## Acquisition and the end of each window

**A late ring is cut into a runt and stops.** The acquisition bench (`make acquire`) at tt started the ring 264 ps late at N = 12 from the aligned start. The reference was already high when `sel` opened, so the mux handed over at once and cut the mux output's low phase to half a ring period less the lead. The starved stages swallowed it, the ring stopped with the window open for the rest of the run, and vctrl rose 79 mV (8 count errors over the bench's cases). With the reference stopped low, the window that followed never closed, because `sel` falls only once clk and the ring's fb are both high, so the ring, the divider and the output stopped and vctrl fell 172 mV a reference period. These are the design's faults today, and the bench reports them (`signoff/pending`).

**Only the divider's bound is in the design.** The repairs below were built and held their block rows. The divider's bound chain and clear are in the design, because they leave the pdcp bench's deck as it was. The mux's mutex and handover gate and the detector's close reset are not, for the reasons in the paragraphs after the list, and are written down here so that they can be rebuilt:

- Ring: the `sel` inverter became a mutex with the reference. Nselp (6-fin slvt p) stays, Nsgp (2-fin p, gate rg) is added in parallel, and Nseln (10 fins) sits on Nsgn (10 fins, gate rg), so selb = nand(sel, rg). A new gate rg = nand(ref, selb) has Nrgp1 (1 fin, ref), Nrgp2 (2 fins, selb), Nrgn1 (3 fins, ref, top of the stack) and Nrgn2 (3 fins, selb), with wire loads on rg, sg1 and rg1 and Cw_selb at 6 pins. With the reference low, selb = !sel as before; a reference that rises before `sel` holds selb high until it falls, so the feedback branch keeps that cycle. The window bench held lead and close (57.8 and 44.6 ps at tt, 45.7 and 61.8 at ss, 64.6 and 35.3 at ff, 50.6 and 55.3 at ss and 0 C), and the ring bench at tt its ranges (mux offset -0.61 ps).
- Divider: a bound chain. tsb = nand(sel, rstb) (1-fin p, 2-fin n) and its inverter ts start seven rvt stages (t1 an inverter, then NOR with tsb and NAND with ts in turn up to t7, 1-fin on the timed edge and 2 fins on the others), t1 to t6 each loaded by a 16-fin l = 200n MOS capacitor, every stage reset by ts or tsb itself so a normal window leaves nothing travelling down the chain. clr = nand(injen, t7) and setb = !clr; a 2-fin slvt p (Nels) pulls enb high while setb is low, and a 4-fin slvt n (Nelf) becomes the shared foot of both pull-downs of the enable latch, so `injen` low or an expired chain clears the window at once. The chain expired 507 ps (ff), 570 ps (tt) and 706 ps (ss) after `sel` rose, above the longest normal window of about 345 ps (a ring 6% fast at 3.75 GHz, whose edge the mux holds until the reference comes). The divider bench held its figures at every corner.
- Detector: a close pulse from a copy of the seld pair and seven short inverters (a NOR of the fourth and ninth), a NAND of the two edge latches' window delays (rfsd, fbsd) that ends the window with both arms reset when one has not fired, and a NAND latch that raises a new output `bound` when the reference latch was not set at the close and clears it at the next close where it was. The arms are held in reset while `bound` is high. In the pdcp bench's loss-of-reference run, driven by a bound close with `en` held high, vctrl moved 15.5 to 16.4 mV in the first missing window and less than 0.03 mV after it, at every corner.
- The acquisition bench on all three: at tt every row was met (no count error, no short phase, longest window 0.4 ps past the bound, no wrong first charge, no stalled `div`), in 26.6 CPU minutes.

The pdcp bench then gave static phase 4.70 ps at tt and 6.87 ps at ss over its eight seeds, against 1.72 and 3.01 before, while the nominal code-0 offset stayed within 0.1 ps (2.79 ps at tt, 2.53 at ss). The bench copies the mux's select devices by name, so it had to copy the mutex too, and together with the detector's new devices that moved the mismatch draws of the devices that follow, so the eight seeds were different draws. One seed then sat beyond the trim's range, which is the trim cover that `signoff/pending` already lists (`trim_cover`, review finding M4). The loop bench was also run at ff on the repaired circuits with its starts from the loop's own fit (premerge run): the fast start met its first window 45.95 ps early, against 55.04 ps aimed, and locked; the slow start lost its first comparisons (its first clean one read 285.6 ps late), swung to 192 ps early, and was still 45 ps early eight cycles before its spur window, so it did not count as locked, although it settled at -0.56 ps. Each run took 52 to 57 CPU minutes there, with three other benches sharing the machine.

**Bench parts that went with the repairs.** The pdcp bench's loss-of-reference run was rewritten for the close reset: three normal cycles, four with the reference stopped in which the bench's `sel` stays open 150 ps (about the latest that a clean window closes: the lead, 45 ps of late error and the select delay) and closes as the bound would, then three normal cycles, with `en` held high. It read vctrl, `bound`, up and dn half a nanosecond after each close and printed the drift per missing period, that the pump was off in every missing window, and that `bound` rose in the first missing window, held and fell after the reference returned. RING_LINES gained the mutex devices (Nsgp, Nsgn, Nrgp1, Nrgp2, Nrgn1, Nrgn2, Cw_rg, Cw_sg1, Cw_rg1), every pd instance the `bound` pin, the upper level a `bound` port after `wide`, and the loop deck's instance line the same port. The window bench printed the shortest low and high phase of the mux output and the longest window for each case (window_measure's shortest_phases and longest_window, with known-answer and garbled-input tests). The acquire bench needs only "bound" added to DETECTOR_OUTPUTS.

**Static phase over seeds rests on the `early` sampler's own offset.** All four repairs were then merged on a branch (commit 715e8fc) and the offset's spread was taken apart. With mismatch on in one block at a time (the other blocks' sigmas set to zero, so every device keeps its draw), the code-0 zero-charge offset over seeds 1 to 8 at tt spread with sigma 5.28 ps from the pump, 3.22 ps from the detector and 0.92 ps from the copied ring and top-level buffers with the reference buffer, and 6.62 ps with all on. Longer pump devices (sources, n master and amplifier inputs at l = 160 nm, amplifier loads at 640 nm, tail at 320 nm, amplifier inputs at 64 fins) and a trim unit of 27 fins instead of 20 (LSB 0.76 ps and range -12.8 to +10.7 ps at ss) put every seed inside the trim at ss and cut the needed trim's sigma to 5.71 ps (7.8 before), but static phase still read 6.77 ps there (branch trim, pdcp bench at ss only). The trim moves the pump's zero-charge point onto the `early` threshold, so what is left after trim is the threshold's own offset from zero error, and one seed's threshold sat at 6.25 ps. The eight thresholds at ss ran from -1.95 to 6.25 ps (sigma 2.6 ps), against -0.99 to 2.72 ps (sigma 1.5 ps) in the draws before the repairs, and the nominal threshold is 3.7 ps at ss. The row was therefore met on favourable draws, and any device added ahead of the detector in the pdcp deck draws new seeds that can fail it. The longer pump also lost headroom (16.7 µA at vctrl 0.20 V against 17.7 at ss, up/down mismatch 20.2%), so it is not kept. For a rebuild, the devices were Nps and Npr at l = 160 nm with 32 fins, Nns, Nnr and Nm2 at l = 160 nm, Nb1 and Nb2 at l = 160 nm with 64 fins, Nb3 and Nb4 at l = 640 nm (the 16:1 ratio to the sources kept) and Nb5 at l = 320 nm with 4 fins, and the detector's trim and replica loads were 27, 54, 108, 216 and 454 fins with the code-net decoupling (Cd0 to Cd4, Ce0 to Ce4) 1.35 times larger. The pdcp bench then needed its first reference edge at 4.4 ns, its pump start values for p, n, pr, nr, bd and bt as well, and start values on the code nets, because with the larger amplifier the first measured cycle came 0.05 fC off at tt. A static phase that holds on any draw needs the paths that only `early` sees (input gates, edge latches, the early mutex) matched to a sigma of about 1.3 ps, and the nominal threshold at ss brought near zero (`signoff/pending`, `static_phase_draws`).

**The `early` threshold's spread lies mostly ahead of the sampler.** On the window repairs (branch rep) at ss, over seeds 1 to 16, the threshold ran from -2.50 to 7.09 ps (sigma 3.22 ps), and it was 2.54 ps without mismatch. These thresholds come from scratch decks of the pdcp bench's netlist with a 1.6 ns reference period and a grid of errors read by the `early` votes, which agreed with the 3.2 ns grid and put seeds 3 to 8 within 0.2 ps of the bench's own values. A device's draw was switched off with a sigma of 1e-12, because a sigma of 0 skips the draw and moves every later device's. Moving one device at a time by 30 mV put 1.32 ps of sigma in the two 3-fin buffers ahead of the detector (the ring's fb buffer and its copy in the upper level that drives the detector's reference), 1.13 ps in the input gates' n devices, 0.60 ps in the set inverters' p devices and 0.90 ps in the edge latches. The threshold less the path skew to rfs and fbs gave 1.08 ps for the early mutex and its flop together. The nominal threshold comes from the buffers: the reference drives its copy with a slower edge than fbi drives the ring's, so refpd lags fb by 2.4 ps at ss, 1.5 ps at tt and 0.9 ps at ff with no mismatch, and every later stage adds less than 0.2 ps. A revision of the detector (branch early, commit 702c71a) gives the fins of the input gates and set inverters to the device that times the edge (Nrn1 and Nfn1 10 fins, their p devices 2; Nrsp and Nfsp 12, their n devices 4), widens the latch devices that time rfq and rfs (Nlrn3 and Nlfn3 10 fins, the series p devices 16), gives the early mutex 12-fin n stacks with 4-fin p devices, and puts a 14-fin gate load on fbs (Nskp and Nskn, 10 and 4 fins) that cancels the buffers' skew. Without mismatch the threshold is then 0.10, -0.11 and -0.49 ps at ss, tt and ff. Over the same 16 seeds at ss its sigma is 2.64 ps (-4.00 to 4.10 ps), of which 1.78 ps comes from the buffers alone (mismatch switched off in the detector). The whole pdcp bench at ss on the revision gave static phase 3.82 ps (6.77 ps before on the same draws of the window repairs), but seed 1 stopped at code -16 with its zero-charge point 1.4 ps short of its threshold, the trim cover read -16.2 ps, and the nominal code moved from 0 to -3, because the threshold moved by about -2.4 ps and the pump's zero-charge point did not. At tt the same bench on the window repairs with this revision and today's loop bench (branch int, commit 2eb48cc, with WORKERS at 2 while a CI run shared the machine) gave static phase 2.72 ps, with seeds 1 and 3 at or next to the trim's end stops (codes -16 and 10/11) and the trim cover at -17.7 ps, and 4.77 ps with doubled wire loads. The doubled-wire copy at ss and ff over seeds were not run. A sigma of 1.3 ps needs the ring's fb buffer and its copy made larger together, and the trim recentred on the moved threshold.

**The slow start at ff missed lock by one cycle on the repaired window.** With all four repairs (commit 715e8fc), the loop bench at ff took its starts from the free ring in its own deck. The fast start met its first window 46.17 ps early, against 55.04 ps aimed, and locked. The slow start met it 67.47 ps late, against 57.00 ps aimed, just past the lead of `sel` (about 64 ps at ff). The mux kept the ring's own cycle, and the handover gate moves a late ring by only about 30 ps a window, so the detector pulled the loop in alone (71, 87 and 78 ps late). It then swung to 34 ps early and was still 18.2 ps early in the first of the last eight settling cycles, against the 15 ps of the hold test, so the bench read locked = 0 although the run settled at 0.08 ps. Every window held one feedback edge. Each run took about 60 CPU minutes with other benches sharing the machine. The aim was off because the first ring period after the release is about 9 ps long: in a deck stopped after the first window the ring ran 196.48 ps a period, where the fit predicts 196.50 ps, but its first edge came 205.7 ps after the last reference edge. A repair of the bench was written and not run to its end on the repaired circuits (branch loopw): each start is first run in the loop's own deck to 0.8 ns past its first window (about 5 CPU minutes at ff, beside the step run so that no more than three ngspice processes run), the first comparison's difference from the fit is taken as the release lateness (8.88 ps fast and 10.38 ps slow at ff, 7.44 and 8.46 ps at tt), and both first comparisons are aimed at ±56 ps with that lateness added, while the ring still gathers at least 45 ps a reference cycle. The vctrl travel was also read against a start and lock value that lack the supply's kick of 4.0 to 4.4 mV at the release, which put the ff runs at 0.758 and 1.258 instead of 0.995 and 1.038; the repair moves both by the kick each run shows at its release. The two ff runs with the new starts (fast 0.382804 V, slow 0.346118 V) were ended at 59.7 CPU minutes without figures.

**The mutex does not remove the runt just below the lead.** A ring late by slightly less than the lead is still handed over, and the mux output keeps a low phase of half a ring period less the error. At ff (5.0 GHz, lead 64.6 ps) a 48.7 ps low phase was swallowed, the ring stopped and the window ended at its bound with one count lost, while 59.0 ps passed (scratch decks of the window bench's netlist). At tt 57.5 ps and at ss 75 ps passed. The acquisition bench at ff lost the ring's edge with the ring one lead late (64.8 ps).

**A handover gate on the ring's second stage removed that runt.** The reference branch was made to wait until the mux output's low phase has reached the ring's stage 2 output `b`. The gate as first drawn, pr = nand(ref, seld, en, !b), closes a loop of five inversions through x, a, b and bl and would ring whenever `sel` and the reference are both high, as under `rst`. Gating pr on a latched copy alone passed the reference about 10 ps after fbi, so injection stopped correcting. The version that worked adds bl = !b (4-fin p, 2-fin n), a latch armb = !(seld & (bl | arm)) reset by seld (p 1, 2 and 2 fins, n 2, 2 and a 1-fin hold) with arm = !armb (2 and 2 fins), and puts (bl | arm) at the foot of the reference branch (two 10-fin n devices in parallel under the en device, and two 2-fin p devices in series from pr to vdd). The feedback branch gets matching dummies (two 10-fin n devices on at its foot, two 2-fin p devices off). In scratch sweeps at 5.0 GHz the shortest low phase of the mux output was 74.1 ps at ff, 76.6 at tt and 81.6 at ss, with no count error, for late errors from 20 ps up past the lead. The reference passes at once up to about 24 ps of error at ff, 26 at tt and 18 at ss, and beyond that the ring moves by at most about 30 ps a window, so injection strength on the late side falls. The ring ran 1.6% slower at 5 GHz at ff, mostly from the four-high stacks. The window bench held its rows (lead 57.3, 44.9 and 64.1 ps, close 45.1, 63.2 and 35.4 ps at tt, ss and ff) and the ring bench at tt its ranges (2.516 to 8.118 GHz, overlap 48.2%, mux offset -0.52 ps). The loop, divider and acquisition benches were not run with it.

**A plain inverter chain is a delay line, not a timer.** A normal window of about 100 ps would have travelled down an unreset bound chain and closed a later window, so every stage of the chain must be reset by the start signal itself.

**Down pulse in every missing window.** A first version of the detector's close cleared the edge latches at a bound close, so the fb arm fired in each missing window and vctrl fell 64 mV over four cycles (scratch deck at tt). Holding the arms in reset while `bound` is high cured it.

**Close pulse too slow to set the flag.** Four long-gate inverters after `sel` and a NOR with 2-fin pull-ups put the close 110 to 140 ps after `sel` fell, peaking at 0.66 V, so the `bound` latch reached 0.65 V and fell back (scratch deck at tt). A copy of the seld pair with short inverters, a 4-fin NOR and a 2-fin latch set it in time.

**The loop's start comes from another netlist, and the fix needs the window's clear.** The loop bench fits its start points and lock value to the ring bench's free rings, which lack the loop's loads and the supply's kick on vctrl. A fit of the ring running free inside the loop's own deck (injen, rst and track held low, three vctrl values, about 1 CPU minute) was tried. On the repaired circuits at ff it put the lock value at 0.3447 V against 0.3507 V from the ring bench, about 19 ps a reference cycle. Started from it, both starts still met their first window about 7 ps later than aimed at tt (-47.49 and +63.78 ps against -55.04 and +57.00, today's circuits) and 9 ps at ff (-45.95 against -55.04, repaired circuits), so most of the old 11 ps is the first cycle after the release and not the loads. At ff the slow start from that fit lands inside the band where the ring swallowed the mux's short low phase. On today's divider the fit cannot run at all. In the CI run of commit 5c2c2a8 at ff the free deck saw only one ring edge after 1.2 ns, because `injen` low does not clear the window enable, so the enable latch's power-up state left `sel` high and the ring followed the reference. The bench stopped, and spur and lock_corners had no figure at ff. The fit was taken out again until the window's clear was in. With the divider's clear from `injen` now in the design, the fit, the release probes of branch loopw and the kick on the travel are in the loop bench on today's mux and detector (below).

**A slow start 56 ps late stops the ring at ff.** With the starts fitted on the free ring in the loop's own deck, the slow release probe at ff, aimed at 56 ps with no lateness, met its first window about 66 ps late, past the lead of `sel`, and the ring stopped for 754 ps (ring period 203.5 ps before it). Aimed with 10 ps of lateness taken off, it met the window 56.4 ps late, inside the lead, and still stopped for 753 ps. A ring late by less than the lead is handed over with a low phase of half a ring period less its error, about 45 ps here, and at ff the starved stages swallow anything below about 50 ps (48.7 ps swallowed and 59.0 ps passed in the scratch decks of the mutex, which hands over such a ring as today's mux does, and a slow start whose first comparison was 47.6 ps late locked in run `s2_loop`). This is the runt of `ring_stall`, and today's mux has no cure for it. The slow start is therefore aimed 48 ps late, 3 ps past the 45 ps that the measured first comparison must show, and the fast start stays at 56 ps early. The free ring then gathers about 38 ps a reference cycle at ff, more than twice the 15 ps hold bound, so an open loop still fails. The slow aim goes back to 56 ps when the mux's repairs land.

**A seed's trim search stopped with no straddling pair.** With the detector's close reset in, one seed at tt walked back to a pair it had tried, and no two adjacent measured codes had settled points either side of the threshold, so the bench stopped. The search now measures the codes next to the one whose settled point lies nearest the threshold, at most three times, before it gives up.

## The repairs, from branches to the design

The threshold revision with the six-bit trim and the mux's mutex and handover gate with the detector's close reset were each built and run on their own branch, then merged and kept for a while as `doc/unmerged/repairs_and_threshold.patch`. They are in the design since commit 5dd0ece, and their devices are in the netlists. The retimed release with the pump's bias hold is described below as it was first built. It was built again on the merged circuits, with the hold switch into x made rvt at 40 nm, and the vctrl hold in standby was built beside it. Both were then merged on one branch (land) and are kept as `doc/unmerged/release_and_standby_hold.patch`, which applies to commit 23d5631 with `git apply`. Its runs are described at the end of this section. The paragraphs that follow keep what went wrong on the way.

**The reset's release was retimed by the reference and the pump's bias held while the reference is stopped (branch rel).** This branch holds main's five-bit detector, so a rebuild on top of thr keeps trim5 on xpd. The changes in circuits/*.sp were these:

- licspine.sp, retime latch on rst: Ntip and Ntin (2 fins, gate rst) make rstn. Ntap1 (4-fin p, gate ref, vdd to arm_a) and Ntap2 (4-fin p, gate rst, arm_a to arm) raise arm while ref is low after rst falls, and Ntac (3-fin n, gate rst, arm to vss) clears arm at once against the keeper. Ntbp and Ntbn (1 fin) make armb = !arm, and Ntkp and Ntkn (l = 40n, 1 fin, gate armb, drain arm) keep it weakly.
- licspine.sp, retimed reset: Ntsp (4-fin p, gate rstn) sets a new net rst_retimed at once when rst rises. Ntrn (8-fin slvt n, gate ref, rst_retimed to rr_m, on top) and Ntan (8-fin slvt n, gate arm, rr_m to vss) release it one stack after the next rising edge of ref. Ntlp and Ntln (1 fin) make rrb, and Ntgp and Ntgn (l = 40n, 1 fin, gate rrb, drain rst_retimed) keep it weakly. xdivider now takes rst_retimed in place of rst, and the licspine port list does not change.
- licspine.sp, wire loads: Cw_rstn and Cw_arm (3 pins, 1 um), Cw_armb and Cw_rrb (2 pins, 0.5 um), stack nodes Cw_arm_a and Cw_rr_m, and Cw_rst_retimed (8 pins, 10 um to the divider's reset pins).
- cpump.sp, hold switches: Nr1 (rvt p, l = 40n, 10 fins, gate vg) now drains into a new net xs, which reaches x through Nhxp (4-fin lvt p, gate hold) and Nhxn (4-fin lvt n, gate holdb). Rf (20k) now ends on a new net vgr, which reaches vgf through Nhgp (2-fin lvt p, gate hold) and Nhgn (2-fin lvt n, gate holdb).
- cpump.sp, hold timer: three inverters from k at l = 40n and 1 fin (Nhd1p/n, Nhd2p/n, Nhd3p/n on nets hd1 to hd3) delay the switch phase. Nhr1 (2-fin n, gate k, tmr to hr_m) over Nhr2 (2-fin n, gate hd3) empties a new net tmr on the rising edge of ref, and Nhf1 (2-fin n, gate kb, tmr to hf_m) over Nhf2 (2-fin n, gate hd2) on the falling edge. Nhc (1-fin p, l = 40n, gate vgf, vdd to tmr), a tenth of Nr1, fills Ctm (1.5f times cap_scale), so tmr crosses about 0.6 of a reference period after the last edge. Nht1p and Nht1n (1 fin, gate tmr) make holdb, and Nht2p and Nht2n (1 fin) make hold.
- cpump.sp, wire loads: Cw_kb goes from 3 to 4 pins, Cw_k from 1 to 3 and Cw_vgf from 1 to 2, and Cw_xs (2 um), Cw_vgr (1 um), Cw_hd1 (2 pins, 0.5 um), Cw_hd2 (3 pins, 0.5 um), Cw_hd3 (1 pin, 0.5 um), Cw_tmr (2 pins, 1 um), Cw_holdb (4 pins, 2 um), Cw_hold (2 pins, 2 um) and stack nodes Cw_hr_m and Cw_hf_m are added.

The window bench releases rst 200 ps ahead of the edge that should take it (RELEASE_AFTER -200 ps), copies the latch from licspine.sp by name (retime_lines), probes rst_retimed and runs a release sweep taken by the second reference edge (-100, 0, 80, 400 and 1500 ps at N = 16, -100, 0 and 1500 ps at N = 12), printing each point's first error, open-loop error, retime delay and port-to-edge time with release_error_ps, release_error_case and retime_delay_ps. The acquisition bench takes the same latch, wakes the detector 30 ps after the reference falls at the mux following the edge that takes the release, adds a sweep (-100, 0, 400 and 1500 ps at N = 16, -100, 0 and 1500 ps at N = 12), a standby run of the pump and reference buffer (vctrl held at 0.35 V, 24 settling cycles, a 1 us stop and 12 cycles after it, step limits 5, 4 and 3 ps) and the relock case n16_relock_slow_1lead started from the held state, and prints standby_recovery_cycle_NN, standby_recovery_error_pct, standby_hold_timeout_periods, standby_cpu_minutes, relock_charge_error_pct, release_error_ps and retime_delay_ps. The new rows are window_release_sweep and acquire_release_sweep (at most 10 ps each) and standby_pump_recovery and relock_after_standby (at most 5% each). The release work also found four changes needed in other files, which the branch does not hold:

- licspine/loop.py: Plan.release_after goes from 30 ps to -200 ps.
- benches/model_fits.py: release_run needs one more TREF of stop for releases after the sampling point.
- rtl/licspine_seq.sv: `track` must rise one full reference period after the ref_clk edge that launches the release of rst, not half a period.
- PUMP_WAIT may shorten once the model cases are recorded again on the held bias.

**A five-bit trim and a 3-fin fb buffer left the `early` threshold to the draw.** The detector's early paths were rebuilt as the netlists now hold them (input gates and set inverters with the fins on the device that times the edge, wider latch devices, 12-fin early mutex stacks) and the ring's fb buffer and its copy on the reference went from 3 and 3 fins to 6 and 12 fins. The gate load on `fbs` that cancels the buffers' skew came out at 10 fins (Nskp 7, Nskn 3), because the 14-fin load of the earlier revision moved the threshold to -0.70 ps at tt and -0.88 ps at ss with the wider buffers. Without mismatch the threshold is then -0.19, -0.16 and -0.49 ps at tt, ss and ff (scratch decks, 1.6 ns reference period, run folder `build/thr_scratch`). In the pdcp bench at ss (run `thr_pdcp_ss`) the eight seeds' thresholds spread with σ 1.38 ps (-1.89 to 1.83 ps), and static phase is 4.76 ps. The trim went to six bits. A unit of 36 fins with decoupling to match did not settle in the 0.8 ns that the bench gives a code change, and the weights came out non-binary (negative at ss), so the unit is 24 fins and the driver 9 fins instead of 12, for an LSB of 0.96 ps at tt and 0.78 ps at ss. The weights are not additive: at ss the top codes reach only +18.0 ps against -31.4 ps for the bottom ones, and a fixed load on the trim line (40 fins, tied to vss) centres the nominal need at about -5 ps (nominal code -4 at ss). The needed trim's σ is 6.77 ps at ss, mostly the pump, so mean ± 4σ misses the range by 4.06 ps (`trim_cover`). The same non-additive loads make the step from code -1 to 0, where the sign bit changes, 5.7 ps at ss instead of one LSB, and seed 6 settled across that step with 4.76 ps at code 0. A sign bit matched at ss would step back at tt, so the code nets need to be made stiffer (larger decoupling with code buffers that still settle in the bench's 0.8 ns) rather than the sign bit resized. The spur budget over seeds (static phase, half an LSB and the mux's branch mismatch of 0.70 ps over seeds 1 to 8) is 5.85 ps at ss, -30.7 dBc, against 3 ps and -35 dBc. The same branch at ff, run after its helper had stopped (run lead_thr_pdcp_ff, `signoff sim` with two workers), met every pdcp row there: static phase 1.77 ps, the seeds' thresholds at -0.49 ps with σ 0.52 ps, the trim's range -32.6 to +29.9 ps with a 0.99 ps LSB, the needed trim at -7.28 ps with σ 4.66 ps (cover +6.69 ps), the mux's branch mismatch at most 0.45 ps over seeds, and an offset budget of 2.71 ps, -37.3 dBc. So on this branch only ss misses the budget, on the sign-bit step.

**The repairs rebuilt on today's circuits.** The mux's mutex and handover gate and the detector's close reset and `bound` flag were drawn again as the netlists now hold them. Two details differ from the lost build. The reset NOR's foot (Ngn3) now sits on a new 8-fin device driven by the close reset, because the arms can only be held in reset if their own pull-down to `rst` is opened. Both sides of the `bound` latch are also gated by `en`, so the flag is low while the detector sleeps and the first window after a wake is compared rather than swallowed by a stale flag. The ring bench held its rows at tt and ss (tt: 2.523 to 8.173 GHz, overlap 47.7%, mux offset -0.46 ps, runs rep_ring_tt and rep_ring_ss) and the window bench at every corner (lead 57.3, 44.9 and 64.0 ps, close 45.1, 63.2 and 35.5 ps at tt, ss and ff, and 50.0 and 56.0 ps at ss and 0 C, runs rep_win_tt, rep_win_ss and rep_win_ff). The acquisition bench met every row at every corner, with no count error, no short phase, no wrong first charge, no stalled `div` and the longest window 0.37, 0.40 and 0.28 ps past its bound at tt, ss and ff (runs rep_acq_tt, rep_acq_ss and rep_acq_ff, 12.3, 12.8 and 13.6 CPU minutes). At ff a ring slow by one lead at N = 16 met its window 59.7 ps late, inside the 66.1 ps lead, and was handed over with a shortest low phase of 76.8 ps, where the mux without the handover gate left 48.7 ps that the ring swallowed. Slow by two leads (130.4 ps) it kept its own cycle, with a shortest low phase of 104.1 ps. Every window without a reference reads `bound` high. The pdcp bench's loss-of-reference run, in a scratch copy of its netlist at tt with the error at 2 ps, moved vctrl 12.1 mV in the first missing window and 0.027 mV a period after it, with the pump off at every missing close, `bound` high from the first missing window and low again at the first close after the reference returned.

**A seed's pump bias drifted on the merged circuits.** With the repairs merged with the matched early paths, the wider fb buffers and the six-bit trim (commit 7f9ad6b), the pdcp bench at ss stopped at seed 7, whose pump bias moved 58.3 mV through its first trim run against the bench's 5 mV limit (run rep_pdcp_ss, two workers). The nominal curves were clean, including at 50 ps either side, so the close does not cut a down pulse that ends after `sel` falls in this bench. The code-0 offset was 5.58 ps at a 50 ps lead. The loss-of-reference run in the same folder moved vctrl 9.3 mV in the first missing window and 0.023 mV a period after it, with the pump off at every missing close and `bound` rising in the first missing window and clearing at the first close after the reference returned (read here from its data with close times taken from the bench's nominal lead and window, because the bench stopped before it printed them). In seed 7's run the pump's vbp stood at 0.425 V at 3.2 ns against 0.367 V settled and was back by 6.4 ns, so the move lies in the first reference cycles, as in the start transient that `signoff/pending` lists (`pdcp_start_transient`). Its cause was not traced further, and tt was not run on the merged circuits. The window bench at ss on the merged circuits held its rows (lead 51.6 ps, close 60.4 ps, and 56.5 and 53.2 ps at 0 C, run rep_win_ss_m). The same combination at tt (run lead_rep_pdcp_tt, two workers) stopped on the same seed, 40.3 mV. Every seed there starts with its vbp 40 to 70 mV above the value that its own settled bias gives it by `.ic` (seed 1: 0.395 V set, 0.448 V at the first time point; seed 7: 0.376 and 0.437 V), and seed 7 is the one still moving when the drift is read, so the start kick of `pdcp_start_transient` is in every seed and the check catches the slowest. Holding the new `bound` latch at its cleared state by `.ic` did not change seed 7's vbp at ss to the millivolt (a scratch rerun of its first 9 ns), so the latch's power-up state is not the cause.

**The aligned start is 13 ps late at 3.75 GHz, whatever the release.** With the release retimed by the reference (the block's reset falls 10 ps after the edge at the mux at tt), the window bench's release sweep at tt gave a first error of 7.9 ps at N = 16 and 13.3 ps at N = 12 for every release taken by the second reference edge, against a fitted open-loop error of 0 (build/signoff/rel_window_tt). At ss they were 5.2 and 12.2 ps (build/signoff/rel_window_ss). The 10 ps row `window_release_sweep` misses at N = 12. We then drove the divider's reset straight from the port, without the latch, in scratch decks of the window bench's netlist at tt (N = 12, band 5, vctrl 0.3395 V). Releases 10, 40 and 80 ps after the second edge gave 13.18, 13.19 and 13.17 ps. So the lateness comes from the ring's first period after the injected edge, not from the release, and the latch neither causes it nor can cure it. The same start released at the first edge, 3.2 ns after power-up, gave 8.2 ps because the bias was still settling, which is why the sweep takes every point at the second edge.

**The held pump bias drifts with the hold switch's leakage when hot.** The switched-capacitor reference now holds its bias while the reference is stopped (a timer on the reference edges opens the reference device's path to x and the filter's path to vgf). In the acquisition bench's block run at tt the up current stayed within 1.14% of settled over the 12 cycles after a 1 us stop (build/signoff/rel_acquire_tt). The same run in a scratch deck at ss held x 8 mV above its settled value at the end of the stop and gave a worst cycle of 3.2% (cycles 4 to 6 after the return), against 1.7% after a 100 ns stop, so the lvt switch from the reference device into x leaks about 8 nA at 105 C. An rvt or longer switch should cut it. The first version of the timer, with 6-fin discharge stacks, stopped the pdcp bench's bias settling run at ss in "timestep too small" on refin, and 2-fin stacks removed that. At ff the block run stopped the same way at 41 ns with a 5 ps step limit, and it ran through at 4 and at 3 ps (scratch decks, worst cycle 0.8% both, hold timeout 0.58 periods), so the bench repeats a stopped run at 4 and then 3 ps.

**Settling runs at N = 13 to 15, outside CI.** Each run took its band and free-ring fit at its own ratio in the settling deck, with the trim code, offset and reference buffer delay of the CI run of commit 65816dd at its corner (a settling-pair mode of the loop bench and a make target on branch loopn, not merged). The table gives what ran by the end of this work. The fast start at N = 14 ran on the deck before the preset fix, the others on the fixed deck. The slow start at N = 13 at tt had not finished, and the slow start at N = 15 was not run.

| N | corner | start | band | lock value (V) | first comparison (ps) | settled error (ps) | offset (ps) | travel | locked | run |
|---|---|---|---|---|---|---|---|---|---|---|
| 13 | tt | fast | 6 | 0.366 | -56.01 | 1.22 | 1.58 | 0.977 | yes | `build/loopn_n13_tt_fast` |
| 14 | ss | fast | 11 | 0.317 | -56.05 | 1.47 | 3.03 | 0.934 | yes | `build/loopn_n14_ss` |
| 14 | ss | slow | 11 | 0.317 | 47.99 | 4.83 | 3.03 | 1.033 | yes | `build/loopn_n14_ss_slow` |
| 15 | ff | fast | 7 | 0.319 | -55.59 | 2.15 | 0.95 | 1.016 | yes | `build/loopn_n15_ff_fast` |

**The slow start at N = 12 settles off the detector's offset (review finding M6).** A slow start at N = 12 was added to the loop bench on branch loopn, on the settling deck, with the band nearest 3.75 GHz at mid-rail and the start and lock value from the free ring in that deck at N = 12. At ss (run `build/loopn_n12_ss_fix`, with the trim code, offset and reference buffer delay of the CI run of commit 65816dd) the band was 8 and the lock value 0.390 V. The first comparison was 48.10 ps late, the error stayed inside the wide window and vctrl travelled 0.957 of the way, but the error over the spur window was 6.86 ps and still falling slowly (7.76 ps eight cycles before its end, 6.45 ps at the end), against the detector's zero-charge offset of 3.03 ps found at 0.35 V. The lock test allows 3 ps, so the run does not count as locked. This is the pump's balance away from mid-rail: the pdcp bench's curves put the zero-charge point near 2.3 ps at 0.35 V and 23 ps at 0.50 V at ss. The run costs about 13.5 CPU minutes a corner, and it waits for the pump repair and for CI time (`lock_n12`).

**The threshold and the window repairs together.** Both were built again on today's circuits and then merged on one branch (int, conflict-resolved). The merged state is kept as a patch, `doc/unmerged/repairs_and_threshold.patch`, which applies to commit 558c21d with `git apply`, so that it can be rerun as it was.

The threshold work follows the branch thr, with three changes. The code nets were slow, and that, not the sign bit's size, made the step across the sign bit. Code 0 measured right after code -1 read 6.8 ps early at ss and 0.9 ps at tt, which also capped the top of the range at +18 ps. The code buffers went to 48, 48, 48, 96 and 192 fins (c0 to c4) and a 72-fin predriver into a 288-fin buffer for c5, the decoupling to 72, 72, 144, 288, 690 and 1440 fF (and the same on the replica's h0 to h5), and the sign bit to exactly 32 units (768 fins). The nets then settle within 0.03 ps at ss and the weights add. Ntn and Nsn went to 10 fins to keep the LSB under 1 ps at ss, and the 40-fin fixed load Ntx was removed, because with a symmetric range it pushed the nominal need off centre. The pdcp bench's trim run also measures code -1 and then code 0 again (trim_sign_step_ps, trim_sign_step_added_ps, trim_settle_ps), and two project rows give the offset budget over seeds and its implied spur (static_offset_budget at most 3 ps, spur_over_seeds at most -35 dBc). Their mux term is the ring bench's branch mismatch over seeds recorded on the earlier branch (0.55, 0.70 and 0.45 ps at tt, ss and ff), typed into the bench and not measured by it. TRIM_BITS is 6 in the RTL, the fits and the loop and acquisition decks.

| pdcp bench on the threshold branch alone | ss (run thr_pdcp_ss) | tt (run thr_pdcp_tt) |
|---|---|---|
| static phase, worst of 8 seeds (ps) | 2.90 | 1.99 |
| static phase with doubled wire loads (ps) | 3.64 | 1.63 |
| trim cover margin (ps) | +2.00 | +1.51 |
| static phase at vctrl 0.24 and 0.43 V (ps) | 0.46, 0.70 | 0.45, 0.83 |
| seeds' `early` thresholds, mean and σ (ps) | -0.71, 1.17 | -0.49, 0.70 |
| trim range (ps) and LSB (ps) | -30.7 to +29.2, 0.95 | -28.9 to +27.9, 0.90 |
| step from code -1 to 0, measured and from the weights (ps) | 0.86, 1.02 | 0.85, 0.85 |
| offset budget (ps) and spur (dBc) | 4.08, -33.8 | 2.99, -36.5 |

ff was not run on that branch. The budget at ss misses because the worst seed's threshold (seed 5, -2.48 ps) still sets static phase, so a σ near 0.5 ps would be needed.

The window repairs follow the branch rep. The reset NOR's foot Ngn3 (4 fins, gate en) now sits on Ncrn (8 fins, gate holdb), and Ncrp (4-fin p, gate holdb) forces the arms' reset. The pdcp deck sets an `.ic` on every pump node, on y, kb, k and enb and on the detector's outputs, which removed the empty Csc's 10 mV pull on x. vbp still jumps at the first time point, because under `uic` the BSIM-CMG devices' internal nodes start at 0 V and take no `.ic`. On that branch alone every acquisition row was met at every corner (runs rep2_acq_tt, rep2_acq_ss and rep2_acq_ff: no count error, no short phase, longest window 0.37, 0.38 and 0.28 ps past the bound), the window bench held (lead 57.3, 44.9 and 64.0 ps, close 45.1, 63.2 and 35.5 ps), and the loop bench at ff with the slow start aimed at 56 ps again met every row (run rep2_loop_ff: first comparisons -56.42 and +55.97 ps, both runs locked, spur -42.6 dBc, model agreement 8.26%, 86.2 CPU minutes). The pdcp bench was not run on that branch alone.

On the merged branch the ring bench held at every corner (2.517 to 8.116 GHz and overlap 47.7% at tt, 2.180 to 6.426 GHz and 42.4% at ss, 2.801 to 9.666 GHz and 43.5% at ff, mux offset -0.62, -0.44 and -0.59 ps), the window bench held (lead 62.6, 51.6 and 68.3 ps, close 41.5, 60.4 and 31.1 ps at tt, ss and ff), and the logic bench passed its 26 cases with six trim bits. The acquisition bench met every row at tt and ff, but at ss one case read no first charge: a ring slow by half a lead at N = 16 met its first window 27.67 ps late and moved vctrl by only 0.031 mV, against 1.90 mV for the same case on the repairs alone (25.36 ps late) and the 0.25 mV floor (run i_acquire_ss, case n16_slow_0p5lead). At N = 12 the same case moved 1.49 mV, against 3.88 mV on the repairs alone. The waveforms that the bench saved show that the charge is there but late. Over the first window vctrl rose 2.43 mV by 4.5 ns on the merged circuits against 2.22 mV on the repairs alone, but it moved between 4.14 and 4.26 ns instead of 4.10 to 4.22 ns, and the bench reads the first charge 100 ps after `sel` falls (CHARGE_SETTLE, at 4.16 ns here). The threshold work's trim line is slower: the reference edge reaches the detector's clock 143.3 ps after the reference at ss against 115.4 ps on main (ref_to_clock_ps, runs thr_pdcp_ss and pdcp_draws_ss), so the pump's pulse comes about 28 ps later. The read must wait out the detector's own latency. The patch below therefore takes the first charge just before the next window opens (acquire_measure.charge_read, with a test whose charge arrives 110 to 200 ps after the close), but the acquisition bench has not been rerun with it. The loop bench reads its first charge after the phase step over a quarter period either side of the edge, which already covers the later pulse. This was found from the saved data after the runs were stopped. acquire_wrong_first_charges was met before, so the merge would fail CI, and it is not merged. The loop, pdcp and model runs on the merged branch were stopped unfinished to leave the machine to the final CI run (the model bench at tt had run out of its 45 minutes with 20 simulations on 8 cores).

**The pdcp bench's start transient came from its `uic` start.** The merged state was applied to main's commit 9d421ed on branch merge. Every deck of the pdcp bench except its calibration now starts from an operating point in which every node that no source drives is held by `.ic`: the pump's nodes at the seed's settled bias as before, and the rest at the last point of the calibration run, where the detector is idle between cycles (written by ngspice's `wrnodev`). The operating point then only solves the devices' internal nodes, which had started at 0 V under `uic`. In a scratch deck of seed 7 at ss, vbp started at 0.4435 V under `uic` against 0.367 V settled and now starts at 0.3670 V, and the bias moved 0.58 mV over the measured cycles against 1.30 mV. Three earlier forms of the start failed. An operating point found by source stepping alone (about 6 CPU s a deck) left the reference edge latch set, and one guessed from the nominal deck's own operating point left `bound` high, so in both the warm-up cycle pumped almost nothing (0.001 fC against 0.33 fC in the next cycle). A `.nodeset` guess from the idle point failed every attempt of seed 1's deck whose first code was -5 (run m_pdcp_ss, ended by hand), and with the first code held at 0 until 0.8 ns before the first edge it failed seed 1's first deck at tt (run m_pdcp_tt2, ended by hand), where gmin and source stepping both gave up. The calibration deck keeps `uic`, because its own operating point failed at tt and ff (run m_pdcp_tt).

With that start the pdcp bench ran through on the merged circuits. The run at ss (m_pdcp_ss2) had the calibration on its own operating point and the other decks on a `.nodeset` guess, a form that later failed at tt, and the run at tt (m_pdcp_tt3) had the start described above.

| pdcp bench on branch merge | ss (m_pdcp_ss2) | tt (m_pdcp_tt3) |
|---|---|---|
| static phase, worst of 8 seeds (ps) | 2.98 | 2.18 |
| static phase with doubled wire loads (ps) | 4.08 | 2.59 |
| largest bias move through a seed's run (mV) | 1.61 | 1.38 |
| trim cover margin (ps) | -6.70 | -3.42 |
| trim needed over seeds, mean and σ (ps) | -1.70, 8.91 | -2.62, 7.43 |
| seeds' `early` thresholds, mean and σ (ps) | -0.93, 1.27 | -0.68, 0.84 |
| offset budget (ps) and spur (dBc) | 4.15, -33.65 | 3.18, -35.97 |
| static phase at vctrl 0.24 and 0.43 V (ps) | 0.69, 0.52 | 0.77, 0.55 |
| loss of reference: vctrl move in the first missing window, and a period after it (mV) | 9.68, 0.022 | 8.99, 0.019 |
| bench CPU, full copy and doubled-wire copy (minutes) | 46.0, 23.6 | 42.2, 20.7 |

The trim cover and the offset budget miss at both corners, and the spur at ss. On the threshold branch alone the trim cover was +2.00 ps at ss (run thr_pdcp_ss); the window repairs' devices in the copied mux and the detector draw new values for every device after them, which likely explains the wider spread here (seed 5 at ss settles at codes 14 and 15). The bench's CPU is a third above main's (32.4 to 34.4 minutes in the CI run of commit 558c21d), mostly in the 40 seed decks after each seed's first run (1075 of 2760 CPU s at ss, about 27 s each), and no cut was made.

The acquisition bench read each case's first charge just before the next window opens, and met every row at every corner (runs m_acquire_tt, m_acquire_ss and m_acquire_ff). The case at ss that read 0.031 mV before (n16_slow_0p5lead) now reads 2.44 mV.

**The merged circuits in the loop bench.** Branch merge was then merged with the loop bench's reduced fit (branch integ, commit 63c958e) and the loop bench run at ff and ss. At ff (run i_loop_ff) both starts locked from first comparisons of -56.16 and +56.08 ps, with the slow start aimed at 56 ps again, travels of 0.982 and 1.050 and settled errors of -1.94 and -1.72 ps against an offset of -0.79 ps at code -8. The whole run counted every cycle, and model agreement was 18.91%, but the spur was -35.86 dBc against -55.25 dBc on main (run c1_loop_ff), and the bench took 75.2 CPU minutes. The spur's cause was not traced. At ss (run i_loop_ss) the fast settling run stopped at 22.59 ns in "timestep too small" on the branch current of the ideal source that holds `preset` low, which is review finding N5 (`n5_preset_source`) now met at N = 16. The pdcp bench at ff was stopped unfinished, the loop bench at tt and the model bench were not run on the merged circuits, and the pdcp and acquisition benches take 42 to 46 and 13 to 14 CPU minutes a corner there. The merge therefore stays out of the design. `doc/unmerged/repairs_and_threshold.patch` holds branch merge as a patch against this main (it applies with `git apply`), and the next attempt should start with the preset source of N5 and the ff spur.

**What the two patches hold, to redo them if they no longer apply.** The release patch (branch release) draws the retime latch and the bias hold as the branch rel paragraph above lists them, with three changes: the switch from the reference device into x is rvt at l = 40n (0.73 nA at 105 C and 0.33 V against 10.0 nA for the 4-fin lvt one), `track` rises a period and a half after the ref_clk edge that launches the release (half a period after the edge that takes it, because a whole period would race the detector's fb arm), and PUMP_WAIT is 0, because the up current is within 1% of settled in the first cycle after a stop. The pump's start state takes the hold switches' inner nodes xs and vgr, the loop bench's release probes stop after the edge that now takes the release, and the acquisition bench reads the hold timeout on the stop only, because at ff the first discharge after the return cannot empty the timer node and the hold opens once for 35 ps. Its window and acquisition runs (rel2_window_*, rel2_acquire_*) met every row at every corner. The standby patch (branch standby) ties `vm` to `vrep` through a 1-fin rvt transmission gate (Nhn, Nhp) that is on while `preset` is low, gives cpump and filter a `vrep` port with Cw_vrep in licspine.sp, adds `benches/standby.py`, which holds vctrl with a source and reads the holding current after 192 reference cycles (a free vctrl over 100 us would take about 2 CPU hours a deck), and a 40000-cycle `HOLD_TIMEOUT` on `pclk` that clears `keep_vctrl`. Its one run (sb2_ss) gave -6.70 mV in 100 us at ss from 0.43 V.

**The merge landed, and the spur rose to about -36 dBc.** The N5 stop went away with `preset` held through 1 kΩ, and the acquisition, window, ring and pdcp benches held every row that they met before at every corner (runs m3_acquire_*, m3_window_*, m3_ring_*, m3_pdcp_*). The loop bench locked at tt and ff with both starts aimed 56 ps off, but at ss (run m3_loop_ss) the slow start, later than the 52 ps lead, kept its own cycles until the pump had pulled it in: its error grew to 114 ps, came back through zero and was inside the `wide` window only 15 cycles after the first comparison, so the bench's hold test over the last 8 of 16 settling cycles failed. The settling runs now get 24 cycles (run m4_loop_ss). The fast start at ss was also slower than before (-16.9 ps eight cycles after the first comparison against -13.2 ps), because the wider fb buffer moves the lock value to 0.347 V, where the band's slope is 5% lower.

The whole run at tt gave a spur of -36.37 dBc against -53.89 dBc before (run m3_loop_tt, against the CI run of commit a74d2b5). The mux output's edges over the spur window ramp by -0.19 ps a cycle and jump back by 2.8 ps at each injection. The loop settles with the ring's edge 1.0 ps ahead of the reference at the mux, where `early` puts it, but the injected edge leaves the mux 18.9 ps after the reference, about 2 ps later than the ring's own edge would have, so each injection moves the edge by about 3 ps. Before the merge the loop settled with the ring's edge 1.3 to 2 ps behind the reference and the injected edge 17.4 ps after it, which left about 0.2 ps. The handover gate's extra series device (`bl | arm` in the reference branch) is the likely source of the slower reference branch near zero error, which the ring bench, injecting 5 and 10 ps either side, does not show (mux offset -0.6 ps there). The cure is to put the `early` threshold, or the trim's target, where the injected edge matches the ring's own, which needs a detector and mux revision and a rerun of the pdcp and loop benches at every corner. It was not done this time.

**The release and the standby hold merged on one branch.** Branch land merges release and then standby onto main, with the planted faults' context moved past the retime latch. The loop bench locked at every corner (runs land_loop_tt, land_loop_ss and lead_loop_ff), with spurs of -36.00, -36.28 and -35.56 dBc and a model agreement of 6.00% at tt and 10.24% at ff. The pdcp bench met every row that main meets at ff (run lead_pdcp_ff, static phase 1.76 ps, offset budget 2.91 ps). At ss the step fit stopped in the model fits' range deck on "timestep too small" at refin, so the agreement was not measured there, and at tt the pdcp bench stopped on seed 2's bias run, on the reference's vr node (run lead_pdcp_tt). Both decks ran through at a 5 ps step limit, and the patch repeats a stopped run there. With that retry the pdcp bench at tt (run lead_pdcp_tt2) met static phase at 2.87 ps and the trim cover at +12.35 ps, but its offset budget came to 4.19 ps and the implied spur over seeds to -33.58 dBc, which main meets at tt (-35.15 dBc).

The pdcp bench at ss (run land_pdcp_ss) met static phase at 3.92 ps and the trim cover rose to +10.79 ps, but the draws are new, because the hold's devices come before the pump's switches. Seed 8's settled bias moved 10.9 mV over the last quarter of its settling run, against 0.004 mV on main. Its hold timer crossed before the next reference edge once every cycle, so the bias loop was open 4.4% of the time. The timer's source Nhc is a single fin at l = 40 nm near threshold, where its mismatch moves the fill current by tens of percent. With four fins at l = 160 nm (same W/L) seed 8 showed no hold rise, and the nominal timeout at ss went from 0.66 to 0.59 periods (scratch decks). That change is not in the patch, because no bench has been run on it.

The standby bench missed its drift row at every corner (8.19, 7.78 and 12.53 mV in 100 us at tt, ss and ff, runs land_standby_*), with the replica reading up to 74 mV below vctrl. Its start leaves the hold's new nodes xs and vgr at 0 V, and starting them from the guesses for x and vg stopped the deck on "timestep too small" at preset. The window, acquisition and model benches were not run on the merged tree. To take it up again, apply the patch, resize Nhc, mend the standby bench's start, and run every bench at every corner.

## Phase detector, pump and filter

**Operating point diverged.** The detector's keepers and reset loop together with the pump had no converging operating point. Every bench that holds them starts with `uic` and `.ic` on the detector arms, the filter's switch nodes and the pump's bias nodes, which a short idle run works out at each corner.

**Trim line 12 ps faster than its replica.** The MOS loads kick their weakly driven code nets on every edge, while the replica's nets were tied to the rails. The replica's nets are now driven by copies of the code buffers.

**Feedback arm never fired.** The replica line narrowed the gated feedback pulse to about 20 ps. `sel` now reaches the gate through two inverters.

**Up and down overlapped by 120 ps.** The reset went through four stages of sram devices. It is now one NOR gate with `en`.

**`early` wrong for large errors.** A flop's setup offset, and the wrong sign once the feedback led by more than the window. The samplers now latch both edges and decide with a mutex.

**Sampler thresholds spread ±7 ps over seeds.** 1 and 2-fin devices. 4 fins in the input gates, latches and mutex bring it to about ±4 ps.

**Replica node 150 mV off vctrl on mismatch seeds.** A compensated amplifier slewed too slowly and its sources left the amplifier's range. A diode-load amplifier with the replica node as the dominant pole and lvt sources hold it.

**Trim not monotonic from code -1 to 0.** The sign bit's weight depended on how hard its code net was kicked. Decoupling, stronger code buffers and an 84-fin sign bit fixed it.

**Detector and pump decks stopped on "timestep too small".** With a 50 ps step limit, the step on which every edge latch and mutex resets at once failed after a long quiet stretch, under trap and gear alike. The pdcp bench limits the step to 5 ps with trap, then retries gear at 5 ps and trap at 2 ps.

**Port calibration 200 ps off at ss with doubled wire loads.** The reference buffer lagged by more than half the feedback clock's period, and the calibration paired edges by nearness. Each port is now timed against its own source edge.

**No late `wide` edge found up to 21 ps at ss.** The window is two gate delays and widens at ss. The window search runs a coarse ±38 ps grid and then a fine run.

**Feedback arm never fired at ss with doubled wire loads.** After the input gates were widened to 8 fins, the ring's 3-fin fb buffer gave a 60 ps edge, `sel` closed mid-edge and the weak seld device could not finish the pulse. The input gates are 6 fins, the seld devices 2 fins and the trim line's input inverters 8 fins.

**`early` and `wide` stuck high on some seeds.** The 2-fin clear-pulse driver could not clear the widened edge latches. It is now 8/4 fins with a 4-fin rc inverter.

**Larger pump mirrors did not narrow the offset spread.** The amplifier's 1-fin diode loads let vrep sit off vctrl, and the p and n nodes shared charge with vctrl at every switch edge. The loads are now l = 320 nm.

**A seed's trim search alternated between two code pairs.** Votes within noise of the threshold alternate, and the search gave up after 5 tries. It now stops on a repeated pair and keeps the codes that straddle the threshold.

**Static phase of 37 to 104 ps, with most seeds at trim code -16.** After the detector's lines were moved onto the edge latches, the pdcp bench put five of eight seeds at the end of the trim at each corner. The change itself was not the cause: the same deck with the old detector plus two unconnected devices gave the same broken seed, because every added device shifts the mismatch draws of all the devices after it, the pump's among them. The cause was the bench. Every seed started from the nominal pump bias, and the pump's switched-capacitor reference (1 pF on x) takes hundreds of ns to settle, so in a seed whose reference amplifier sits off by tens of mV, vbp and nb were still moving by 4 to 5 mV a reference cycle through the runs that measured it (x 0.302 to 0.278 V over 16 ns in seed 2 at ss). The up and down pulses each carry about 1.2 fC, so a few percent of drift between cycles moved the net charge by about 0.05 fC, more than 2 ps of error, and the charge looked flat against the error. Each seed's pump now settles first, alone and disabled, for 410 ns in a small deck (about 10 CPU seconds), and its bias starts every run of that seed. The pump is the first device with mismatch in both decks, so both draw the same values; the settled bias held within a few mV through a following run of the whole detector and pump, and the charge of five equal cycles then agreed within 0.004 fC.

**The doubled-wire offset at ss rested on a long extrapolation.** In run `s3_pdcp` the code-0 offset with doubled wire loads at ss came out at -12.1 ps from two cycles at +0.9 and +3.9 ps, a line extended 13 ps past its points. `settled_points` now measures any root that falls outside its two cycles once more about itself, and stops the bench if the second root moves by more than the cycles' span; for the doubled-wire point, on which no row rests, it prints the two roots and `offset_wire2_settled = 0` instead of a figure. The first run with this check (tt, the stretch copy at `wire_scale` 2, whose inner point doubles the loads again) found no settled point: -19.4 ps, then -24.6 ps about it. At ss the doubled-wire point came out at -14.2 ps measured about its own root (run `s4_pdcp`), so the move is -16.8 ps, not the -14.7 ps of the extrapolation. The seed runs now also probe the pump's vbp and nb and stop if either moves by more than 5 mV through a run, because a seed whose settled bias did not belong to its deck's draws would otherwise pass on a drifting pump.

**The pump's zero-charge point still moves with vctrl over the lock range.** Held at the ends of the lock range (0.24 and 0.43 V) and at mid-rail, the pdcp bench's own curve deck at tt put the zero-charge point at 9.68, 2.62 and 5.49 ps (run `bench_base_tt`), against a goal of 1 ps about the mid-rail value. The sources and the replica loop are not the cause at tt. The pump alone, driven by ideal up and down pulses with a 30 ps overlap and 10 ps edges, gave 2.05, 1.59 and 1.67 ps at tt with equal currents within 1% (scratch deck `base`), and 1.80, 1.72 and 2.77 ps at ss. At ss its high end fails first: at 0.50 V the zero-charge point is 8.69 ps, the up current 17.8 µA against 19.9 µA down and `vrep` 35 mV under vctrl, so the p source runs out of headroom there. The move in the bench comes from the detector's real switch drives, which rise and fall in about 20 ps within a pulse of about 45 ps. The transmission gates then likely conduct for a time that depends on vctrl, because the down switch's n device has the n node as its source, about 40 mV under vctrl, while the up switch's n device has vctrl itself, and the reverse holds for the p devices. The p and n nodes also swing by 50 to 150 mV while both switches of a pair are off. The following changes were tried at tt in the same curve deck, each with the zero-charge point at 0.24, 0.35 and 0.43 V:

| change to the switches | 0.24 V (ps) | 0.35 V (ps) | 0.43 V (ps) | run |
|---|---|---|---|---|
| none (8-fin rvt gates) | 9.68 | 2.62 | 5.49 | `bench_base_tt` |
| all 16 fins | 14.92 | 11.11 | 12.95 | `bc_w16_tt` |
| all 4 fins | 6.86 | -2.05 | 0.44 | `bc_w4_tt` |
| all lvt | 10.09 | 7.39 | 7.96 | `bc_lvt_tt` |
| all slvt | 10.38 | 8.75 | 9.27 | `bc_slvt_tt` |
| all slvt, 4 fins | 7.17 | 4.46 | 5.02 | `bc_slvt4_tt` |
| slvt, gates to `vrep` 4 fins | 8.51 | 6.82 | 7.06 | `bc_sdum4_tt` |
| slvt, gates to `vrep` 16 fins | 13.12 | 12.28 | 12.42 | `bc_sdum16_tt` |
| slvt, gates to vctrl 4 fins, to `vrep` 8 | 8.94 | 6.59 | not run | `bc_s4d8_tt` |
| slvt, gates to vctrl 4 fins, to `vrep` 16 | 11.67 | 9.46 | not run | `bc_s4d16_tt` |
| half-size dummies on vctrl driven in antiphase, 4 or 8 fins | 9.65 | 2.43, 2.33 | 5.26, 5.32 | `bc_d4_tt`, `bc_d8_tt` |
| replica amplifier offset of -8 mV on Nb2 | 11.75 | 4.58 | not run | `bc_off8_tt` |

Low-threshold switches with large gates towards `vrep` are flat within 0.84 ps over the range, but they move the mid-rail point by about +10 ps, and that would undo the trim's recentring and use up most of its range. Dummy switches on vctrl change nothing, because a device with both ends on vctrl takes its channel charge back within the same cycle. The amplifier offset moves the up current against the down current, 0.35 ps per mV. No change was kept, so the pump is today's, and the trim absorbs the move at each end of the range. A pump that holds its balance over the range likely needs switch drives whose edges do not depend on vctrl, for example current-steering switches driven from a reduced swing with make-before-break overlap, or a replica that copies the switch pair's on-state drop as well as the source voltage. Neither was built.

## Control logic

**The trim cycled over three codes and never settled.** In the logic bench at tt, power-up 3% and 6% slow never locked: the trim walked -2, -3, -4, -3, -2 and so on, and the rule of two reversals in a row never held. The loop needs several cycles to follow a trim step (its error moves by about 1 - g a cycle), so the first 8 to 10 of the 16 votes after a step still showed the old code and voted it back. The 6 samples after each step are now left uncounted (`TRIM_BLANK`), and every logic case passes. With 8 uncounted samples the 6% cases walked from code 0 to -7 and ran out of the 2 µs before lock, six codes (about 3.7 ps) from the nominal code -1. Their lock vctrl lies away from mid-rail (0.38 V in the 3% case), where the pump's zero-charge point has moved (`static_phase_range_ends`), which we take to be the cause. This was not traced further.

**Relock at ss took 44.9 cycles against 40.** The wake from standby preset vctrl to mid-rail, 29 mV above its lock value at ss, so the ring started 2% fast and its first error was -67 ps, which took about 10 cycles to pull in after the pump wait. The filter holds vctrl through standby, so the wake now keeps it (`keep_vctrl`), and relock takes 28 to 29 cycles at tt and ss (model bench Params of commit 004387b, cosim sweeps on this RTL). The flag crosses from `pclk` while `ref_clk` restarts, and a first version decided the preset on the first cycle out of reset, where the synchroniser still held the old value, so N = 12 at ss still got the preset. The preset is now decided 4 cycles later.

**A fast-side pick of the last band made the trim walk too long.** At ff the search leaves N = 12 at band 2, 1.9% slow, and the first error of about +70 ps stalls the ring (`cold_lock` in `signoff/pending`). Keeping the slower of the two last bands only when it counts fast, so that every first error is early, made 11 of 26 logic cases fail at tt: the loop then locks at a lower vctrl, where the pump's zero-charge point is further off, and the trim walked 10 codes and ran out of the 2 µs. The nearest band stays.

## Model bench

**The pump recovery run stopped in "timestep too small" at ss and ff.** With a 100 ps step limit through the 1 µs stop, ngspice stopped on `refin` within the first cycles at ff and near 17 ns at ss. Tanh reference edges in place of PWL corners, trtol at its default, 30 fF on `refin` and a 20 ps limit each still failed at ss (20 ps held at ff). A 5 ps limit held, at about 3 CPU minutes a corner. The cause was not found.

**The 5 ps step limit of the pump recovery run came from the reference buffer.** With `refin` driven straight from the source (no 50 Ω and 10 fF) and a 50 ps limit, the run still stopped at 1.27 ns at ss, on the buffer's input stage (`xrefbuf.n1`). With the pump clocked by an ideal reference, as in the pdcp bench's seed bias runs, a 20 ps limit held through the 1 µs stop at tt, ss and ff, and the recovery shares moved by at most 0.0012, 0.0002 and 0.0019 there, in about 25 CPU seconds in place of 130. A 50 ps limit held at tt and ss but stopped at 24 ns at ff, on the pump's own reference node (`xcp.vr`). That form was used for a while and then taken out (see below).

**The correction runs did not need the detector, pump and filter.** With the pump asleep and vctrl held, these blocks only load `ref`, `fb` and `sel`, and the window bench's netlist carries their input loads. The full sweep of 25 windows on that netlist at tt came within 0.3 ps of the acquisition netlist's residuals from -243 to 38 ps and within 0.6 ps along the late line, with the bound at 569.8 against 570.1 ps, in 326 CPU seconds against 657.

**A pump curve cut to 8 points stopped the model's lock at tt.** Each cycle of the curve deck carries up to 0.03 fC of the cycle before, so with the points -60, -30, 0, 2, 4, 8, 30 and 60 ps the zero-charge error at 0.35 V moved from 1.65 to 1.39 ps against an early threshold of 1.84 ps. With that curve in place of the full one in the typical Params, the model settled within 1 to 3 ps of the reference at N = 15 with the trim stepping between codes -2, -1 and 0, and the lock, which waits for a trim without a step, never came (cold lock and relock inf, bandwidth 18.08 against 17.54 MHz). The curve keeps all 13 points. Lock in the model depends on a few tenths of a picosecond here.

**The pump's Csc drawn a decade high did not move a model row.** With Csc at 460 fF in place of 46 fF the pump's charge slope rose only 1.56 times, because the switched-capacitor reference saturates, and the bandwidth stayed at 29.9 MHz against 31 at tt. That slip is not kept as a fault. The filter capacitor drawn at 0.12 pF in place of 0.25 pF takes the bandwidth to 47.8 MHz at tt and is the model row's fault (`tests/faults/filter_cap_low.patch`).

**The pump recovery run stays on the reference buffer.** A cheaper recovery run drove the pump's ref from an ideal source with a 20 ps step limit (shares within 0.002 of the buffered 5 ps run, branch modelcost). It was taken out again after the CI run of commit a74d2b5, because it loosened the step limit and dropped the buffer from a bench whose clock should come through a real source. With the buffer and 5 ps back, cold lock, relock and bandwidth are exactly those of the CI run at every corner (runs c6_model_tt, c6_model_ss and c6_model_ff).

**The model bench's CPU could not be halved without moving its rows.** The bench took 20.26, 18.93 and 26.55 CPU minutes at tt, ss and ff in the CI run of commit 11de1c6, against 10. Each tuning vctrl and each pump-curve vctrl is a deck of its own, so we tried dropping them on that run's Params files and ran the rows again, with no new simulation. Every one of them moved a row by more than 2%, so none was taken.

| points dropped | tt | ss | ff |
|---|---|---|---|
| tuning at 0.15 V | bandwidth 20.247 MHz (+18%) | bandwidth 11.649 (+8.5%) | not run |
| tuning at 0.55 V | bandwidth 15.570 (-8.9%) | no change | not run |
| tuning at 0.15 and 0.55 V | bandwidth 18.345 (+7.3%) | bandwidth 11.649 (+8.5%) | not run |
| tuning at 0.25 and 0.45 V | bandwidth 20.299 (+19%) | bandwidth 11.558 (+7.6%), cold lock 1.7404 | not run |
| pump curve at 0.22 V | bandwidth 19.087 (+12%) | bandwidth 11.300 (+5.2%), cold lock 1.6092 (-7.9%) | not run |
| pump curve at 0.48 V | cold lock 1.7468 (-7.5%) | no change | not run |
| the late correction run's last two windows | no change | no change | cold lock 1.9612 (-3.3%) |
| the late correction run's last window | no change | no change | no change |
| the 1500 ps release run | no change | no change | no change |

The late correction run now stops after its 320 ps target, and the model's trim run leaves out the pdcp bench's trailing codes -1 and 0, which only check the sign step. Both cuts remove cycles at the end of a deck, so every kept figure is unchanged (runs mcpu_2_tt, mcpu_2_ss and mcpu_2_ff, doc/cosim.md). Together they save 0.37, 0.27 and 0.20 CPU minutes at tt, ss and ff at CI's load. The 1500 ps release run moved no row, but it was kept, because the logic bench's `late_release` case releases 1.2 ns after the edge and needs that point in any Params refitted from this bench. KLU in place of Sparse 1.3 made no difference on the trim deck at tt (44.41 against 44.35 CPU seconds). At ff eleven detector and pump-curve decks stop in "timestep too small" under trap about 170 ps after the reference source's falling edge and are rerun with gear, which costs 15.0 of the 26.55 minutes there. That cause was not found.

**The stops at ff come from refin's tight tolerance.** At ff eleven of the model bench's detector and pump-curve decks stop in "timestep too small" under trap and are rerun with gear, 15.0 of its 26.55 CPU minutes (run mcpu_2_ff), and a third of the pdcp bench's decks do the same. The scan deck of that run stops at 2.98 ns, about 170 ps after the reference source falls, in 6 CPU seconds, so we tried its first 3.6 ns alone (scratch decks, build folder /work/scratch/ts, not kept). It still stopped with itl4 = 100 and with a tighter abstol. It ran through with reltol at its default (the decks set 1e-4), with chgtol at 1e-16 (at 1.6 times the CPU), with 100 fF in place of the 10 fF on refin (5.5 CPU seconds), and with a 5 ohm source in place of 50 ohm. So the stop sits on refin, a node held near 0 V through 0.5 ps of RC, where reltol = 1e-4 leaves only vntol. A reference pad modelled with a realistic input capacitance would likely end the retries at ff, but it changes every bench's stimulus, so it needs each bench's rows checked within 2% at every corner before it is taken. It was not taken this time.
