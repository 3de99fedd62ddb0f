Capacitors in the wings
=======================

The rows of the first-stage loads, the interstage switches and the CMFB switches
are narrower than the rows of the second stage and of the PMOS mirrors, so the
script can stand capacitors beside them. Two failures were met in doing so.

With the sense and sampling capacitors beside the two CMFB rows, LVS found
csp, csq, csn and csr joined to OUTP and OUTN. The lower capacitor had been
placed just outside the rows it stands beside, but the upper one's terminals
run down to the channel below its own row, through the lower capacitor's
plate. The placement now counts a wing capacitor from the deepest track its
terminals can reach, so a capacitor below it moves outwards.

The spine search then found no room for csp and csn. Every spine that joins
the rows above and below the capacitors must pass between them, and beside the
CMFB rows more than a dozen do. With the CMFB rows moved above the PMOS
mirrors and a wider corridor there was no room for rs, and a corridor wide
enough for every spine pushed the capacitors out to a core 63.6 um wide. The
sense and sampling capacitors therefore stay in a row of their own below the
CMFB switches, and only the hold capacitors stand in the wings, beside the
load rows, where spines keep a corridor of 10 um each side of the axis. The
nulling resistors stand upright at the edges of the same wings. The corridor
has since grown to 11 um, and the resistors have moved beside the Miller
capacitors (Larger hold capacitor in the wing).
