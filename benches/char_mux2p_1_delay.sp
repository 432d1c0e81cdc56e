mux2p_1 A1 to Y rise with S high, both levels of A0, for one point of the Liberty delay table

.param vdd=1.8 slew_ns=0.05 load_pf=0.008
.param start=0.5n ramp={slew_ns*1n/0.6}
.temp 25
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/mux2p_1.spice

Vpwr vpwr 0 {vdd}
Vsel s 0 {vdd}
Vhigh high 0 {vdd}

* straight ramp whose 20% to 80% time is the slew
Va1 a1 0 pwl(0 0 {start} 0 {start+ramp} {vdd})

* mux2p_1 (A0 A1 S VGND VNB VPB VPWR Y), A0 low and A0 high
Xlow 0 a1 s 0 0 vpwr vpwr y_low mux2p_1
Xhigh high a1 s 0 0 vpwr vpwr y_high mux2p_1
Clow y_low 0 {load_pf*1p}
Chigh y_high 0 {load_pf*1p}

.tran 0.5p 3n 0 0.5p
.meas tran delay_a0_low trig v(a1) val={vdd/2} rise=1 targ v(y_low) val={vdd/2} rise=1
.meas tran delay_a0_high trig v(a1) val={vdd/2} rise=1 targ v(y_high) val={vdd/2} rise=1

* batch mode runs the .tran once after this block, so the block holds no run
.control
set num_threads=1
.endc

.end
