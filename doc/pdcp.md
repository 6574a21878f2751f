# Phase detector and charge pump

The detector (`circuits/pd.sp`) compares the reference edge with the one feedback edge that `sel` lets through each reference cycle. Both inputs reach it through the same two-inverter buffer, the ring's fb buffer on the feedback side and its copy in `circuits/licspine.sp` on the reference side. Each input gate sets an edge latch that clocks its own TSPC arm, the two arms drive the up and down switches of the pump (`circuits/cpump.sp`), and a NOR of the arms resets both after about 30 ps. The reference arm is clocked through a trim line of binary MOS loads, and the feedback arm through a replica of that line held at code 0, so the trim code moves the reference edge against the feedback edge.

Two samplers report to the logic. `early` is asserted when the feedback edge came first, and `wide` when the error is beyond a window of two gate delays, about -12 to +14 ps at the typical corner and -17 to +22 ps at ss. They take the edges before the trim line, so the trim moves the pump's zero-charge point but not the point where `early` changes. The automatic trim steps the code on the majority of 16 `early` votes, so it settles with the zero-charge point on the `early` threshold, and the static phase error after trim is the distance of the `early` threshold from zero, plus up to one LSB.

| port | direction | function |
|---|---|---|
| ref | in | reference, behind the copy of the fb buffer (`refpd` in the loop) |
| fb | in | feedback, behind the ring's fb buffer |
| sel | in | select window from the divider |
| trim0..trim5 | in | signed trim code, two's complement, trim5 the sign |
| en | in | enable, reset held while low |
| up, upb, dn, dnb | out | pump switch gates |
| early, wide | out | sampler outputs to the logic, captured after the reference edge |

## Feedback gate

The feedback gate is an AOI, fb and (`sel` or `seld`), where `seld` is `sel` behind two slow inverters. It opens on `sel` itself, so a short lead of `sel` over the feedback edge cannot time the feedback arm. It closes on the later of `sel` and `seld`. The reference gate is the same AOI with `en` on both select inputs.

Each gated edge sets an edge latch, and the latches, not the gated pulses, drive the trim line and its replica, so both arm clocks stay high until the clear after the reference falls. A feedback edge late in the window leaves only a short pulse, because the injected edge pulls the ring's fb down half a ring period after it: 33 ps at ff for an edge 47.6 ps late, which the replica line used to narrow to a runt that never fired the arm. The latches are held in clear while `en` is low, so a feedback pulse in a select window while the detector sleeps leaves no stale edge for the first comparison after its wake. The `seld` devices are single-fin and long, so whether `seld` has risen by the feedback edge changes the gate's delay very little.

## Pump

The pump steers two 20 µA sources between `vctrl` and a replica node `vrep`. An amplifier holds `vrep` on `vctrl` through the p-side bias, so in the idle state the main sources are balanced against each other through `vrep`. The pump current comes from a switched capacitor of 46 fF clocked by `ref`, so Icp/C does not move with the passives' spread. The main sources and the replica branch are equal copies, long and wide for matching, and the amplifier's inputs and loads are long to keep its offset small. An amplifier offset moves `vrep` off `vctrl`, and the p and n nodes then share charge with `vctrl` at every switch edge, which the budget below shows as the amplifier's share.

## Offset budget

The static phase error depends only on the `early` threshold, but the trim must reach the zero-charge point of every seed, so both are budgeted. Each figure below is the shift for a threshold offset of 30 mV on one device with all other mismatch off, at the typical corner at code 0 (a scan in which the threshold is read from the crossing of the two latched edges). The sensitivities were scanned before the resizing that followed them, and σ is that of the final size. The share is of the sum of squares in its column.

| pair (ref side / fb side) | final size | σ (mV) | zero-charge offset (ps/mV) | `early` threshold (ps/mV) | share, zero | share, threshold |
|---|---|---|---|---|---|---|
| arm output driver Nu9 / Nd9 | 12 fins | 9.2 | 0.12 / 0.07 | 0 | 22% | 0 |
| trim line driver Ntn / replica Nsn | 12 fins | 9.2 | 0.10 / 0.07 | 0 | 18% | 0 |
| arm reset Nu3 / Nd3 and precharge Nu4 / Nd4 | 8 fins | 11.3 | 0.06 / 0.05 and 0.05 / 0.03 | 0 | 16% | 0 |
| input gate Nrn1 / Nfn1 | 6 fins | 13.1 | 0.05 / 0.04 | 0.05 / 0.04 | 11% | 35% |
| arm clock inverter Nckrp / Nckfp | 12 fins | 9.2 | 0.07 / 0.06 | 0 | 9% | 0 |
| trim line input Nrup / Nfup | 8 fins | 11.3 | 0.05 / 0.05 | 0 | 8% | 0 |
| arm evaluate Nu5 / Nd5 | 12 fins | 9.2 | 0.06 / 0.05 | 0 | 7% | 0 |
| latch set inverter Nrsp / Nfsp | 8 fins | 11.3 | 0 | 0.04 / 0.04 | 0 | 21% |
| edge latch pull-ups Nlrp1, Nlrp2 / Nlfp1, Nlfp2 | 12 fins | 9.2 | 0 | 0.04, 0.03 / 0.04, 0.03 | 0 | 28% |
| edge latch pull-down Nlrn3 / Nlfn3 | 6 fins | 13.1 | 0 | 0.03 / 0.03 | 0 | 15% |

