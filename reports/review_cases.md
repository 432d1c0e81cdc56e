# Review cases 2, 4 and 5

These figures come from schematic-level ngspice 45 runs of small test circuits. The runs use the kit's device models (`libs.tech/combined/sky130.lib.spice`), sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, one thread and one folder a run. The decks are in `benches/review/`. You can make every figure below with this command from the repository root:

```
bash benches/review/run.sh
```

The script takes the kit from `$PDK_ROOT` (and `$PDK`, sky130A if unset) and stops at once when it is not set. It writes each run under `/tmp/review_sims` (or the folder given as its argument), prints the figures as it goes and collects them in `figures.txt`. It exits non-zero when an ngspice run fails or a figure is missing. A full run takes about 100 s on one core.

## Corner names

Corners are named by the kit's `.lib` section, supply and temperature, as in `ss_n40C_1v60`. Note that in the installed kit the `sf` section makes the minimum nfet faster than tt and the minimum pfet slower, and `fs` does the reverse. The header of `sky130.lib.spice` describes sf as slow nfet and fast pfet, but `continuous/parameters_fet_sf.spice` lowers the nfet's threshold and makes the pfet's threshold more negative. The `drive` deck shows this with both devices at w = 0.42 um, l = 0.15 um and |VGS| = |VDS| = 1.80 V, 25 C.

| Section | nfet current (uA) | pfet current (uA) |
|---|---|---|
| tt | 185.4 | 75.9 |
| ss | 145.3 | 59.6 |
| sf | 214.3 | 57.3 |
| fs | 157.2 | 94.9 |
| ff | 232.4 | 96.6 |

The review's "sf (slow nfet, fast pfet)" is therefore the kit's `fs` section, and the review's "fs" is the kit's `sf`. The tables below keep the kit's names. A signoff corner meant to catch a slow nfet with a fast pfet must load `fs`.

## Case 2: swing and keepers at the skewed corners

A minimum nfet (w = 0.42 um, l = 0.15 um, gate at VDD) passes a rising high from an ideal source with a 20 ps ramp into a restoring inverter (nfet 0.42 um, pfet 0.84 um, l = 0.15 um). The node never settles within the run, because the pass device keeps charging it in weak inversion, so the level is taken 2 ns and 20 ns after the data edge. The switching level is the input at which a second, swept copy of the inverter brings its output down to 10% of VDD. The margin is the node level minus the switching level, so a negative margin fails.

| Corner | Node at 2 ns (mV) | Node at 20 ns (mV) | Switching level (mV) | Margin at 2 ns (mV) | Margin at 20 ns (mV) |
|---|---|---|---|---|---|
| tt_25C_1v80 | 1089 | 1170 | 949 | +140 | +221 |
| ss_n40C_1v60 | 764 | 837 | 817 | -54 | +20 |
| ss_100C_1v60 | 867 | 973 | 902 | -35 | +72 |
| sf_n40C_1v60 | 958 | 1025 | 706 | +252 | +318 |
| fs_n40C_1v60 | 756 | 815 | 931 | -176 | -116 |
| ff_n40C_1v95 | 1244 | 1311 | 995 | +249 | +316 |

The worst corner for a passed high is `fs_n40C_1v60` (slow nfet, fast pfet). The node is as low as at ss, and the stronger pfet raises the inverter's switching level by 114 mV, as the review describes.

In the mirror case a minimum pfet (w = 0.42 um, gate at 0) passes a falling low into the same inverter. The switching level is the input at which the output is still at 90% of VDD, and the margin is the switching level minus the node level.

| Corner | Node at 2 ns (mV) | Node at 20 ns (mV) | Switching level (mV) | Margin at 2 ns (mV) | Margin at 20 ns (mV) |
|---|---|---|---|---|---|
| tt_25C_1v80 | 727 | 580 | 813 | +87 | +234 |
| ss_n40C_1v60 | 884 | 798 | 730 | -154 | -68 |
| ss_100C_1v60 | 652 | 486 | 796 | +144 | +311 |
| sf_n40C_1v60 | 952 | 846 | 599 | -352 | -246 |
| fs_n40C_1v60 | 678 | 566 | 827 | +149 | +261 |
| ff_n40C_1v95 | 763 | 645 | 813 | +50 | +168 |

