* misfire-guard model block: the BigFET gate of the idle clamp, and the BigFET alone
* The gate is forced, so DC sweeps give the driver's pull against the rail and the gate
* level, and 20 mV steps the gate's capacitance and its coupling to the rail. The BigFET's
* drain current is swept on its own.
* The lowest rail of the steps is 0.4 V, not 0.5 V. At 0.5 V at ff_hot MREST cannot lift hold_n
* over the sense threshold, so stage 2 feeds the gate 13 uA, and top is still settling 10 ns
* after the rail's step, which reads as a negative coupling.
.include cells/clamp.spice
.param rail=1.8
Vrail vdd 0 dc {rail} pwl(0 {rail} 100n {rail} 101n {rail + 0.02})
Xclamp vdd 0 clamp
Vgate xclamp.gate 0 dc 0 pwl(0 0 10n 0 11n 0.02 20n 0.02 21n 0.04 30n 0.04 31n 0)
Vdrain drain 0 0
Vg g 0 0
Xbigfet drain 0 g bigfet

.control
save v(vdd) v(xclamp.gate) i(vgate) i(vdrain) v(drain) v(g)
set appendwrite
foreach rail 0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4
  alter vrail dc = $rail
  dc vgate 0 0.8 0.01
  let gate = v(xclamp.gate)
  let rail = gate * 0 + $rail
  let i_gate = i(vgate)
  write gate_dc.raw gate rail i_gate
  alter vdrain dc = $rail
  dc vg 0 0.8 0.01
  let gate = v(g)
  let rail = gate * 0 + $rail
  let i_channel = -i(vdrain)
  write gate_bigfet.raw gate rail i_channel
end
foreach rail 0.4 1.0 1.8
  alterparam rail = $rail
  reset
  tran 0.05n 110n 0 0.05n
  let rail = v(vdd)
  let gate = v(xclamp.gate)
  let i_gate = i(vgate)
  write gate_charge.raw rail gate i_gate
end
.endc
.end