Sensitivities below 0.008 ps/mV are within the scan's numerical noise and are counted as zero. Scaled to the final sizes, the detector alone gives σ of about 2.7 ps on the zero-charge offset and 1.3 ps on the `early` threshold.

The pump's devices came out small in that scan, because the old output drivers gave a steep charge curve near zero that hid a charge offset. With the stronger drivers the curve's slope near zero is the pump current, and the pump then showed the largest share. We then measured the spread by groups, with mismatch on one group and off elsewhere, over seeds 1 to 8 at the typical corner. These runs had the final sizes except for the input gates (8 fins) and the trim line inputs (4 fins), which changed last so that the fb buffer could still drive the gate at ss with doubled wire loads:

| group | spread of the zero-charge offset, σ over 8 seeds (ps) |
|---|---|
| pump amplifier (Nb1 to Nb5), before its loads were lengthened | 2.8 |
| pump sources (Nps, Npr, Nns, Nnr) | 2.0 |
| pump reference (Na1 to Na4, Nr1, Nm1, Nm2) | 1.6 |
| detector arms (Nu, Nd) | 1.5 |
| trim and replica lines with their drivers | 1.3 |
| input gates and latch set inverters | 0.8 |
| pump switches | 0.7 |
| up and down drivers | 0.7 |
| code buffers, reset gate | under 0.1 |

In the same runs the `early` threshold's spread was 0.8 ps (σ over seeds 1 to 8) with mismatch in the detector alone and 1.2 ps with mismatch in the loop's two buffers alone (read from the crossing of the latched edges). The ring's 3-fin fb buffer and its copy in the upper level now set the larger part of it, and they are not part of this block.

## Trim

The trim line is six bits of MOS loads on the reference arm's clock, a 24-fin unit on a 10-fin driver, with an LSB of 0.90 ps at tt and ff and 0.95 ps at ss and a range of about -30 to +29 ps. Each code net is driven by a wide buffer and decoupled, so it settles in the 0.8 ns that the pdcp bench gives a code change. The weights then add, the sign bit is exactly 32 units, and the step from code -1 to code 0 is one LSB (0.85 and 0.86 ps at tt and ss in runs thr_pdcp_tt and thr_pdcp_ss, 0.87 ps at ff in a scratch deck). With the buffers of the earlier rebuild the nets settled only partly at ss, so code 0 read 6.8 ps early right after code -1, the top codes reached only +18 ps, and the step across the sign bit was lost. The trim must cover the zero-charge offset minus the `early` threshold over seeds and corners.

## Offset budget over seeds

The spur that the static offset implies is budgeted over the bench's seeds as the worst seed's static phase after trim, half an LSB for the dither between two codes and the mux's own branch mismatch. The bench measures that mismatch itself from runs of the ring alone at band 8 (`ring.mux_offset`), a free run and two injections 5 ps either side of the ring's edge for each seed and once without mismatch, and takes the largest move of the mux's offset from the mismatch-free value. At tt and ss it is 0.87 and 1.06 ps around -0.73 and -0.96 ps (runs m3_pdcp_tt and m3_pdcp_ss), and the nine ring pairs cost about 3 CPU minutes a corner. Budgets of 3.50 and 4.47 ps follow, -35.15 and -33.01 dBc.

## Lock vctrl range

Lock can sit anywhere in the part of a band's fine range that the band search leaves, so the pump must be balanced over that part and not only at mid-rail. The search presets vctrl to vdd/2 and keeps the band whose count of `div` over 64 reference cycles is nearer 64, which puts the boundary between two bands half-way between their frequencies at the preset. A count can be one edge off on each of the two bands, and that moves the boundary by 1/64 of the target either way. `benches/lock_range.py` takes the ring bench's tuning table (16 bands at vctrl 0.20, 0.35 and 0.50 V), fits a parabola through each band's three points, finds the span of targets between 3.75 and 5.0 GHz that the search can leave on each band, and solves for the vctrl at which the band runs at either end of that span. It never extrapolates past the table.

| corner | lowest lock vctrl | highest lock vctrl | lock vctrl at N = 12, 13, 14, 15, 16 (nearest band) |
|---|---|---|---|
| tt | 0.289 V (band 9, 4.482 GHz) | 0.416 V (band 8, 4.624 GHz) | 0.338, 0.371, 0.348, 0.341, 0.342 V (bands 5, 6, 8, 9, 10) |
| ss | 0.243 V (band 13, 4.784 GHz) | 0.430 V (band 12, 4.936 GHz) | 0.297, 0.325, 0.313, 0.349, 0.308 V (bands 9 to 13) |
| ff | 0.310 V (band 7, 4.649 GHz) | 0.429 V (band 6, 4.797 GHz) | 0.388, 0.370, 0.384, 0.401, 0.351 V (bands 2, 4, 5, 6, 8) |

