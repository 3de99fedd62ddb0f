Met2 around the capacitors' vias
================================

The first mirrored drawing failed DRC with 72 of Magic's via2.4a errors (met2
overlap of via2 under 0.045 um in one direction) and 18 of KLayout's via2.5
errors at the same places, all at the vias where a capacitor's met3 terminal
lands on its met2 track.

Every track ended 0.17 um beyond its outermost via. That suits a via1 (0.15
um), but a via2 is 0.2 um wide, which left 0.07 um of met2 at the track's end
and 0.05 um across the 0.3 um track, so no direction had the 0.085 um that
one pair of opposite sides needs.

A track now ends 0.3 um beyond a via2 and 0.17 um beyond a via1. DRC then
passed.
