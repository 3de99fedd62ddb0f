* two fingers of one device, the second drawn with source and drain swapped
.subckt pair VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.18 ps=1.36 w=1 l=0.15
X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.36 as=0.36 ps=2.72 w=1 l=0.15
X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 OUT VSS 1.5e-15
C1 IN OUT 2.25e-16
.ends pair
