Heads of the mirrored nulling resistor
======================================

In the first mirrored drawing the nulling resistors lay end to end in a row of
their own, and the N resistor was the P resistor's mirror image with its two
end nets exchanged. The extraction matched, but zp and zn differed by 3.5%
(25.4 against 26.3 fF) and the coupling between the ends of a resistor was
0.05 fF on the P side against 0.60 fF on the N side.

The script took the left head's pin below the row and the right head's pin
above it. Mirroring put zn on the left head of the N resistor, so zn left
downwards and xn upwards, the other way round from zp and xp, and each was
routed through the channel meant for the other.

The mirrored resistor now keeps which head leaves upwards, so zn leaves where
zp does. zp and zn then agreed to 0.00%. The resistors have since moved to
the wings and then beside the Miller capacitors, and stand upright, with zp at
the upper head in both halves.
