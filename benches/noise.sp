* misfire-guard rail noise: PRBS7 at 500 MHz, 0.6 V peak to peak around vdd, through 1 Ohm
.include cells/trigger.spice
.include cells/clamp.spice
.include benches/noise_source.spice

Xnoise src 0 noise_source
Rsource src vdd 1
Cdomain vdd 0 10p
Xclamp vdd 0 clamp

.control
save v(vdd) @m.xclamp.xbigfet.xmain.msky130_fd_pr__nfet_01v8[id]
tran 20p 240n 0 20p
let rail = v(vdd)
let ichan = @m.xclamp.xbigfet.xmain.msky130_fd_pr__nfet_01v8[id]
write noise.raw rail ichan
.endc
.end
