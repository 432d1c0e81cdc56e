minimum device drive at each process section

.param supply=1.8
.temp 25
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt

Vpwr vpwr 0 {supply}

* bias both devices fully on
XMN vpwr vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP 0 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
op
let nfet_current = @m.xmn.msky130_fd_pr__nfet_01v8[id]
let pfet_current = abs(@m.xmp.msky130_fd_pr__pfet_01v8[id])
print nfet_current pfet_current
.endc

.end
