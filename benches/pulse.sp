* misfire-guard on-time: 0 to 5 V rising linearly in 10 ns (0 to 100%), 2 us wide, through 50 Ohm
.include cells/bigfet.spice
.include cells/trigger.spice
.include cells/clamp.spice

.param cdomain=10p
* a slower edge fires the clamp later, on a higher rail
.param trise=10n
Vpulse src 0 pulse(0 5 10n {trise} 10n 2u 10u)
Rsource src vdd 50
Cdomain vdd 0 {cdomain}
Xclamp vdd 0 clamp

.control
* hold_n and bias are kept for a look at the settling after a late detection
save v(src) v(vdd) v(xclamp.gate) v(xclamp.xtrigger.hold_n) v(xclamp.xtrigger.bias)
* 50 ps steps at most, because a late detection and the settling after it last a few ns
tran 0.1n 2.1u 0 0.05n
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
let hold_n = v(xclamp.xtrigger.hold_n)
let bias = v(xclamp.xtrigger.bias)
write pulse.raw src rail gate hold_n bias
.endc
.end
