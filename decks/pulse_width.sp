* vilscale minimum pulse width deck for @cell@ at @corner@: @kind@ on @pin@
.lib "@models@" @section@
.include "@netlist@"
.temp @temp@

* edge times, set by the control script before every transient; an edge
* that a kind does not use is placed far past the end of the transient
.param vdd=@vdd@ rprep=10p release=10p
.param c1=1 c1r=10p c2=2 c2r=10p c3=3 c3r=10p
.param r1=1 r1r=10p r2=2 r2r=10p
.param dstart=1 dend=1 dmove=1

* supplies and idle inputs
VVPWR VPWR 0 {vdd}
VVPB VPB 0 {vdd}
VVGND VGND 0 0
VVNB VNB 0 0
@idle@

* reset release and its pulse, three clock edges, one data move
V@reset@ @reset@ 0 pwl(0 0 {release} 0 {release+rprep} {vdd} {r1} {vdd} {r1+r1r} 0 {r2} 0 {r2+r2r} {vdd})
V@clock@ @clock@ 0 pwl(0 0 {c1} 0 {c1+c1r} {vdd} {c2} {vdd} {c2+c2r} 0 {c3} 0 {c3+c3r} {vdd})
V@data@ @data@ 0 pwl(0 {dstart*vdd} {dmove} {dstart*vdd} {dmove+rprep} {dend*vdd})

Xdut @ports@ @cell@
Cload @output@ 0 @load@

