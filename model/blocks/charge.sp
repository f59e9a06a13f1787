* misfire-guard model block: capacitance of hold_n and bias, and the coupling of the rail into bias
* Forced nodes step 0.1 V in 1 ns and rest 9 ns, so each step's charge is the integral of the
* source current less the current it settles to.
.param rail=1.5
Vrail vdd 0 pwl(0 {rail} 300n {rail} 301n {rail + 0.1})
Xcore vdd 0 gate trigger
Vhold xcore.hold_n 0 pwl(0 0
+ 10n 0 11n 0.1 20n 0.1 21n 0.2 30n 0.2 31n 0.3 40n 0.3 41n 0.4 50n 0.4 51n 0.5
+ 60n 0.5 61n 0.6 70n 0.6 71n 0.7 80n 0.7 81n 0.8 90n 0.8 91n 0.9 100n 0.9 101n 1.0
+ 110n 1.0 111n 1.1 120n 1.1 121n 1.2 130n 1.2 131n 1.3 140n 1.3 141n 1.4 150n 1.4 151n 0)
Vbias xcore.bias 0 pwl(0 0 200n 0 201n -0.1 210n -0.1 211n 0 220n 0 221n 0.1 230n 0.1 231n 0.2
+ 240n 0.2 241n 0.3 250n 0.3 251n 0)

.control
save v(vdd) v(xcore.hold_n) v(xcore.bias) i(vhold) i(vbias)
set appendwrite
foreach rail 1.2 1.5 1.8 2.0
  alterparam rail = $rail
  reset
  tran 0.05n 310n 0 0.05n
  let rail = v(vdd)
  let hold_n = v(xcore.hold_n)
  let bias = v(xcore.bias)
  let i_hold = i(vhold)
  let i_bias = i(vbias)
  write charge.raw rail hold_n bias i_hold i_bias
end
.endc
.end
