* misfire-guard BigFET: 2000 um nfet_01v8, 400 fingers of 5 um

.subckt bigfet VDD VSS gate

* one kit instance with nf, about 4 A at Vgs = Vds = 4 V (tt)
Xmain VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=2000 l=0.18 nf=400 ad=290 as=291.45 pd=2116 ps=2126.58

.ends bigfet
