* misfire-guard gate driver: two tapered stages and a fast path from trig

.subckt driver VDD VSS on trig gate

* stage 1
XM1P drv on VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* turn-on device, pulls the 200 um PMOS gate down within 0.1 ns
XM1N drv on VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fast path
* trig pulls drv down while MSET is still fighting C_hold on a 2 kV edge.
* Without it the rail overshoots to 2.7 V in the first 0.5 ns at tt.
XMFAST drv trig VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2
* strong pull-up, 40 fingers of 5 um
XM2P gate drv VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* weak, long pull-down
* The rail recovers on the BigFET's Miller plateau at I/Cgd, so this current sets the recovery
* slope seen by the detector and must stay small.
XM2N gate drv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends driver
