* whiga_opamp without MC of the N side; its reset switch XRCN still
* reaches gcn
.subckt whiga_opamp VDDA VSSA INP INN OUTP OUTN VCM VCMI IBIAS PD PD_B PHI1 PHI1_B PHI2 PHI2_B
+ PHIA PHIA_DC PHIB PHIB_DC PHIC PHIC_DC PHIR
X0 VSSA gbn OUTN VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.2664 as=0.2664 pd=1.84 ps=1.84 w=1.48 l=0.5 mult=5 m=5
X3 VSSA VSSA OUTP VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.2664 as=0.2664 pd=1.84 ps=1.84 w=1.48 l=0.5 mult=3 m=3
X6 xp PHIA gap VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.18 pd=1.36 as=0.36 ps=2.72 w=1 l=0.15
X8 VSSA gcp
* a comment between a call and its continuation
+ OUTP VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.2664 as=0.2664 pd=1.84 ps=1.84 w = 1.48 l = 0.5 mult=5 m=5
X14 VDDA IBIAS OUTN VDDA sky130_fd_pr__pfet_01v8 ad=1.305 as=1.305 pd=7.61 ps=7.61 w=7.25 l=1 mult=20 m=20
X15 VDDA IBIAS tail VDDA sky130_fd_pr__pfet_01v8 ad=1.305 as=1.305 pd=7.61 ps=7.61 w=7.25 l=1 mult=8 m=8
X19 OUTP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.305 as=1.305 pd=7.61 ps=7.61 w=7.25 l=1 mult=20 m=20
X21 gbp VSSA sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X22 OUTP gap VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.56 as=0.1512 ps=1.56 w=0.42 l=0.15
X28 gan PHIA xn VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.36 pd=2.72 as=0.18 ps=1.36 w=1 l=0.15
X32 OUTP gbp VSSA VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.2664 as=0.2664 pd=1.84 ps=1.84 w=1.48 l=0.5 mult=5 m=5
X37 VSSA gap OUTP VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.2664 as=0.2664 pd=1.84 ps=1.84 w=1.48 l=0.5 mult=5 m=5
X48 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=2.61 as=2.61 pd=15.22 ps=15.22 w=7.25 l=1 mult=2 m=2
X52 OUTP PHI1_B OUTN VDDA sky130_fd_pr__pfet_01v8_lvt ad=0.18 pd=1.36 as=0.18 ps=1.36 w=1 l=0.35
X81 VSSA gan OUTN VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.2664 as=0.2664 pd=1.84 ps=1.84 w=1.48 l=0.5 mult=5 m=5
X91 vb3 PHIC_DC gcn VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.18 pd=1.36 as=0.18 ps=1.36 w=1 l=0.15
X104 VSSA PD gap VSSA sky130_fd_pr__nfet_01v8 ad=0.0756 pd=0.78 as=0.1512 ps=1.56 w=0.42 l=0.5
Cw52 OUTN gan 2.5178e-15
Cw74 OUTP gap 2.5178e-15
.ends whiga_opamp
