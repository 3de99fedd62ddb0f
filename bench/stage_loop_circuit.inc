.include $ROOT/bench/stage_sources.inc

* The stand-ins for the next stage's op-amp sit between the parts rather than
* at the end, because moving them shifted the loop figures at tt by roundoff
* (0.0013 deg of phase margin, 0.6% of start_b_ratio).

* diode on the second bias sink in place of the next op-amp's reference
xib2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 W=14.5 L=1 ad=4.205 as=4.205 pd=29.58 ps=29.58

.include $ROOT/bench/stage_amplifier.inc

* next op-amp's outputs held at VCM, as in its phi1
rnoutp noutp vcm 10k
rnoutn noutn vcm 10k

.include $ROOT/bench/stage_holds.inc
