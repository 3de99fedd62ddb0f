Next stage's op-amp in the noise testbench only
===============================================

The noise testbench and the model's block run needed the next stage's real
op-amp on the next summing nodes, while the loop testbench, which shares the
same stage circuit, keeps its stand-ins (a diode on the second bias sink and
10 kOhm from the next outputs to VCM).

A netlist `.if` around the stand-ins was tried first. Any `.if` in the deck
made the kit's models fail with "Undefined parameter [rrdl]", so the switch
could not live in one include. Moving the stand-ins to the end of the shared
include shifted the loop testbench's figures at tt by roundoff (0.0013 deg of
phase margin, 0.6% of start_b_ratio), because the element order changes the
matrix.

The stage circuit is now three includes (bench/stage_sources.inc,
bench/stage_amplifier.inc, bench/stage_holds.inc). bench/stage_loop_circuit.inc
includes them with the stand-ins between them in their former places, and the
loop testbench at tt gives bit-identical figures to the earlier single file.
The noise testbench and bench/model_blocks.sp include the three parts with
bench/next_opamp.inc instead.
