# Control logic

The control logic is `licspine_ctrl` in `rtl/`, zero-delay synthesisable SystemVerilog. It runs on three clocks. The register block and two watchdogs run on `pclk`, the sequencer with the trim and the lock detector runs on `ref_clk`, and the band-search counter and the loss-of-reference flag run on `div_clk`. Every flop has an asynchronous reset, so every output is 0 or 1 once `presetn` has been asserted, whichever clocks run.

| module | clock | contents |
|---|---|---|
| `licspine_ctrl` | | top level, resets and crossings |
| `licspine_regs` | `pclk` | APB registers, `en`, sticky flags, `ref_clk` and `div_clk` watchdogs |
| `licspine_seq` | `ref_clk` | sequencer, band search decisions, trim, lock and loss of lock |
| `licspine_counter` | `div_clk` | search count, `bound` to the lost flag, heartbeat |
| `licspine_sync`, `licspine_bus_sync`, `licspine_reset_sync` | any | synchronisers |

Single bits cross through two-flop synchronisers. The settings cross from `pclk` to `ref_clk`, and the status from `ref_clk` to `pclk`, through a bus synchroniser that passes a code on only after two equal samples, so a code caught while it changed never reaches the other side. The search count comes back from `div_clk` with a toggle, and it holds still from the window's close until the next window opens.

## Start-up and search

The CTRL enable bit drives `en` from a `pclk` flop. It turns on the bias, the reference buffer and the ring, so the ring runs free and `div` runs whenever the block is enabled, even with no reference. The `ref_clk` logic is held in reset until `en` is high and `ref_clk` runs, and it then starts from the preset.

The sequencer presets vctrl to mid-rail and holds `rst` high for 4 reference cycles. The divider's counter does not correct its own power-up state, so `div` runs at an unknown ratio until it has been started once from a reference edge. The release at the end of the preset is that start, and the search counts `div` only after it.

The search is a binary search of four decisions, from the top bit down. Band 15 runs fastest. Each decision sets the trial band, waits 2 cycles, and counts `div` over 64 reference cycles in the `div_clk` domain. The sequencer opens and closes the count with a level that the counter synchronises, and the count of `div` edges while the synchronised level is high comes back by the toggle. A count above 64 means the ring is too fast, and the trial bit is cleared. Otherwise it is kept. A decision takes about 73 reference cycles, most of the excess being the two crossings.

After the fourth decision the result b is the highest band that was not too fast, and one of b and b + 1 has been counted. A last count measures the other one (band 15 is counted again when b is 15), and the band whose count is nearer 64 is kept. A tie goes to the lower band. For example at N = 12 with the directed bench's typical ladder, the search ends on band 3 with a count of 62, band 4 counts 65, and band 4 is kept. A count can come out one edge high or low, because the window opens and closes on `div_clk` edges.

`cal_fail` is set when the kept band is 0 with its count above 64 + 4, or 15 with its count below 64 - 4, because the fine range cannot absorb more than that. It is also set when `div` stops during a search (see the watchdogs below). On `cal_fail` the sequencer stops with `rst`, `injen`, `track` and `preset` low, and lock stays low until a new search.

During the search `injen` and `track` are low, so the ring runs free at the trial band, and `preset` stays high, so vctrl holds at mid-rail.

## Aligned start and tracking

After the search, after standby and after a lost reference returns, the loop starts through an aligned start. `rst` is held high, so the ring follows the reference through the mux, and it falls on a rising edge of `ref_clk`. The divider counts from that edge. `injen` rises with the release, and `track` rises on the falling edge of `ref_clk` half a reference period later, so the first reference edge that the detector sees is the one that meets the first select window. `preset` falls when `track` is armed.

The pump's current reference collapses while the reference is stopped, and it needs about 19 reference cycles to recover after the reference returns. The sequencer counts reference cycles from the moment its `ref_clk` logic leaves reset (two cycles after the reference returns), or from the moment it sees a lost reference, and releases `rst` only when that count has reached `PUMP_WAIT` (17). The preset and the aligned start run during the wait, with `rst` held high until its end, so the ring follows the reference and gathers no error while the pump cannot correct it. The release is then followed by `track` half a period later as usual. After a search the reference has run throughout, and the wait is long over.

A relock from kept codes is the preset with `rst` high through the pump wait, the release, and then the acquisition and lock count with `track` high. In the directed bench, whose detector reports no `wide` from the first cycle, lock came 30 reference cycles after the standby release was written, which leaves about 10 cycles for acquisition within the 40 of the specification.

## Trim and lock

