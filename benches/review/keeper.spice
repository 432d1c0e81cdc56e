pfet keeper against an nfet pull-down

.param supply=1.8
.temp 25
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt

.subckt restore a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

Vpwr vpwr 0 {supply}

* hold the node high and pull it low
XMKEEP node 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
XMPULL node vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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

* solve the contention
op
let pulled_low = v(node)
let pulled_fraction = pulled_low / v(vpwr)
let switch_level = $level
let margin = switch_level - pulled_low
print pulled_low pulled_fraction switch_level margin
.endc

.end
