* misfire-guard 2 kV zap on a powered rail behind a bond wire: vdd through 0.2 Ohm and lbond, zap once the rail has settled
.include cells/trigger.spice
.include cells/clamp.spice
.include benches/hbm_network.spice

.param lbond=5n
.param cdomain=10p
.param tzap=3u
.param tstop=12u

* supply, up in 1 us so the clamp stays off
Vsupply src 0 pwl(0 0 1u {vdd})
Rbond src wire 0.2
Lbond wire vdd {lbond}
Cdomain vdd 0 {cdomain}
Xclamp vdd 0 clamp

* The tester's 100 pF charges with the rail through 1.5 kOhm before the relay closes.
Xhbm vdd 0 hbm_network vzap={vzap} delay={tzap}

.csparam stop={tstop}
* Steps of 0.1 ns at most, as in the bondwire deck, cut further by the tolerances of the
* powered_zap deck while the zap's edge and any re-fire last. One run takes about 8 s.
.options trtol=1 reltol=1e-4

.control
save v(src) v(vdd) v(xclamp.gate) v(xclamp.xtrigger.trig) v(xclamp.xtrigger.on) v(xhbm.charge)
tran 0.1n $&stop 0 0.1n
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
let trig = v(xclamp.xtrigger.trig)
let on = v(xclamp.xtrigger.on)
let relay = v(xhbm.charge)
write bondwire_zap.raw src rail gate trig on relay
.endc
.end