The trim runs from the wake of the detector, not from lock. It steps by one LSB on the majority of 16 `early` votes. A majority of `early` raises the code, which delays the detector's reference arm and so moves the loop's settled error later. Eight votes of 16 make a tie and leave the code alone. After each step the next `TRIM_BLANK` samples (6) are not counted. The loop needs several cycles to follow a step (its error moves by about 1 - g a cycle), so those samples still show the old code, and in the logic bench they voted it straight back: the code cycled over three values and never settled. The code is `TRIM_BITS` wide, two's complement, and stops at its ends (-32 and 31 today). `early` is sampled from the undelayed reference and the feedback, as the ring's mux sees them, so the votes follow the real phase offset and not the trimmed detector path.

The trim counts as settled after two turns since the search began. A turn is a vote that reverses the trim's direction, a tie, or a vote that would push the code past an end, the last because a seed whose offset needs more than the range would otherwise never lock. The turns need not come in a row. The loop follows a step over several samples, so near its threshold the code swings over three or four values (for example down, down, up, up), and on the merged detector's typical fit (six-bit trim, 0.90 ps LSB) a rule that wanted two reversals in a row never settled at N = 15 or in four power-up cases. Lock is declared once the trim has settled and then 8 samples in a row have had no `wide`. Before lock every trim step restarts that count, because a changed code moves the detector's zero-charge point by one LSB and the loop needs a few cycles to follow. The order matters because a seed whose untrimmed offset lies beyond the `wide` window would otherwise never lock, while a trim that waited for lock would never move.

The settled state is kept with the code through standby and a lost reference. A relock from kept codes therefore needs only the 8 quiet samples and does not wait for three more votes. A new search starts the trim again from the TRIM register's code. With `auto_trim` off the trim follows the TRIM register and counts as settled.

The trim keeps running after lock, so the code dithers between the two codes either side of the threshold, which is the half LSB in the static offset budget. A cold lock includes the trim's walk from its starting code at 22 cycles a step. Writing the code found at test into TRIM before the enable removes most of it.

## Loss of lock and of reference

Loss of lock is `wide` on 4 samples in a row while locked. It clears lock and sets `lol`, and the sequencer goes on tracking and declares lock again after 8 quiet samples.

Loss of reference is taken from the detector's `bound` flag, which the circuit raises when a select window closes on its bound with no reference edge. It is never declared from a window that merely misses the reference edge. During acquisition a ring 6% slow after the search puts the reference edge about 190 ps outside the window at N = 16, and a detector that fired there would restart the loop for ever from the same codes.

The `div_clk` counter samples `bound` while the synchronised `track` is high. The lost flag it sets drops `track`, `injen` and `lock` at the outputs at once, because the `ref_clk` logic has no clock while the reference is away. Dropping `injen` lets the ring run free, so a reference that returns never meets a select window while the ring is far off its frequency. The detector has already ended that window with the pump off, so vctrl holds. `lor` is set. When the reference returns, the sequencer sees the flag, clears lock and goes through the preset and the aligned start from its kept codes. The flag clears once the counter has seen `track` low and `div` runs again after the release, and `track` is armed only after that. In the directed bench lock came 36 cycles after the reference returned.

Two watchdogs on `pclk` cover the cases in which a clock stops and the logic on it stops too. Each domain toggles a heartbeat every 8 (`ref_clk`) or 16 (`div_clk`) cycles.

| watchdog | armed | fires after | action |
|---|---|---|---|
| `ref_clk` | `en` high | 64 `pclk` cycles without a heartbeat | sets `lor` and holds the `ref_clk` logic in reset, so `rst`, `injen`, `track` and lock are low and the ring runs free |
| `div_clk` | during a search | 64 `pclk` cycles without a heartbeat | the search ends with `cal_fail` |

When the reference comes back after the `ref_clk` watchdog has fired, the `ref_clk` logic leaves reset and relocks from its kept codes, or searches if the band was not valid. The detector raises `bound` at the close of a window that saw no reference edge, after ending that window with the pump off, and the counter takes it as `lost` in the `div` domain while `track` is high. The watchdog stays as the last resort, 64 `pclk` cycles (200 reference cycles) after the last heartbeat.

## Standby and ratio changes

