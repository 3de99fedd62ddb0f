Power-down spine between the wing capacitors
============================================

Once the nulling resistors had left the wings, the spine search stopped with
"no room for a spine of PD". PD joins the interstage row and the middle
load row, and its spines had run between the hold capacitors and the nulling
resistors, 18.6 um from the axis. Inside the 10 um corridor the spines of
OUTP, gap, xp, gbp, ncm, vb3 and xn and the VSSA spine on the axis left no gap
of two spine pitches.

PD finds room from a corridor of 10.4 um on. The corridor is now 11 um, which
puts the outer edge of XCHBP at 23.0 um from the axis, flush with the sense
capacitor row, so the wider corridor costs no area. PD runs 2.6 um from the
axis.

Under the fault opamp_cmfb_sign the load gates are on vctl, whose spines then
run through the load rows 5.7 um from the axis. The held-gate spines keep two
pitches from them, and PD found no room again in corridors of 11 and 12.2 um.
The script now widens the corridor by a spine pitch until every spine finds
room and prints each corridor that failed, so the faulted core is drawn with
13.4 um (50.8 um wide) while the real core keeps 11 um.
