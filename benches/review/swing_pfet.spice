pfet-passed low into a restoring inverter

.param supply=1.8
.temp 25
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.param edge=100p ramp=20p

.subckt restore a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

Vpwr vpwr 0 {supply}

* pass a falling low through the pfet
Vdata data 0 pulse({supply} 0 {edge} {ramp} {ramp} 1u 2u)
XMPASS data 0 node vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xstage node out vpwr 0 restore

* sweep a second inverter for its switching level
Vsweep sweep 0 0
Xsweep sweep sweep_out vpwr 0 restore

.control
set num_threads=1

* find the input that keeps the output at 90% of the supply
dc Vsweep 0 2 1m
let out_high = 0.9 * v(vpwr)[0]
meas dc switch_level when v(sweep_out)=$&out_high fall=1
set level = $&switch_level

* take the node 2 ns and 20 ns after the data edge
tran 2p 20.2n
meas tran passed_low find v(node) at=2.1n
meas tran passed_low_late find v(node) at=20.1n

* compare the correct sign with the plan's margin above the level
let switch_level = $level
let margin = switch_level - passed_low
let margin_late = switch_level - passed_low_late
let margin_above_level = passed_low - switch_level
print passed_low passed_low_late switch_level margin margin_late margin_above_level
.endc

.end