The runs are `pump_ring_tt_0p70v_25c`, `pump_ring_ss_0p665v_105c` and `pump_ring_ff_0p735v_0c` (`signoff sim signoff/licspine.toml ring --corner X`). Over the three corners lock therefore lies between 0.243 and 0.430 V, and the pdcp bench takes 0.24 and 0.43 V as the ends of the range (`RANGE_ENDS`). The reference is exactly N times 312.5 MHz, so at one corner lock sits only at the five values in the last column, but the range is kept for any target because the ring's frequency moves with temperature and mismatch between the corners. With doubled wire loads the same tables give 0.222 to 0.437 V, which the range does not cover.

## Testbench

`benches/pdcp.py` runs one corner. Its ports are the two nets that the ring's mux compares, `ref` from the reference buffer and `fbi` from a copy of the ring's sharpener, and the error e is the rising `fbi` edge minus the rising `ref` edge. The buffers and wire loads between those nets and the detector are copied line by line from `circuits/ring.sp` and `circuits/licspine.sp`, so the bench follows the loop. Each reference cycle of a run has its own e and trim code, and the pump charge is integrated over a reference period into `vctrl` held by a source.

| run | what it gives |
|---|---|
| settle | the pump's bias after 24 idle reference cycles, the start of every other run |
| curves at vctrl 0.20, 0.35, 0.50 V | pump current, up and down mismatch, dead zone, `early` threshold, power |
| trim | the delay to the reference arm's clock at the codes that give each bit's weight |
| window | the e at which `wide` turns on, late and early, without mismatch, from a coarse grid to ±22 ps (further only on a side whose edge lies beyond) and a fine run |
| offset | the zero-charge offset at code 0, and the select window's lead and close in its last cycle |
| wire2 | the same with `wire_scale` doubled by a `.param` after the header |
| seed bias | each seed's pump bias after 128 idle reference cycles (410 ns), the pump alone and disabled in a small deck, the start of that seed's runs, and its drift over the last quarter (`seed_bias_drift_mv`) |
| seed aim | each seed's port offset from one cycle after the operating point, which aims that seed's first run |
| seeds 1 to 8 | the code that the `early` votes pick, the zero-charge offset there, the window edges, and the trim that the seed needs (its `early` threshold minus its code-0 zero-charge offset) |
| nominal | the same search without mismatch, for the loop bench |
| loss of reference | vctrl drift over four missing reference edges |
| range ends | the code-0 zero-charge offset, the `early` threshold and the trim's settled codes without mismatch, with vctrl held at 0.24 and at 0.43 V |

Static phase is the worse of the zero-charge offsets at the two codes that the trim toggles between, over the eight seeds. At each end of the lock range (`end_low_static_phase_ps` and `end_high_static_phase_ps`, the rows `static_phase_range_low` and `static_phase_range_high`) the bench does the same without mismatch. A scan at -6, -3, -1, 1, 3, 5, 6, 10 and 16 ps places the `early` threshold within a 2 ps step and a second scan fills that step at 0.5 ps, so the threshold is read on the same 0.5 ps points from -3 to +5 ps as the earlier single scan of 25 cycles, in 13 cycles. The points beyond 5 ps find the code-0 zero-charge offset, which lies between 6 and 10 ps at the ends. The trim is then walked from the pair of codes that the trim line's measured weights predict, each code's offset measured from two cycles about its guess, until two adjacent codes straddle the threshold or the trim stops at an end. Each end takes a settle run, the two scans and two or three short decks. The trim's cover (`trim_cover_margin_ps`, the project's row `trim_cover`) is the margin by which the mean ± 4σ of the eight seeds' needed trim stays inside the trim's range at that corner.

The pump is the first device with mismatch in every deck of the bench, so a seed's small bias deck and its detector runs draw the same values for it. Every device added to a deck shifts the draws of the devices after it, so a seed number names a different sample after any change of the netlists; results of different netlists are compared over all eight seeds, never seed by seed.

