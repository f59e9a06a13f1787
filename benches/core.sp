* misfire-guard trigger core on the 5 V pulse: the core drives the schematic BigFET through the clamp's buses
.include cells/bigfet.spice
.include cells/clamp.spice

Vpulse src 0 pulse(0 5 10n 10n 10n 2u 10u)
Rsource src vdd 50
Cdomain vdd 0 10p
Xclamp vdd 0 clamp

.control
save v(src) v(vdd) v(xclamp.gate)
tran 0.1n 2.1u 0 1n
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
write pulse.raw src rail gate
.endc
.end
