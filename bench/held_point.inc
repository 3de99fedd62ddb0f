* operating point of sub-phase $phase (1 phiA, 2 phiB, 3 phiC) held at its end
* in the transient; needs $tran_plot and $vdd_level, sets $tag and $refused
* With $next_opamp set, the next stage's op-amp in its phi1 is held and checked too.
set tags = ( a b c )
set ends = ( 2199n 2299n 2385n )
set phia_levels = ( $vdd_level 0 0 )
set phib_levels = ( 0 $vdd_level 0 )
set phic_levels = ( 0 0 $vdd_level )
set ga_holds = ( 1e15 1e6 1e6 )
set gb_holds = ( 1e15 1e15 1e6 )
set tag = $tags[$phase]
set at = $ends[$phase]

* transient values
setplot $tran_plot
meas tran vxcm_$tag find vxcm at=$at
let vx_vb3_mv = 1000*vxcm_$tag
echo "vx_vb3_{$tag}_mv = $&vx_vb3_mv"
meas tran supply_$tag find i(vamp) at=$at
foreach node outp outn sump sumn
  meas tran {$node}_$tag find v($node) at=$at
end
foreach node xp xn vb3 tail vctl gap gan gbp gbn
  meas tran {$node}_$tag find v(xamp.$node) at=$at
end
if $?next_opamp
  meas tran next_supply_$tag find i(vnext_amp) at=$at
  foreach node noutp noutn
    meas tran {$node}_$tag find v($node) at=$at
  end
  foreach node xp xn vctl
    meas tran next_{$node}_$tag find v(xnamp.$node) at=$at
  end
end

* switches as at the end of the sub-phase
alter vphi1 dc=0
alter vphi1e dc=0
alter vphi2 dc=$vdd_level
alter vphia dc=$phia_levels[$phase]
alter vphib dc=$phib_levels[$phase]
alter vphic dc=$phic_levels[$phase]
alter vphir dc=0
alter vdacp dc=0
alter vdacn dc=$vdd_level
alter vnphi1e dc=$vdd_level
alter vnphi2 dc=0

* holds on the charge-only nodes of this sub-phase
alter rhsump 1e8
alter rhsumn 1e8
alter rhvctl 1e6
alter rhgap $ga_holds[$phase]
alter rhgan $ga_holds[$phase]
alter rhgbp $gb_holds[$phase]
alter rhgbn $gb_holds[$phase]
foreach side p n
  let hold = sum{$side}_$tag - out{$side}_$tag
  alter vhsum$side dc=$&hold
end
let hold = vctl_$tag - (outp_$tag + outn_$tag)/2
alter vhvctl dc=$&hold
foreach gate gap gan gbp gbn
  let hold = {$gate}_$tag
  alter vh$gate dc=$&hold
end
if $?next_opamp
  alter rhnvctl 1e6
  let hold = next_vctl_$tag - (noutp_$tag + noutn_$tag)/2
  alter vhnvctl dc=$&hold
end
op

* second pass without the drop of the leakage across the holds
foreach side p n
  let hold = 2*({$tran_plot}.sum{$side}_$tag - {$tran_plot}.out{$side}_$tag) - (v(sum$side) - v(out$side))
  alter vhsum$side dc=$&hold
end
let hold = 2*({$tran_plot}.vctl_$tag - ({$tran_plot}.outp_$tag + {$tran_plot}.outn_$tag)/2) - (v(xamp.vctl) - (v(outp) + v(outn))/2)
alter vhvctl dc=$&hold
foreach gate gap gan gbp gbn
  let hold = 2*{$tran_plot}.{$gate}_$tag - v(xamp.$gate)
  alter vh$gate dc=$&hold
end
if $?next_opamp
  let hold = 2*({$tran_plot}.next_vctl_$tag - ({$tran_plot}.noutp_$tag + {$tran_plot}.noutn_$tag)/2) - (v(xnamp.vctl) - (v(noutp) + v(noutn))/2)
  alter vhnvctl dc=$&hold
end

* The first pass is dropped, so an operating point that fails to make its
* own plot cannot be checked in place of the second.
destroy $curplot
op
let points = length(v(outp))
if points > 1
  echo "Error: no operating point for sub-phase $tag"
  quit 1
end

* held point against the transient
let worst = 0
foreach node outp outn sump sumn
  let error = abs(v($node) - {$tran_plot}.{$node}_$tag)
  if error > worst
    let worst = error
  end
end
foreach node xp xn vb3 tail vctl gap gan gbp gbn
  let error = abs(v(xamp.$node) - {$tran_plot}.{$node}_$tag)
  if error > worst
    let worst = error
  end
end
let op_error_mv = 1000*worst
let supply_error_pct = 100*abs(i(vamp)/{$tran_plot}.supply_$tag - 1)
echo "op_error_{$tag}_mv = $&op_error_mv"
echo "supply_error_{$tag}_pct = $&supply_error_pct"
if op_error_mv > 2
  set refused = 1
end
if supply_error_pct > 1
  set refused = 1
end
if $?next_opamp
  let worst = 0
  foreach node noutp noutn
    let error = abs(v($node) - {$tran_plot}.{$node}_$tag)
    if error > worst
      let worst = error
    end
  end
  foreach node xp xn vctl
    let error = abs(v(xnamp.$node) - {$tran_plot}.next_{$node}_$tag)
    if error > worst
      let worst = error
    end
  end
  let op_error_mv = 1000*worst
  let supply_error_pct = 100*abs(i(vnext_amp)/{$tran_plot}.next_supply_$tag - 1)
  echo "next_op_error_{$tag}_mv = $&op_error_mv"
  echo "next_supply_error_{$tag}_pct = $&supply_error_pct"
  if op_error_mv > 2
    set refused = 1
  end
  if supply_error_pct > 1
    set refused = 1
  end
end
destroy $curplot
