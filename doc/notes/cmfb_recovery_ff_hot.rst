CMFB recovery at ff_hot after the local drivers became a leaf
=============================================================

The cmfb testbench at ff_hot gave a common-mode error of 4.4 mV after 8 us in
the CI run of commit a47d33f. Since the local phase and power-down drivers
moved into whiga_opdrv (commit 58194b5), where each second inverter drives its
own buffered output instead of the op-amp's input, the same testbench misses
the 20 mV limit. In each of the runs below the common mode falls from about
1.95 V after the first frame to 1.62, 1.24 and 1.07 V after frames 2, 4 and
6, and ends 48 to 56 mV high, so the error shrinks by only about 0.7 a frame.

=====================================================  ===========
Circuit (cmfb testbench at ff_hot, 2026-12-21)          cm_error_mv
=====================================================  ===========
commit 58194b5, op-amp schematic with wire estimates    51.5
op-amp schematic without wire estimates                 55.9
op-amp extracted from the drawn core (commit 6851477)   48.3
=====================================================  ===========

The drawn core does not cause the miss, and the cause in the circuit is not
yet found. Until it is, the planted fault opamp_cmfb_sign, whose row is
cmfb_recovery, has no passing row to turn into a failing one.
