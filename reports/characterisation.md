# Characterisation

`make lib` extracts every cell with `signoff extract signoff/switchslice.toml`
and runs `switchslice char --out build --jobs 8`, which writes
`build/lib/switchslice__CORNER.lib` for tt_025C_1v80, ss_100C_1v60 and
ss_n40C_1v60 and the Verilog models with specify delays. The committed files
in `lib/` and `verilog/` come from the run below, on the development machine
at the commit that adds the characteriser.

## Runs and time

Each ngspice process sweeps one pair of legal input vectors in both
directions over the 25 table points (50 transients), or takes the operating
points of a cell's legal vectors for leakage. The corners share one queue of
eight jobs, so a corner's wall time overlaps the others'.

| Corner | ngspice processes | Summed process time (s) | Last process ended after (s) |
|---|---|---|---|
| tt_025C_1v80 | 47 | 383.7 | 78.5 |
| ss_100C_1v60 | 47 | 398.0 | 115.5 |
| ss_n40C_1v60 | 47 | 349.9 | 143.2 |
| library | 141 | 1131.6 | 143.3 |

The processes a cell and corner are inv_2 2 (one pair and leakage), mux2p_1
7, xor2x_1 5 and booth_sel_1 33 (32 pairs, its legal moves that switch PP,
and leakage). The whole library took 143.3 s of wall time with 8 jobs while
another ngspice check ran beside it, and 108.6 s with 7 jobs on a quieter
machine. The CI budget of 10 minutes on 8 cores is met.

## Sign-off

`signoff run signoff/switchslice.toml` at the same commit passed logic (31 of
31 items), liberty (76 of 76) and arcs (375 of 375) for inv_2, mux2p_1,
xor2x_1 and booth_sel_1 at all three corners, and both planted faults
(mux2p_1's data inputs swapped, booth_sel_1's ONE and TWO swapped) turned a
passing logic item into a failing one. Pin capacitance, leakage and energy
are held by the arcs check within a factor of 1.35 of its own runs. Some of
its figures at tt_025C_1v80 (slew 10 ps, load 1 fF for energy):

| Cell | Figure | Liberty | signoff's ngspice |
|---|---|---|---|
| inv_2 | A capacitance | 5.1 fF | 5.097 to 5.101 fF |
| inv_2 | leakage, mean of both states | 386.8 pW | 6.951 to 766.7 pW |
| inv_2 | Y energy from A, rise plus fall | 10.17 fJ | 10.17 fJ |
| mux2p_1 | S capacitance | 3.008 fF | 2.686 to 2.874 fF |
| mux2p_1 | Y energy from A0 | 37.15 fJ | 37.14 fJ |
| booth_sel_1 | NEG capacitance | 2.015 fF | 2.477 to 2.478 fF |
| booth_sel_1 | PP energy from TWO | 73.55 fJ | 70.55 fJ |

A multiplicand or data pin that reaches a pass source (mux2p_1's A0 and A1,
booth_sel_1's X1 and X0, xor2x_1's A) draws a charge that depends on the side
state, 0.5 to 9 fF here, and its table holds the cell behind an ideal source.