The bench runs two simulations side by side (`WORKERS`), one ngspice thread each, and its doubled-wire copy one (`WIRE2_WORKERS`), since signoff runs both copies at once. A settled point whose root falls outside its two cycles is measured again about itself; if the second root moves again by more than the cycles' span, the bench stops, except for the doubled-wire point, which then prints `offset_wire2_settled = 0` and no offset. Each seed's own buffers put its port offset up to 9 ps from the target (at tt with doubled wire loads, seed 1 landed 8.2 ps late and seed 3 9.0 ps early), and before the aim deck that left every probe of the seed's first run on one side of its `early` threshold, so the trim walk took up to three more runs to find it. The aim deck is one cycle after the operating point at the nominal code-0 offset. It read 8.13 and -8.93 ps for those two seeds, and the shift learned from each later run corrects what remains. Each seed run also probes the pump's vbp and nb and stops if either moves by more than 5 mV through the run (`seed_run_bias_drift_mv` is the largest move over seeds). These two checks came after run `s3_pdcp`. With them, runs `s4_pdcp` (tt) and `s5_pdcp` (ss, with the two reads at the same phase of the reference cycle) gave the same seeds, codes and static phase as `s3_pdcp`, and a largest move of 2.98 mV at tt and 3.96 mV at ss against the 5 mV limit; ff has not been run with the check. Most of that move was the start transient of the `uic` start that the decks then used. A seed started from the nominal bias moved vbp by 45 mV in 16 ns. `nominal_detector(corner, workdir)` gives the loop bench the code, the zero-charge offset and the `early` threshold without mismatch, from a few short runs, with the pump biases, source timing and trim run behind them, which its step fit reuses.

Every deck but the calibration starts from an operating point, not from `uic`. The pump's nodes, the switch phases, the detector's outputs and vctrl are held at their settled values by `.ic`, and every other node that no source drives is held at the last point of the calibration run, which ngspice writes with `wrnodev` while the detector is idle between cycles. The operating point then solves only the devices' internal nodes. Under `uic` those internal nodes started at 0 V, which no `.ic` reaches, and vbp jumped by 40 to 70 mV at the first time point. A `.nodeset` guess in place of the held nodes was not enough: on some seeds the operating point left `bound` or an edge latch set, so the warm-up cycle pumped nothing, and on others it failed even with source stepping. The held nodes have the code buffers at code 0, so the trim sources start at code 0 and move to the first cycle's code 0.8 ns before its edge, as any later code change does. The calibration deck keeps its `uic` start, because it has no idle point of its own to start from, and its last cycle, the one that is measured and saved, comes long after the start kick.

The window run and the curve at 0.35 V are started first, because the seeds wait on the window edges and on the lead run, which needs that curve. The seeds' bias decks need only the nominal bias, so they fill the workers that the nominal runs leave idle. The order changes no deck, so the figures stay the same to the last digit: runs `cut_tt` and `cut_tt2` at tt gave the same 59 waveform files, byte for byte, as run `cut_tt_before` on the earlier order.

With doubled wire loads (`SIGNOFF_WIRE_SCALE` = 2, the stretch row `static_phase_wire2`) static phase and the window search are judged, so the bench runs what the seeds' trim search and window edges need: settle with the pump at 0.35 V alone, calibration, the curve at 0.35 V, trim without code -1 and the repeated code 0, the code-0 point, the window run and the eight seeds with their window edges. It prints static phase and the window edges with the figures that come from those runs, and leaves out the trim's sign step and settling, the nominal trim, the loss of reference, the curves at 0.20 and 0.50 V and the wire2 point. With the ideal `sel` the window run found no early edge of `wide` in that copy at ss and stopped the bench, so the copy skipped the search until the select path below replaced it.

### Select window

The detector's `sel` comes from a copy of the loop's own select path, not from a source. Every deck carries it as the subcircuit `selpath`: the ring's mux with its `seld` inverter and clk buffer, the first starved stage as the load on the mux output x, the divider's fb copy (fbd), window clock, enable latch and select driver, the route on clk with the divider's and the spine's inputs on it, and the divider's fb input copied on `refpd`. The lines are read from `circuits/ring.sp`, `circuits/divider.sp`, `circuits/licspine.sp` and `circuits/spine_driver.sp` when the deck is written, so their sizes and `wire_scale` terms follow the cells. The window then opens one select gate after x falls with fbi, and closes one gate after both clk, which follows the injected reference edge, and fbd are high, as in the loop.

A few inputs are held or driven by the bench. The mux's handover inputs bl and arm are tied high, which assumes that the ring's low phase has reached b by the time ref rises, and the first stage's starvers are fully on. The divider's window flop output `win` and the bound's clear `setb` come from sources through 1 kΩ. `win` falls at each cycle's fbi edge, while the enable latch is shut, and rises half a reference period later, so the latch opens exactly one window a reference cycle. `setb` stays high except in the loss-of-reference run, where it clears each window without a reference 150 ps after a nominal opening 50 ps ahead of fbi, as the bound would. Devices that only hold a level are left out to save CPU: those held off in the mux and under the released reset, the reset inverter and the latch's keeper. The path is instanced after every other device, so each seed draws the same mismatch for the rest of the deck as with the ideal `sel`, and the path's own devices take draws of their own.

The fb source changes in a cycle where fbi comes first. The ring's next fall then follows the injected edge, because the mux holds x until ref rises, so the source falls half a ring period after the later of the two edges. With the fall half a period after fbi's own edge, a window that closed late on ref was followed at once by a second one, which the loop's latch never opens.

