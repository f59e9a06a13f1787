* misfire-guard release: 1 ns step to vstep (1.98 V) through 50 Ohm, held for 8 us
.include cells/trigger.spice
.include cells/clamp.spice

.param vstep=1.98
Vstep src 0 pwl(0 0 10n 0 11n {vstep})
Rsource src vdd 50
Cdomain vdd 0 10p
Xclamp vdd 0 clamp

.control
save v(src) v(vdd) v(xclamp.gate) v(xclamp.xtrigger.trig)
* 1 ns steps at most, so the recovery slope and any re-fire are resolved
tran 0.1n 8u 0 1n
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
let trig = v(xclamp.xtrigger.trig)
write release.raw src rail gate trig
.endc
.end
