* misfire-guard model bench: on-time on a 10 us pulse through 50 Ohm, 5 V unless set, on transistors
.include cells/clamp.spice
.param cdomain=10p
.param vpulse=5
Vpulse src 0 pulse(0 {vpulse} 10n 10n 10n 10u 20u)
Rsource src vdd 50
Cdomain vdd 0 {cdomain}
Xclamp vdd 0 clamp

.control
save v(src) v(vdd) v(xclamp.gate) v(xclamp.xtrigger.hold_n) v(xclamp.xtrigger.bias)
tran 0.1n 10.1u 0 1n
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
let hold_n = v(xclamp.xtrigger.hold_n)
let bias = v(xclamp.xtrigger.bias)
write pulse.raw src rail gate hold_n bias
.endc
.end