The bench prints the window's lead over fbi and its close after the later of fbi and ref (`select_lead_ps` and `select_close_ps`) from the last cycle of the code-0 point, and in the full bench the same with doubled wire loads (`select_lead_wire2_ps` and `select_close_wire2_ps`). The lead run, which set the ideal `sel`'s lead to 50, 40, 30, 25 and 20 ps, is gone, because the lead is now the circuit's. The model bench's detector fits and the loop bench's step fit (`nominal_detector`) still drive `sel` from the ideal source (`select="ideal"` in `calibrate`), since they were fitted on it and have not been run on the select path.

Every ngspice run's CPU time goes to `cpu_runs.csv` in the bench's folder, failed attempts included, and the bench prints the total as `bench_cpu_s` and `bench_cpu_minutes`.

## Results

Schematic figures from run `s3_pdcp`: `signoff sim signoff/licspine.toml pdcp --corner X -j 1` at each corner on this commit's netlists, each seed on its own settled pump bias. The seeds are other samples than in earlier runs, because the netlists changed (see the Testbench section).

| figure | tt | ss | ff |
|---|---|---|---|
| zero-charge offset at code 0, lead 50 ps (ps) | 2.77 | 2.54 | 5.37 |
| largest move over leads 40 to 20 ps (ps) | 0.30 | 1.18 | 0.42 |
| move with doubled wire loads (ps) | -0.16 | -14.66 (extrapolated 13 ps past its two cycles; -16.76 measured about its root in run `s4_pdcp`) | 0.07 |
| `early` threshold without mismatch (ps) | 1.04 | 3.69 | 0.87 |
| pump current (µA) | 20.4 | 19.5 | 21.3 |
| static phase, worst of 8 seeds (ps) | 1.72 | 3.01 | 2.37 |
| trim codes picked | -15 to 15 | -15 to 15 | -16 to 9 |
| trim LSB (ps) | 0.64 | 0.66 | 0.64 |
| trim needed over seeds, mean and σ (ps) | -1.13, 7.14 | -0.39, 7.75 | -4.00, 7.17 |
| trim cover margin, mean ± 4σ (ps) | -19.2 | -21.2 | -22.3 |
| `wide` late edge, nominal and over seeds (ps) | 14.7, 12.0 to 15.8 | 21.6, 17.4 to 23.0 | 11.9, 9.0 to 12.2 |
| `wide` early edge, nominal and over seeds (ps) | -12.2, -15.9 to -12.3 | -17.1, -22.2 to -17.1 | -9.5, -11.5 to -9.4 |
| nominal trim code and its zero-charge offset (ps) | -1, 1.40 | 0, 2.55 | -6, 1.08 |
| largest seed bias drift over the settle's last quarter (mV) | 0.002 | 0.004 | 0.001 |
| bench CPU (s) | 2598 | 2538 | 2362 |

