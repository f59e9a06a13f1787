* misfire-guard holding loop: the clamp fired by a 5.5 V source through 50 Ohm, stepped to 2.5 V and back
.include cells/trigger.spice
.include cells/clamp.spice

* about 80 mA and 20 mA through the clamp at its holding voltage
.param cdomain=10p
Vstep src 0 pwl(0 0 10n 0 20n 5.5 400n 5.5 401n 2.5 700n 2.5 701n 5.5)
Rsource src vdd 50
Cdomain vdd 0 {cdomain}
Xclamp vdd 0 clamp

.control
save v(src) v(vdd) v(xclamp.gate)
* 50 ps steps at most, because the loop settles within a few ns
tran 10p 1u 0 50p
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
write hold_step.raw src rail gate
.endc
.end
