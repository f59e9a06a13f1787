* misfire-guard linear power-up: 0 to 1.98 V at slope V/ns through 1 Ohm
.include cells/trigger.spice
.include cells/clamp.spice

.param slope=0.1
Vramp src 0 pwl(0 0 5n 0 {5n + 1.98n / slope} 1.98)
Rsource src vdd 1
Cdomain vdd 0 10p
Xclamp vdd 0 clamp

* 100 ns past the ramp's end. The detector's node drains back within a few of its 3 to 5 ns
* time constants once the rail stops, and trig, MSET, the sense inverter and the driver follow
* within a few ns more, so a late firing shows well inside the record. With 2 us records at the
* highest slope at rest of each corner the current peaked at the ramp's end.
.csparam stop={5n + 1.98n / slope + 100n}

.control
* BigFET device current, because the drain junction and Cgd carry about 0.3 mA on the ramp
save v(src) v(vdd) v(xclamp.gate) @m.xclamp.xbigfet.xmain.msky130_fd_pr__nfet_01v8[id]
tran 20p $&stop 0 0.1n
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
let ichan = @m.xclamp.xbigfet.xmain.msky130_fd_pr__nfet_01v8[id]
write linear.raw src rail gate ichan
.endc
.end
