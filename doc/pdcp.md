# Phase detector and charge pump

The detector (`circuits/pd.sp`) compares the reference edge with the one feedback edge that `sel` lets through each reference cycle. Both inputs reach it through the same two-inverter buffer, the ring's fb buffer on the feedback side and its copy in `circuits/licspine.sp` on the reference side. Each input gate clocks its own TSPC arm, the two arms drive the up and down switches of the pump (`circuits/cpump.sp`), and a NOR of the arms resets both after about 30 ps. The reference arm is clocked through a trim line of binary MOS loads, and the feedback arm through a replica of that line held at code 0, so the trim code moves the reference edge against the feedback edge.

Two samplers report to the logic. `early` is asserted when the feedback edge came first, and `wide` when the error is beyond a window of two gate delays, about -12 to +14 ps at the typical corner and -17 to +22 ps at ss. They take the edges before the trim line, so the trim moves the pump's zero-charge point but not the point where `early` changes. The automatic trim steps the code on the majority of 16 `early` votes, so it settles with the zero-charge point on the `early` threshold, and the static phase error after trim is the distance of the `early` threshold from zero, plus up to one LSB.

| port | direction | function |
|---|---|---|
| ref | in | reference, behind the copy of the fb buffer (`refpd` in the loop) |
| fb | in | feedback, behind the ring's fb buffer |
| sel | in | select window from the divider |
| trim0..trim4 | in | signed trim code, two's complement, trim4 the sign |
| en | in | enable, reset held while low |
| up, upb, dn, dnb | out | pump switch gates |
| early, wide | out | sampler outputs to the logic, captured after the reference edge |

## Feedback gate

The feedback gate is an AOI, fb and (`sel` or `seld`), where `seld` is `sel` behind two slow inverters. It opens on `sel` itself, so a short lead of `sel` over the feedback edge cannot time the feedback arm. It closes on the later of `sel` and `seld`, which keeps the gated pulse wide enough to fire the arm after the replica line has narrowed it. The reference gate is the same AOI with `en` on both select inputs. The `seld` devices are single-fin and long, so whether `seld` has risen by the feedback edge changes the gate's delay very little.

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

The trim line is five bits of MOS loads on the reference arm's clock, with an LSB of about 0.64 ps at the typical corner and a range of about -10 to +10 ps. Note that the sign bit is 16.8 units rather than 16, so the carry into it never steps back. The trim must cover the zero-charge offset minus the `early` threshold over seeds and corners.

## Testbench

`benches/pdcp.py` runs one corner. Its ports are the two nets that the ring's mux compares, `ref` from the reference buffer and `fbi` from a copy of the ring's sharpener, and the error e is the rising `fbi` edge minus the rising `ref` edge. The buffers and wire loads between those nets and the detector are copied line by line from `circuits/ring.sp` and `circuits/licspine.sp`, so the bench follows the loop. Each reference cycle of a run has its own e and trim code, and the pump charge is integrated over a reference period into `vctrl` held by a source.

| run | what it gives |
|---|---|
| settle | the pump's bias after 24 idle reference cycles, the start of every other run |
| curves at vctrl 0.20, 0.35, 0.50 V | pump current, up and down mismatch, dead zone, `early` threshold, power |
| trim | the delay to the reference arm's clock at the codes that give each bit's weight |
| window | the e at which `wide` turns on, late and early, without mismatch |
| lead | the zero-charge offset at code 0 with `sel` leading the feedback edge by 50, 40, 30, 25 and 20 ps |
| wire2 | the zero-charge offset at code 0 with `wire_scale` doubled by a `.param` after the header |
| seeds 1 to 8 | the code that the `early` votes pick, the zero-charge offset there, the window edges |
| nominal | the same search without mismatch, for the loop bench |
| loss of reference | vctrl drift over four missing reference edges |

Static phase is the worse of the zero-charge offsets at the two codes that the trim toggles between, over the eight seeds. `nominal_trim(corner, workdir)` gives the loop bench the code, the zero-charge offset and the `early` threshold without mismatch, from a few short runs.

## Results

Schematic figures from `benches/pdcp.py` run once a corner on the header and cells that `signoff sim` wrote for it. The ff run is complete. The tt and ss runs were still in their seed searches when this was written, so only their lead sweeps are given.

| figure | tt | ss | ff |
|---|---|---|---|
| zero-charge offset at code 0, lead 50 ps (ps) | 2.36 | 1.00 | 5.06 |
| largest move over leads 40 to 20 ps (ps) | -0.30 | +0.64 | +0.34 |
| move with doubled wire loads (ps) | | | -0.08 |
| `early` threshold without mismatch (ps) | | | 0.92 |
| pump current (µA) | | | 21.3 |
| static phase, worst of 8 seeds (ps) | | | 3.27 |
| trim codes picked | | | -16 to 1 |
| trim LSB (ps) | | | 0.63 |
| `wide` late edge, nominal and over seeds (ps) | | | 12.1, 6.7 to 13.3 |
| `wide` early edge, nominal and over seeds (ps) | | | -9.5, -10.5 to -6.5 |
| nominal trim code and its zero-charge offset (ps) | | | -5, 1.27 |
| bench CPU (s) | | | 1857 |

At ff one seed stops at the end of the trim range (code -16, 2.9 ps), because the offset at code 0 is 5 ps and the range is centred on zero. The bench's CPU is about twice the 15 minutes planned, most of it in the seeds' trim searches.
