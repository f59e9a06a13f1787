* misfire-guard: 1.8 V power-rail ESD clamp

.subckt clamp VDD VSS
Xtrigger vdd_core vss_core gate_core trigger

* estimated rail and gate buses between the core and the BigFET
Rvdd_bus VDD vdd_core 0.1
Rvss_bus VSS vss_core 0.1
Rgate_bus gate_core gate 5
Cgate_bus gate VSS 200f

Xbigfet VDD VSS gate bigfet
.ends clamp