Seeds that stop at an end of the trim still meet static phase at every corner, because their zero-charge offset there is within 2.4 ps of zero, but the needed trim spreads with σ of about 7.5 ps, so the mean ± 4σ is about three times the trim's reach. The offset at ss moves by 16.8 ps when wire loads double (run `s4_pdcp`, measured about its own root), and the bench at ss with doubled loads finds no early edge of the `wide` window. The bench's `sel` was then an ideal source that fell 50 ps after `fbi`, which at ss with doubled loads might close before the feedback edge reached the detector. On the select path that followed it, the window search finds both edges there (see On the loop's select path). Both are in `signoff/pending`. With the doubled-wire copy cut to what static phase needs, it gives 28.9 ps at ss against the 5 ps limit (run `cut_ss_w2`). The seeds' `early` thresholds lie at -10.8 to -25.4 ps there, so each seed's trim settles its zero-charge point that far from zero, and seed 5 stops at code 15 with -28.9 ps. The nominal threshold is -12.4 ps and the code-0 offset -14.5 ps, so the thresholds move with the offset, and this is likely the same cause as `wire2_offset_ss` in `signoff/pending`. The seeds take three quarters of the bench's CPU (see CPU below).

### On the loop's select path

Schematic figures with `sel` from the select path (see Select window). Run `sel_pdcp_ss` is `signoff sim signoff/licspine.toml pdcp --corner ss_0p665v_105c` on commit 9ea326b, which runs the doubled-wire copy beside the full bench. Its select path lacked the two wire loads on the spine's input, which were added after the first run at tt stopped under trap in nearly every deck. Run `sel2_pdcp_tt` is the full bench at tt on the path with those loads (`--at wire_scale=1`), and run `sel2_pdcp_tt_w2` its doubled-wire copy (`--at wire_scale=2`). Run `sel2_pdcp_ff` is the full bench at ff on the same commit (`--at wire_scale=1`). It meets static phase with 1.79 ps, the range ends with 1.01 and 0.50 ps, the lor rows, static_offset_budget with 2.94 ps and spur_over_seeds with -36.66 dBc, and misses trim_cover by 5.94 ps. Its window leads by 72.6 ps and closes 37.7 ps after the later edge (63.6 and 54.5 ps with doubled loads), the code-0 offset is 6.60 ps and moves -0.01 ps with doubled loads, and it took 52.8 CPU minutes. The doubled-wire copy at ff has not been run.

| figure | tt | ss |
|---|---|---|
| select window, lead over fbi and close after the later edge (ps) | 66.5, 50.4 | 55.7, 68.6 |
| the same with doubled wire loads, wire2 point (ps) | 54.2, 73.1 | 38.6, 100.6 |
| zero-charge offset at code 0, and its move with doubled wire loads (ps) | 3.65, -0.98 | 2.37, -1.58 |
| `early` threshold without mismatch (ps) | 0.91 | -0.94 |
| static phase, worst of 8 seeds (ps) | 1.90 | 2.99 |
| trim cover margin, mean ± 4σ (ps) | -3.34 | -6.15 |
| static offset budget (ps) and spur (dBc) | 3.21, -35.88 | 4.53, -32.90 |
| static phase at 0.24 V and 0.43 V (ps) | 1.01, 0.86 | 0.74, 0.53 |
| `wide` edges, nominal early and late (ps) | -14.5, 14.4 | -21.3, 20.0 |
| `wide` edges over seeds, early and late (ps) | -16.4 to -14.3, 10.3 to 16.3 | -23.3 to -19.3, 15.8 to 21.9 |
| lor rows, hold drift (mV) | met, 0.027 | met, 0.031 |
| bench CPU (minutes) | 37.7 | 40.1 |

The doubled-wire copy at ss (in run `sel_pdcp_ss`) gives static phase 3.67 ps and finds both edges of `wide` on every seed: -28.0 and 28.5 ps without mismatch, -32.2 to -26.1 ps and 20.7 to 30.6 ps over the seeds. Its select window leads fbi by 38.6 ps and closes 102.0 ps after the later edge, and it took 33.6 CPU minutes. At tt the doubled-wire copy (run `sel2_pdcp_tt_w2`) gives static phase 2.49 ps and finds both edges on every seed as well: -19.9 and 19.8 ps without mismatch, -21.9 to -17.8 ps and 15.7 to 21.7 ps over the seeds, with a window that leads by 54.1 ps and closes 74.0 ps after the later edge, in 25.6 CPU minutes. Every row that main meets at tt and ss is still met. At ss trim_cover, static_offset_budget and spur_over_seeds move from -5.62 ps, 4.49 ps and -32.98 dBc to -6.15 ps, 4.53 ps and -32.90 dBc, and at tt from -3.16 ps, 3.46 ps and -35.24 dBc to -3.34 ps, 3.21 ps and -35.88 dBc. The range ends read 1.01 and 0.86 ps at tt against 0.76 and 0.53 ps on main, still well inside 5 ps. The seeds are the same draws as on main for every device but the select path's, but the window they see has changed, so a seed can settle on other codes.

The code-0 offset still moves -1.58 ps at ss when the wire loads double, against -1.40 ps with the ideal `sel` (run `m3_pdcp_ss`). The window is not the cause: in scratch decks of this bench at ss with doubled loads, the ideal `sel` (lead 48.4 ps, close 51.6 ps) put the settled point at 0.84 ps and the select path (38.5 and 102.4 ps) at 0.80 ps. The move must come from the detector's own two paths, and it has not been traced.

### Seeds beyond the bench's eight

`make pdcp-draws` runs the bench at ss on seeds 9 to 24, which no CI run draws. On the merged circuits (run `pdcp_draws_ss` on commit d1758f4) the worst static phase is 3.76 ps, with a mean of 1.84 ps and σ 0.86 ps, the seeds' `early` thresholds sit at -0.49 ps with σ 1.52 ps, and the trim cover over those seeds is -1.70 ps; tt and ff were not run. The table below is the same run on the circuits before the merge (run `pdcp_draws_ss`, on commit f2d23ab's netlists, `signoff sim signoff/licspine.toml pdcp --corner ss_0p665v_105c --at wire_scale=1` with `PDCP_SEEDS=9-24`, 43.7 CPU minutes). The nominal figures are those of run `s3_pdcp`, and the seeds give the design's spread rather than the bench's present draws.

| figure over seeds 9 to 24 at ss, commit f2d23ab's circuits, before the merge | value |
|---|---|
| `early` threshold, mean and σ (ps) | 1.34, 3.10 |
| `early` threshold, lowest and highest (ps) | -4.56, 5.15 |
| static phase after trim, mean and σ (ps) | 3.88, 2.65 |
| static phase, worst seed (ps) | 11.46 (seed 24, at code -16) |
| seeds above 5 ps | 4 (seeds 15, 18, 20 and 24) |
| trim needed, mean and σ (ps) | -1.55, 7.38 |
| trim cover margin, mean ± 4σ (ps) | -20.1 |