* The four kinds, each a pulse whose width runs between the input's two
* threshold crossings:
*   1 clock_high  a reset clears Q, D is high, and a high pulse on the clock
*                 must capture it (Q rises)
*   2 clock_low   a reset clears Q, a clock edge captures D low, D rises, and
*                 a low pulse of the clock ends in the edge that must capture
*                 it (Q rises)
*   3 reset_low   a reset release and a clock edge with D high set Q, the
*                 clock falls, and a low pulse on the reset must clear Q
*   4 reset_low_clock_high
*                 as kind 3 with the clock left high, so the reset must clear
*                 the closed master latch as well as the open slave
* Every kind passes when Q ends the window within the settle fraction of the
* rail it must reach. Kind 2 must also leave Q at its prepared rail from the
* start of the clock's fall to the start of its second rise, so it fails when
* Q moves by more than the settle fraction toward the new value in between.
* Every kind needs Q within the settle fraction of its prepared rail when the
* pulse starts.
*
* A scout at a relaxed width measures Q's delay from the capturing edge (d)
* and Q's full edge (e), which set the preparation gap (3 d), the window
* after the pulse (the second ramp plus 4 (d + e)) and the step (the fastest
* of the pulse ramps and Q's edge, over the divisor). The shortest full-swing
* pulse, where the first ramp ends as the second begins, is tried first. If
* it passes, the point is ramp limited and that width is its result.
* Otherwise the width is bisected from the scout's width down to it, to the
* resolution. A point carrying the proof runs its result 0.2 ps wider and
* the failing end 0.2 ps narrower again at half the step. A ramp limited
* point proves its width alone and hands the proof on to the next point.
.control
save v(@output@)

* table settings
let vdd = @vdd@
let kind = @kind_number@
let prepared = @prepared@
let target = @target@
let settle = @settle@
let span = @span@
let start = @start@
let divisor = @divisor@
let resolution = @resolution@
let max_steps = @max_steps@
let max_doublings = @max_doublings@
let proof_shift = @proof_shift@
let scout_gap = @scout_gap@
let scout_width = @scout_width@
let scout_window = @scout_window@
let scout_step = @scout_step@
let max_scout_doublings = @max_scout_doublings@
let gap_delays = @gap_delays@
let window_delays = @window_delays@
let far = 1

* one entry per point
@points@
let npoints = @npoints@

* working vectors live in the const plot, so they survive destroy all
let i = 0
let first = 0
let second = 0
let afirst = 0
let bsecond = 0
let limit = 0
let rprep = 0
let gap = 0
let window = 0
let wide = 0
let step = 0
let tstep = 0
let pulse = 0
let slot = 0
let ready = 0
let tone = 0
let ttwo = 0
let tsecond = 0
let tcapture = 0
let tstop = 0
let qbefore = 0
let qend = 0
let tend = 0
let moment = 0
let excursion = 0
let away = 0
let verdict = 0
let delay = 0
let edge = 0
let qtime = 0
let passing = 0
let failing = 0
let bracket = 0
let phase = 0
let next = 0
let steps = 0
let simulations = 0
let doublings = 0
let scout_doublings = 0
let status = 0
let ramp_limited = 0
let carry = 0
let proved = 0
let step_passing = -9
let step_failing = -9

while i lt npoints
  echo "vs.point = $&i"
  let first = first_all[i]
  let second = second_all[i]
  let afirst = afirst_all[i]
  let bsecond = bsecond_all[i]
  let limit = limit_all[i]
  let rprep = first
  alterparam rprep = $&rprep
  if prove_all[i] eq 1
    let carry = 1
  end
  let gap = scout_gap
  let window = scout_window
  let wide = scout_width
  let step = scout_step
  if first / divisor lt step
    let step = first / divisor
  end
  let status = 0
  let simulations = 0
  let doublings = 0
  let scout_doublings = 0
  let steps = 0
  let delay = 0
  let edge = 0
  let passing = 0
  let failing = 0
  let bracket = 0
  let ramp_limited = 0
  let proved = 0
  let step_passing = -9
  let step_failing = -9
  let phase = 10

  * phases: 10 scout, 20 failing end, 21 passing end, 22 halving,
  * 30 and 31 the step proof's passing and failing ends, 99 done
  while phase lt 99

    * width and time step of this transient
    let tstep = step
    if phase eq 10
      let pulse = limit + wide
    end
    if phase eq 20
      let pulse = failing
    end
    if phase eq 21
      let pulse = passing
    end
    if phase eq 22
      let pulse = (passing + failing) / 2
    end
    if phase eq 30
      let pulse = passing + proof_shift
      if ramp_limited eq 1
        let pulse = passing
      end
      let tstep = step / 2
    end
    if phase eq 31
      let pulse = failing - proof_shift
      if pulse lt limit
        let pulse = limit
      end
      let tstep = step / 2
    end

    * preparation edges, one gap apart, then the pulse
    let slot = rprep + gap
    let ready = start + slot
    if kind ne 1
      let ready = start + 3 * slot
    end
    let tone = ready + afirst * first
    let ttwo = tone + pulse
    let tsecond = ttwo - bsecond * second
    let tcapture = tone
    if kind eq 2
      let tcapture = ttwo
    end
    let tstop = ttwo + second + window
    alterparam release = $&start
    let moment = start + slot
    if kind eq 1
      alterparam c1 = $&ready
      alterparam c1r = $&first
      alterparam c2 = $&tsecond
      alterparam c2r = $&second
      let moment = far + 2
      alterparam c3 = $&moment
      alterparam c3r = $&rprep
      alterparam r1 = $&far
      let moment = far + 1
      alterparam r2 = $&moment
      alterparam dstart = 1
      alterparam dend = 1
      alterparam dmove = $&far
    end
    if kind eq 2
      alterparam c1 = $&moment
      alterparam c1r = $&rprep
      alterparam c2 = $&ready
      alterparam c2r = $&first
      alterparam c3 = $&tsecond
      alterparam c3r = $&second
      alterparam r1 = $&far
      let moment = far + 1
      alterparam r2 = $&moment
      alterparam dstart = 0
      alterparam dend = 1
      let moment = start + 2 * slot
      alterparam dmove = $&moment
    end
    if kind ge 3
      alterparam c1 = $&moment
      alterparam c1r = $&rprep
      let moment = start + 2 * slot
      if kind eq 4
        let moment = far
      end
      alterparam c2 = $&moment
      alterparam c2r = $&rprep
      let moment = far + 2
      alterparam c3 = $&moment
      alterparam c3r = $&rprep
      alterparam r1 = $&ready
      alterparam r1r = $&first
      alterparam r2 = $&tsecond
      alterparam r2r = $&second
      alterparam dstart = 1
      alterparam dend = 1
      alterparam dmove = $&far
    end
    reset

    * The step is trimmed by 0.3%, because where a source's breakpoint falls
    * within rounding of a multiple of the step, ngspice stops with
    * "timestep too small".
    let tstep = tstep * 0.997
    tran $&tstep $&tstop 0 $&tstep
    let simulations = simulations + 1
    meas tran qpre find v(@output@) at=$&ready
    let qbefore = qpre
    let qend = v(@output@)[length(v(@output@)) - 1]
    let tend = time[length(time) - 1]

    * Q's distance from the rail it must reach, and for kind 2 its largest
    * move toward that rail between the edges
    let excursion = abs(qend - target * vdd)
    let away = 0
    if kind eq 2
      meas tran qhigh max v(@output@) from=$&ready to=$&tsecond
      meas tran qlow min v(@output@) from=$&ready to=$&tsecond
      let away = qhigh - prepared * vdd
      if prepared eq 1
        let away = prepared * vdd - qlow
      end
    end

    * verdict 1 pass, 0 fail, -1 Q not prepared, -2 no judgement (a nan
    * fails every comparison and leaves -2)
    let verdict = -2
    if tend ge tstop * 0.9999 and qend gt -vdd and qend lt 2 * vdd and away gt -vdd and away lt 2 * vdd
      let verdict = 0
      if excursion le settle * vdd and away le settle * vdd
        let verdict = 1
      end
      if abs(qbefore - prepared * vdd) gt settle * vdd
        let verdict = -1
      end
    end

    * delay from the capturing edge and Q's edge, where Q made its move
    if verdict eq 1 and phase eq 10
      meas tran qmid when v(@output@)=@q_mid@ @q_move@=1 td=$&ready
      meas tran qfirst when v(@output@)=@q_first@ @q_move@=1 td=$&ready
      meas tran qlast when v(@output@)=@q_last@ @q_move@=1 td=$&ready
      let qtime = qmid - tcapture
      let edge = (qlast - qfirst) / span
    end
    destroy all

    let next = phase

    * scout
    if phase eq 10
      if verdict eq 1
        let delay = qtime
        let gap = gap_delays * delay
        let window = window_delays * (delay + edge)
        let step = first
        if second lt step
          let step = second
        end
        if edge lt step
          let step = edge
        end
        let step = step / divisor
        let passing = limit + wide
        let failing = limit
        if fixed_all[i] eq 1
          let passing = fixed_passing_all[i]
          let failing = fixed_failing_all[i]
        end
        let next = 20
      else
        if scout_doublings ge max_scout_doublings
          let status = 6
          let next = 99
        else
          let gap = 2 * gap
          let window = 2 * window
          let wide = 2 * wide
          let scout_doublings = scout_doublings + 1
        end
      end
    end

    * the bracket: an end on the wrong side moves outward by the bracket's
    * width, at most max_doublings times, and the failing end stops at the
    * shortest full-swing pulse, where a pass makes the point ramp limited
    let bracket = passing - failing
    if phase ge 20 and phase le 22 and verdict lt 0
      let status = 4
      if verdict eq -1
        let status = 3
      end
      let next = 99
    end
    if phase eq 20 and verdict ge 0
      if verdict eq 0
        let next = 21
      else
        if failing le limit
          let ramp_limited = 1
          let passing = failing
          let next = 50
        else
          if doublings ge max_doublings
            let status = 2
            let next = 99
          else
            let failing = failing - bracket
            if failing lt limit
              let failing = limit
            end
            let doublings = doublings + 1
          end
        end
      end
    end
    if phase eq 21 and verdict ge 0
      if verdict eq 1
        let next = 22
      else
        if doublings ge max_doublings
          let status = 1
          let next = 99
        else
          let passing = passing + bracket
          let doublings = doublings + 1
        end
      end
    end
    if phase eq 22 and verdict ge 0
      if verdict eq 1
        let passing = pulse
      else
        let failing = pulse
      end
      let steps = steps + 1
    end
    let bracket = passing - failing
    if next eq 22
      if bracket le resolution
        let next = 50
      else
        if steps ge max_steps
          let status = 5
          let next = 99
        end
      end
    end

    * step proof at half the step
    if phase eq 30
      let step_passing = verdict
      let next = 31
      if ramp_limited eq 1
        let next = 99
      end
    end
    if phase eq 31
      let step_failing = verdict
      let carry = 0
      let next = 99
    end
    if next eq 50
      let next = 99
      if carry eq 1
        let proved = 1
        let next = 30
      end
    end

    let phase = next
  end

  echo "vs.{$&i}.width = $&passing"
  echo "vs.{$&i}.bracket = $&bracket"
  echo "vs.{$&i}.limit = $&limit"
  echo "vs.{$&i}.ramp_limited = $&ramp_limited"
  echo "vs.{$&i}.steps = $&steps"
  echo "vs.{$&i}.simulations = $&simulations"
  echo "vs.{$&i}.doublings = $&doublings"
  echo "vs.{$&i}.scout_doublings = $&scout_doublings"
  echo "vs.{$&i}.status = $&status"
  echo "vs.{$&i}.delay = $&delay"
  echo "vs.{$&i}.q_edge = $&edge"
  echo "vs.{$&i}.gap = $&gap"
  echo "vs.{$&i}.window = $&window"
  echo "vs.{$&i}.step = $&step"
  echo "vs.{$&i}.proved = $&proved"
  echo "vs.{$&i}.step_passing = $&step_passing"
  echo "vs.{$&i}.step_failing = $&step_failing"
  let i = i + 1
end
quit
.endc
.end
