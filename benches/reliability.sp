reliability: flips against 1.8 V 27 C and under the rail aggressor
* ----------------------------------------------------------------------
* reliability.sp  Flips at the corner and under the aggressor
* ----------------------------------------------------------------------
.include $ROOT/cells/gr_top.spice
.include $ROOT/benches/stimulus/reliability.inc

* ----------------------------------------------------------------------
* Supply and aggressor
* ----------------------------------------------------------------------
* The aggressor is a B source, so that its corners set no breakpoints,
* which cost about 7% of the Newton iterations as a pulse source. It is
* present in every condition, at zero amplitude when quiet. Each sample
* starts it at its own delay, and the response period of the include
* steps its phase by 0.38 of a cycle a response. Every use of phase
* draws anew, so it is used once, as the level of vdelay in ns.
* The aggressed swing is read back through vswing.
.func  agg_edge(x)  {min(max(x / 0.2, 0), 1)}
.func  agg_wrap(x)  {x - 10.309 * floor(x / 10.309)}
.param amplitude = 0
.param aggressor = 0.05

* shift split (make shift-split, outside CI)
* With split_races above zero the deck races that many responses quiet,
* at +aggressor and at -aggressor, at split_ghz and split_reltol, and
* repeats all three at twice the pacer and half the tolerance, in place
* of the conditions below. Die, challenges, aggressor phase and the
* preceding races are those of the reliability conditions.
.param split_races  = 0
.param split_ghz    = 32
.param split_reltol = 1e-4
.csparam split_races  = {split_races}
.csparam split_ghz    = {split_ghz}
.csparam split_reltol = {split_reltol}
.param phase     = {aunif(0.5, 0.5)}
vsup   vsup 0    {vdd}
vdelay agg_delay 0 {phase * 10.309}
bagg   vagg vsup v = {amplitude} * (time * 1e9 < v(agg_delay) ? -0.5 :
+      agg_edge(agg_wrap(time * 1e9 - v(agg_delay))) - agg_edge(agg_wrap(time * 1e9 - v(agg_delay)) - 5.1545) - 0.5)
rdelay agg_delay 0 1meg
rsup   vagg vdda 1
vswing swing_level 0 {aggressor}
rswing swing_level 0 1meg

vref  vref_source 0 1.0
rref  vref_source vref 10k
ibias vdda ibias 10u

* ----------------------------------------------------------------------
* Device and its loads
* ----------------------------------------------------------------------
xdut vdda 0 vref ibias launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 resp resp_b gr_top

* response register inputs
* A kit buf_1 input stands in for the register's D pin (2.3 fF against
* 1.7 fF). RESP is driven after the decision, and the 48 devices of two
* flip-flops would cost a tenth of every time point.
xload_t resp   0 0 vdda vdda load_t sky130_fd_sc_hd__buf_1
xload_b resp_b 0 0 vdda vdda load_b sky130_fd_sc_hd__buf_1

* temperature read-back
btemp temperature 0 v = temper
rtemp temperature 0 1meg

* ----------------------------------------------------------------------
* Step pacer
* ----------------------------------------------------------------------
* Three sines 120 deg apart on isolated nodes hold the step near 5 ps
* through each race and leave the rest of the period to the
* truncation-error control. The frequency and window are set from a
* calibration response below, 24 cycles a race, so that slow corners
* with slow edges take fewer steps.
* One sine let the step swing between its crests and zeros. At tt it
* needed 32 cycles a race and reltol = 1e-4 for a delta error of
* 0.47 ps against a run at twice the pacer and half the tolerance. Three
* at 24 cycles and reltol = 3e-4 leave 0.34 ps in 65% of its Newton
* iterations (doc/design_notes.rst, section 3).
.param pace_ghz    = 12
.param race_window = 5n
vwin   win   0 pulse(0 1 {first_launch - 0.2n} 20p 20p {race_window} {period})
bpace1 pace1 0 v = v(win) * sin({6.2831853e9 * pace_ghz} * time)
bpace2 pace2 0 v = v(win) * sin({6.2831853e9 * pace_ghz} * time + 2.0943951)
bpace3 pace3 0 v = v(win) * sin({6.2831853e9 * pace_ghz} * time + 4.1887902)
cpace1 pace1 0 1p
cpace2 pace2 0 1p
cpace3 pace3 0 1p

* The default solver is kept. With the extracted array, KLU took four
* times the Newton iterations of this transient and three times its CPU.

.control
set num_threads=1
echo "# reliability races" > races.txt

* Loop vectors are made before the first analysis, because a vector
* made after one is lost at the next.
let condition = 0
let count = 32
let run = 1
let pacer = 12
let pacer_half = 24
let swing = 0.05
let window = 5e-9
let stop = first_launch + 10e-9
let last_condition = 4
let pace_split = 0
let amplitude_split = 0
let tolerance = 0

* race window and pacer from one quiet response
* The window ends 0.25 ns after the later arbiter input plus 5%. That
* also covers the nominal condition, whose race is within 7% of the
* corner's (slower at ff_hot, faster at ss_cold).
option reltol=3e-4
save v(xdut.vreg) v(xdut.xcore.t16) v(xdut.xcore.b16) v(swing_level)
tran 10p $&stop 0 1n
let swing = v(swing_level)[0]
meas tran vr find v(xdut.vreg) at=$&first_launch
let vth = vr / 2
let race_end = -1
let race_t = -1
let race_b = -1
meas tran race_t trig at=$&first_launch targ v(xdut.xcore.t16) val=$&vth cross=1 td=$&first_launch
meas tran race_b trig at=$&first_launch targ v(xdut.xcore.b16) val=$&vth cross=1 td=$&first_launch
if race_t > 0
  if race_b > 0
    let race_end = race_t
    if race_b > race_t
      let race_end = race_b
    end
  end