Two seeds stop at the trim's bottom code with their zero-charge point 2.9 and 8.2 ps beyond their thresholds (seeds 15 and 24), and two others settle on thresholds of 4.87 and 5.15 ps (seeds 18 and 20), so static phase on those circuits held on the bench's own eight seeds only. The threshold's σ of 3.1 ps agrees with the 2.6 to 3.2 ps found earlier on other draws (`doc/failures.md`), and both causes, the threshold's spread and the trim's reach, are the pending rows `static_phase_draws` and `trim_cover`.

### Ends of the lock range

The pump is today's, so the zero-charge point at code 0 still moves by about 7 ps between the ends of the range and mid-rail (see `doc/failures.md`), and the trim takes it up. Without mismatch the trim settles at code -11 at 0.24 V and -5 at 0.43 V, against -1 at 0.35 V at tt, so the ends use a third to half of the trim's negative range before any mismatch. Static phase after trim is then the `early` threshold's distance from zero plus at most one LSB, as at mid-rail.

| figure | tt | ss | ff |
|---|---|---|---|
| code-0 zero-charge offset at 0.24 V and 0.43 V (ps) | 9.81, 6.03 | 8.43, 9.35 | 9.44, 5.93 |
| `early` threshold at 0.24 V and 0.43 V (ps) | 1.83, 1.82 | 2.46, 2.49 | 1.13, 1.14 |
| settled trim code at 0.24 V and 0.43 V | -12, -5 | -8, -9 | -12, -6 |
| static phase at 0.24 V and 0.43 V (ps) | 2.11, 2.58 | 3.28, 2.58 | 1.71, 1.68 |

