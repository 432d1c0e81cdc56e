nfet-passed high into a restoring inverter

.param supply=1.8
.temp 25
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.param edge=100p ramp=20p

.subckt restore a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

Vpwr vpwr 0 {supply}

* pass a rising high through the nfet
Vdata data 0 pulse(0 {supply} {edge} {ramp} {ramp} 1u 2u)
XMPASS data vpwr node 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xstage node out vpwr 0 restore

* sweep a second inverter for its switching level
Vsweep sweep 0 0
Xsweep sweep sweep_out vpwr 0 restore

.control
set num_threads=1

* find the input that brings the output to 10% of the supply
dc Vsweep 0 2 1m
let out_low = 0.1 * v(vpwr)[0]
meas dc switch_level when v(sweep_out)=$&out_low fall=1
set level = $&switch_level

* take the node 2 ns and 20 ns after the data edge
tran 2p 20.2n
meas tran passed_high find v(node) at=2.1n
meas tran passed_high_late find v(node) at=20.1n

let switch_level = $level
let margin = passed_high - switch_level
let margin_late = passed_high_late - switch_level
print passed_high passed_high_late switch_level margin margin_late
.endc

.end
