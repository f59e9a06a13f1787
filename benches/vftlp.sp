* misfire-guard very fast TLP: 0.2 ns edges, 5 ns wide, 50 Ohm, into the unpowered rail
.include cells/bigfet.spice
.include cells/trigger.spice
.include cells/clamp.spice

* 50 and 100 V give about 1 and 2 A into the clamp
.param vtlp=100 cdomain=10p
Vtlp src 0 pulse(0 {vtlp} 0.5n 0.2n 0.2n 4.8n 20n)
Rsource src vdd 50
Cdomain vdd 0 {cdomain}
Vprobe vdd vclamp 0
Xclamp vclamp 0 clamp

.control
save v(src) v(vdd) i(vprobe) v(xclamp.gate)
* The run stops at 5.5 ns, where the trailing edge would start, because ngspice has stalled
* on that edge at 2 A, and neither the peak nor the 70 to 90% window lies there.
* Steps of 5 ps at most: with 2 ps the extracted core stalled at 2 A at ss_hot, ff_hot and
* ff_hot_lowrc for over 15 minutes, and 5 ps reads the peak within 0.2% of 2 ps.
tran 5p 5.5n 0 5p
let src = v(src)
let rail = v(vdd)
let iclamp = i(vprobe)
let gate = v(xclamp.gate)
write vftlp.raw src rail iclamp gate
.endc
.end
