lvt nfet pass-gate high level into a restoring inverter, as in mux2p_1 without its keeper

.param supply=1.8
.temp 25
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.param edge=100p ramp=20p load=2f

Vpwr vpwr 0 {supply}

* pass a rising high through the nfet
Vdata data 0 pulse(0 {supply} {edge} {ramp} {ramp} 1u 2u)
XMPASS data vpwr node 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
Cload node 0 {load}

* restore the node
XMN out node 0 0 sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP out node vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.30

.control
set num_threads=1

* take the node 2 ns and 6 ns after the data edge
tran 2p 6.2n
meas tran sim_high_2ns find v(node) at=2.1n
meas tran sim_high_6ns find v(node) at=6.1n
print sim_high_2ns sim_high_6ns
.endc

.end
