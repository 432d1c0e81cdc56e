# Swing, restore time and keepers

## Signoff corners

The swing bench (`benches/swing.sp`, `benches/swing.py`) runs in
`signoff run signoff/switchslice.toml` on the extracted mux2p_1 and
booth_sel_1, with ideal 20 ps input ramps and 10 fF on the output. Node M of
each cell is the library's only kind of reduced-swing node so far. Both cells
restore M with a 0.70/0.15 um nfet and a 0.42/0.30 um pfet and the same
keeper, but booth_sel_1's restoring nfet is lvt, so its switching level is
lower. The figures below are from `signoff run signoff/switchslice.toml` on
the development machine at the commit that makes that nfet lvt.

| Corner | Cell | Switching level (mV) | Least node level at 6 ns (mV) | Margin (mV) | Restored after the edge (ns) | Slack in the 6 ns step (ns) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | mux2p_1 | 762.2 | 1800 | 1037.7 | 0.27 | 5.73 |
| tt_025C_1v80 | booth_sel_1 | 698.1 | 1800 | 1101.8 | 0.28 | 5.72 |
| ss_100C_1v60 | mux2p_1 | 718.5 | 1600 | 881.5 | 0.70 | 5.30 |
| ss_100C_1v60 | booth_sel_1 | 682.5 | 1600 | 917.5 | 0.76 | 5.24 |
| ss_n40C_1v60 | mux2p_1 | 676.4 | 1600 | 923.5 | 1.91 | 4.09 |
| ss_n40C_1v60 | booth_sel_1 | 650.6 | 1600 | 949.3 | 1.57 | 4.43 |

The rows `swing_margin` (at least 0 mV) and `swing_settle` (at least 0 ns)
are met at every corner, with 881.5 mV and 4.09 ns at their worst, both
mux2p_1's. With a standard restoring nfet, booth_sel_1's M was restored
3.19 ns after the edge at ss_n40C_1v60, because its MB carries the keeper,
the inverter onto S and, through a transmission gate, F and the output
stage. Before mux2p_1's pass nfets were made lvt, its layout of that time was
restored 4.63 ns after the edge at ss_n40C_1v60 (slack 1.37 ns), 1.16 ns at
ss_100C_1v60 and 0.41 ns at tt.

At all three corners the keeper has lifted M to the supply by the end of the
step, so the margin is the supply less the switching level. The restore time
is the time after the input edge at which MB, the restoring stage's output,
comes within 10% of VGND, over the worst arc of the node.

## Skewed and fast corners

`make corners` runs the swing bench and the keeper bench at a slow nfet with a
fast pfet and the reverse (1.60 V, -40 C) and the keeper bench at ff, 1.95 V,
-40 C, on the netlists that `signoff extract` writes. Its figures are in
`reports/corners.md`. With a slow nfet and a fast pfet, MB is restored
3.07 ns after the edge in mux2p_1 and 2.12 ns after it in booth_sel_1 (5.13 ns
with a standard restoring nfet). With standard pass nfets mux2p_1 took
9.5 ns, 3.5 ns past the step. The keeper never wins: at ff, 1.95 V, -40 C, the
lvt pass nfet holds M at about 54 mV against the keeper, 648 mV below the
level at which mux2p_1's MB is still at 90% of the supply and 552 mV below
booth_sel_1's, whose lvt restoring nfet lowers that level. booth_sel_1's
other pull-down of M, the 0.70 um standard nfet on ZERO, holds it lower
(42 mV in a schematic-level run at that corner), so the bench's copy uses the
lvt nfet.

## Hand check of a passed high

`bash benches/vth_hand_run.sh` compares the level that mux2p_1's pass device,
a 0.52/0.15 um sky130_fd_pr__nfet_01v8_lvt, passes onto a node without the
keeper (gate at VDD, 2 fF plus the 0.70/0.15 and 0.42/0.30 restoring stage,
tt, 1.80 V, 25 C) with a hand calculation from the kit's model card.
`benches/vth_hand.py` takes the BSIM4 bin that holds W = 0.52 um and
L = 0.15 um (`nlowvt_model.40`), evaluates the threshold with body effect
from vth0, k1, k2, phi_s, the lateral-doping, narrow-width, DIBL and
temperature terms, and solves V = VDD - Vth(V) by bisection. Its threshold at
no body bias is 0.6211 V. For the standard nfet (bin `nshort_model.48`) the
same script gives 0.7693 V, which equals ngspice's own threshold for that
device, and a high level of 0.903 V.

| Figure | Value |
|---|---|
| Hand calculation, VDD - Vth(V) | 1.093 V |
| ngspice, 2 ns after the edge | 1.190 V |
| ngspice, 6 ns after the edge | 1.234 V |

The simulated node lies 0.10 V above the hand figure at 2 ns and is still
rising, because at Vgs = Vth the nfet still conducts below threshold. The
script fails when the 2 ns level is not within 0.7 to 1.4 times the hand
figure, which a factor of 2 or a swapped sense would break.
