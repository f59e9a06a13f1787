* misfire-guard detector and on-time block on 0.5 and 0.1 V/ns ramps to 1.98 V
.include cells/detector.spice
.include cells/ontime.spice
.include cells/driver.spice

* 0.5 V/ns, must fire
Vfast src_fast 0 pwl(0 0 2n 0 5.96n 1.98)
Rfast src_fast fast 1
Xdetector_fast fast 0 trig_fast detector
Xontime_fast fast 0 trig_fast on_fast drv_fast hold_fast bias_fast ontime
Xdriver_fast fast 0 on_fast trig_fast drv_fast gate_fast driver
Xload_fast 0 0 gate_fast bigfet

* 0.1 V/ns, must not fire
Vslow src_slow 0 pwl(0 0 2n 0 21.8n 1.98)
Rslow src_slow slow 1
Xdetector_slow slow 0 trig_slow detector
Xontime_slow slow 0 trig_slow on_slow drv_slow hold_slow bias_slow ontime
Xdriver_slow slow 0 on_slow trig_slow drv_slow gate_slow driver
Xload_slow 0 0 gate_slow bigfet

* sense threshold at 1.98 V, hold_n forced and drv at the rail, so the one-shot stays idle
Vsense sense 0 1.98
Vhold hold_sense 0 0
Xontime_sense sense 0 0 on_sense sense hold_sense bias_sense ontime

.control
save v(fast) v(hold_fast) v(on_fast) v(slow) v(hold_slow) v(on_slow)
tran 10p 200n 0 10p
let rail = v(fast)
let hold_n = v(hold_fast)
let on = v(on_fast)
write detect_fast.raw rail hold_n on
let rail = v(slow)
let hold_n = v(hold_slow)
let on = v(on_slow)
write detect_slow.raw rail hold_n on

save v(sense) v(on_sense)
dc Vhold 0 1.98 2m
let rail = v(sense)
let on = v(on_sense)
write sense.raw rail on
.endc
.end
