* misfire-guard model block: current of the whole clamp, held on, against its rail voltage
* hold_n and bias are forced low, so the sense inverter keeps the driver on at every rail voltage.
.include cells/clamp.spice
Vrail vdd 0 0
Xclamp vdd 0 clamp
Vhold xclamp.xtrigger.hold_n 0 0
Vbias xclamp.xtrigger.bias 0 0

.control
save v(vdd) v(xclamp.gate) i(vrail)
dc vrail 0 4.5 0.01
let rail = v(vdd)
let gate = v(xclamp.gate)
let i_clamp = -i(vrail)
write holding.raw rail gate i_clamp
.endc
.end
