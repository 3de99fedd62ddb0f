Wiring capacitance of the first core floorplan
==============================================

The first whiga_opamp layout joined each net's met2 tracks through a met3 spine
placed to the right of every row and of the capacitor row. Every track then
ran across its row to the spine region, and the extraction gave 1505 fF of
wiring, with 91 fF on xp and xn, 97 to 114 fF on the held gates gap, gbp,
gan and gbn, 118 fF on vctl and 67 to 81 fF on the CMFB sampling nodes. The
schematic's wire estimates were 1 to 5 fF a net. The CMFB node alone would have
lost close to a third of its sense signal to that load.

Each spine now runs over the rows at the free x nearest the middle of its
net's tracks, so most tracks end within their own pins. The rows are ordered
so that the held gates, xp and xn and the CMFB nodes each span two or three
neighbouring rows. Tracks are 0.7 um apart (1.2 um in the long capacitor
channel) and spines 1.6 um, and the hold capacitors sit over the second-stage
arrays. The extraction then gave 615 fF in all, with 16 fF on xp and xn, 25 to
28 fF on the held gates (each coupled to a neighbouring gate by about 5 fF at
most), 37 fF on vctl and 19 to 21 fF on the CMFB sampling nodes.

===================================================  =======  ======  ============
Residue testbench at tt, 2026-12-21                  teff_db  ta_db   CPU time (s)
===================================================  =======  ======  ============
op-amp schematic without wire estimates (6851477)    115.0    56.38   251
extracted core of commit c9f22b2 (625 fF)            113.6    56.61   490
extracted core of commit a3694c7 (615 fF)            114.5    56.61   420
===================================================  =======  ======  ============

The CPU times are ngspice user time with six to eight other simulations on the
eight cores. The extracted core, whose 138 fingers are separate devices and
which carries 434 parasitic capacitors, takes about 1.7 times as long as the
schematic. At the other corners the same extracted core gave 139.6 dB at
ss_cold (377 CPU-s), 117.7 dB at ss_hot (429), 106.1 dB at ff_hot (401) and
111.3 dB at ff_cold (412).
