End dummies on the output diffusion
===================================

Each side's second stage (MA, MB and MC, five 1.48/0.5 um fingers each) is one
diffusion of 15 fingers with sources on VSSA and drains on OUTP or OUTN. An odd
finger count ends the diffusion on the output. The first layout closed that
end with a dummy finger sharing the output strip, its gate and far side on
VSSA and OUTP. LVS counted both such dummies as devices (35 nfet_01v8_lvt in
the layout against 33 in the schematic), because only a dummy whose terminals
all sit on one net is dropped.

The dummy at the output end now has a diffusion of its own, with every
terminal on VSSA, and a P-tap between the two sides' dummies. The dummy at the
source end still shares the VSSA strip. LVS then matched 74 devices and 20
ports.

The mirrored drawing goes the other way. Each side's row keeps its dummies in
the one diffusion, the output-end dummy and the two that restore the strip
parity included, and the schematic lists the three a side that touch the
output (XDSP1 to XDSP3, XDSN1 to XDSN3), so that LVS sees them.
