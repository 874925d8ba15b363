* vilscale second reset sweep for @cell@ @kind@ @reset@ rise at @corner@
.lib "@models@" @section@
.include "@netlist@"
.temp @temp@

VVPWR VPWR 0 @vdd@
VVPB VPB 0 @vdd@
VVGND VGND 0 0
VVNB VNB 0 0

Vdata @data@ 0 @data_level@
Vclock @clock@ 0 PWL(0 @clock_idle@ @clock_pulse@@clock_start@ @clock_idle@ @clock_end@ @clock_active@)

* The reset is asserted from the operating point, so Q starts low. As in the
* setup and hold sweep, only the release (a step of one swing in series with
* the asserted level) is altered between skews.
Vlevel level 0 @reset_active@
Vmove @reset@ level PULSE(0 @reset_swing@ @first_start@ @reset_ramp@ @reset_ramp@ 1 2)

Xdut @ports@ @cell@
Cload @output@ 0 @load@

.control
save v(@output@)
let point = 0
foreach start @starts@
  alter @vmove[pulse] = [ 0 @reset_swing@ $start @reset_ramp@ @reset_ramp@ 1 2 ]
  echo "vs.point = $&point"
  tran @max_step@ @stop@ 0 @max_step@
  meas tran prepared find v(@output@) at=@clock_start@
  meas tran highest max v(@output@) from=@clock_start@ to=@stop@
  meas tran lowest min v(@output@) from=@clock_start@ to=@stop@
  let final = v(@output@)[length(time) - 1]
  let reached = time[length(time) - 1]
  let steps = length(time)

  * clock-to-Q crossing, measured only where Q ended at its rail
  let crossing = -1
  if @crossing_wanted@ eq 1 and abs(final - @target_level@) le @margin_level@
    meas tran qcross when v(@output@)=@half@ @q_move@=1 td=@clock_start@
    let crossing = qcross
  end
  echo "vs.{$&point}.prepared = $&prepared"
  echo "vs.{$&point}.final = $&final"
  echo "vs.{$&point}.reached = $&reached"
  echo "vs.{$&point}.steps = $&steps"
  echo "vs.{$&point}.highest = $&highest"
  echo "vs.{$&point}.lowest = $&lowest"
  echo "vs.{$&point}.crossing = $&crossing"
  rusage trantime
  destroy all
  let point = point + 1
end
quit
.endc
.end
