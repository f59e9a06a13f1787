* misfire-guard model block: the held-on clamp's rail against a slowly ramped hold_n
* The whole clamp sits on a source behind 50 Ohm, so the rail stays at the holding voltage
* until the driver lets the BigFET's gate fall.
* hold_n is ramped in a transient instead of swept in DC. With the bleeder switched away, a
* half-released driver can still hold the gate up, so the clamp has a second operating point at
* a lower rail, and a DC sweep lands on it at isolated levels. Above 0.5 V the ramp rises at
* 0.25 mV/ns, slower than MREST charges hold_n at any release level (0.27 to 1.4 mV/ns).
.include cells/clamp.spice
Vsource source 0 5
Rsource source vdd 50
Xclamp vdd 0 clamp
Vhold xclamp.xtrigger.hold_n 0 pwl(0 0 100n 0.5 2900n 1.2)
Vbias xclamp.xtrigger.bias 0 0

.control
save v(vdd) v(xclamp.xtrigger.hold_n)
set appendwrite
foreach source 2 2.5 3.5 5 6.5 8 10 13
  alter vsource dc = $source
  tran 1n 2900n 0 1n
  linearize
  let hold_n = v(xclamp.xtrigger.hold_n)
  let rail = v(vdd)
  write release.raw hold_n rail
end
.endc
.end
