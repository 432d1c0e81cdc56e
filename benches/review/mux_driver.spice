transmission-gate mux with ideal and driven data

.param supply=1.8
.temp 25
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.param edge=200p ramp=20p inner_load=2f out_load=5f

.subckt restore a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

.subckt mux2 a0 a1 s sb y vpwr vgnd
XMN1 y s a1 vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 y sb a1 vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN0 y sb a0 vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 y s a0 vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

Vpwr vpwr 0 {supply}

* raise the select
Vs s 0 pulse(0 {supply} {edge} {ramp} {ramp} 5n 10n)
Vsb sb 0 pulse({supply} 0 {edge} {ramp} {ramp} 5n 10n)

* hold the data with ideal sources
Va1 a1_ideal 0 {supply}
Va0 a0_ideal 0 0
Xmux_ideal a0_ideal a1_ideal s sb inner_ideal vpwr 0 mux2
Cinner_ideal inner_ideal 0 {inner_load}
Xstage_ideal inner_ideal out_ideal vpwr 0 restore
Cout_ideal out_ideal 0 {out_load}

* hold the data with minimum inverters
Xdrive1 0 a1_driven vpwr 0 restore
Xdrive0 vpwr a0_driven vpwr 0 restore
Xmux_driven a0_driven a1_driven s sb inner_driven vpwr 0 mux2
Cinner_driven inner_driven 0 {inner_load}
Xstage_driven inner_driven out_driven vpwr 0 restore
Cout_driven out_driven 0 {out_load}

.control
set num_threads=1
tran 1p 2n
let half = 0.5 * v(vpwr)[0]

* time the select edge to the inner node and the output
meas tran inner_delay_ideal trig v(s) val=$&half rise=1 targ v(inner_ideal) val=$&half rise=1
meas tran inner_delay_driven trig v(s) val=$&half rise=1 targ v(inner_driven) val=$&half rise=1
meas tran delay_ideal trig v(s) val=$&half rise=1 targ v(out_ideal) val=$&half fall=1
meas tran delay_driven trig v(s) val=$&half rise=1 targ v(out_driven) val=$&half fall=1

let inner_ratio = inner_delay_driven / inner_delay_ideal
let ratio = delay_driven / delay_ideal
print inner_delay_ideal inner_delay_driven inner_ratio delay_ideal delay_driven ratio
.endc

.end