end
* A calibration response without both arbiter inputs ends the run with
* a window of -1 s, which the post script refuses, because a window
* guessed for one corner can leave another corner's races unpaced.
let window = -1
let pacer = -1
if race_end > 0
  let window = 1.05 * race_end + 0.45e-9
  let pacer = 24e-9 / race_end
  let pacer_half = 2 * pacer
  alterparam race_window = $&window
  alterparam pace_ghz = $&pacer
else
  let condition = 99
end
echo "# race window $&window s, pacer $&pacer GHz, aggressor $&swing V" >> races.txt
if split_races > 0
  if race_end > 0
    let condition = 4
  end
end

* aggressed, half tolerance, quiet, nominal
* Every condition starts with a reset, because a transient repeated
* after alter took 11 to 18% more CPU for the same iterations. A reset
* restores the netlist's options, so reltol is set after it. The
* half-tolerance races double the pacer and halve reltol.
if split_races > 0
  let last_condition = 10
end
while condition < last_condition
  let count = 32
  let run = 1
  if condition = 0
    set name = aggressed
    alterparam amplitude = $&swing
    reset
    option reltol=3e-4
  end
  if condition = 1
    set name = half
    let count = 2
    alterparam pace_ghz = $&pacer_half
    reset
    option reltol=1.5e-4
  end
  if condition = 2
    set name = quiet
    alterparam pace_ghz = $&pacer
    alterparam amplitude = 0
    reset
    option reltol=3e-4
  end
  if condition = 3
    set name = nominal
    let run = 0
    if abs($corner_vdd - 1.8) > 1e-6
      let run = 1
    end
    if abs($corner_temp - 27) > 1e-6
      let run = 1
    end
    if run = 1
      alterparam vdd = 1.8
      reset
      option reltol=3e-4
      option temp=27
    end
  end


  * split: quiet, +A and -A, then the same at the half setting
  if condition >= 4
    let count = split_races
    let pace_split = split_ghz
    let amplitude_split = 0
    if condition >= 7
      let pace_split = 2 * split_ghz
    end
    if condition = 4
      set name = split_quiet
    end
    if condition = 5
      set name = split_plus
      let amplitude_split = swing
    end
    if condition = 6
      set name = split_minus
      let amplitude_split = -swing
    end
    if condition = 7
      set name = split_half_quiet
    end
    if condition = 8
      set name = split_half_plus
      let amplitude_split = swing
    end
    if condition = 9
      set name = split_half_minus
      let amplitude_split = -swing
    end
    alterparam amplitude = $&amplitude_split
    alterparam pace_ghz = $&pace_split
    reset
    let tolerance = split_reltol
    if condition >= 7
      let tolerance = split_reltol / 2
    end
    option reltol=$&tolerance
  end

  if run = 1
    * The run ends just after the last capture, because the falling edge
    * and idle time after it decide nothing. A reset clears the save
    * list, and every node would then be kept.
    let stop = first_launch + (count - 1) * period + launch_high + 0.1e-9
    save v(xdut.vreg) v(vdda) v(resp) v(resp_b) v(xdut.xcore.t16) v(xdut.xcore.b16) v(temperature) v(vsup) v(agg_delay)
    tran 10p $&stop 0 1n
    if condition = 0
      let value = v(vsup)[0]
      set corner_vdd = $&value
      let value = v(temperature)[0]
      set corner_temp = $&value
    end
    let value = v(temperature)[0]
    let supply = v(vsup)[0]
    let delay = v(agg_delay)[0]
    echo "# $name at $&supply V and $&value C, aggressor delay $&delay ns" >> races.txt

    let r = 0
    while r < count
      let tl = first_launch + r * period
      let tc = tl + launch_high
      meas tran vr find v(xdut.vreg) at=$&tl
      let vth = vr / 2
      * crossings relative to the launch, because meas keeps seven digits
      let top_rel = -1
      let bottom_rel = -1
      let lead_s = 0
      meas tran top_rel trig at=$&tl targ v(xdut.xcore.t16) val=$&vth cross=1 td=$&tl
      meas tran bottom_rel trig at=$&tl targ v(xdut.xcore.b16) val=$&vth cross=1 td=$&tl
      let ts = tc
      let top_ns = -1
      let bottom_ns = -1
      let lead = 0
      if top_rel > 0
        if top_rel < launch_high
          let top_ns = top_rel * 1e9
        end
      end
      if bottom_rel > 0
        if bottom_rel < launch_high
          let bottom_ns = bottom_rel * 1e9
        end
      end
      if top_ns > 0
        if bottom_ns > 0
          meas tran lead_s trig v(xdut.xcore.t16) val=$&vth cross=1 td=$&tl targ v(xdut.xcore.b16) val=$&vth cross=1 td=$&tl
          let lead = lead_s * 1e15
          let ts = tl + top_rel + 3e-9
          if bottom_rel > top_rel
            let ts = tl + bottom_rel + 3e-9
          end
        end
      end
      meas tran vd find v(vdda) at=$&tc
      meas tran rc find v(resp) at=$&tc
      meas tran rbc find v(resp_b) at=$&tc
      meas tran rs find v(resp) at=$&ts
      meas tran rbs find v(resp_b) at=$&ts
      echo "race $name 0 $&r $&top_ns $&bottom_ns $&lead $&vth $&vd $&rc $&rbc $&rs $&rbs" >> races.txt
      let r = r + 1
    end
  end
  let condition = condition + 1
end
.endc
.end
