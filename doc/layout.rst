Drawn op-amp core
=================

layout/whiga_opamp.py draws whiga_opamp as a mirror-symmetric pair. Every row
is described by its P half, from the outer end to the axis, and an optional
island on the axis. The N half is the mirror image of the P half with each net
taken through the P-to-N map (OUTP and OUTN, INP and INN, xp and xn, gap and
gan, gbp and gbn, gcp and gcn, zp and zn, csp and csn, csq and csr). A track or
spine of a P net therefore has its N twin at the mirror position. Nets without
a twin take the axis or a pair of spines at mirrored places. A device with an
odd number of fingers and no twin (XMNC at the present sizes) either
straddles the axis or is paired across it with another such device, which
leaves a few tracks of ncm, vctl, vb3 and IBIAS off the mirror. XCVC, the
only capacitor without a twin, is centred on the axis.

Every device size comes from the table SIZES at the top of the script, keyed by
the schematic's instance names. The N-side instances mirror their P twins and
are not listed. Devices drawn in one diffusion must share a finger size, which
the script checks, and it refuses finger counts that its arrangements cannot
hold (below). A resize changes the table and spice/whiga_opamp.spice together.

Floorplan
---------

The rows are listed from the top. Each row has its gate contacts below and its
strip contacts above, and two neighbouring rows share the met2 channel between
them.

==========================  ==================================================  ================================
Row                         Devices                                             Beside it
==========================  ==================================================  ================================
Miller capacitors           XCCP, XCCN, bottom plates on OUTP and OUTN          nulling resistors (upright)
Second stage                MA, MB, MC of each side in one row, XMRB            nulling resistors
Interstage switches         XSAP to XSR and their N twins on one diffusion,     XCHBP, XCHBN
                            XDAP, XDBP, XPDAP, XPDBP
First-stage loads (3 rows)  XMN1A, XMN1B, XMN2A, XMN2B, XMNC, XPDM, XPDV        XCHBP, XCHBN (upper row),
                                                                                XCHAP, XCHAN (lower row)
Input pair (2 rows)         XMP1, XMP2, XMPI
PMOS mirrors (2 rows)       XMPO1, XMPO2, XMPT, XMPB, XMPR, XMPC
CMFB switches, PMOS         XTRP2, XTCP2, XTRP4, XTCP4, XSOP, XPDB, XPDC
CMFB switches, NMOS         XTRP1, XTCP1, XTRP3, XTCP3, XSON
Sense capacitors            XCSP, XCMP and their N twins, XCVC on the axis
==========================  ==================================================  ================================

The core is 52.2 um wide. That width is set by the two PMOS mirror rows, which
hold ten fingers of each output load a half. The sense capacitor row with
XCVC on the axis is 46.0 um wide, and the hold capacitors end flush with it. The hold
capacitors stand in the wings, outside a corridor of 11 um each side of the
axis, because every spine that joins the rows above and below them must pass
between them. XCHBP (10 x 10 um) stands on the channel below the upper load
row and reaches up beside the interstage row. XCHAP (5 x 5 um) stands beside
the lower load row. Beside the input pair and the CMFB switches the wings stay
empty for the same reason (Capacitors in the wings). The nulling resistors
stand outside the Miller capacitors, level with their top, and reach down
beside the second stage (Larger hold capacitor in the wing).

Capacitors facing up keep their faces level in their row, so that the short
sense capacitors take short terminals beside the taller XCVC.

Matching
--------

Each side's MA, MB and MC share one diffusion in the order ABCCB-AABCC-BAABC,
where a dash is a dummy finger between an output strip and a source strip. The
dummies restore the strip parity, so that each device has three source-left
and two source-right fingers on the P side (two and three on the N side), and
the three devices share one centroid. Both ends of the row are dummies in the
same diffusion. The VB3 replica XMRB has one unit at the inner end of each
row, so the two rows are mirror images to the last finger.

