* misfire-guard model block: the held-on clamp's rail against a forced hold_n
* The whole clamp sits on a source behind 50 Ohm, so the rail stays at the holding voltage
* until the driver lets the BigFET's gate fall.
.include cells/clamp.spice
Vsource source 0 5
Rsource source vdd 50
Xclamp vdd 0 clamp
Vhold xclamp.xtrigger.hold_n 0 0
Vbias xclamp.xtrigger.bias 0 0

.control
save v(vdd) v(xclamp.xtrigger.hold_n)
set appendwrite
foreach source 2 2.5 3.5 5 6.5 8 10 13
  alter vsource dc = $source
  dc vhold 0 1.2 0.002
  let hold_n = v(xclamp.xtrigger.hold_n)
  let rail = v(vdd)
  write release.raw hold_n rail
end
.endc
.end
