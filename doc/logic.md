# Control logic

The logic is not built yet. This page holds the rules that it must follow, so that the RTL starts from them. It runs on three clocks: the sequencer, lock detector, trim and register handshakes on `ref`, the band-search counter and the loss-of-reference detector on `div`, and the register block on `pclk`. Single bits cross through two-flop synchronisers and codes through a handshake.

## Start-up and search

The CTRL enable bit, in the `pclk` domain, turns on the bias and the ring, so `div` runs whenever the block is enabled, even with no reference. The sequencer then presets vctrl to mid-rail for 4 reference cycles and runs a binary band search of four decisions, each a 64-cycle count of `div` made in the `div` domain. The `ref` domain opens and closes the count window with a synchronised toggle and takes the count back by handshake. A last count picks the nearer of the final band and its neighbour. A search that ends at band 0 or 15 with that count still beyond the fine range sets `cal_fail`, and lock stays low.

The divider's counter does not correct its own power-up state, so `div` runs at an unknown ratio until the first aligned start with the reference present. The logic must make one aligned start before it trusts `div`, which the search's count needs.

After the search, after standby and after a lost reference returns, the loop starts through the aligned start: `rst` is held high, so the ring follows the reference, and it is released on a reference edge. The divider counts from that edge. Injection is on from the release, and the detector and pump are turned on half a reference period later, so the first reference edge they see is the one that meets the first select window.

## Flags

| flag | set when | cleared when |
|---|---|---|
| lock | the trim has settled, then 8 reference cycles in a row without `wide` | loss of lock or of reference, standby, a new search |
| lol | `wide` on 4 cycles in a row while locked | write 1 to STATUS |
| lor | no reference edge within half a reference period of a select window, or the `pclk` timeout below | write 1 to STATUS |
| cal_fail | the search ends at an end band with its last count beyond the fine range, or `div` stops during a search | a new search |
| ratio_err | RATIO written outside 12 to 16 | a valid write |

Loss of reference must never be declared from a select window that merely misses the reference edge. During acquisition a ring 6% slow after the search puts the reference edge about 190 ps outside the window at N = 16, and a detector that fires there restarts the loop for ever from the same codes. The detector therefore waits half a reference period beyond the window. On loss it resets the phase detector and tristates the pump in the same cycle, so vctrl holds, and it clears lock. vctrl is preset again before the relock.

A timeout on `pclk`, active whenever the block is enabled, covers the cases in which `ref` or `div` stops and the logic clocked by it stops too. With no `ref` edge for its count it sets `lor` and releases `rst`, so the ring runs free and `div` keeps running. With no `div` edge during a search it sets `cal_fail`.

## Ratio changes

Any write that changes RATIO marks the kept band stale. The divider is held in reset while its ratio inputs change, and a full band search runs, at once when the block is running or on waking from standby. A relock from kept codes is used only when the ratio is unchanged.

## Trim and lock

The trim runs from the wake of the detector, not from lock. It steps by one LSB on the majority of 16 `early` votes, and `early` is sampled from the undelayed reference and the feedback, as the ring's mux sees them, so the votes follow the real phase offset and not the trimmed detector path. Lock is declared only once the trim has settled (two reversals of its step direction in a row) and then 8 cycles in a row have passed without `wide`. The order matters because a seed whose untrimmed offset lies beyond the `wide` window would otherwise never lock, while a trim that waited for lock would never move.

A changed trim code moves the detector's zero-charge point by one LSB, so the loop settles to the new offset within a few cycles and the lock count restarts at each step.
