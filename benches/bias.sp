* misfire-guard bias divider: the on-time block with hold_n held low and the rail stepped by 0.2 V
.include cells/ontime.spice

* The rail rises slowly, so the settling one-shot stays quiet, then steps up and down in 1 ns.
Vrail src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u {vdd+0.2} 3u {vdd+0.2} 3.001u {vdd-0.2})
Rsource src vdd 1
Vtrig trig_src 0 0
Rtrig trig_src trig 1k
Vhold hold_src 0 0
Rhold hold_src hold_n 1k
Xontime vdd 0 trig on hold_n bias ontime
* load of the sense inverter, stage 1 of the driver
XMload1 drv on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload2 drv on 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save v(vdd) v(bias)
tran 1n 3.5u 0 1n
let rail = v(vdd)
let bias = v(bias)
write bias.raw rail bias
.endc
.end
