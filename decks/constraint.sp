* vilscale constraint deck for @cell@ at @corner@: @kind@, @constrained@ @edge@
.lib "@models@" @section@
.include "@netlist@"
.temp @temp@

* stimulus times, set by the control script before every transient
.param vdd=@vdd@ skew=0 tclk=1n
.param rclk=10p rdata=10p rprep=10p cfrac=@cfrac@ dfrac=@dfrac@
.param dprep=@dprep@ dbefore=@dbefore@ dafter=@dafter@
.param release=10p rrelease=10p capture=20p drop=30p move=40p

* supplies and idle inputs
VVPWR VPWR 0 {vdd}
VVPB VPB 0 {vdd}
VVGND VGND 0 0
VVNB VNB 0 0
@idle@

* reset release, capture of the prepared state, edge under test
V@reset@ @reset@ 0 pwl(0 0 {release} 0 {release+rrelease} {vdd})
V@clock@ @clock@ 0 pwl(0 0 {capture} 0 {capture+rprep} {vdd} {drop} {vdd} {drop+rprep} 0
+ {tclk-cfrac*rclk} 0 {tclk+(1-cfrac)*rclk} {vdd})
V@data@ @data@ 0 pwl(0 {dprep*vdd} {move} {dprep*vdd} {move+rprep} {dbefore*vdd}
+ {tclk+skew-dfrac*rdata} {dbefore*vdd} {tclk+skew+(1-dfrac)*rdata} {dafter*vdd})

Xdut @ports@ @cell@
Cload @output@ 0 @load@

* Each point runs a scout transient at a relaxed skew, which measures
* clock-to-Q (d) and Q's full edge (e) and so sets the preparation gap (3 d),
* the window after the clock (clock ramp plus 4 (d + e)) and the step (the
* fastest edge over the divisor). The scout's gap and window double while Q
* fails to make its move. A coarse stage then bisects the skew at a 5 ps step
* to 0.4 ps, the bracket widens by 0.55 ps each side, and a second stage at
* the point's own step decides the result to 0.1 ps. On the points marked for
* it, the two bracket ends moved 0.2 ps outward are run again at half the step
* and with the preparation 2 ns earlier, and must keep their verdicts.
* A hold point marked for it (every point, when the table runs both ways) is
* then bisected again with Q prepared at the value it must keep. There the
* correct capture makes no edge on Q, so a transient fails when Q leaves its
* rail by more than the settle fraction anywhere from the start of the clock
* ramp under test to the end of the window.
* For recovery and removal the constrained edge is the release of the reset,
* D stays high, and the reset holds Q low until that edge. Removal passes
* where Q stays low, so it is judged over the whole window from the start, and
* its scout runs at recovery's relaxed skew, where Q rises at the clock.
* Under push-out a transient whose Q makes its move passes only when its
* clock-to-Q is at most 1 + pushout times the scout's.
.control
save v(@output@)

* table settings
let vdd = @vdd@
let direction = @direction@
let target = @target@
let prepared = @prepared@
let first_rule = @rule@
let on_reset = @on_reset@
let scout_sign = @scout_sign@
let scout_target = @scout_target@
let pushout = @pushout@
let both = @both@
let settle = @settle@
let cfrac = @cfrac@
let dfrac = @dfrac@
let span = @span@
let start = @start@
let divisor = @divisor@
let coarse = @coarse@
let coarse_width = @coarse_width@
let widen = @widen@
let resolution = @resolution@
let max_steps = @max_steps@
let max_doublings = @max_doublings@
let proof_shift = @proof_shift@
let history_shift = @history_shift@
let scout_gap = @scout_gap@
let scout_step = @scout_step@
let scout_window = @scout_window@
let scout_allowance = @scout_allowance@
let max_scout_doublings = @max_scout_doublings@
let gap_delays = @gap_delays@
let window_delays = @window_delays@
let neighbour_fraction = @neighbour_fraction@

* one entry per point
@points@
let npoints = @npoints@
let bound = vector(2 * npoints) * 0
let found = vector(2 * npoints) * 0
let nsweep = @nsweep@