The figures are schematic, from runs `int_pdcp_tt`, `int_pdcp_ss` and `int_pdcp_ff` (`signoff sim signoff/licspine.toml pdcp --corner X` on this commit's netlists, with the other rows as in run `s3_pdcp`). The two range ends took about 6.5 CPU minutes a corner then, and 2.0 at tt with the two scans of today's bench (run `v_pdcp_tt`, see CPU). The `early` threshold reads about 0.8 ps later at the ends than at mid-rail at tt, which the bench does not explain yet, since the threshold should depend on the error alone.

## CPU

Nearly all of the bench's time is spent in ngspice, and at one corner it follows the simulated time. The 5 ps step limit sets most of the time points, so every reference cycle of the whole detector and pump deck costs about the same, 1.5 to 1.8 CPU s at tt on a shared machine. Each deck also carries a warm-up cycle and 2.4 ns after its last edge, so the CPU goes down only with fewer cycles or fewer decks.

The table gives the decks and CPU seconds of each kind of run in runs `v_pdcp_tt`, `v_pdcp_ss` and `v_pdcp_ff` (`signoff sim signoff/licspine.toml pdcp --corner X`, which runs the doubled-wire copy beside the full bench), from `deck_cpu.tsv` in each run's folders. The three corners ran side by side with the loop bench at three corners, 11 to 15 simulations on 8 cores, so every figure is about what CI's load gives.

| run (decks, CPU s) | tt | ss | ff | doubled wires, tt | doubled wires, ss | doubled wires, ff |
|---|---|---|---|---|---|---|
| settle | 3, 9 | 3, 8 | 3, 9 | 1, 3 | 1, 2 | 1, 2 |
| calibration | 2, 21 | 2, 16 | 3, 26 | 1, 13 | 1, 8 | 1, 9 |
| curves | 3, 114 | 3, 102 | 5, 165 | 1, 52 | 1, 40 | 1, 47 |
| trim | 1, 44 | 1, 44 | 2, 80 | 1, 38 | 1, 35 | 1, 41 |
| window | 2, 78 | 2, 65 | 4, 133 | - | - | - |
| lead | 1, 48 | 1, 44 | 2, 95 | 1, 13 | 1, 14 | 1, 15 |
| wire2 point | 1, 13 | 1, 13 | 1, 16 | - | - | - |
| loss of reference | 1, 38 | 1, 37 | 2, 84 | - | - | - |
| seed bias | 8, 75 | 8, 71 | 8, 73 | 8, 73 | 8, 74 | 8, 79 |
| seeds, aim | 8, 34 | 8, 35 | 10, 59 | 8, 35 | 8, 36 | 8, 48 |
| seeds, first run | 8, 430 | 8, 479 | 15, 762 | 8, 194 | 8, 209 | 8, 260 |
| seeds, later runs | 28, 426 | 24, 434 | 34, 629 | 24, 390 | 28, 508 | 24, 510 |
| nominal | 5, 109 | 7, 143 | 13, 231 | - | - | - |
| range ends | 4, 120 | 4, 120 | 7, 192 | - | - | - |
| mux branch | 27, 116 | 27, 131 | 27, 105 | - | - | - |
| of which reruns with gear | - | - | 36, 1497 | - | - | - |
| total | 102, 1676 | 100, 1742 | 136, 2658 | 53, 811 | 57, 926 | 53, 1013 |
| bench_cpu_minutes | 27.93 | 29.03 | 44.29 | 13.51 | 15.43 | 16.88 |

Before these cuts the bench took 45.3 CPU minutes in 98 decks at tt in the design review's run on commit 7dd1c93, and 52.0 to 63.7 a corner with 22.9 for the doubled-wire copy in the CI run of commit c4fc0d8. Three cuts were made.

- Each seed's first run is aimed. The seed's own buffers move its port offset by up to 9 ps (see Testbench), and the one-cycle aim deck puts the first run's probes about the nominal `early` threshold and the nominal window edges, so fewer walk steps follow, at a cost of eight decks of one cycle.
- The range ends read their threshold from two scans of 9 and 3 cycles instead of one of 25, on the same 0.5 ps points.
- The doubled-wire copy settles one pump instead of three and runs the trim without code -1 and the repeated code 0, which only the sign step and the settling figures use.

No tolerance, step limit, integration method, seed or corner changed, and every deck that was cut served no row. The seeds' decks do change: an aimed first run and the walk that follows put the cycles on other points, so a seed's `early` threshold and zero-charge offsets move by up to a few tenths of a ps and a seed can settle one code away. Each row's figure before (runs `m3_pdcp_*` on the same circuits, as in the README) and after (runs `v_pdcp_*`):

| row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| static_phase (ps) | 2.18 | 2.14 | 2.93 | 2.95 | 2.11 | 1.90 |
| trim_cover (ps) | -3.42 | -3.16 | -6.54 | -5.62 | -6.28 | -5.13 |
| static_offset_budget (ps) | 3.50 | 3.46 | 4.47 | 4.49 | 3.01 | 3.05 |
| spur_over_seeds (dBc) | -35.15 | -35.24 | -33.01 | -32.98 | -36.45 | -36.33 |
| static_phase_range_low (ps) | 0.77 | 0.76 | 0.75 | 0.70 | 1.11 | 1.16 |
| static_phase_range_high (ps) | 0.55 | 0.53 | 0.53 | 0.55 | 0.75 | 0.70 |
| lor_hold_drift (mV) | 0.019 | 0.019 | 0.022 | 0.022 | 0.021 | 0.021 |
| static_phase_wire2 (ps), stretch | not recorded | 2.61 | not recorded | 4.11 | not recorded | 2.00 |

Every met row stays met and every missed row stays missed, and the lor rows that count (pump off, bound rise, held, clear, quiet) read the same at every corner. At ff the bench stays over its budget of 35 CPU minutes, because of the gear reruns below (`pdcp_cpu` in `signoff/pending`).

A seed still takes a first run of 14 cycles (5 about the threshold and the code-0 point and 8 about the window edges), then on average 1.5 bracket decks of four cycles and 1.5 vote decks of one or two cycles, each behind its own warm-up cycle. The walk picks its first pair from a threshold known to about 2.5 ps, coarser than the 0.9 ps LSB, so about half the seeds try a second pair. The seeds take 16 of the 28 minutes at tt (bias, aim, first and later runs), the range ends 2.0, the mux branch runs 1.9 and the curves 1.9.

The select path adds 57 devices to every deck and costs about a quarter more CPU a deck. In scratch decks at tt, run one after the other on the same load, the calibration, the curve at 0.35 V and the code-0 point took 13.4, 57.0 and 14.9 CPU s with it against 9.6, 43.9 and 12.7 s with the ideal `sel`, and 20.5 against 17.3 s for the code-0 point at ff. In run `sel_pdcp_ss` the full bench took 40.1 CPU minutes in 101 decks and its doubled-wire copy 33.6 in 65, against 29.0 and 15.4 in run `v_pdcp_ss`, and in run `sel2_pdcp_tt` the full bench took 37.7 minutes in 103 decks against 27.9 in run `v_pdcp_tt`. The machine was more loaded, since the mux branch runs, which have no select path, took 154 s against 131 s. Most of the doubled-wire copy's growth is its window search: the window run (3 decks, 140 s), eight more cycles in each seed's first run (692 s against 209 s) and the runs that move a seed's grid past an edge beyond it (33 later runs, 890 s, against 28 and 508 s).

At ff about half the decks stop in "timestep too small" under trap and run again with gear at the same 5 ps step limit, which takes about 2.5 times the CPU of a trap run. The stops lie in the middle of a run, not at its start: in the helper's run of this bench at ff and in scratch decks at ff they came 1.78 ns after a reference edge (180 ps after the reference falls, where the edge latches clear and every mutex resets at once) at 9.38, 12.58, 15.78 and 18.98 ns, with the trouble reported at `refin` or `sel`, the nodes behind the bench's 50 and 200 ohm source resistors. Only the calibration deck stops at its start (1.36 ns, at `fbr`), because it alone starts from `uic`. The other decks already start from an operating point with every node held at the calibration's idle state, so a start state cannot remove these stops. Trap with a 2 ps step limit ran the lead deck through, but took 101.6 CPU s against 79.0 s for gear at 5 ps (after 36.2 s for the stopped trap run), so the order of the attempts stays. In run `v_pdcp_ff` the 36 gear reruns took 1497 of the full bench's 2658 CPU s.