In standby `en` is low and the `ref_clk` logic is held in reset, so `rst`, `injen`, `track`, `preset` and lock are low. The band, trim, ratio and settled state are kept. vctrl is kept by the filter capacitor with the pump and preset switch off, but it is held only while cold: at 105 °C the preset switch leaks the divider's floating midpoint into vctrl at 1 to 2 mV/µs (design review P1), so a wake after a standby longer than about 28 µs at ss relocks in more than 40 cycles (`standby_hold` in `signoff/pending`). On the wake the sequencer relocks from the kept codes as above, but without the preset. The register block raises `keep_vctrl` when standby is written and clears it when the `ref_clk` watchdog fires or the block is disabled, because vctrl may have run off then. The flag crosses with the other settings, so the sequencer waits `SYNC_CYCLES` (4) after leaving reset before it decides on the preset. At ss the model bench's relock took 44.9 cycles with the preset on the wake, since vctrl then started 29 mV from its lock value and the ring 2% fast, and 28 to 29 cycles without it.

Any write that changes RATIO marks the kept band stale. `nsel` changes only during the preset, while `rst` holds the divider, and a full search follows. A change made while running restarts the sequencer at once, and a change made in standby is taken on the wake. A RATIO write outside 12 to 16 is refused with `ratio_err`, and the old value stays.

With `manual_band` set the band comes from the BAND register and no search runs. A changed manual band goes through the preset and the aligned start. A recal written in manual mode waits until `manual_band` is cleared.

## Registers

Addresses are byte addresses on a 32-bit APB. `pready` is always high. `pslverr` is set for any other address, including unaligned ones.

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0x00 | CTRL | enable 0, standby 1, recal 2, auto_trim 3, manual_band 4 | 0x08 | read and write, recal reads 0 |
| 0x04 | RATIO | N 4:0 | 16 | write 12 to 16, others set `ratio_err` |
| 0x08 | BAND | 3:0 | 8 | write sets the manual band, read gives the band in use |
| 0x0C | TRIM | TRIM_BITS-1:0, sign-extended on read | 0 | write sets the starting and manual code, read gives the code in use |
| 0x10 | STATUS | lock 0, lol 1, lor 2, cal_fail 3, ratio_err 4, state 11:8 | 0 | lol and lor write 1 to clear |

A CTRL write with enable set on a disabled block, or with recal set, requests a search. Note that auto_trim is set at reset, so a CTRL write must keep bit 3 set to keep the automatic trim (0x09 to enable, 0x0B for standby).

| state | code | outputs |
|---|---|---|
| off or `ref_clk` logic in reset | 0 | all low |
| preset, and the pump wait after a stop | 1 | `rst`, `preset` |
| search | 2 | `preset` |
| last count | 3 | `preset` |
| aligned start | 4 | `rst`, `preset` |
| released, waiting for the lost flag to clear | 5 | `injen`, `preset` |
| tracking | 6 | `injen`, `track` |
| locked | 7 | `injen`, `track`, `lock` |
| search failed | 8 | all low, `cal_fail` |
| standby | 12 | all low |
| no reference (`ref_clk` watchdog) | 13 | all low |

Codes 12 and 13 come from the register block. The others are the sequencer's own state, read through the status synchroniser.

## Flags

| flag | set when | cleared when |
|---|---|---|
| lock | the trim has settled, then 8 samples in a row without `wide` | loss of lock or of reference, standby, a restart |
| lol | `wide` on 4 samples in a row while locked | writing 1 to STATUS bit 1 |
| lor | `bound` while `track` is high, or the `ref_clk` watchdog | writing 1 to STATUS bit 2 |
| cal_fail | the search ends at an end band with its count beyond the fine range, or `div` stops during a search | a new search |
| ratio_err | RATIO written outside 12 to 16 | a valid RATIO write |

A new event wins over a clear written in the same `pclk` cycle.

## Parameters

| parameter | value | meaning |
|---|---|---|
| TRIM_BITS | 6 | trim code width |
| SYNC_CYCLES | 4 | `ref_clk` cycles after leaving reset before the preset is decided |
| PRESET_CYCLES | 4 | preset with `rst` high, reference cycles |
| ALIGN_CYCLES | 2 | `rst` high in the aligned start after a search |
| SETTLE_CYCLES | 2 | wait after a band change before a count |
| COUNT_CYCLES | 64 | count window, also the target count |
| FINE_COUNT | 4 | counts beyond the target that the fine range cannot absorb |
| PUMP_WAIT | 17 | reference cycles from the `ref_clk` logic's start to `track` |
| VOTES | 16 | `early` votes a trim step |
| TRIM_BLANK | 6 | samples left uncounted after a trim step |
| LOCK_CYCLES | 8 | quiet samples for lock |
| LOL_CYCLES | 4 | `wide` samples for loss of lock |
| REF_TIMEOUT | 64 | `pclk` cycles without a `ref_clk` heartbeat |
| DIV_TIMEOUT | 64 | `pclk` cycles without a `div_clk` heartbeat during a search |

## Timing for the flow