The first-stage loads and their reference XMNC sit in a grid of three rows
around one centroid. The outer rows hold the load units, an xp unit left of
the axis over an xn unit, and the mirror places xn over xp on the right; XMNC
has its gate on the axis of the middle row. An odd count of units a side is
drawn with an xn unit beside the reference and an xp unit at the axis of both
outer rows, which keeps the column sums of xp and xn equal.

The input pair is a cross-coupled quad of drain-sharing pairs in the tail well
(XMP1 above XMP2 on the left, the other way round on the right), with the VB3
replica input XMPI on the axis in its own well. The PMOS mirrors on IBIAS sit
in two rows of drain-sharing pairs of XMPO1 and XMPO2, one centroid. Each half
of the upper row holds ABBA and one more A, and each half of the lower row
BAAB and one more B, so the two rows together hold five pairs of each device a
half. XMPT's pairs share that diffusion, split between the two rows. XMPB,
XMPC and XMPR sit beside the rows, one finger each side of the axis.

========================  ======================================
Arrangement               Finger counts it takes
========================  ======================================
MA, MB, MC                five each, the order above
input pair                a multiple of 4 for XMP1 and XMP2
PMOS output mirrors       a multiple of 4 for XMPO1 and XMPO2
first-stage loads         two or more units a side
XMPI                      an even number
========================  ======================================

Routing
-------

Pins reach met2 tracks by met1 stubs, and met3 spines join a net's tracks
across the rows. A P net and its twin share a track slot at mirrored places,
and a net with pins in both halves (a quad) gets a spine in each half. Its two
spines are joined by crossover tracks in two channels, with the P net above
the N net in one and below it in the other. Spines of the held gates (gap,
gbp, gcp and their twins) keep two spine pitches (2.4 um) from spines of csp,
csq, csr, csn and vctl wherever both run at the same height.

When a spine finds no room, the script widens the wing corridor by a spine
pitch, draws the core again and prints the net and the corridor on the error
output. The present sizes route in the first corridor (11 um).

XCVC has a top-plate tongue at each end and its two bottom-plate pins 2.5 um
either side of the axis, so the vctl and VSSA tracks below the CMFB rows are
mirror images. A pin on the axis would keep the VSSA spine off it.

Every net that a testbench touches is labelled on its spine or track in the top
cell, the ports and vctl, gap, gan, gbp, gbn, gcp, gcn, xp, xn, vb3 and tail
among them.

Nulling resistor
----------------

XRZP and XRZN are res_high_po at the kit's 1.41 um width, drawn as the kit's
PCell draws it without a guard ring: poly with the poly-resistor marker (66/13)
over the body, 2.1 um of poly head at each end with two 0.19 x 2.0 um contact
slots, psdm, npc and rpm around it, and met1 over each head. Magic takes the
body under the marker less 0.08 um at each end and reports l as that length
plus 0.16 um, so the marker is drawn exactly L long and the extraction gives
sky130_fd_pr__res_high_po_1p41 with l = 24, as in the schematic.

Each resistor's centre line is 1.6 um outside its Miller capacitor's plate.
The upper head (zp) is joined to the Miller capacitor's top plate by a stack of
via1, via2 and via3 and a met4 strap, so zp has no track or spine. The met3
under the via3 keeps 1.55 um from the capm (capm.11 asks 1.34 um). The lower
head (xp) joins the channel below the second stage.

Drawn dummies in the schematic
------------------------------

A dummy whose terminals are not all on one net is extracted as a device, so the
schematic lists it. LVS drops the others.

===============  =========  =============================================
Instances        Net        Place
===============  =========  =============================================
XDSP1 to XDSP3   OUTP       MA, MB and MC row, P side
XDSN1 to XDSN3   OUTN       MA, MB and MC row, N side
XDLP1, XDLP2     xp         outer ends of the load rows
XDLN1, XDLN2     xn         outer ends of the load rows
XDLC             ncm        beside XMNC on its drain
===============  =========  =============================================

Net pairs
---------

