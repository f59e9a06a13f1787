* misfire-guard detector: RC edge detector and skewed inverter

.subckt detector VDD VSS trig

* RC, about 3.0 ns at tt
* 0.1 V/ns ramp at ff_hot (RC x1.39, |Vtp| 0.58 V) lags 0.42 V, below the PMOS threshold
* 0.5 V/ns edge at ss_hot (RC x0.74, |Vtp| 0.70 V) lags 1.1 V, well above it
Xrdet VDD x VSS sky130_fd_pr__res_high_po w=0.35 l=28
Xcdet x VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5

* skewed inverter
* strong PMOS so trig follows the rail within 0.2 ns on a 2 kV edge
XMP trig x VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* weak, long NMOS keeps the firing point near the PMOS threshold
XMN trig x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends detector
