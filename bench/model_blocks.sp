whiga model_blocks: loop gains, gate drives and held noise of one stage for the model

* The loop testbench's transient, ac runs and figures on the noise
* testbench's circuit (the next stage's op-amp in place of its stand-ins),
* then the noise testbench's .noise runs at the phiC point that the last ac
* runs left held, so that the model testbench simulates the transient once.

.include $ROOT/bench/stage_sources.inc
.include $ROOT/bench/stage_amplifier.inc
.include $ROOT/bench/stage_holds.inc
.include $ROOT/bench/next_opamp.inc
.include $ROOT/bench/held_charge.inc

.control
set num_threads=1
set next_opamp
.include $ROOT/bench/loop_transient.inc

set refused = 0
foreach phase 1 2 3
.include $ROOT/bench/held_point.inc
  if $refused eq 1
    echo "Error: the held operating point of sub-phase $tag is off the transient, no figure printed"
    quit 1
  end

.include $ROOT/bench/loop_phase.inc
end

.include $ROOT/bench/noise_phic.inc
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
