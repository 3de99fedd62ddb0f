Larger hold capacitor in the wing
=================================

With XCHBP and XCHBN at 10 x 10 um, the layout script stopped at its check
that a wing capacitor keeps clear of the nulling resistor. Beside the load
rows the wing ran from the spine corridor, 11.6 um from the axis, to the
resistor at the core's edge, and the capacitor's plate is 10.4 um wide. Kept
at the edge, the resistor would have set a core 51.8 um wide.

The nulling resistors now stand outside the Miller capacitors, level with
their top, and reach down beside the second stage. The upper head of each is
strapped on met4 to its Miller capacitor's top plate, so zp needs no track.
The wings beside the load rows then reach the core's edge.

XCHBP was first placed beside the lower load row, as the smaller capacitor had
been. Its plate then reached up across the terminals of XCHAP, and the
placement pushed it out to 19.6 um from the axis, a core 60 um wide (9316
um^2). XCHBP now stands beside the upper load row and reaches up beside the
interstage row, and XCHAP stands beside the lower load row. DRC and LVS then
passed at 46.0 um width (7142 um^2).