The release of `rst` must reach the mux between 0 and 40 ps after the reference edge at the mux on today's circuit. Released later, the mux output falls at the release and the ring takes its phase from it, so the first error grows. The model bench's release sweep at 5.0 GHz (N = 16) gives these first errors, less the open-loop error of one reference period:

| release after the edge | tt | ss | ff |
|---|---|---|---|
| -100 ps | -58.5 ps | -51.7 ps | -63.0 ps |
| 0 ps | 7.8 ps | 5.3 ps | 9.5 ps |
| 40 ps | 7.8 ps | 4.8 ps | 9.5 ps |
| 80 ps | 9.2 ps | 19.6 ps | 7.6 ps |
| 120 ps | 51.5 ps | 60.2 ps | 45.1 ps |

The range that the plan gave (30 to 75 ps, from tt alone) is too wide at ss, where a release 80 ps after the edge already adds 15 ps. The harness places the fall 40 ps after the edge. The flop that drives `rst` is clocked by `ref_clk`, so its clock tree, clock to output and route together must fit that range, until the release is retimed inside the analog block.

`track` is launched from the falling edge of `ref_clk`, which is a half-cycle path from the sequencer. `early` and `wide` change 1.6 ns after the reference edge and are sampled on the next rising edge. The synchronisers' first flops and the asynchronous resets are false paths, and the settings, status and count buses are held still for their crossing, so they need no timing of their own beyond one destination cycle.

## Flow

`flow/run.sh` takes the RTL through the kit's stock OpenROAD-flow-scripts flow on asap7 (`$FLOW_HOME`), from synthesis through placement, clock tree, global and detailed routing to the final report with OpenRCX extraction. Its settings are in `flow/config.mk` and its constraints in `flow/constraint.sdc`, in ps and fF as the asap7 Liberty has them. The output goes to `build/flow`, or to the folder given as its argument. `benches/flow.py` runs it for signoff (`make flow`), and `licspine/flow_measure.py` reads the figures from the flow's reports. The step `make lvs` of the flow fails as installed and is not used.

| setting | value |
|---|---|
| front end | Yosys `read_slang` (SYNTH_HDL_FRONTEND = slang) |
| synthesis | slow Liberty (CORNER = WC), RVT cells |
| timing corners | `slow` (WC NLDM Liberty) and `fast` (BC NLDM Liberty), both loaded in every step |
| derate | 0.95 early and 1.05 late on every cell and net |
| die | 32 by 32 µm, core 28 by 28 µm, 30% of the core after synthesis |
| placement density | 0.45 |
| cell padding | one site on each side in detailed placement |
| hold margin | 20 ps |
| threads | one (NUM_CORES = 1) |

The detailed router takes about 4 of the bench's 6 CPU minutes. Its first two passes rip up and reroute every net at about 2 minutes each, while the two passes that clear the last violations take 20 s together. Its time hardly moved with the core: 5.14, 5.02 and 5.98 CPU minutes with cores 30%, 40% and 55% full after synthesis (scratch runs flow_try2, flow_try1 and flow_try3, whose cores were sized by utilisation), and 5.68 with M5 as the top routing layer (scratch run flow_try4).

Pin access, which both routers run, took 33 s to 49 s each while the placed cells abutted. One site of padding on each side of every cell (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) cut it to 12 s in the global router and 14 s in the detailed router, and the bench from 7.34 to 6.29 CPU minutes (scratch run pad1, then run flow_run4 in 6.06). The router still reached 0 violations on its fourth pass, and hold stayed met.

Synthesis maps every flop with an asynchronous reset to `DFFASRHQNx1`, whose set input is tied off, and the floorplan step gives each of the 321 set inputs its own `TIEHIx1` cell and net. With one shared tie cell instead (SKIP_REPAIR_TIE_FANOUT, scratch run ties1) the global router saw 1761 nets instead of 2077, but the router's first pass took 2:03 minutes and left 438 violations, against 1:46 to 2:04 minutes and 361 violations with a tie cell for each flop, so the run was stopped there and the split ties are kept. The machine was shared, so these times carry some spread, as the three runs without padding show (7.34 to 8.78 CPU minutes).

### Constraints

| clock | period | why |
|---|---|---|
| `ref_clk` | 3200 ps | the 312.5 MHz reference |
| `pclk` | 10000 ps | the 100 MHz APB clock of the cosimulation |
| `div_clk` | 1200 ps | the ring's fastest band at N = 12 during a search (9.67 GHz at ff gives 806 MHz); at lock it runs at the reference rate |

