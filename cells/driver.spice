* misfire-guard gate driver: two tapered stages, a fast path from trig and a holding output

.subckt driver VDD VSS on trig drv gate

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
* top's pull-down at rest
* Without it M2P's drain junction and wiring lift top with a power-up ramp, and MHOLD passes
* that to the gate. drv turns it off for the on-time, and MHOLD blocks the gate from it at the
* release, so the slow release stays.
XMTOP_PD top drv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* holding diode
* The gate sits one lvt threshold below the rail while the clamp is on, so a supply behind
* 50 Ohm settles at 1.25 to 1.65 V instead of the BigFET's 0.8 V on-voltage. lvt keeps the
* drop below the BigFET's own V_GS, so the gate stays above half the rail. 40 fingers of 5 um
* carry the HBM onset current with 30 mV more rail than 100 um would need.
XMHOLD top top gate VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* gate bleeder, only while the clamp is held
* The holding diode only pulls up, so the bleeder lets the gate follow a falling rail and
* drains a gate stranded on a collapsed rail. Its lvt threshold lies below the BigFET's at
* every corner, and 10/0.5 takes 1 mA at a 1.2 V gate, so the gate tracks the rail within a
* few ns. Behind a bond wire that current would also drop the BigFET's 0.4 A within a few ns
* at the release and fire the detector again, so the switch takes the bleeder away once drv
* turns the stage off.
XMBLEED gate gate bleed VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBLEED_ON bleed held VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* held, the gate's own level while drv is low
* The PMOS runs from the gate, not from VDD, so a gate stranded on a collapsed rail still turns
* the bleeder on. The NMOS is the stronger, so held falls while drv is still below the stage-2
* PMOS's threshold and the bleeder is gone before that PMOS lets go of the gate.
XMHELDP held drv gate VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHELDN held drv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow release
* Once the stage is off, the gate falls on 35 to 55 uA, so the BigFET's current falls over
* 60 to 160 ns instead of a few ns. The long M2N is current-limited, and the small lvt diode
* also drains the gate where drv has no supply.
XM2N gate drv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDRAIN gate gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* overvoltage keeper
* A slow release lets the rail creep up, with no edge for the detector, when charge is left
* behind a zap (4 kV, or 100 pF of domain decoupling). Four diodes from VDD hold the gate up,
* near 0.5 V with 5 V on the rail and higher above it. Three would clamp lower but leak 1 uA
* at ff_hot.
XMOVER1 VDD VDD over1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVER2 over1 over1 over2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVER3 over2 over2 over3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVER4 over3 over3 gate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

.ends driver
