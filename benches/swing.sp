switchslice swing bench: reduced-swing nodes at the end of each arc's step, and when they are restored

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param edge=1n ramp=20p cload=10f

* replica of the stage that the reduced-swing node drives, for its switching level
.subckt swing_stage_mux2p_1 a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
.ends
.subckt swing_stage_booth_sel_1 a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15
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

* booth_sel_1 (NEG NEGB ONE PP TWO VGND VNB VPB VPWR X0 X1 ZERO): each arc passes a high onto M
Xbs_x1_rise 0 high high bs_x1_rise_pp 0 0 0 vpwr vpwr 0 rise 0 booth_sel_1
Xbs_x0_rise 0 high 0 bs_x0_rise_pp high 0 0 vpwr vpwr rise 0 0 booth_sel_1
Xbs_one_rise 0 high rise bs_one_rise_pp 0 0 0 vpwr vpwr 0 high fall booth_sel_1
Xbs_two_rise 0 high 0 bs_two_rise_pp rise 0 0 vpwr vpwr high 0 fall booth_sel_1
Xbs_one_from_two 0 high rise bs_one_from_two_pp fall 0 0 vpwr vpwr 0 high 0 booth_sel_1
Cbs_x1_rise bs_x1_rise_pp 0 {cload}
Cbs_x0_rise bs_x0_rise_pp 0 {cload}
Cbs_one_rise bs_one_rise_pp 0 {cload}
Cbs_two_rise bs_two_rise_pp 0 {cload}
Cbs_one_from_two bs_one_from_two_pp 0 {cload}

* swept stage
Vsweep sweep 0 0
Xstage_mux sweep stage_mux_y vpwr 0 swing_stage_mux2p_1
Xstage_bs sweep stage_bs_y vpwr 0 swing_stage_booth_sel_1

.control
set num_threads=1

* switching level: the input at which the stage's output falls to 10% of the supply
dc Vsweep 0 2.5 1m
let out_low = 0.1 * v(vpwr)[0]
meas dc sw_mux when v(stage_mux_y)=$&out_low fall=1
echo "switch_mux2p_1__M = $&sw_mux"
meas dc sw_bs when v(stage_bs_y)=$&out_low fall=1
echo "switch_booth_sel_1__M = $&sw_bs"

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
meas tran lv_bs_x1_rise find v(xbs_x1_rise.M) at=7n
meas tran lv_bs_x0_rise find v(xbs_x0_rise.M) at=7n
meas tran lv_bs_one_rise find v(xbs_one_rise.M) at=7n
meas tran lv_bs_two_rise find v(xbs_two_rise.M) at=7n
meas tran lv_bs_one_from_two find v(xbs_one_from_two.M) at=7n
echo "level_booth_sel_1__M__x1_rise = $&lv_bs_x1_rise"
echo "level_booth_sel_1__M__x0_rise = $&lv_bs_x0_rise"
echo "level_booth_sel_1__M__one_rise = $&lv_bs_one_rise"
echo "level_booth_sel_1__M__two_rise = $&lv_bs_two_rise"
echo "level_booth_sel_1__M__one_from_two = $&lv_bs_one_from_two"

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

* booth_sel_1's MB
meas tran st_bs_x1_rise when v(xbs_x1_rise.MB)=$&settle_low fall=1
meas tran st_bs_x0_rise when v(xbs_x0_rise.MB)=$&settle_low fall=1
meas tran st_bs_one_rise when v(xbs_one_rise.MB)=$&settle_low fall=1
meas tran st_bs_two_rise when v(xbs_two_rise.MB)=$&settle_low fall=1
meas tran st_bs_one_from_two when v(xbs_one_from_two.MB)=$&settle_low fall=1
let ns_bs_x1_rise = (st_bs_x1_rise - 1e-9) * 1e9
let ns_bs_x0_rise = (st_bs_x0_rise - 1e-9) * 1e9
let ns_bs_one_rise = (st_bs_one_rise - 1e-9) * 1e9
let ns_bs_two_rise = (st_bs_two_rise - 1e-9) * 1e9
let ns_bs_one_from_two = (st_bs_one_from_two - 1e-9) * 1e9
echo "settle_booth_sel_1__M__x1_rise = $&ns_bs_x1_rise"
echo "settle_booth_sel_1__M__x0_rise = $&ns_bs_x0_rise"
echo "settle_booth_sel_1__M__one_rise = $&ns_bs_one_rise"
echo "settle_booth_sel_1__M__two_rise = $&ns_bs_two_rise"
echo "settle_booth_sel_1__M__one_from_two = $&ns_bs_one_from_two"
.endc

.end
