* misfire-guard model block: the detector's RC node and inverter on a rail
* x is tied to the detector's RC node by the model bench. DC sweeps give the inverter's
* threshold and the resistor's pull, and 0.1 V steps the node's capacitance and its coupling
* to the rail.
.param rail=1.8
Vrail vdd 0 dc {rail} pwl(0 {rail} 100n {rail} 101n {rail + 0.1})
Xcore vdd 0 gate trigger
Vx x 0 dc 0 pwl(0 0 10n 0 11n 0.1 20n 0.1 21n 0.2 30n 0.2 31n 0.3 40n 0.3 41n 0.4 50n 0.4 51n 0)

.control
save v(vdd) v(x) v(xcore.trig) i(vx)
set appendwrite
foreach rail 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4
  alter vrail dc = $rail
  dc vx 0 1.5 0.01
  let x = v(x)
  let rail = x * 0 + $rail
  let trig = v(xcore.trig)
  let i_x = i(vx)
  write detector_dc.raw x rail trig i_x
end
foreach rail 1.0 1.8
  alterparam rail = $rail
  reset
  tran 0.05n 110n 0 0.05n
  let rail = v(vdd)
  let x = v(x)
  let i_x = i(vx)
  write detector_charge.raw rail x i_x
end
.endc
.end
