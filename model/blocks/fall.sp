* misfire-guard model block: the held-on clamp let go at the level where its release regenerates
* hold_n and bias are forced as in the release deck. Over its last 0.1 V hold_n rises at the rate
* MREST charges it there, so the sense inverter and the driver lag as they do at the end of an
* on-time. At the release level both are let go, MREST charges hold_n on, and C_hold carries the
* rail's rise back onto it. The deck gives the time until the gate is below half the rail. The
* model bench writes the release levels and rates, one for each source of the release deck.
.include cells/clamp.spice
.param supply=5
.param level=0.7
.param slope=0.7e6
.param cdomain=10p
Vsource source 0 {supply}
Rsource source vdd 50
Cdomain vdd 0 {cdomain}
Xclamp vdd 0 clamp
Vhold forced_hold 0 pwl(0 0 100n {level - 0.1} {100e-9 + 0.1 / slope} {level})
Vbias forced_bias 0 0
Shold forced_hold xclamp.xtrigger.hold_n let_go 0 let_go_switch
Sbias forced_bias xclamp.xtrigger.bias let_go 0 let_go_switch
Vlet_go let_go 0 pwl(0 1 {100e-9 + 0.1 / slope} 1 {100.1e-9 + 0.1 / slope} 0)
.model let_go_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
save v(vdd) v(xclamp.gate) v(xclamp.xtrigger.hold_n) v(let_go)
set appendwrite
set sources = ( 2 2.5 3.5 5 6.5 8 10 13 )
set levels = ( 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 )
set slopes = ( 0.7e6 0.7e6 0.7e6 0.7e6 0.7e6 0.7e6 0.7e6 0.7e6 )
let row = 1
while row <= $#sources
  alterparam supply = $sources[$&row]
  alterparam level = $levels[$&row]
  alterparam slope = $slopes[$&row]
  reset
  let stop = 300e-9 + 0.1 / $slopes[$&row]
  tran 0.1n $&stop 0 0.2n
  let rail = v(vdd)
  let gate = v(xclamp.gate)
  let hold_n = v(xclamp.xtrigger.hold_n)
  let let_go = v(let_go)
  write fall.raw rail gate hold_n let_go
  let row = row + 1
end
.endc
.end
