* misfire-guard on-time control: set and clear switches, hold capacitor, capacitively biased PMOS

.subckt ontime VDD VSS trig on hold_n

* set switch, sinks twice C_hold dV/dt at 15 V/ns
XMSET hold_n trig VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold capacitor, 150 fF to VDD so hold_n follows a power-up ramp and the clamp stays off
Xchold VDD hold_n sky130_fd_pr__cap_mim_m3_1 w=10 l=7.5

* restore PMOS
* Its gate sits at k times the rail during an event, k = 0.75 with the gate capacitance.
* lvt and 10 um long: about 60 nA at Vsg 0.7 V, so 150 fF rises 0.45 V in about 1 us at tt.
XMREST hold_n bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias divider
* Top plate to VDD in parallel with the PMOS gate (about 36 fF), bottom plate to VSS.
Xctop VDD bias sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbot bias VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* clear switch, grounds bias while hold_n is high so the restore PMOS holds hold_n at the rail in standby
XMCLR bias hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense inverter
XMSP on hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN on hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ontime
