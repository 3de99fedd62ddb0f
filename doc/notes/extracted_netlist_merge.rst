Merged fingers in the extracted core
====================================

Every bench simulates the drawn op-amp core through its extracted netlist.
signoff's own extraction (``signoff extract``) lists each drawn finger as a
device of its own, 138 MOS fingers against the 64 devices of the schematic,
next to 10 MIM capacitors and 448 wiring capacitors (607.3 fF). The convert
testbench, which holds two cores, took 1460 CPU-s at tt on that netlist in an
earlier run, against 1072 s on the schematic, and CI runs it at eight corners
and samples.

tools/merge_fingers.py rewrites the extraction with each group of exactly
parallel fingers as one instance, and both configurations simulate that
netlist through the cell's ``extracted`` key. ``make build`` writes it, and
``make extracted`` writes it again after a new GDS.

What is merged
--------------

Two fingers are merged only if they have the same model, the same W and L, the
same gate and body nets and the same pair of source and drain nets, in either
order. The merged instance carries m and mult equal to the number of fingers,
and ad, as, pd and ps are the means over the fingers. A finger drawn with source
and drain the other way round has its junctions swapped first, so the total
junction area and perimeter on each net is that of the fingers. m alone would
leave the kit's mismatch at the sigma of one finger, because the models scale
it by the square root of l*w*mult; mult gives the group the sigma of its whole
width, as its separate fingers had.

Every other line is copied unchanged: the subcircuit header with its port
order, the MIM capacitors and every wiring capacitor. A MOS line without four
nets, with a field that is not name=value or without any of w, l, ad, as, pd
and ps stops the tool with its line number.

====================  ==============  ===========
Netlist               MOS instances   capacitors
====================  ==============  ===========
schematic             64              10 MIM
signoff's extraction  138             10 MIM, 448 wiring
merged                66              10 MIM, 448 wiring
====================  ==============  ===========

Four of the merged instances are shorted dummies at row ends, which LVS
drops. The other 62 are the schematic's devices, with the parallel pairs XMN1A
and XMN1B, and XMN2A and XMN2B, as one instance each. The second-stage devices
(nf = 5 in the schematic) become m = 5, and the output mirrors XMPO1 and XMPO2
m = 16.

Once the ``extracted`` key names a file, signoff extract copies that file in
place of Magic's netlist, and fails when the file is missing.
core.toml therefore names the path through the variable merged_core, which
``make extracted`` clears to have Magic's netlist written first.

Results
-------

With the merged netlist, ``signoff run signoff/core.toml --only drc,lvs,pex``
passed: no DRC violation, 74 devices (64 MOS and 10 MIM) and 22 ports
matching the schematic, and 607.3 fF of wiring, all of Magic's, where signoff
asks for at least half.

The benches below ran at tt on 2026-12-21, each netlist's run beside the
other's, with two to four further simulations on the eight cores. The merged
runs used the netlist that ``make build`` writes at commit e4723a9, the
unmerged ones signoff's extraction of the same GDS at commit a3ee8c2.

=====================================  ===========  ===========
Testbench at tt                        unmerged     merged
=====================================  ===========  ===========
residue, teff_db                       114.4        114.4
residue, ta_db                         56.6         56.6
residue, vo_end_a (V)                  0.399589     0.399589
residue, CPU time (s)                  403          331
convert, code_error_lsb                0.4672       0.468
convert, wake_error_lsb                0            0
convert, power_mw                      0.7832       0.7832
convert, cpu_s                         1355         1033
=====================================  ===========  ===========

All 18 convert codes are the same on both netlists, and code_error_lsb differs
only in its fourth digit. The residue CPU times are the user time of the
``signoff sim`` command, since that deck prints no cpu_s. The merged core saves
24% of the convert run and 18% of the residue run. The unmerged convert run took
1355 CPU-s here against 1460 s in an earlier run on a different load.

Faults
------

opamp_cmfb_sign patches the schematic and the layout script, and its build is
``make extracted``. In a patched copy the merged netlist changed as intended
(the first-stage load groups take their gates from vctl), and the cmfb
testbench at ff_hot read cm_error_mv 886.6 there (81 CPU-s) against 2.045 on
the clean merged core (90 CPU-s, 2.05 on the unmerged core before), so the
fault reaches the simulation. The fault check of signoff/whiga.toml itself,
which first runs the whole specification on a clean copy, was not run.

The planted layout fault draws a layout that does not match the schematic, so
signoff extract writes no netlist for it. Its build runs ``make gds`` and then
removes the unpatched merged netlist from the copy, so that nothing simulates
it. The first drawing's fault, layout_mirror_unit, was caught by LVS on the GDS
(XMPO1 at 145/1 and XMPO2 at 87/1 against 116/1), and ``signoff run
signoff/core.toml --only faults`` passed. The mirrored drawing replaced it by
layout_load_gate_vb3, since a slip in one half now has a twin in the other
(doc/layout.rst).

Mismatch samples were not run on the merged netlist. That mult sets the
mismatch sigma and m does not was read from the kit's models and checked with
a small ngspice deck.
