Controller
==========

whiga_ctrl (rtl/whiga_ctrl.sv) makes every phase of both stages from the 40 MHz clock, adds the redundant digits into the code and sequences power-down and wake-up. It uses both clock edges. Every phase output is the AND of a rising-edge register and its copy half a cycle later, so a phase rises on a falling clock edge and falls on a rising one without glitches. phi1e has its own falling-edge register, because it falls half a cycle before phi1. A generic Yosys synthesis without a cell library gave 92 flip-flops and 427 cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 40 MHz clock, both edges used
   * - pd
     - in
     - power-down, asynchronous, active high
   * - start
     - in
     - level, sampled at the start of each frame
   * - cmp[3:0]
     - in
     - {s2_hi, s2_lo, s1_hi, s1_lo}, comparator outputs of both stages
   * - phases_s1[10:0], phases_s2[10:0]
     - out
     - phases of stage 1 and stage 2, bit order below
   * - sela
     - out
     - 1 selects the converter input for stage 1, 0 the stage-2 residue
   * - pd_a
     - out
     - power-down of the analog blocks
   * - ready
     - out
     - wake sequence complete, frames running
   * - code[9:0]
     - out
     - last conversion result, 1 to 1023
   * - valid
     - out
     - high for one slot when a new code is presented

The phase buses are {STROBE, DACZ, DACN, DACP, PHIR, PHIC, PHIB, PHIA, PHI2, PHI1E, PHI1}, with PHI1 in bit 0.

Frame
-----

A frame is ten slots of 16 cycles (4.0 us) in the order 9, 0, 1, ... 8. Stage 1 is in phi1 from slot 8 of one frame through slot 0 of the next in one unbroken phase, tracking its residue input in slot 8 and the converter input in slots 9 and 0. The stage that samples in slot n decides d(n+1) at the end of that slot, and the stage that amplifies in slot n+1 switches its DAC by that digit. An amplifying stage without a digit uses DACZ.

.. list-table::
   :header-rows: 1

   * - Slot
     - Stage 1
     - Stage 2
     - sela
     - Digit decided
   * - 9
     - phi1
     - phi1
     - 1
     -
   * - 0
     - phi1
     - phi2, DACZ
     - 1
     - d1 by stage 1 (input)
   * - 1, 3, 5, 7
     - phi2, DAC by d1, d3, d5, d7
     - phi1
     - 0
     - d2, d4, d6, d8 by stage 2
   * - 2, 4, 6
     - phi1
     - phi2, DAC by d2, d4, d6
     - 0
     - d3, d5, d7 by stage 1
   * - 8
     - phi1
     - phi2, DAC by d8
     - 0
     - d9 by stage 1

Within a slot, cycle k runs from the k-th rising edge of the slot to the next one. The edges are:

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises
     - Falls
     - Width
   * - phi2, DAC select (amplifying stage)
     - falling edge of cycle 0
     - rising edge of cycle 16
     - 387.5 ns
   * - phiA
     - falling edge of cycle 0
     - rising edge of cycle 8
     - 187.5 ns
   * - phiB
     - falling edge of cycle 8
     - rising edge of cycle 12
     - 87.5 ns
   * - phiC
     - falling edge of cycle 12
     - rising edge of cycle 16
     - 87.5 ns
   * - phiR pulses
     - falling edges of cycles 8 and 12
     - rising edges of cycles 9 and 13
     - 12.5 ns
   * - phi1, PHIA, PHIR (sampling stage)
     - falling edge of cycle 0 of the first sampling slot
     - rising edge of cycle 16 of the last
     -
   * - phi1e
     - with phi1
     - falling edge of cycle 15 of the last sampling slot
     -
   * - STROBE (sampling stage)
     - falling edge of cycle 12
     - rising edge of cycle 15
     - 62.5 ns

PHIA is low for the 12.5 ns between the end of phi1 and the start of phiA, so the phiA pulse of an amplification is 187.5 ns on the PHIA line. phi1 and phi2 of one stage are never high together and are separated by 12.5 ns. A digit is registered on the falling edge of cycle 15, 75 ns after the strobe rose. d = +1 when hi is set, 0 when only lo is set and -1 when neither is.

Code
----

The code is 512 + sum of d(i) * 2^(9-i) for i = 1 to 9, from 1 to 1023. It is loaded on the falling edge of cycle 15 of slot 8 and holds until the next conversion. valid rises 12.5 ns later, at the start of slot 9 of the following frame, and stays high for that slot.

Start
-----

After ready the frames run continuously, whether or not a conversion is asked for, so both stages keep refreshing their common-mode feedback. start is synchronised by two flip-flops. A frame whose start finds start high is a conversion, and the others are idle frames that give no code. When start rises during an idle frame, the next slot boundary restarts the frame at slot 9 and that frame is a conversion. The restart is committed at the rising edge that begins the last cycle of a slot, because phi1e must know the next slot half a cycle before the boundary. Through the synchroniser, start must therefore be high at the rising edge that begins cycle 13, and a start that rises later in the slot waits for the end of the next slot. With start high from before pd falls, the first frame after ready is a conversion.