The APB inputs arrive 2 ns after the `pclk` edge (0 ns for hold) and `prdata`, `pready`, `pslverr`, `en`, `lol` and `lor` leave 2 ns before the next one. `early` and `wide` arrive 1.6 ns after the reference edge, `bound` 240 ps after the `div_clk` edge, and the other analog controls (`band`, `trim`, `nsel`, `injen`, `track`, `preset`, `lock`) must leave 640 ps before the next reference edge. Every path between two clocks is held to one period of the destination clock with the clock latency left out, and has no hold check. `presetn` is a false path.

The fall of `rst` is checked against the reference edge that launches it. Its output delay is -40 ps for setup and 0 for hold, with a setup multicycle of 0 and a hold multicycle of -1, so both checks sit on that one edge, and the clock tree counts in full because the clock is propagated from the `ref_clk` port.

### Results

The figures below are from the routed layout with extracted wires, run flow_run4 (`signoff sim signoff/licspine.toml flow --out build/flow_run4`). Runs flow_run1 to flow_run3, without the cell padding, gave figures within 1 ps of these and 630.46 ps on every endpoint but `rst`. They come from the flow and not from the model or the schematic.

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack (ps) | -214.22 | -81.23 | ≥ 0 at slow |
| worst hold slack (ps) | 50.67 | 22.22 | ≥ 0 at fast |
| setup slack of every endpoint but `rst` (ps) | 633.82 | 807.68 | |
| fall of `rst` after the reference edge (ps) | 254.22 | 100.97 (early derate) | 0 to 40 |
| violations left by the detailed router | 0 | | 0 |

Every endpoint but `rst` meets setup, and every endpoint meets hold, at both corners. At the slow corner the reference reaches the `rst` flop after 122 ps of clock tree, the flop takes 84 ps from its clock to its output, and the inverter and output buffer add 48 ps. The flop's own 84 ps is already more than 40 ps, so no `ref_clk` flop on this kit meets the limit at the slow corner, even one on the clock port with no tree, and the release has to be retimed inside the analog block (`signoff/pending`, flow_setup and release_retime). The bench took 6.06 CPU minutes in run flow_run4 and 6.65 in build/signoff/scratch_flow2, against a budget of 10, and 8.78, 8.29 and 7.34 without the padding (runs flow_run1 to flow_run3).

The planted `tests/faults/flow_route_cap.patch` sets DETAILED_ROUTE_END_ITERATION to 0, as if a cap on the router's passes had been typed short. The router then stops after its first pass, and the flow runs to its end with that pass's violations in the layout, so flow_route fails on a measured figure. We ran signoff's faults check on a scratch configuration, not kept in the repository, that held the three flow rows, the flow bench and this fault. On the present settings it reported the fault caught by flow_route with 303 violations, and the rerun took 3.96 CPU minutes and 239 s against the fault budget of 6 CPU minutes (`signoff run`, output build/signoff/scratch_flow2, whose clean bench took 6.65). Before the cell padding the same check gave 361 violations in 4.77 CPU minutes (build/signoff/scratch_flow). A cap of 1 stops after the second pass with 20 violations, but took 6.97 CPU minutes on a scratch copy before the padding (scratch run fault1).

## Verification

| test | what it shows |
|---|---|
| `tests/logic/test_reset.py` | every output known after `presetn` with `pclk` alone and with all clocks, `reset_unknowns = 0`, and the planted `tests/faults/ctrl_rst_unreset.patch` counted as 1 |
| `tests/test_rtl_synth.py` | Yosys `read_slang` and `synth -top licspine_ctrl` with no error, no latch or combinational loop, and only flops with an asynchronous reset. The planted `ctrl_enable_latch.patch` and `ctrl_rst_unreset.patch` are found |
| `tests/test_rtl_lint.py` | Verilator `--lint-only -Wall` clean |
| `tests/test_rtl_directed.py` | registers, the search at N = 12, 15 and 16 with typical, fast and slow rings, both `cal_fail` ends, `div` stopping, lock and trim (end stops included), `lol`, `lor` from `bound` and from the watchdog, standby and relock, ratio changes running and in standby, manual band and trim. The planted `ctrl_search_inverted.patch` fails it |
| `tests/test_flow_measure.py` | the flow bench's report parsing on small reports in `tests/cases/flow/`: known slacks at the right corner, line order, garbled, missing and disagreeing reports |

The directed bench drives a behavioural ring whose band steps by 6.5% and whose `early` follows the trim code. It has no loop, so the closed-loop cases are left to the cocotb bench with the model. `licspine.reset_check.reset_unknowns(workdir)` builds and runs the reset bench and returns its figure for the logic bench.
