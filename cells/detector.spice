* misfire-guard detector: RC high-pass edge detector, NMOS-input inverter and buffer

.subckt detector VDD VSS trig

* RC, about 3.7 ns at tt
* x follows an edge of the rail through C_det and sinks back through R_det, so the detector
* fires when the lag passes the inverter's NMOS threshold. That threshold spreads less over
* the corners than a PMOS one, which matters because the resistor is also slowest at -40 C.
Xcdet x VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=5
Xrdet x VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35

* NMOS-input inverter
* strong NMOS, so it switches close to its threshold
XMN1 trig_n x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt PMOS, so trig_n follows a slowly rising rail from about 0.3 V
* Short rather than wide: its gate sits on x, where width would add to C_det's lag. At ff_hot
* the ramp is decided at a 0.6 to 1 V rail, where a weak pull-up lets trig_n's wiring drag it
* under the buffer's threshold, so 0.5 um instead of 2 lifts ff_hot more than the cold crossing.
XMP1 trig_n x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer, drives MSET and MFAST on a 2 kV edge
XMP2 trig trig_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 trig trig_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends detector
