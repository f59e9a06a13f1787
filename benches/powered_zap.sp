* misfire-guard 2 kV zap on a powered rail: vdd behind 50 Ohm, zap once the rail has settled
.include cells/trigger.spice
.include cells/clamp.spice
.include benches/hbm_network.spice

.param tzap=3u
.param tstop=10u

* supply, up in 1 us so the clamp stays off
Vsupply src 0 pwl(0 0 1u {vdd})
Rsource src vdd 50
Cdomain vdd 0 10p
Xclamp vdd 0 clamp

* The tester's 100 pF hangs on the rail through 1.5 kOhm before the relay closes, so it
* charges with the rail and the zap adds vzap on top of the supply.
Xhbm vdd 0 hbm_network vzap={vzap} delay={tzap}

.csparam stop={tstop}

* Steps of 2 ns at most, cut to a few ps after the relay's breakpoints and wherever the
* rail is fast. The clamp may let go and fire again during the zap, and the peak of a late
* re-fire moves with the tolerances. With these, the peak at ss_hot lies within 2% of a run
* in 10 ps steps; with the default tolerances it read 4.98 V against 6.08 V.
.options trtol=1 reltol=1e-4

.control
save v(src) v(vdd) v(xclamp.gate) v(xclamp.xtrigger.hold_n) v(xclamp.xtrigger.trig) v(xhbm.charge)
tran 1n $&stop 0 2n uic
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
let hold_n = v(xclamp.xtrigger.hold_n)
let trig = v(xclamp.xtrigger.trig)
let relay = v(xhbm.charge)
write powered_zap.raw src rail gate hold_n trig relay
.endc
.end
