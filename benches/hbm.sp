* misfire-guard 2 kV / 4 kV human body model zap into the unpowered rail
.include cells/trigger.spice
.include cells/clamp.spice
.include benches/hbm_network.spice

.param cdomain=10p
Xhbm vdd 0 hbm_network vzap={vzap}
Cdomain vdd 0 {cdomain}
Xclamp vdd 0 clamp

.control
save v(vdd) v(xclamp.gate) i(v.xhbm.vprobe) v(xhbm.body)
* 10 ps steps throughout, so the onset and the tail are resolved alike
tran 10p 1.5u 0 10p
let rail = v(vdd)
let gate = v(xclamp.gate)
let izap = i(v.xhbm.vprobe)
let vhbm = v(xhbm.body)
write hbm.raw rail gate izap vhbm
.endc
.end
