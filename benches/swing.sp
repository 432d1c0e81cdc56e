switchslice swing bench: reduced-swing nodes at the end of each arc's step, and when they are restored

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param edge=1n ramp=20p cload=10f

* replica of the stage that the reduced-swing node drives, for its switching level
.subckt swing_stage_mux2p_1 a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
.ends

Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}
Vrise rise 0 pwl(0 0 {edge} 0 {edge+ramp} {vdd})
Vfall fall 0 pwl(0 {vdd} {edge} {vdd} {edge+ramp} 0)

* mux2p_1 (A0 A1 S VGND VNB VPB VPWR Y): each arc passes a high onto M
Xmux_a1_rise 0 rise high 0 0 vpwr vpwr mux_a1_rise_y mux2p_1
Xmux_a0_rise rise 0 0 0 0 vpwr vpwr mux_a0_rise_y mux2p_1
Xmux_s_rise 0 high rise 0 0 vpwr vpwr mux_s_rise_y mux2p_1
Xmux_s_fall high 0 fall 0 0 vpwr vpwr mux_s_fall_y mux2p_1
Cmux_a1_rise mux_a1_rise_y 0 {cload}
Cmux_a0_rise mux_a0_rise_y 0 {cload}
Cmux_s_rise mux_s_rise_y 0 {cload}
Cmux_s_fall mux_s_fall_y 0 {cload}

* swept stage
Vsweep sweep 0 0
Xstage_mux sweep stage_mux_y vpwr 0 swing_stage_mux2p_1

.control
set num_threads=1

* switching level: the input at which the stage's output falls to 10% of the supply
dc Vsweep 0 2.5 1m
let out_low = 0.1 * v(vpwr)[0]
meas dc sw_mux when v(stage_mux_y)=$&out_low fall=1
echo "switch_mux2p_1__M = $&sw_mux"

* node levels at the end of the step, which is the 6 ns that signoff's logic check gives a vector
tran 2p 31n
meas tran lv_mux_a1_rise find v(xmux_a1_rise.M) at=7n
meas tran lv_mux_a0_rise find v(xmux_a0_rise.M) at=7n
meas tran lv_mux_s_rise find v(xmux_s_rise.M) at=7n
meas tran lv_mux_s_fall find v(xmux_s_fall.M) at=7n
echo "step_ns = 6"
echo "level_mux2p_1__M__a1_rise = $&lv_mux_a1_rise"
echo "level_mux2p_1__M__a0_rise = $&lv_mux_a0_rise"
echo "level_mux2p_1__M__s_rise = $&lv_mux_s_rise"
echo "level_mux2p_1__M__s_fall = $&lv_mux_s_fall"

* times after the 1 ns edge at which the restoring stage's output MB comes within 10% of VGND
let settle_low = 0.1 * v(vpwr)[0]
meas tran st_mux_a1_rise when v(xmux_a1_rise.MB)=$&settle_low fall=1
meas tran st_mux_a0_rise when v(xmux_a0_rise.MB)=$&settle_low fall=1
meas tran st_mux_s_rise when v(xmux_s_rise.MB)=$&settle_low fall=1
meas tran st_mux_s_fall when v(xmux_s_fall.MB)=$&settle_low fall=1
let ns_a1_rise = (st_mux_a1_rise - 1e-9) * 1e9
let ns_a0_rise = (st_mux_a0_rise - 1e-9) * 1e9
let ns_s_rise = (st_mux_s_rise - 1e-9) * 1e9
let ns_s_fall = (st_mux_s_fall - 1e-9) * 1e9
echo "settle_mux2p_1__M__a1_rise = $&ns_a1_rise"
echo "settle_mux2p_1__M__a0_rise = $&ns_a0_rise"
echo "settle_mux2p_1__M__s_rise = $&ns_s_rise"
echo "settle_mux2p_1__M__s_fall = $&ns_s_fall"
.endc

.end
