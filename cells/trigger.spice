* misfire-guard trigger core: detector, on-time control and driver

.subckt trigger VDD VSS gate
Xdetector VDD VSS trig detector
Xontime VDD VSS trig on drv hold_n bias ontime
Xdriver VDD VSS on trig drv gate driver
.ends trigger
