* six P and N pairs with equal totals, values written three ways
.subckt core VSSA OUTP OUTN IBIAS VCM
X0 OUTP gap VSSA VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.27 pd=1.84 as=0.27 ps=1.84 w=1.48 l=0.5
X1 zp OUTP sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
C0 gap VSSA 1e-14
C1 gap csp 2f
C2 gan VSSA 10fF
C3 gan csn 2e-15
C4 gbp VSSA 2e-14
C5 gbp vctl 1e-15
C6 gbn VSSA 20f
C7 gbn vctl 1f
C8 gcp VSSA 8e-15
C9 gcn VSSA 8e-15
C10 xp VSSA 2e-14
C11 xn VSSA 2e-14
C12 xn xp 5e-15
C13 OUTP VSSA 9e-14
C14 OUTP IBIAS 1e-14
C15 OUTP VCM 5e-16
C16 OUTN VSSA 9e-14
C17 OUTN IBIAS 1e-14
C18 OUTN VCM 5e-16
C19 zp OUTP 2e-14
C20 zp VSSA 5e-15
C21 zn OUTN 2e-14
C22 zn VSSA 5e-15
.ends core
