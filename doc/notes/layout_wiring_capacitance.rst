Wiring capacitance of the first core floorplan
==============================================

The first whiga_opamp layout joined each net's met2 tracks through a met3 spine
placed to the right of every row and of the capacitor row. Every track then
ran across its row to the spine region, and the extraction gave 1505 fF of
wiring, with 91 fF on xp and xn, 97 to 114 fF on the held gates gap, gbp,
gan and gbn, 118 fF on vctl and 67 to 81 fF on the CMFB sampling nodes. The
schematic's wire estimates were 1 to 5 fF a net. The CMFB node alone would have
lost about a third of its sense signal to that load.

Each spine now runs over the rows at the free x nearest the middle of its
net's tracks, so most tracks end within their own pins. The rows are ordered
so that nets with parasitic weight (held gates, xp and xn, the CMFB nodes)
span two or three neighbouring rows, and the track pitch went from 0.5 to
0.7 um. The extraction then gave 625 fF in all, with 16 fF on xp and xn, 28
to 39 fF on the held gates, 41 fF on vctl and 21 to 29 fF on the CMFB sampling
nodes.
