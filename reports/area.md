# Cell area

Every cell is one bit pitch (4.08 um) wide and one to three units (2.72 um
each) tall, fa_1 four, so a two-unit cell's tile is 22.195 um2 and a three-unit cell's
33.293 um2. The kit's areas are the SIZE of
sky130_fd_sc_hd cells in the kit's LEF, and their device counts are the
transistors of the kit's SPICE netlists. The tile areas are the
`CELL.area_um2` figures of `signoff run signoff/switchslice.toml` on the
development machine at the commit that adds this report.

| Cell | Devices (nfet + pfet) | Tile (um2) | Kit's nearest equivalent | Kit devices | Kit area (um2) | Ratio |
|---|---|---|---|---|---|---|
| mux2p_1 | 9 (5 + 4) | 22.195 | mux2_1 | 12 | 11.26 | 1.97 |
| xor2x_1 | 12 (6 + 6) | 22.195 | xor2_1 plus xnor2_1 | 20 | 17.52 | 1.27 |
| booth_sel_1 | 14 (8 + 6) | 33.293 | a22o_1 plus xor2_1 | 20 | 17.52 | 1.90 |
| fa_1 | 24 (12 + 12) | 44.390 | fa_1 | 28 | 20.02 | 2.22 |

Both pass-transistor cells take two units because a unit holds four gate
columns. mux2p_1 has five nfet fingers, more than one band's four slots, and
xor2x_1 needs six gate columns. Each uses fewer devices than its kit
equivalent, but a two-unit tile leaves columns empty: mux2p_1 uses seven of
eight and xor2x_1 six. A 2:1 mux in one unit would need an inverting output
or inverted data (the S inverter, two pass devices, a restoring stage and an
output stage need five nfets). booth_sel_1 takes three units for ten gate
columns of twelve, because its restoring stage and its keeper use 0.30 um
pfets that cannot share a poly line with the 0.15 um devices of the same
gate net (`doc/spec.rst`). It also takes ZERO and NEGB from booth_enc_1, which
the kit's a22o_1 and xor2_1 do not need, so the encoder's two extra lines and
their drivers count against it in the macro, not here. Its figure is from
signoff's run on the development machine at the commit that redraws it.
fa_1 takes four units for twelve gate columns of sixteen: each
transmission-gate multiplexer carries its data on its outer sites, so the
output inverter beside it, whose fingers are wider, needs an empty slot
between them, and each multiplexer with its inverter fills a unit. It has
four fewer devices than the kit's fa_1 and is 2.22 times its area; its
figure is from signoff's run on the development machine at the commit that
draws it.

## Solver figures

From `make cells` (`switchslice cells --jobs 8`) on the development machine at
commit 9b2a831, and booth_sel_1 from `switchslice cells --jobs 4` at the commit
that redraws it, which gave the other cells the same objectives, conflicts
and work. One CP-SAT worker a unit model, seed 1. Each module places
every finger, each unit is its own model, and the crossings of each boundary
plan come from the cell's whole-cell length stage. The objective of a length
stage is in nanometres of wire plus one a contact, and a balance in tenths of
an ohm. The wall time is each model's own, with the other models running
beside it; the library took 64 s of wall time in that run, the crate's
check of the build included.

| Unit model | Stage | Status | Objective | Conflicts | Work | Wall (s) |
|---|---|---|---|---|---|---|
| inv_2-u0 | length | OPTIMAL | 13,607 | 395 | 2,662 | 21.5 for both stages |
| inv_2-u0 | balance | OPTIMAL | 1,003 (100.3 ohm) | 1,529 | 7,147 | |
| mux2p_1-u0 | length | OPTIMAL | 17,689 | 484 | 4,200 | 12.6 |
| mux2p_1-u1 | length | OPTIMAL | 13,265 | 560 | 3,373 | 14.7 for both stages |
| mux2p_1-u1 | balance | OPTIMAL | 1,259 (125.9 ohm) | 861 | 2,516 | |
| xor2x_1-u0 | length | OPTIMAL | 19,387 | 207 | 2,840 | 8.5 |
| xor2x_1-u1 | length | OPTIMAL | 18,368 | 336 | 3,561 | 14.9 for both stages |
| xor2x_1-u1 | balance | OPTIMAL | 750 (75.0 ohm) | 760 | 1,986 | |
| booth_sel_1-u0 | length | OPTIMAL | 8,167 | 108 | 2,162 | 6.3 |
| booth_sel_1-u1 | length | OPTIMAL | 15,644 | 492 | 4,032 | 11.5 |
| booth_sel_1-u2 | length | OPTIMAL | 22,791 | 1,155 | 7,255 | 19.2 for both stages |
| booth_sel_1-u2 | balance | OPTIMAL | 2,554 (255.4 ohm) | 19 | 83 | |

mux2p_1 is 32,314 long (its two units and four crossing edges) and xor2x_1
39,115, each equal to its whole-cell optimum (`reports/solver.md`). mux2p_1's
balance measures MP5's pull-up from the rail of unit 0, through the VPWR
crossing that feeds unit 1; the 1.5 ohm of the whole-cell model before the
unit models came from a balance stage that re-routed VPWR over both units.
booth_sel_1 is 47,962 long (its three units and four crossing edges). The
library run that gave its rows spent 41,817 thousandths of work in 36.3 s of
wall time with 4 jobs, which is the committed `LIBRARY_WORK`.

## Array of the central cells

`array4` (`switchslice tile array4`) is four bit columns between two tap
columns, 19.04 by 32.64 um, 637.13 um2 by signoff's figure
(`array4.area_um2` of `signoff run signoff/switchslice.toml` at the commit
that draws fa_1). Each column stacks booth_sel_1, inv_2, mux2p_1, xor2x_1
and fa_1 in 12 units with no padding; the two tap columns take 2 x 1.36 um of
the width, 14% of the array. Before fa_1 it was 19.04 by 21.76 um (424.76
um2).
