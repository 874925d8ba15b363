* vilscale second constraint sweep for @cell@ @kind@ @data@ @edge@ at @corner@
.lib "@models@" @section@
.include "@netlist@"
.temp @temp@

VVPWR VPWR 0 @vdd@
VVPB VPB 0 @vdd@
VVGND VGND 0 0
VVNB VNB 0 0

* reset asserted from the operating point, then released
Vreset @reset@ 0 PWL(0 @reset_active@ @release@ @reset_active@ @released@ @reset_idle@)

* capture edge, then the edge under test
Vclock @clock@ 0 PWL(0 @clock_idle@ @capture@ @clock_idle@ @captured@ @clock_active@
+ @reopen@ @clock_active@ @reopened@ @clock_idle@ @clock_start@ @clock_idle@ @clock_end@ @clock_active@)

* The data pin is the sum of two sources in series, so that only the move
* under test has to be altered between skews: a preparation level (the
* captured value, then the old value) and a step of one swing.
Vlevel level 0 PWL(0 @captured_level@ @settle@ @captured_level@ @settled@ @old_level@)
Vmove @data@ level PULSE(0 @swing@ @first_start@ @data_ramp@ @data_ramp@ 1 2)

Xdut @ports@ @cell@
Cload @output@ 0 @load@

.control
save v(@output@)
let point = 0
foreach start @starts@
  alter @vmove[pulse] = [ 0 @swing@ $start @data_ramp@ @data_ramp@ 1 2 ]
  echo "vs.point = $&point"
  tran @max_step@ @stop@ 0 @max_step@
  meas tran prepared find v(@output@) at=@clock_start@
  let final = v(@output@)[length(time) - 1]
  let reached = time[length(time) - 1]
  let steps = length(time)

  * clock-to-Q crossing, measured only where Q ended at its rail
  let crossing = -1
  if @crossing_wanted@ eq 1 and abs(final - @target_level@) le @margin_level@
    meas tran qcross when v(@output@)=@half@ @q_move@=1 td=@clock_start@
    let crossing = qcross
  end
  echo "vs.{$&point}.crossing = $&crossing"
  echo "vs.{$&point}.prepared = $&prepared"
  echo "vs.{$&point}.final = $&final"
  echo "vs.{$&point}.reached = $&reached"
  echo "vs.{$&point}.steps = $&steps"
  rusage trantime
  destroy all
  let point = point + 1
end
quit
.endc
.end
