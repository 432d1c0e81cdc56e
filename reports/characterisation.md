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

With fa_1 (13 processes a corner: 12 pairs and leakage; its capacitance is
now the largest side state's, design review finding 78) the library is 180
processes, which took 199.0 s of wall time with 7 jobs on the development
machine at the commit that draws fa_1, while signoff ran beside it. The
tables above are from the run before fa_1.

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

## Checks against hand calculation and a second simulation

`python3 benches/char_check.py` compares three figures of
`build/lib/switchslice__tt_025C_1v80.lib` with figures that the characteriser
does not make. Two come from the kit's model card and the extracted netlist,
and one comes from a separate ngspice deck. The script prints each pair, its
ratio and its bounds, and exits non-zero when a ratio is outside its bounds or
when a check cannot run (a missing Liberty file, table or netlist, a garbled
value, an ngspice error or a missing measure). You need `PDK_ROOT` set to the
folder that holds sky130A and ngspice on the path. The bounds are 0.7 to 1.4
for the hand calculations and 0.95 to 1.05 for the second simulation, so a
figure off by a factor of 2, or taken from the wrong edge, falls outside them.

The figures below are from one run of the script on the Liberty file and the
netlists in the work tree, with ngspice-45. Only the tt_025C_1v80 corner is
checked. The two ss corners have no such check.

| Figure | Characterised | Reference | Ratio | Bounds |
|---|---|---|---|---|
| inv_2 A capacitance | 5.0996 fF | 6.1366 fF (hand) | 0.831 | 0.7 to 1.4 |
| inv_2 A to Y, rise_power + fall_power at 0.01 ns, 0.001 pF | 10.174 fJ | 8.795 fJ (hand) | 1.157 | 0.7 to 1.4 |
| mux2p_1 A1 to Y cell_rise at 0.05 ns, 0.008 pF | 0.236535 ns | 0.236620 ns (ngspice) | 0.9996 | 0.95 to 1.05 |

### inv_2 input capacitance

The characteriser takes a pin's capacitance as the charge that the input
source delivers over a whole run, divided by VDD, averaged over both edges at
the fastest slew and least load. Over a whole edge the output swings the
other way, so every capacitance from A to Y carries twice its charge and is
counted twice in the hand figure:

C_in = Σ Cox·W·L + Σ (k_s·cgso + k_d·cgdo)·W + Σ k·C_wire(A)

with Cox = epsrox·ε0/toxe, drawn W and L, and k = 2 for a terminal or wire on
Y, 1 otherwise. The card values come from the BSIM4 bin that holds each device
in the tt section of `sky130.lib.spice`. The four devices are read from
`build/extracted/inv_2.spice` and have the sizes of `build/spice/inv_2.spice`.

| Term | Devices | Card values | Figure |
|---|---|---|---|
| Gate, pfet | 2 × 0.84/0.15 um, bin `pshort_model.40` | toxe 4.23 nm, epsrox 3.9, Cox 8.163 fF/um² | 2.0572 fF |
| Gate, nfet | 2 × 0.70/0.15 um, bin `nshort_model.40` | toxe 4.148 nm, epsrox 3.9, Cox 8.325 fF/um² | 1.7482 fF |
| Overlap, pfet | (1 + 2) × 0.84 um a finger | cgso = cgdo = 5.249e-11 F/m | 0.2646 fF |
| Overlap, nfet | (1 + 2) × 0.70 um a finger | cgso = cgdo = 2.449e-10 F/m | 1.0286 fF |
| Wiring on A | VGND 0.1845, VNB 0.2302, VPB 0.1242, VPWR 0.2128, 2 × Y 0.1431 | extracted | 1.0381 fF |
| Total | | | 6.1366 fF |

The characterised figure is expected to be below the hand figure, because
Cox·W·L over the whole swing overstates the gate's own charge. Each gate
spends part of the swing in depletion, and the nfet's effective length is
shorter than drawn. The outer fringe (cf) and the pfet's bias-dependent
overlap (cgsl, cgdl) are left out. At their full values they would add about
2%.

### inv_2 switching energy

Over a full cycle of Y the supply delivers VDD·Q, where Q is the charge of
every capacitance on Y taken across one swing, whether its other end is at
VGND or VPWR. The characteriser takes C_load·VDD² and leakage off, so
rise_power + fall_power is compared with

E = VDD · [ Σ Q_j(VDD) + Σ 2·cgdo·W·VDD + Σ k·C_wire(Y)·VDD ]

Each drain junction on Y (the drain of one finger and the source of the other,
in each device type) has three parts, with BSIM4's split of the perimeter
(permod = 1): area cj·AD, sidewall cjsw·(PD − W) and gate edge cjswg·W. Each
part is charged over the swing with its own grading,
Q_j = Cj0·pb/(1 − mj)·((1 + VDD/pb)^(1 − mj) − 1). The overlap to the gate and
the wire from Y to A are counted twice, because A swings against Y.

| Term | Card and netlist values | Charge |
|---|---|---|
| pfet junctions, 2 fingers | AD 0.2226 um², PD 1.37 um, W 0.84 um, cj 7.408e-4 F/m², cjsw 9.926e-11 F/m, cjswg 2.401e-10 F/m, mj 0.346/0.298/0.927, pb 0.659/0.742/1.434 V | 1.0910 fC |
| nfet junctions, 2 fingers | AD 0.1855 um², PD 1.23 um, W 0.70 um, cj 1.35e-3 F/m², cjsw 3.674e-11 F/m, cjswg 2.382e-10 F/m, mj 0.44/0.0009/0.8, pb 0.729/0.2/0.956 V | 1.1024 fC |
| Overlap, 2 × cgdo·W·VDD, 4 fingers | cgdo 5.249e-11 F/m (pfet), 2.449e-10 F/m (nfet) | 1.5518 fC |
| Wiring on Y | 2 × A 0.1431, VGND 0.1255, VNB 0.0444, VPB 0.0266, VPWR 0.1509 fF | 1.1407 fC |
| Total Q, and E = 1.8 V · Q | equivalent to 2.714 fF | 4.886 fC, 8.795 fJ |

The characterised sum is 0.0146014 pJ + (−0.00442698 pJ) = 10.174 fJ. The
point is the fastest slew (0.01 ns) and the least load (0.001 pF). The fast
edge keeps the short-circuit charge, which the hand figure leaves out, at its
least. The small load keeps the C_load·VDD² that the characteriser takes off
(3.24 fJ here, against 162 fJ at 0.05 pF) from swamping the cell's own
energy. The simulated figure is expected to exceed the hand figure, because
short-circuit current and the channel charge that leaves a turning-off device
through its drain also come from the supply. The difference is +1.38 fJ, with
that sign. The junction parameters are taken at the card's nominal 30 °C,
and the card's tcj and tpb move the junction charge by under 1% at 25 °C.

Note that the sum is unchanged if rise_power and fall_power are exchanged, so
this pair does not tell the two energy edges apart.

### mux2p_1 delay from a second simulation

`benches/char_mux2p_1_delay.sp` is a plain ngspice deck, written apart from
the characteriser. It includes `build/extracted/mux2p_1.spice` and the tt
section of the kit at 25 °C and 1.8 V, drives A1 with a PWL ramp of 0.05/0.6 ns
(a 0.05 ns 20% to 80% slew) with S high, loads Y with 0.008 pF and measures
the delay from A1 at 50% to Y at 50%. It runs two instances, one with A0 low
and one with A0 high, because the Liberty table holds the slower of the two.
It differs from the characteriser's decks in its input source (PWL, not
PULSE), its integration (ngspice's default trapezoidal method with a 0.5 ps
largest step, not gear) and its target crossing (the first rise, not the
last). The script runs it from the repository root with one thread and keeps
the log in `/tmp/char_check/char_mux2p_1_delay.log`.

| Side state | Delay |
|---|---|
| A0 low | 0.236618 ns |
| A0 high | 0.236620 ns |
| Liberty cell_rise, A1, 0.05 ns, 0.008 pF | 0.236535 ns |

The table agrees with the slower state (A0 high) to 0.04%. The two states
differ by 2 fs, so this point does not show which one the characteriser took.

### Tests

`benches/tests/test_char_check.py` tests the Liberty and netlist parsers on
good and garbled input, a missing Liberty file, table, template or netlist, a
ratio just inside and just outside each bound, the choice of the slower side
state in either order, and the delay check on a stand-in for ngspice whose
log holds a failed measure, a missing or garbled figure, or which exits
non-zero or is absent. Run it with the project's Python, which has pytest:

```
.venv/bin/python -m pytest -q -p no:cacheprovider benches/tests/test_char_check.py
```
