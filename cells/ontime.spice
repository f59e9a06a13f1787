* misfire-guard on-time control: set and clear switches, settling one-shot, hold capacitor, capacitively biased PMOS

.subckt ontime VDD VSS trig on drv hold_n bias

* set switch, sinks C_hold dV/dt on a 2 kV edge together with the driver's fast path
XMSET hold_n trig VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold capacitor, 380 fF to VDD so hold_n follows a power-up ramp and the clamp stays off
Xchold VDD hold_n sky130_fd_pr__cap_mim_m3_1 w=13 l=14.5

* restore PMOS
* Regular threshold, because at the 1.25 to 1.65 V holding voltage the lvt device would be
* in strong inversion with a wider spread over the corners. About 0.24 uA at V_SG = 1.5 V (tt).
XMREST hold_n bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias divider, 16 units of 3 x 3 um
* C_top is one unit in parallel with the PMOS gate (about 70 fF), C_bot fifteen units,
* so k = C_bot / (C_bot + C_top + C_gate) is about 0.75.
Xctop VDD bias sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot1 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot2 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot3 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot4 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot5 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot6 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot7 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot8 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot9 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot10 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot11 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot12 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot13 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot14 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot15 bias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* clear switch, grounds bias while hold_n is high so the restore PMOS holds hold_n at the rail in standby
XMCLR bias hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settling one-shot
* drv's fall at the detection kicks timer down through C_settle, and MTIMER brings it back
* up in 17 to 25 ns on a held rail of 1.4 to 1.65 V, longer on a lower one. Until then the
* inverter drives settle to the rail, and the set and clear switches hold hold_n and bias at
* VSS. drv stays at VSS for the whole on-time, so the dip and recovery of the rail after a
* late detection only move the inverter's supply, and settle rises with the rail while
* C_hold lifts hold_n.
Xcsettle drv timer sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* lvt, so that timer follows a slow power-up from about 0.3 V, before the inverter's regular
* PMOS turns on
XMTIMER timer VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSETTLE_P settle timer VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSETTLE_N settle timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 um, so that hold_n stays under 0.25 V while the rail recovers from a dip to 0.2 V
XMSET_SETTLE hold_n settle VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCLR_SETTLE bias settle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense inverter
XMSP on hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN on hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ontime
