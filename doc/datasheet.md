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
| divider | 8-stage TSPC twisted-ring counter on the falling clock edge, select window flops, synchronised release of `rst` | 198 FinFETs |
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


## Tuning

![tuning curves](plots/tuning.png)

The ring bench at typical gives band centres from 2.97 GHz (band 0) to 7.67 GHz (band 15) at vctrl = 0.35 V, a fine span of 18 to 33% over vctrl = 0.20 to 0.50 V, and a relative tuning slope of 0.51 to 1.12 /V over all bands and vctrl.

## Lock

![lock transient](plots/lock.png)

The plot shows the error between the feedback and reference edges at the mux, and vctrl, each reference cycle of the typical loop run.