* working vectors live in the const plot, so they survive destroy all
let i = 0
let rclk = 0
let rdata = 0
let rprep = 0
let gap = 0
let window = 0
let allowance = 0
let step = 0
let stage_step = 0
let stage_resolution = 0
let skew = 0
let shift = 0
let tstep = 0
let tclk = 0
let tdata = 0
let tstop = 0
let tpre = 0
let ready = 0
let qend = 0
let tend = 0
let qbefore = 0
let verdict = 0
let rule = 0
let aim = 0
let whole = 0
let delay = 0
let edge = 0
let qtime = 0
let passing = 0
let failing = 0
let width = 0
let phase = 0
let next = 0
let stage = 0
let steps = 0
let coarse_steps = 0
let simulations = 0
let doublings = 0
let scout_doublings = 0
let status = 0
let half = 0
let other = 0
let sweep_index = 0
let step_passing = -9
let step_failing = -9
let history_passing = -9
let history_failing = -9
let state = 0
let states = 1
let level = 0
let slot = 0
let excursion = 0
let opposite_skew = 0
let opposite_width = 0
let opposite_steps = 0
let opposite_coarse_steps = 0
let opposite_doublings = 0
let held_skew = 0
let held_width = 0
let held_steps = 0
let held_coarse_steps = 0
let held_doublings = 0
let held_step_passing = -9
let held_step_failing = -9
let held_history_passing = -9
let held_history_failing = -9

