# Cell area

Every cell is one bit pitch (4.08 um) wide and one or two units (2.72 um each)
tall, so a two-unit cell's tile is 22.195 um2. The kit's areas are the SIZE of
sky130_fd_sc_hd cells in the kit's LEF, and their device counts are the
transistors of the kit's SPICE netlists. The tile areas are the
`CELL.area_um2` figures of `signoff run signoff/switchslice.toml` on the
development machine at the commit that adds this report.

| Cell | Devices (nfet + pfet) | Tile (um2) | Kit's nearest equivalent | Kit devices | Kit area (um2) | Ratio |
|---|---|---|---|---|---|---|
| mux2p_1 | 9 (5 + 4) | 22.195 | mux2_1 | 12 | 11.26 | 1.97 |
| xor2x_1 | 12 (6 + 6) | 22.195 | xor2_1 plus xnor2_1 | 20 | 17.52 | 1.27 |
| booth_sel_1 | not drawn | | a22o_1 plus xor2_1 | 20 | 17.52 | |

Both pass-transistor cells take two units because a unit holds four gate
columns. mux2p_1 has five nfet fingers, more than one band's four slots, and
xor2x_1 needs six gate columns. Each uses fewer devices than its kit
equivalent, but a two-unit tile leaves columns empty: mux2p_1 uses seven of
eight and xor2x_1 six. A 2:1 mux in one unit would need an inverting output
or inverted data (the S inverter, two pass devices, a restoring stage and an
output stage need five nfets).

## Solver figures

From `switchslice cells --jobs 3` on the development machine at the commit
that adds this report (one CP-SAT worker a cell, seed 1). Each cell's
placement is fixed by its module's hints; the placements and pin plans were
chosen by listing placements in order of bound with the crate's search and
solving the first few with `switchslice case`.

| Cell | Stage | Status | Objective | Runs | Conflicts | Work | Wall (s) |
|---|---|---|---|---|---|---|---|
| mux2p_1 | length | OPTIMAL | 32,314 | 2 | 5,597 | 66,906 | 997 for both stages |
| mux2p_1 | balance | OPTIMAL | 15 (1.5 ohm) | 1 | 18,015 | 291,180 | |
| xor2x_1 | length | OPTIMAL | 38,775 | 2 | 7,464 | 85,739 | 591 for both stages |
| xor2x_1 | balance | OPTIMAL | 753 (75.3 ohm) | 1 | 2,927 | 12,166 | |
