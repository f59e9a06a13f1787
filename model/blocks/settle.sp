* misfire-guard model block: the settling one-shot after a detection on a held rail
* The rail steps to 2 V in 1 ns, which fires the detector at every corner, and falls to its
* held level as the clamp would pull it down. The net settle is tied to the one-shot's node by
* the model bench.
.param rail=1.5
Vsource source 0 pwl(0 0 10n 0 11n 2.0 13n {rail})
Rsource source vdd 50
Cdomain vdd 0 10p
Xcore vdd 0 gate trigger

.control
save v(vdd) v(xcore.on) v(xcore.hold_n) v(xcore.bias) v(settle)
set appendwrite
* 400 ns, so that the one-shot ends inside the record on every rail; MTIMER's V_SG is the rail,
* and on a 1.1 V rail at ss_cold the one-shot lasts about 120 ns
foreach rail 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0
  alterparam rail = $rail
  reset
  tran 0.05n 400n 0 0.05n
  let rail = v(vdd)
  let on = v(xcore.on)
  let hold_n = v(xcore.hold_n)
  let bias = v(xcore.bias)
  let settle = v(settle)
  write settle.raw rail on hold_n bias settle
end
.endc
.end
