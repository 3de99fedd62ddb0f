.subckt whiga_opamp VDDA VSSA INP INN OUTP OUTN VCM VCMI IBIAS
+ PD PD_B PHI1 PHI1_B PHI2 PHI2_B PHIA PHIA_DC PHIB PHIB_DC PHIC PHIC_DC PHIR

* bias reference and mirrors
XMPB IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=14.5 L=1 ad=4.205 as=4.205 pd=29.58 ps=29.58
* 14.5/1: gm/ID 12 at 10 uA, unit of every PMOS mirror
XMPT tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=58 L=1 ad=16.82 as=16.82 pd=116.6 ps=116.6
* 58/1: tail 4 x IBIAS, 38 uA at tt
XMPO1 OUTP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=145 L=1 ad=42.05 as=42.05 pd=290.58 ps=290.58
* 145/1: 10 x IBIAS, 100 uA. With MA cut off in a large step, the rising output slews on
* what MB and MC leave of it, 27 uA at ss_cold against 10 uA at 8 x IBIAS
XMPO2 OUTN IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=145 L=1 ad=42.05 as=42.05 pd=290.58 ps=290.58
* 145/1: as XMPO1

* input pair
XMP1 xp INP tail tail sky130_fd_pr__pfet_01v8 W=37.2 L=0.5 ad=10.79 as=10.79 pd=74.98 ps=74.98
* 37.2/0.5: gm1 289 uS at 19 uA (gm/ID 15) at tt, body on the tail for ss_cold headroom
XMP2 xn INN tail tail sky130_fd_pr__pfet_01v8 W=37.2 L=0.5 ad=10.79 as=10.79 pd=74.98 ps=74.98
* 37.2/0.5: as XMP1

* first-stage loads, gates from the common-mode stage
XMN1A xp ncm VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMN1B xp ncm VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 2 x 0.8/1.4: 19 uA at gm/ID 5 at tt, units of XMNC. Their flicker set most of the held
* noise's 1/f part at 1.12/1 (gm/ID 7); the same gate area at lower gm/ID halves it and
* leaves the ncm node's capacitance as it was
XMN2A xn ncm VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMN2B xn ncm VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 2 x 0.8/1.4: as XMN1A, XMN1B

* common-mode inverting stage
* The SC node vctl drives a PMOS whose current the loads mirror. Driving the
* NMOS load gates straight from the SC node would close a positive loop.
XMPC ncm vctl VDDA VDDA sky130_fd_pr__pfet_01v8 W=14.5 L=1 ad=4.205 as=4.205 pd=29.58 ps=29.58
* 14.5/1: 9.8 uA at tt when vctl sits at V(IBIAS)
XMNC ncm ncm VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 0.8/1.4: one load unit, so each load carries 2 x I(XMPC)

* switched-capacitor common-mode sense
XCMP vctl OUTP sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
* 6.9 x 6.9: about 105 fF, sense capacitor, bottom plate on the output
XCMN vctl OUTN sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
* 6.9 x 6.9: as XCMP
XCSP csp csq sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
* 6.9 x 6.9: equal to the sense capacitor, so each refresh removes half of a common-mode error
XCSN csn csr sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
* 6.9 x 6.9: as XCSP
XCVC vctl VSSA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* 10 x 10: about 200 fF, lowers the common-mode loop gain for its margin in phiB at slow, cold corners

* refresh in phi1
XTRP1 csp phi1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: small, charge injection onto 53 fF
XTRP2 csp phi1_b VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: PMOS half of the gate at 0.9 V
XTRP3 csq phi1 IBIAS VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XTRP1
XTRP4 csq phi1_b IBIAS VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: as XTRP2
XTRN1 csn phi1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XTRP1
XTRN2 csn phi1_b VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: as XTRP2
XTRN3 csr phi1 IBIAS VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XTRP1
XTRN4 csr phi1_b IBIAS VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: as XTRP2

* connect in phi2
* The connect gates take phi2, not phi1_b, so they open 12.5 ns before the
* refresh gates close. Driven from the two ends of one inverter pair, refresh
* and connect gates switched within an inverter delay of each other, and the
* settled output common mode sat 30 mV high at ff_hot.
XTCP1 csp phi2 OUTP VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XTRP1
XTCP2 csp phi2_b OUTP VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: as XTRP2
XTCP3 csq phi2 vctl VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XTRP1
XTCP4 csq phi2_b vctl VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: as XTRP2
XTCN1 csn phi2 OUTN VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XTRP1
XTCN2 csn phi2_b OUTN VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: as XTRP2
XTCN3 csr phi2 vctl VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XTRP1
XTCN4 csr phi2_b vctl VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: as XTRP2

* VB3 replica
XMPR rs IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=14.5 L=1 ad=4.205 as=4.205 pd=29.58 ps=29.58
* 14.5/1: 10 uA, two fingers, so the replica's mismatch moves MB's and MC's standing current less
XMPI vb3 VCMI rs rs sky130_fd_pr__pfet_01v8 W=18.6 L=0.5 ad=5.394 as=5.394 pd=38.18 ps=38.18
* 18.6/0.5: half the input device at half its current, same headroom as the input pair
XMRB vb3 vb3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2.96 L=0.5 nf=2 ad=0.429 as=0.858 pd=3.54 ps=7.08
* 2 x 1.48/0.5: two units of MA at 5 uA each, one in each half of the drawn row

* second stage, five 1.48/0.5 fingers a device
* LVT current density depends on finger width, so MA, MB, MC and the VB3
* replica share one finger. A single-finger 7.4 um device ran 30% above the
* replica at tt.

