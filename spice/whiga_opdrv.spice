.subckt whiga_opdrv VDDA VSSA PD PHI1 PHI2 PHIA PHIB PHIC PHIR
+ PD_BUF PD_B PHI1_BUF PHI1_B PHI2_BUF PHI2_B PHIA_BUF PHIA_DC PHIB_BUF PHIB_DC PHIC_BUF PHIC_DC PHIR_BUF

* Local drivers of whiga_opamp, kept a schematic beside the drawn core.
* Inverters are 0.42/0.15 NMOS with 0.42/0.15 HVT PMOS. Delay stages use L = 0.5
* with a standard PMOS, because the HVT bin at 0.42/0.5 fails its parameter check at ss.
XIPD1 PD_B PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPD2 PD_B PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: minimum inverter; drivers stay at minimum width with HVT PMOS for their leakage in power-down
XIPD3 PD_BUF PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPD4 PD_BUF PD_B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: second inverter, gives pd back its polarity

XI11 PHI1_B PHI1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI12 PHI1_B PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: minimum inverter; phi1 drives only switch gates of a few fF
XI13 PHI1_BUF PHI1_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI14 PHI1_BUF PHI1_B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: second inverter, phi1 buffered

XI21 PHI2_B PHI2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI22 PHI2_B PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: minimum inverter, phi2 for the CMFB connect gates
XI23 PHI2_BUF PHI2_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI24 PHI2_BUF PHI2_B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: second inverter, phi2 buffered

XIA1 phia_b PHIA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA2 phia_b PHIA VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: minimum inverter, phiA buffer
XIA3 PHIA_BUF phia_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA4 PHIA_BUF phia_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: second inverter, phia for the interstage switches
XIA5 phia_d1 PHIA_BUF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA6 phia_d1 PHIA_BUF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5 with standard PMOS: first delay stage (long channel for delay)
XIA7 phia_d2 phia_d1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA8 phia_d2 phia_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5 with standard PMOS: second delay stage
XIA9 PHIA_DC phia_d2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA10 PHIA_DC phia_d2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: phia_dc, phia inverted and late by the delay stages, for the dummies

XIB1 phib_b PHIB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB2 phib_b PHIB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: as XIA2, phiB
XIB3 PHIB_BUF phib_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB4 PHIB_BUF phib_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: as XIA4
XIB5 phib_d1 PHIB_BUF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB6 phib_d1 PHIB_BUF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5 with standard PMOS: as XIA6
XIB7 phib_d2 phib_d1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB8 phib_d2 phib_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5 with standard PMOS: as XIA8
XIB9 PHIB_DC phib_d2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIB10 PHIB_DC phib_d2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: phib_dc, as XIA10

XIC1 phic_b PHIC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIC2 phic_b PHIC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: as XIA2, phiC
XIC3 PHIC_BUF phic_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIC4 PHIC_BUF phic_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: as XIA4
XIC5 phic_d1 PHIC_BUF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIC6 phic_d1 PHIC_BUF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5 with standard PMOS: as XIA6
XIC7 phic_d2 phic_d1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIC8 phic_d2 phic_d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5 with standard PMOS: as XIA8
XIC9 PHIC_DC phic_d2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIC10 PHIC_DC phic_d2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: phic_dc, as XIA10; it also closes XRCP/XRCN only after XSCP/XSCN have opened

XIR1 phir_b PHIR VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIR2 phir_b PHIR VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: minimum inverter, phiR buffer
* reset also in the gaps between sub-phases
* Between the fall of phiA or phiB and the next sub-phase no second-stage
* device is on vX, and the Miller capacitors alone close a positive loop that
* lets vX run off for 12.5 ns. The gap term starts from the delayed
* complements, so it rises only after the interstage switch has opened.
XIG1 gap_b PHI2_BUF gap_n1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIG2 gap_n1 PHIA_DC gap_n2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIG3 gap_n2 PHIB_DC gap_n3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIG4 gap_n3 PHIC_DC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIG5 gap_b PHI2_BUF VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIG6 gap_b PHIA_DC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIG7 gap_b PHIB_DC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIG8 gap_b PHIC_DC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: four-input NAND, low in phi2 while no sub-phase is on
XIR3 PHIR_BUF phir_b rst_n1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIR5 rst_n1 gap_b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIR4 PHIR_BUF phir_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIR6 PHIR_BUF gap_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 with HVT PMOS: NAND of phir_b and gap_b, the reset on phiR or in a gap

* wire estimates
Cw_phia_b phia_b VSSA 1f
Cw_phia_d1 phia_d1 VSSA 1f
Cw_phia_d2 phia_d2 VSSA 1f
Cw_phib_b phib_b VSSA 1f
Cw_phib_d1 phib_d1 VSSA 1f
Cw_phib_d2 phib_d2 VSSA 1f
Cw_phic_b phic_b VSSA 1f
Cw_phic_d1 phic_d1 VSSA 1f
Cw_phic_d2 phic_d2 VSSA 1f
Cw_phir_b phir_b VSSA 1f
Cw_gap_b gap_b VSSA 1f

.ends whiga_opdrv
