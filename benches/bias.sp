* misfire-guard bias divider: the trigger core with hold_n held low and the rail stepped by 0.2 V
.include cells/trigger.spice

* The rail rises slowly, so the detector and the settling one-shot stay quiet, then steps up and
* down in 1 ns. hold_n is held low through 1 kOhm, so MCLR stays off for the whole record.
Vrail src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u {vdd+0.2} 3u {vdd+0.2} 3.001u {vdd-0.2})
Rsource src vdd 1
Xtrigger vdd 0 gate trigger
* about the BigFET's gate
Cgate gate 0 2p
* ngspice names the flattened node xtrigger.hold_n, on the schematic and the extracted core alike
Vhold hold_src 0 0
Rhold hold_src xtrigger.hold_n 1k

.control
save v(vdd) v(xtrigger.bias)
tran 1n 3.5u 0 1n
let rail = v(vdd)
let bias = v(xtrigger.bias)
write bias.raw rail bias
.endc
.end