XMAP OUTP gap VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=7.4 L=0.5 nf=5 ad=1.29 as=1.29 pd=6.2 ps=6.2
* 7.4/0.5, five fingers: 50 uA, what MB and MC leave of XMPO; LVT keeps vX low enough for the NMOS switches at ss_cold
XMBP OUTP gbp VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=7.4 L=0.5 nf=5 ad=1.29 as=1.29 pd=6.2 ps=6.2
* 7.4/0.5, five fingers: MB, matched to MA
XMCP OUTP gcp VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=7.4 L=0.5 nf=5 ad=1.29 as=1.29 pd=6.2 ps=6.2
* 7.4/0.5, five fingers: MC, matched to MA

XMAN OUTN gan VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=7.4 L=0.5 nf=5 ad=1.29 as=1.29 pd=6.2 ps=6.2
* 7.4/0.5, five fingers: MA
XMBN OUTN gbn VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=7.4 L=0.5 nf=5 ad=1.29 as=1.29 pd=6.2 ps=6.2
* 7.4/0.5, five fingers: MB, matched to MA
XMCN OUTN gcn VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=7.4 L=0.5 nf=5 ad=1.29 as=1.29 pd=6.2 ps=6.2
* 7.4/0.5, five fingers: MC, matched to MA

* drawn dummies that share a diffusion with an output or a load drain
XDSP1 OUTP VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1.48 L=0.5 ad=0.429 as=0.429 pd=3.54 ps=3.54
XDSP2 OUTP VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1.48 L=0.5 ad=0.429 as=0.429 pd=3.54 ps=3.54
XDSP3 OUTP VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1.48 L=0.5 ad=0.429 as=0.429 pd=3.54 ps=3.54
* 1.48/0.5: two restore the strip parity in the MA, MB, MC row, one closes its output end
XDSN1 OUTN VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1.48 L=0.5 ad=0.429 as=0.429 pd=3.54 ps=3.54
XDSN2 OUTN VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1.48 L=0.5 ad=0.429 as=0.429 pd=3.54 ps=3.54
XDSN3 OUTN VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1.48 L=0.5 ad=0.429 as=0.429 pd=3.54 ps=3.54
* 1.48/0.5: as XDSP1 to XDSP3
XDLP1 xp VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XDLP2 xp VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 0.8/1.4: end dummies of the load rows on xp
XDLN1 xn VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XDLN2 xn VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 0.8/1.4: as XDLP1, XDLP2
XDLC ncm VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.8 L=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 0.8/1.4: dummy beside XMNC on its drain

* interstage switches, positive side
XSAP xp phia gap VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: about 6 kOhm at ss_cold, pole far above the loop's crossover
XDAP gap phia_dc gap VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: dummy, half of XSAP
XSBP xp phib gbp VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as XSAP
XRBP vb3 phia gbp VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: holds MB at VB3 through phi1 and phiA
XDBP gbp phib_dc gbp VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: dummy, half of XSBP
XSCP xp phic gcp VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as XSAP
XRCP vb3 phic_dc gcp VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: closes only after XSCP has opened

* interstage switches, negative side
XSAN xn phia gan VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as XSAP
XDAN gan phia_dc gan VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XDAP
XSBN xn phib gbn VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as XSAP
XRBN vb3 phia gbn VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as XRBP
XDBN gbn phib_dc gbn VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5/0.15: as XDBP
XSCN xn phic gcn VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as XSAP
XRCN vb3 phic_dc gcn VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: as XRCP

* hold capacitors on the sampled gates
XCHAP gap VSSA sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
* 5 x 5: about 58 fF, cuts the feedback of the held gates' Cgd from the output
XCHAN gan VSSA sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
* 5 x 5: as XCHAP
XCHBP gbp VSSA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* 10 x 10: about 200 fF. The charge of XSBP opening moves MB's held drive, which phiC
* corrects only by its loop gain, so MB holds on four times MA's capacitor
XCHBN gbn VSSA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* 10 x 10: as XCHBP

* first-stage reset
XSR xp phir xn VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: shorts vX in 12.5 ns

* Miller compensation
XCCP zp OUTP sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5 MF=1
* 18.5 x 18.5: about 0.69 pF, loop unity-gain frequency 23 MHz at tt, 17 MHz at ss. Bottom plate on the output
XCCN zn OUTN sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5 MF=1
* 18.5 x 18.5: as XCCP
XRZP zp xp VSSA sky130_fd_pr__res_high_po_1p41 W=1.41 L=24
* 1.41 x 24: 6.0 kOhm at tt, Cc (Rz - 1/gm2) 2.3 ns. No switch in series, power-down leaves the path closed
XRZN zn xn VSSA sky130_fd_pr__res_high_po_1p41 W=1.41 L=24
* 1.41 x 24: as XRZP

* output short in phi1
XSON OUTP phi1 OUTN VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: reset only, resistance uncritical
XSOP OUTP phi1_b OUTN VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.35: PMOS half of the gate

* power-down
XPDB IBIAS pd_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15: every PMOS mirror off
XPDC vctl pd_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15: common-mode stage off
XPDM ncm pd VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15: load gates low
XPDV vb3 pd VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15: VB3 low, and MC gates with it
XPDAP gap pd VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5: long, it leaks onto a held gate
XPDBP gbp pd VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5: as XPDAP
XPDAN gan pd VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5: as XPDAP
XPDBN gbn pd VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5: as XPDAP

.ends whiga_opamp
