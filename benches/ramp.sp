* misfire-guard power-up: 0 to 1.98 V in 20 ns through 1 Ohm, held for 2 us
.include cells/trigger.spice
.include cells/clamp.spice

Vramp src 0 pwl(0 0 10n 0 30n 1.98)
Rsource src vdd 1
Cdomain vdd 0 10p
Xclamp vdd 0 clamp

.control
* BigFET device current, because the drain junction and Cgd carry about 0.3 mA on the ramp
save v(vdd) @m.xclamp.xbigfet.xmain.msky130_fd_pr__nfet_01v8[id]
tran 50p 2u 0 0.5n
let rail = v(vdd)
let ichan = @m.xclamp.xbigfet.xmain.msky130_fd_pr__nfet_01v8[id]
write ramp.raw rail ichan
.endc
.end
