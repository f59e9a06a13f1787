* misfire-guard model block: restore current into hold_n and bias
* The core sits on a held rail with hold_n and bias forced, as they are while the clamp holds.
Vrail vdd 0 1.5
Xcore vdd 0 gate trigger
Vhold xcore.hold_n 0 0
Vbias xcore.bias 0 0

.control
save v(xcore.hold_n) v(xcore.bias) i(vhold) i(vbias)
set appendwrite
foreach rail 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0
  alter vrail dc = $rail
  foreach bias -0.1 0 0.1 0.2
    alter vbias dc = $bias
    dc vhold -0.1 2.0 0.02
    let hold_n = v(xcore.hold_n)
    let bias = v(xcore.bias)
    let rail = hold_n * 0 + $rail
    let i_hold = i(vhold)
    let i_bias = i(vbias)
    write restore.raw hold_n bias rail i_hold i_bias
  end
end
.endc
.end