while i lt npoints
  echo "vs.point = $&i"
  let rclk = rclk_all[i]
  let rdata = rdata_all[i]
  let rprep = rclk
  if rdata lt rprep
    let rprep = rdata
  end
  alterparam rclk = $&rclk
  alterparam rdata = $&rdata
  alterparam rprep = $&rprep
  let gap = scout_gap
  let window = scout_window
  let allowance = scout_allowance
  let step = scout_step
  if rprep / divisor lt step
    let step = rprep / divisor
  end
  let status = 0
  let simulations = 0
  let doublings = 0
  let scout_doublings = 0
  let steps = 0
  let coarse_steps = 0
  let delay = 0
  let edge = 0
  let passing = 0
  let failing = 0
  let width = 0
  let sweep_index = 0
  let step_passing = -9
  let step_failing = -9
  let history_passing = -9
  let history_failing = -9
  let state = 0
  let states = 1
  let level = prepared
  let rule = first_rule
  let held_skew = 0
  let held_width = 0
  let held_steps = 0
  let held_coarse_steps = 0
  let held_doublings = 0
  let held_step_passing = -9
  let held_step_failing = -9
  let held_history_passing = -9
  let held_history_failing = -9
  let phase = 10

  * phases: 10 scout, 20 to 22 a bisection stage (passing end, failing end,
  * halving), 30 to 33 the step and history proofs, 40 the fixed skews of a
  * sweep, 99 done; 60 (a state's search is over) and 61 (first bracket of a
  * state) are handled at the end of the pass that sets them
  while phase lt 99

    * skew, time step and shift of this transient
    let shift = 0
    let tstep = step
    if phase eq 10
      let skew = scout_sign * (3 * slew_all[i] + allowance)
    end
    if phase eq 20
      let skew = passing
      let tstep = stage_step
    end
    if phase eq 21
      let skew = failing
      let tstep = stage_step
    end
    if phase eq 22
      let skew = (passing + failing) / 2
      let tstep = stage_step
    end
    if phase eq 30
      let skew = passing - direction * proof_shift
      let tstep = step / 2
    end
    if phase eq 31
      let skew = failing + direction * proof_shift
      let tstep = step / 2
    end
    if phase eq 32
      let skew = passing - direction * proof_shift
      let shift = history_shift
    end
    if phase eq 33
      let skew = failing + direction * proof_shift
      let shift = history_shift
    end
    if phase eq 40
      let skew = sweep_skews[sweep_index]
    end

    * one transient: reset, capture of the prepared level, data to its
    * level before the edge, then the clock and data edges under test
    let ready = start + 3 * (rprep + gap)
    let tclk = ready + cfrac * rclk
    let tdata = ready + dfrac * rdata - skew
    if tdata gt tclk
      let tclk = tdata
    end
    let tclk = tclk + shift
    let tstop = tclk + window
    let tpre = tclk - cfrac * rclk
    alterparam skew = $&skew
    alterparam tclk = $&tclk
    alterparam release = $&start
    alterparam rrelease = $&rprep
    if on_reset eq 1
      let tdata = tclk + skew - dfrac * rdata
      alterparam release = $&tdata
      alterparam rrelease = $&rdata
    end
    let tdata = start + rprep + gap
    alterparam capture = $&tdata
    let tdata = start + 2 * (rprep + gap)
    alterparam drop = $&tdata
    alterparam move = $&tdata
    alterparam dprep = $&level
    reset

    * The step is trimmed by 0.3%, because where a source's breakpoint falls
    * within rounding of a multiple of the step, ngspice stops with
    * "timestep too small".
    let tstep = tstep * 0.997
    tran $&tstep $&tstop 0 $&tstep
    let simulations = simulations + 1
    meas tran qpre find v(@output@) at=$&tpre
    let qbefore = qpre
    let qend = v(@output@)[length(v(@output@)) - 1]
    let tend = time[length(time) - 1]

    * Q's distance from the rail it must reach, at the end of the window or
    * over all of it
    let aim = target
    let whole = rule
    if phase eq 10
      let aim = scout_target
      let whole = 0
    end
    let excursion = abs(qend - aim * vdd)
    if whole eq 1 and tend gt tpre
      meas tran qhigh max v(@output@) from=$&tpre to=$&tend
      meas tran qlow min v(@output@) from=$&tpre to=$&tend
      let excursion = qhigh - aim * vdd
      if aim * vdd - qlow gt excursion
        let excursion = aim * vdd - qlow
      end
    end

    * verdict 1 pass, 0 fail, -1 Q not prepared, -2 no judgement (a nan
    * fails every comparison and leaves -2)
    let verdict = -2
    if tend ge tstop * 0.9999 and qend gt -vdd and qend lt 2 * vdd and excursion ge 0 and excursion lt 2 * vdd
      let verdict = 0
      if excursion le settle * vdd
        let verdict = 1
      end
      if abs(qbefore - level * vdd) gt settle * vdd
        let verdict = -1
      end
    end

    * clock-to-Q and Q's edge where Q made its move
    if verdict eq 1 and whole eq 0 and (phase eq 10 or phase eq 40)
      meas tran qfirst when v(@output@)=@q_first@ @q_move@=1 td=$&tpre
      meas tran qlast when v(@output@)=@q_last@ @q_move@=1 td=$&tpre
      let edge = (qlast - qfirst) / span
    end
    if verdict eq 1 and whole eq 0
      meas tran qmid when v(@output@)=@q_mid@ @q_move@=1 td=$&tpre
      let qtime = qmid - tclk
    end
    destroy all

    * push-out against the scout's clock-to-Q
    if verdict eq 1 and whole eq 0 and pushout gt 0 and phase ne 10
      if qtime gt (1 + pushout) * delay
        let verdict = 0
      end
    end

    let next = phase
    let width = abs(failing - passing)

    * scout
    if phase eq 10
      if verdict eq 1
        let delay = qtime
        let gap = gap_delays * delay
        let window = rclk + window_delays * (delay + edge)
        let step = rprep
        if edge lt step
          let step = edge
        end
        let step = step / divisor
        let next = 61
        if nsweep gt 0
          let next = 40
        end
      else
        if scout_doublings ge max_scout_doublings
          let status = 6
          let next = 99
        else
          let gap = 2 * gap
          let window = 2 * window
          let allowance = 2 * allowance
          let scout_doublings = scout_doublings + 1
        end
      end
    end

    * a bisection stage: an end on the wrong side moves outward by the
    * bracket's width, at most max_doublings times
    if phase ge 20 and phase le 22 and verdict lt 0
      let status = 4
      if verdict eq -1
        let status = 3
      end
      let next = 99
    end
    if phase eq 20 and verdict ge 0
      if verdict eq 1
        let next = 21
      else
        if doublings ge max_doublings
          let status = 1
          let next = 99
        else
          let passing = passing - direction * width
          let doublings = doublings + 1
        end
      end
    end
    if phase eq 21 and verdict ge 0
      if verdict eq 0
        let next = 22
      else
        if doublings ge max_doublings
          let status = 2
          let next = 99
        else
          let failing = failing + direction * width
          let doublings = doublings + 1
        end
      end
    end
    if phase eq 22 and verdict ge 0
      if verdict eq 1
        let passing = skew
      else
        let failing = skew
      end
      let steps = steps + 1
    end
    let width = abs(failing - passing)
    if next eq 22
      if width le stage_resolution
        if stage eq 1
          let coarse_steps = steps
          let steps = 0
          let doublings = 0
          let passing = passing - direction * widen
          let failing = failing + direction * widen
          let stage = 2
          let stage_step = step
          let stage_resolution = resolution
          let next = 20
        else
          let slot = i + state * npoints
          let bound[slot] = passing
          let found[slot] = 1
          let next = 60
          if state eq 0 or both eq 1
            if prove_history_all[i] eq 1
              let next = 32
            end
            if prove_step_all[i] eq 1
              let next = 30
            end
          end
        end
      else
        if steps ge max_steps
          let status = 5
          let next = 99
        end
      end
    end

    * proofs at half the step and with the earlier preparation
    if phase eq 30
      if state eq 0
        let step_passing = verdict
      else
        let held_step_passing = verdict
      end
      let next = 31
    end
    if phase eq 31
      if state eq 0
        let step_failing = verdict
      else
        let held_step_failing = verdict
      end
      let next = 60
      if prove_history_all[i] eq 1
        let next = 32
      end
    end
    if phase eq 32
      if state eq 0
        let history_passing = verdict
      else
        let held_history_passing = verdict
      end
      let next = 33
    end
    if phase eq 33
      if state eq 0
        let history_failing = verdict
      else
        let held_history_failing = verdict
      end
      let next = 60
    end

    * fixed skews of a sweep
    if phase eq 40
      if verdict ne 1 or whole eq 1
        let qtime = -1
      end
      echo "vs.{$&i}.verdict_{$&sweep_index} = $&verdict"
      echo "vs.{$&i}.clock_to_q_{$&sweep_index} = $&qtime"
      let sweep_index = sweep_index + 1
      if sweep_index ge nsweep
        let next = 99
      end
    end

    * second search with Q already at the value it must keep
    if next eq 60
      let next = 99
      if state eq 0 and (both eq 1 or prove_state_all[i] eq 1)
        let opposite_skew = passing
        let opposite_width = width
        let opposite_steps = steps
        let opposite_coarse_steps = coarse_steps
        let opposite_doublings = doublings
        let state = 1
        let states = 2
        let level = target
        let rule = 1
        let next = 61
      end
    end

    * first bracket of a state's search, from the scout or this state's
    * result at the neighbouring point
    if next eq 61
      let half = 3 * slew_all[i] + delay
      let passing = -direction * half
      let failing = direction * half
      let other = neighbour_all[i]
      if other ge 0
        let slot = other + state * npoints
        if found[slot] eq 1
          let half = 0.5 * change_all[i] + neighbour_fraction * delay
          let passing = bound[slot] - direction * half
          let failing = bound[slot] + direction * half
        end
      end
      if fixed_all[i] eq 1
        let passing = fixed_passing_all[i]
        let failing = fixed_failing_all[i]
      end
      let width = abs(failing - passing)
      let steps = 0
      let coarse_steps = 0
      let doublings = 0
      let stage = 2
      let stage_step = step
      let stage_resolution = resolution
      if step lt coarse
        let stage = 1
        let stage_step = coarse
        let stage_resolution = coarse_width
      end
      let next = 20
    end

    let phase = next
  end

  * figures of the state searched last
  if state eq 0
    let opposite_skew = passing
    let opposite_width = width
    let opposite_steps = steps
    let opposite_coarse_steps = coarse_steps
    let opposite_doublings = doublings
  else
    let held_skew = passing
    let held_width = width
    let held_steps = steps
    let held_coarse_steps = coarse_steps
    let held_doublings = doublings
  end

  echo "vs.{$&i}.skew = $&opposite_skew"
  echo "vs.{$&i}.width = $&opposite_width"
  echo "vs.{$&i}.steps = $&opposite_steps"
  echo "vs.{$&i}.coarse_steps = $&opposite_coarse_steps"
  echo "vs.{$&i}.simulations = $&simulations"
  echo "vs.{$&i}.doublings = $&opposite_doublings"
  echo "vs.{$&i}.scout_doublings = $&scout_doublings"
  echo "vs.{$&i}.status = $&status"
  echo "vs.{$&i}.clock_to_q = $&delay"
  echo "vs.{$&i}.q_edge = $&edge"
  echo "vs.{$&i}.gap = $&gap"
  echo "vs.{$&i}.window = $&window"
  echo "vs.{$&i}.step = $&step"
  echo "vs.{$&i}.step_passing = $&step_passing"
  echo "vs.{$&i}.step_failing = $&step_failing"
  echo "vs.{$&i}.history_passing = $&history_passing"
  echo "vs.{$&i}.history_failing = $&history_failing"
  echo "vs.{$&i}.states = $&states"
  echo "vs.{$&i}.state = $&state"
  echo "vs.{$&i}.held_skew = $&held_skew"
  echo "vs.{$&i}.held_width = $&held_width"
  echo "vs.{$&i}.held_steps = $&held_steps"
  echo "vs.{$&i}.held_coarse_steps = $&held_coarse_steps"
  echo "vs.{$&i}.held_doublings = $&held_doublings"
  echo "vs.{$&i}.held_step_passing = $&held_step_passing"
  echo "vs.{$&i}.held_step_failing = $&held_step_failing"
  echo "vs.{$&i}.held_history_passing = $&held_history_passing"
  echo "vs.{$&i}.held_history_failing = $&held_history_failing"
  let i = i + 1
end
quit
.endc
.end
