* misfire-guard release behind a bond wire: vdd through 0.2 Ohm and lbond, one 0.5 A, 2 ns kick once the rail has settled
.include cells/trigger.spice
.include cells/clamp.spice

.param lbond=5n
.param cdomain=10p
.param tkick=3u
.param tstop=12u

* supply, up in 1 us so the clamp stays off
Vsupply src 0 pwl(0 0 1u {vdd})
Rbond src wire 0.2
Lbond wire vdd {lbond}
Cdomain vdd 0 {cdomain}
Xclamp vdd 0 clamp

* kick, 0.2 ns edges, through a probe so the measure finds it
Ikick 0 kick pwl(0 0 {tkick} 0 {tkick+0.2n} 0.5 {tkick+2n} 0.5 {tkick+2.2n} 0)
Vkick kick vdd 0

.csparam stop={tstop}

* Steps of 0.1 ns at most, because the supply's tank rings at up to 500 MHz (10 nH with
* 10 pF) and a re-fire lifts the rail within 2 ns. The record runs 9 us past the event, so a
* clamp that never lets go reads more than 5 us. One run takes about 8 s on one thread.
.control
save v(src) v(vdd) v(xclamp.gate) v(xclamp.xtrigger.trig) v(xclamp.xtrigger.on) i(vkick)
tran 0.1n $&stop 0 0.1n
let src = v(src)
let rail = v(vdd)
let gate = v(xclamp.gate)
let trig = v(xclamp.xtrigger.trig)
let on = v(xclamp.xtrigger.on)
let kick = i(vkick)
write bondwire.raw src rail gate trig on kick
.endc
.end
