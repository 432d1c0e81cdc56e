switchslice keeper bench: each keeper against the pass device that pulls its node low

.param vdd=1.95
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param edge=1n ramp=20p cload=10f

* replicas: the keeper fully on against the pass device fully on
.subckt keeper_fight_mux2p_1 node vpwr vgnd
XMK node vgnd vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMP node vpwr vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
.ends
.subckt keeper_stage_mux2p_1 a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
.ends

* booth_sel_1's weaker pull-down of M is the lvt pass nfet, not the 0.70 um ZERO nfet
.subckt keeper_fight_booth_sel_1 node vpwr vgnd
XMK node vgnd vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMP node vpwr vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
.ends
.subckt keeper_stage_booth_sel_1 a y vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
.ends

Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}
Vrise rise 0 pwl(0 0 {edge} 0 {edge+ramp} {vdd})
Vfall fall 0 pwl(0 {vdd} {edge} {vdd} {edge+ramp} 0)

Xfight_mux contend_mux vpwr 0 keeper_fight_mux2p_1
Vsweep sweep 0 0
Xstage_mux sweep stage_mux_y vpwr 0 keeper_stage_mux2p_1
Xfight_bs contend_bs vpwr 0 keeper_fight_booth_sel_1
Xstage_bs sweep stage_bs_y vpwr 0 keeper_stage_booth_sel_1

* cells: M starts high with its keeper on, and one arc pulls it low (A0 A1 S VGND VNB VPB VPWR Y)
Xmux_a1_fall 0 fall high 0 0 vpwr vpwr mux_a1_fall_y mux2p_1
Xmux_s_fall 0 high fall 0 0 vpwr vpwr mux_s_fall_y mux2p_1
Cmux_a1_fall mux_a1_fall_y 0 {cload}
Cmux_s_fall mux_s_fall_y 0 {cload}

* booth_sel_1 (NEG NEGB ONE PP TWO VGND VNB VPB VPWR X0 X1 ZERO)
Xbs_x1_fall 0 high high bs_x1_fall_pp 0 0 0 vpwr vpwr 0 fall 0 booth_sel_1
Xbs_x0_fall 0 high 0 bs_x0_fall_pp high 0 0 vpwr vpwr fall 0 0 booth_sel_1
Xbs_zero_rise 0 high fall bs_zero_rise_pp 0 0 0 vpwr vpwr 0 high rise booth_sel_1
Cbs_x1_fall bs_x1_fall_pp 0 {cload}
Cbs_x0_fall bs_x0_fall_pp 0 {cload}
Cbs_zero_rise bs_zero_rise_pp 0 {cload}

.control
set num_threads=1

* level at which the stage's output is still at 90% of the supply
dc Vsweep 0 2.5 1m
let out_high = 0.9 * v(vpwr)[0]
meas dc hm_mux when v(stage_mux_y)=$&out_high fall=1
echo "hold_mux2p_1__M = $&hm_mux"
meas dc hm_bs when v(stage_bs_y)=$&out_high fall=1
echo "hold_booth_sel_1__M = $&hm_bs"

* the node level where keeper and pass device fight
op
let fm_level = v(contend_mux)
echo "fight_mux2p_1__M = $&fm_level"
let fb_level = v(contend_bs)
echo "fight_booth_sel_1__M = $&fb_level"

* the node at the end of the step, after the pass device has pulled it low
tran 2p 7.1n
meas tran fl_mux_a1_fall find v(xmux_a1_fall.M) at=7n
meas tran fl_mux_s_fall find v(xmux_s_fall.M) at=7n
echo "pulled_mux2p_1__M__a1_fall = $&fl_mux_a1_fall"
echo "pulled_mux2p_1__M__s_fall = $&fl_mux_s_fall"
meas tran fl_bs_x1_fall find v(xbs_x1_fall.M) at=7n
meas tran fl_bs_x0_fall find v(xbs_x0_fall.M) at=7n
meas tran fl_bs_zero_rise find v(xbs_zero_rise.M) at=7n
echo "pulled_booth_sel_1__M__x1_fall = $&fl_bs_x1_fall"
echo "pulled_booth_sel_1__M__x0_fall = $&fl_bs_x0_fall"
echo "pulled_booth_sel_1__M__zero_rise = $&fl_bs_zero_rise"
.endc

.end