Power-down and wake-up
----------------------

pd = 1 resets every register without the clock: pd_a = 1, and every other output is 0, code included. After pd falls it is synchronised by two flip-flops. pd_a falls on the second rising edge, and a wake sequence of 76 cycles follows, in which both stages refresh their common-mode feedback every two cycles:

* phi1 and phi1e from the falling edge of the first cycle of each pair to the next rising edge, with PHIR;
* phi2 with DACZ from the falling edge of the second cycle to the next rising edge;
* PHIA high throughout, PHIB, PHIC, STROBE and sela low.

ready rises on the 78th rising edge after pd falls, 1925 to 1950 ns after it, and the first frame starts there at slot 9.

Co-simulation
-------------

In the transistor benches the controller runs in ngspice's d_cosim on Icarus. bench/whiga_ctrl.inc defines the subcircuit whiga_ctrl_cosim with the digital clock port clk (XSPICE events: a d_source file in the convert bench, a held source through a bridge in the pd bench; the clock drives nothing but the controller), the analog ports pd, start, cmp3 to cmp0, the eleven phases of each stage (s1_phi1, s1_phi1e, s1_phi2, s1_phia, s1_phib, s1_phic, s1_phir, s1_dacp, s1_dacn, s1_dacz, s1_strobe, then s2_), sela, pd_a, ready, valid and code9 to code0, and the parameter vdd. Inputs switch at vdd/2 and outputs drive 0 and vdd with 200 ps edges, 2.5 ns after the event that makes them (the d_cosim delay, equal to the convert bench's step cap; doc/notes/cosim_time_reversal.rst). The bench-only wrapper bench/cosim/whiga_ctrl_cosim.sv is compiled with::

    iverilog -g2012 -o build/whiga_ctrl_cosim.vvp -s whiga_ctrl_cosim rtl/whiga_ctrl.sv bench/cosim/whiga_ctrl_cosim.sv

The subcircuit names the image as $ROOT/build/whiga_ctrl_cosim.vvp, which signoff links into each run folder. ngspice itself neither expands $ROOT in a model string nor keeps its case, so a deck run outside signoff needs a copy of the include file with the path written out. In a hookup deck run that way (logic only, no corner, with the analog clock and a d_cosim delay of 10 ps that the benches used before), the outputs crossed vdd/2 0.17 ns after the clock edge; with the 2.5 ns delay of today they cross 2.5 ns later (not rerun). They read 0 V only until 0.1 ns, when an input event made inside the subcircuit hands the reset state over, and a power-on pulse in the wrapper resets the controller at 1 ps if the deck starts with pd low.

Verification
------------

tests/tb_whiga_ctrl.sv checks every output in every half cycle against a reference sequencer written from the tables above, measures the widths and gaps of the phases in time, and counts the rising edges from pd to pd_a and to ready. The comparators are driven either by the stage models of the real-number model (doc/model.rst), read from tests/cases/model_ideal.params, or by fixed digit patterns (all +1 gives 1023, all -1 gives 1, all 0 gives 512). It covers back-to-back conversions, idle frames, restarts from slots 4, 5 and 9, power-down with the clock stopped, and pd during the wake sequence, and it counts any unknown output after pd. Every code of the model must equal the code of an ideal converter (gain 2, thresholds at +-Vref/4) for the same input, and each miss counts as a failure.

.. list-table::
   :header-rows: 1

   * - Run
     - Comparators
     - Inputs
   * - nominal
     - thresholds of the parameter file
     - 24 inputs from -1.02 to +1.02 times full scale, and those of the sequences above
   * - offsets
     - each of the four thresholds moved by +-100 mV, in six sign patterns (all +, all -, and the two stages or the two comparators of a stage in opposite signs)
     - 16 code centres for each pattern, among them codes 1, 512 and 1023

The offsets stay inside the redundancy of 150 mV. The last digit has no later correction, so an offset moves the last transitions by offset/256 at the input, under half an LSB, and the offset runs sit at code centres for that reason. The testbench fails when no offset changed a digit, which would mean that the offsets did not reach the comparators. Noise is off, since kT/C noise would move inputs near a transition across it, which is no logic error. Run by bench/logic.sh on 2026-12-21, 77 of the 96 codes with offsets had digits other than the ideal converter's and all 130 codes of the model were right, in 7.8 s of Icarus, and `signoff sim signoff/whiga.toml logic` gave failures = 0 and reset_unknowns = 0. With offsets of +-200 mV, outside the redundancy, the same testbench counted 77 failures. Under the fault tests/faults/ctrl_phi1e_with_phi1.patch, applied to a copy of the tree, it counted 2704 failures, the first ones from phi1e falling together with phi1.

pytest runs the testbench (tests/test_controller.py), and bench/logic.sh runs it for signoff, printing failures and reset_unknowns. A missing parameter file stops it with a non-zero exit.
