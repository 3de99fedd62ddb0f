whiga model_blocks: loop gains, gate drives and sampled noise of one stage for the model

* The loop testbench's transient, ac runs and figures, then the noise
* testbench's .noise runs at the phiC point that the last ac runs left held,
* so that the model testbench simulates the transient once.

.include $ROOT/bench/stage_loop_circuit.inc

* kT/C references, isolated from the circuit
rktcp ktcp 0 1k
cktcp ktcp 0 0.6p
rktcn ktcn 0 1k
cktcn ktcn 0 0.6p

.control
set num_threads=1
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