``make layout`` runs ``python3 -m whiga.pairs`` on Magic's netlist
(build/extracted/whiga_opamp.spice, before the fingers are merged). A net's
figure is the sum of every capacitor with a terminal on it, to VSSA and to other
nets, and a pair fails when the larger value exceeds the smaller by more than
5%. The MIM and resistor devices are not counted. For the present drawing
``make layout`` printed:

============  ========  ========  ==========
Pair          P (fF)    N (fF)    difference
============  ========  ========  ==========
gap/gan       17.420    17.420    0.00%
gbp/gbn       22.714    22.713    0.00%
gcp/gcn       8.078     8.078     0.00%
xp/xn         28.635    28.241    1.39%
OUTP/OUTN     110.707   110.108   0.54%
zp/zn         33.305    33.305    0.00%
============  ========  ========  ==========

Most of zp's figure is the fringe of the Miller capacitor's top plate to its
bottom plate (29.7 fF), which Magic reports as wiring. The couplings that the
design review compared are printed for information.

=========================  ===========  ===========  =====================
Coupling                   P (fF)       N (fF)       first drawing (fF)
=========================  ===========  ===========  =====================
gap-csp, gan-csn           0.000        0.000        2.70, 0.12
gbp-vctl, gbn-vctl         0.000        0.000        2.33, 0.11
OUTP-IBIAS, OUTN-IBIAS     11.128       12.841       6.8, 13.0
OUTP-VCM, OUTN-VCM         0.620        0.619        0.08, 3.59
=========================  ===========  ===========  =====================

What is left of xp/xn and OUTP/OUTN comes from the nets without a twin (tail,
ncm, VDDA, vctl, rs), whose devices and tracks are not all mirrored.

Results
-------

``make layout`` gave zero DRC errors in Magic's full rules and in the kit's
KLayout deck for the present drawing, and netgen reported that the circuits
match uniquely (184 MOS fingers, 11 MIM capacitors and 2 resistors). Magic's
netlist holds 320 wiring capacitors, 717.3 fF in all.

=========================================================  ==========
Figure                                                      Value
=========================================================  ==========
area (52.22 x 152.91 um)                                    7985 um^2
area before the slew and noise resize (commit 79e30a1)      7142 um^2
area of the first mirrored drawing (commit a6fccf3)         6278 um^2
area of the first drawing                                   13028 um^2
residue testbench at tt on the extracted core, teff_db      106.1 dB
=========================================================  ==========

The residue figure is the core configuration's run at tt in the clean-clone
CI run of 449b75f (243 CPU-seconds with eight runs side by side). Its other
figures were t1_db 82.07, ta_db 56.77, teff_spread_db 0.122 and teff_drift_db
0.0932. Before the slew and noise resize the same testbench gave 114.7 dB, and
the first mirrored drawing 120.2 dB with the schematic of that time.

Against the first mirrored drawing the re-spin added 7.0 um of height, 6.1 um
of it for the Miller capacitors and XCVC, and 3.7 um of width for XCVC in the
sense capacitor row and XCHBP in the wing, 14% of area in all. The slew and
noise resize then added two fingers of each output load a half, which widen
the PMOS mirror rows to 52.2 um, and the core came out 2.4 um lower, 12% more
area in all.

Faults
------

A slip copied into both halves of the mirror has a twin, and netgen, which adds
the widths of parallel devices, can match the totals. The planted layout fault
layout_load_gate_vb3 therefore puts a slip on vb3, which has no twin: the load
unit next to the axis in the upper load row (and its mirror image) takes its
gate from vb3 instead of ncm. Applied to a scratch copy, LVS fails with 14
nfet_01v8 in the layout against 12 in the schematic and vb3 unmatched.

opamp_cmfb_sign patches the schematic and the layout script together and puts
the first-stage load gates on vctl. It applies to a clean copy, and ``make
extracted`` succeeds under it, with the merged load groups gated by vctl. Its
vctl spines then run through the load rows, and the script draws that core
at the same 52.2 um width.
