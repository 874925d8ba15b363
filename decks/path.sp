* vilscale short timed path @design@ at @corner@: @test@, data @edge@ at the capture D pin
.lib "@models@" @section@
@includes@
.temp @temp@

.param vdd=@vdd@ shift=0 period=@period@
.param rramp=@rise@ framp=@fall@ crise=@clock_rise@ cfall=@clock_fall@
.param first={1.75*period} third={3*period}

* supplies and side inputs
Vvpwr vpwr 0 {vdd}
@sides@

* reset, launch clock and launch data
V@reset@ @reset@ 0 @reset_source@
V@clock@ @clock@ 0 @clock_source@
V@data_port@ @data_port@ 0 @data_source@

* The capture side of the clock has a source of its own, equal to the launch
* clock except that its third rising edge is moved by shift. Its first edge,
* a quarter period before the second launch edge, loads the capture flop with
* the first data level, and its fall lies halfway to the edge under test. The
* last fall never comes earlier than the launch clock's, so that the capture
* flop's D pin sees the clock high while the data arrives, as with shift 0.
V@clock@_capture @clock@_capture 0 pwl(0 0 {first-crise} 0 {first-crise+rramp} {vdd}
+ {(first+third+shift)/2-cfall} {vdd} {(first+third+shift)/2-cfall+framp} 0
+ {third+shift-crise} 0 {third+shift-crise+rramp} {vdd}
+ {third+max(shift,0)+period/2-cfall} {vdd} {third+max(shift,0)+period/2-cfall+framp} 0)

@instances@

* one capacitance on every net
@capacitors@

* The capture flop holds the first data level and must take the second at the
* capture edge under test, which is the third edge moved by shift. A scout at
* the relaxed shift measures the data arrival, the capture flop's clock-to-Q
* and Q's edge, which set the window and the step. The failing end must fail,
* and the shift is then bisected to the resolution. Setup passes at larger
* shifts (direction 1) and hold at smaller ones (direction -1).
.control
save v(@output@) v(@data_net@) v(@capture_clock@)

let vdd = @vdd@
let period = @period@
let rise_ramp = @rise@
let fall_ramp = @fall@
let crise = @clock_rise@
let third = 3 * period
let launch = @launch_edge@
let level1 = @level1@
let level2 = @level2@
let direction = @direction@
let pushout = @pushout@
let settle = @settle@
let divisor = @divisor@
let window_delays = @window_delays@
let resolution = @resolution@
let max_steps = @max_steps@

let passing = @passing@
let failing = @failing@
let step = rise_ramp
if fall_ramp lt step
  let step = fall_ramp
end
let step = step / divisor
let window = 1.5 * period
let shift = 0
let capture = 0
let tstop = 0
let tpre = 0
let tstep = 0
let qbefore = 0
let qend = 0
let tend = 0
let verdict = 0
let delay = 0
let relaxed = 0
let edge = 0
let arrival = 0
let width = 0
let steps = 0
let simulations = 0
let status = 0
let phase = 10

* phases: 10 scout at the passing end, 11 the failing end, 20 bisection, 99 done
while phase lt 99
  let shift = passing
  if phase eq 11
    let shift = failing
  end
  if phase eq 20
    let shift = (passing + failing) / 2
  end
  let capture = third + shift
  let tstop = capture + window
  let tpre = capture - crise
  alterparam shift = $&shift
  reset

  * The step is trimmed by 0.3%, because where a source's breakpoint falls
  * within rounding of a multiple of the step, ngspice stops with
  * "timestep too small".
  let tstep = step * 0.997
  tran $&tstep $&tstop 0 $&tstep
  let simulations = simulations + 1
  meas tran qpre find v(@output@) at=$&tpre
  let qbefore = qpre
  let qend = v(@output@)[length(v(@output@)) - 1]
  let tend = time[length(time) - 1]

  * verdict 1 pass, 0 fail, -1 Q not prepared, -2 no judgement (a nan
  * fails every comparison and leaves -2)
  let verdict = -2
  if tend ge tstop * 0.9999 and qend gt -vdd and qend lt 2 * vdd
    let verdict = 0
    if abs(qend - level2 * vdd) le settle * vdd
      let verdict = 1
    end
    if abs(qbefore - level1 * vdd) gt settle * vdd
      let verdict = -1
    end
  end

  * capture clock-to-Q, and its push-out against the relaxed value
  if verdict eq 1
    meas tran tclock when v(@capture_clock@)=@clock_mid@ rise=1 td=$&tpre
    meas tran tq when v(@output@)=@q_mid@ @q_move@=1 td=$&tpre
    let delay = tq - tclock
    if phase ne 10 and pushout gt 0 and delay gt (1 + pushout) * relaxed
      let verdict = 0
    end
  end
  if verdict eq 1 and phase eq 10
    meas tran qfirst when v(@output@)=@q_first@ @q_move@=1 td=$&tpre
    meas tran qlast when v(@output@)=@q_last@ @q_move@=1 td=$&tpre
    meas tran tdata when v(@data_net@)=@data_mid@ @data_move@=1 td=$&launch
    let edge = (qlast - qfirst) / @q_span@
    let arrival = tdata - launch
    let relaxed = delay
    let window = rise_ramp + window_delays * (tq - capture + edge)
    if edge lt step * divisor
      let step = edge / divisor
    end
  end
  destroy all

  let next = phase
  if verdict lt 0
    let status = 4
    if verdict eq -1
      let status = 3
    end
    let next = 99
  end
  if phase eq 10 and verdict ge 0
    let next = 11
    if verdict eq 0
      let status = 1
      let next = 99
    end
  end
  if phase eq 11 and verdict ge 0
    let next = 20
    if verdict eq 1
      let status = 2
      let next = 99
    end
  end
  if phase eq 20 and verdict ge 0
    if verdict eq 1
      let passing = shift
    else
      let failing = shift
    end
    let steps = steps + 1
  end
  let width = abs(failing - passing)
  if next eq 20 and width le resolution
    let next = 99
  end
  if next eq 20 and steps ge max_steps
    let status = 5
    let next = 99
  end
  let phase = next
end

echo "vs.status = $&status"
echo "vs.arrival = $&arrival"
echo "vs.boundary = $&passing"
echo "vs.width = $&width"
echo "vs.steps = $&steps"
echo "vs.simulations = $&simulations"
echo "vs.clock_to_q = $&relaxed"
echo "vs.q_edge = $&edge"
echo "vs.step = $&step"
echo "vs.window = $&window"
quit
.endc
.end
