* a finger without its junction perimeters
.subckt no_area VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 w=1 l=0.15
.ends no_area
