* misfire-guard slow power-up: 0 to vdd in trise through 1 Ohm, every node starting at 0
.include cells/trigger.spice
.include cells/clamp.spice

Vramp src 0 pwl(0 0 {trise} {vdd})
Rsource src vdd 1
Cdomain vdd 0 10p
Xclamp vdd 0 clamp
.csparam stop={1.2*trise}
.csparam largest={trise/1000}

.control
save v(vdd) @m.xclamp.xbigfet.xmain.msky130_fd_pr__nfet_01v8[id]
tran $&largest $&stop 0 $&largest uic
let rail = v(vdd)
let ichan = @m.xclamp.xbigfet.xmain.msky130_fd_pr__nfet_01v8[id]
write powerup.raw rail ichan
.endc
.end
