* misfire-guard gate driver: two tapered stages, a fast path from trig and a holding output

.subckt driver VDD VSS on trig gate

* stage 1
XM1P drv on VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* turn-on device, pulls the 200 um PMOS gate down within 0.1 ns
XM1N drv on VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fast path
* trig pulls drv down while MSET is still fighting C_hold on a 2 kV edge.
* Without it the rail overshoots to 2.7 V in the first 0.5 ns at tt.
XMFAST drv trig VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2, strong pull-up, 40 fingers of 5 um
* L 0.18 because the 0.15 um bin leaks 3.5 uA with its gate off at ff_hot, against 16 nA here
XM2P top drv VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* holding diode
* The gate sits one lvt threshold below the rail while the clamp is on, so a supply behind
* 50 Ohm settles at 1.25 to 1.65 V instead of the BigFET's 0.8 V on-voltage. lvt keeps the
* drop below the BigFET's own V_GS, so the gate stays above half the rail. 40 fingers of 5 um
* carry the HBM onset current with 30 mV more rail than 100 um would need.
XMHOLD top top gate VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* gate bleeder
* The holding diode only pulls up, so the bleeder lets the gate follow a falling rail and
* drains a gate stranded on a collapsed rail, where the driver has no supply. Its lvt threshold
* lies below the BigFET's at every corner. 10/0.5 takes 1 mA at a 1.2 V gate, so the gate
* tracks the rail within a few ns.
XMBLEED gate gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* edge kick
* The chain from x reaches the gate too late for a 0.2 ns edge, which lifts the rail to 5 V
* within 0.13 ns at 2 A. C_kick lifts kick with the rail, and the follower charges the gate
* straight from VDD, past the chain and the holding diode. R_kick grounds kick in about 1 ns,
* so the follower stays off on ramps, on rail noise and during the on-time. A follower stops
* a threshold below its input, so the gate ends near the holding level.
* 206 fF, so kick reaches three quarters of the rail during the edge
Xckick kick VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 3.9 kOhm at tt
Xrkick kick VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3
* 16 fingers of 5 um; 60 um peaks 0.06 V higher at ss_hot, 100 um 0.04 V lower
XMKICK VDD kick gate VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* weak, long pull-down
* The rail recovers on the BigFET's Miller plateau at I/Cgd, so this current sets the recovery
* slope seen by the detector and must stay small.
XM2N gate drv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends driver