The worst corner for a passed low is `sf_n40C_1v60` (fast nfet, slow pfet), about 200 mV below ss at -40 C. The ranking of corners is the same at 2 ns and at 20 ns. The test inverter has a plain 1:2 width ratio, not the reduced-swing ratio of inv_2, so these margins rank the corners and say nothing about the library's cells.

In the keeper check a weak pfet keeper (w = 0.42 um, l = 1.0 um, gate at 0) holds a node high while a minimum nfet (gate at VDD) pulls it low. The DC level of the node is the lowest level that the nfet reaches. The margin is measured against the same inverter's 90% switching level. The `fs` corner was added to the three that were asked for, because it is the kit's slow-nfet, fast-pfet corner.

| Corner | Node level (mV) | Node level / VDD | Switching level (mV) | Margin (mV) |
|---|---|---|---|---|
| ff_n40C_1v95 | 27.7 | 1.42% | 813 | +786 |
| sf_n40C_1v60 | 9.8 | 0.61% | 599 | +590 |
| ss_n40C_1v60 | 15.3 | 0.96% | 730 | +715 |
| fs_n40C_1v60 | 20.3 | 1.27% | 827 | +807 |

The highest contention level is at `ff_n40C_1v95`, both in volts and as a fraction of VDD. The smallest margin is at `sf_n40C_1v60` only because that inverter switches low. With this keeper every corner is more than 0.58 V from failing.

Verdict: the case holds for the swing bench, whose worst corners are the skewed ones at 1.60 V and -40 C (named `fs` and `sf` in the kit, opposite to the review's labels), and it does not hold for this keeper, whose worst contention level stays at ff, 1.95 V, -40 C.

## Case 4: mux data pins driven by a real gate

A transmission-gate 2:1 mux (nfet 0.42 um and pfet 0.84 um per gate, l = 0.15 um) drives a restoring inverter, with 2 fF on the inner node and 5 fF on the inverter output. S and its complement come from ideal sources with a 20 ps ramp. A1 is held at VDD and A0 at 0, first by ideal sources and then by minimum inverters (nfet 0.42 um, pfet 0.84 um) with static inputs. Delays run from S at 50% to the node at 50%, at tt_25C_1v80.

| Data drive | S to inner node (ps) | S to output (ps) |
|---|---|---|
| Ideal sources | 25.0 | 78.5 |
| Minimum inverters | 49.7 | 120.1 |
| Ratio | 1.99 | 1.53 |

Verdict: the case holds, because a driver as strong as the pass gate doubles the inner node's delay and lengthens the output delay by half, so Liberty delays taken with ideal data sources are too short.

## Case 5: sign of the swing margin for a pfet-passed low

The plan asks for a margin above the restoring stage's switching level. Applied to a pfet-passed low, that figure is the node level minus the switching level, and the node passes when it is positive. The correct figure is the switching level minus the node level. Both are printed by the `swing_pfet` deck at 2 ns after the data edge.

| Corner | Node (mV) | Switching level (mV) | Plan's figure, node minus level (mV) | Correct figure, level minus node (mV) | Plan's result | Correct result |
|---|---|---|---|---|---|---|
| ss_n40C_1v60 | 884 | 730 | +154 | -154 | pass | fail |
| fs_n40C_1v60 | 678 | 827 | -149 | +149 | fail | pass |
| sf_n40C_1v60 | 952 | 599 | +352 | -352 | pass | fail |

At ss, 1.60 V, -40 C the plan's figure passes a node that in fact fails, and it would keep passing it for any required margin up to 154 mV. At `fs_n40C_1v60` it fails a node that in fact passes, and at the worst corner (`sf_n40C_1v60`) it passes the worst failure by 352 mV.

Verdict: the case holds, because the plan's sign inverts the result for every node that a pfet passes low.
