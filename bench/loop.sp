whiga loop: phase margins and loop gains of the residue amplifier in each sub-phase

* The differential loop is broken at the op-amp inputs by Middlebrook's
* method: a series voltage and a shunt current injection in two ac runs, both
* zero at DC, so the operating point is kept. The common-mode loop closes
* inside the op-amp, so its gain is the product of two closed-loop runs: the
* forward gain vout/vctl with a current injected into vctl, and the sense
* ratio vctl/vout with a current injected into the outputs.

.include $ROOT/bench/stage_loop_circuit.inc

.control
set num_threads=1
.include $ROOT/bench/loop_transient.inc

set refused = 0
foreach phase 1 2 3
.include $ROOT/bench/held_point.inc
  if $refused eq 1
    echo "Error: the held operating point of sub-phase $tag is off the transient, no margin printed"
    quit 1
  end

.include $ROOT/bench/loop_phase.inc
end

* the common-mode row takes the worst sub-phase
let cm_pm_deg = $cm_pm_a
if $cm_pm_b < cm_pm_deg
  let cm_pm_deg = $cm_pm_b
end
if $cm_pm_c < cm_pm_deg
  let cm_pm_deg = $cm_pm_c
end
echo "cm_pm_deg = $&cm_pm_deg"
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
