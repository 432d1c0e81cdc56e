# Swing, restore time and keepers

## Signoff corners

The swing bench (`benches/swing.sp`, `benches/swing.py`) runs in
`signoff run signoff/switchslice.toml` on the extracted mux2p_1, with ideal
20 ps input ramps and 10 fF on the output. mux2p_1's node M is its only
reduced-swing node in the library so far; xor2x_1's pass node is driven
through transmission gates. The figures below are from that signoff run on
the development machine at the commit that adds this report.

| Corner | Switching level (mV) | Least node level at 6 ns (mV) | Margin (mV) | Restored after the edge (ns) | Slack in the 6 ns step (ns) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 762.2 | 1800 | 1037.7 | 0.28 | 5.72 |
| ss_100C_1v60 | 718.5 | 1600 | 881.5 | 0.73 | 5.27 |
| ss_n40C_1v60 | 676.4 | 1600 | 923.5 | 2.02 | 3.98 |

The rows `swing_margin` (at least 0 mV) and `swing_settle` (at least 0 ns)
are met at every corner, with 881.5 mV and 3.98 ns at their worst. Before the
pass nfets were made lvt, the same layout was restored 4.63 ns after the edge
at ss_n40C_1v60 (slack 1.37 ns), 1.16 ns at ss_100C_1v60 and 0.41 ns at tt.

At all three corners the keeper has lifted M to the supply by the end of the
step, so the margin is the supply less the switching level. The restore time
is the time after the input edge at which MB, the restoring stage's output,
comes within 10% of VGND, over the worst of the four arcs.

## Skewed and fast corners

`make corners` runs the swing bench and the keeper bench at a slow nfet with a
fast pfet and the reverse (1.60 V, -40 C) and the keeper bench at ff, 1.95 V,
-40 C, on the netlist that `signoff extract` writes. Its figures are in
`reports/corners.md`. With a slow nfet and a fast pfet, MB is restored 3.25 ns
after the edge; with standard pass nfets it took 9.5 ns, 3.5 ns past the step.
The keeper never wins: at ff, 1.95 V, -40 C, the lvt pass nfet holds M at
about 54 mV against the keeper, 648 mV below the level at which MB is still at
90% of the supply.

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
