function: whole circuit, 16 challenges at 10 MHz
* ----------------------------------------------------------------------
* function.sp  Whole circuit, 16 challenges at 10 MHz
* ----------------------------------------------------------------------
.include $ROOT/cells/gr_top.spice
.include $ROOT/benches/stimulus/function.inc

* challenges 2 and 3, chosen by the calibration below
.param high0=0 high1=0 high2=0 high3=0 high4=0 high5=0 high6=0 high7=0 high8=0 high9=0 high10=0 high11=0 high12=0 high13=0 high14=0 high15=0
.param low0=0 low1=0 low2=0 low3=0 low4=0 low5=0 low6=0 low7=0 low8=0 low9=0 low10=0 low11=0 low12=0 low13=0 low14=0 low15=0

* ----------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------
* aggressor source, at zero amplitude here
vsup  vsup 0    {vdd}
vagg  vagg vsup pulse(0 0 0 200p 200p 4.955n 10.309n)
rsup  vagg vdda 1

vref  vref_source 0 1.0
rref  vref_source vref 10k
ibias vdda ibias 10u

* ----------------------------------------------------------------------
* Device and its loads
* ----------------------------------------------------------------------
xdut vdda 0 vref ibias launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 resp resp_b gr_top

* response register inputs
xload_t 0 resp   0 0 vdda vdda load_t sky130_fd_sc_hd__dfxtp_1
xload_b 0 resp_b 0 0 vdda vdda load_b sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------
* Step pacer
* ----------------------------------------------------------------------
* An 8 GHz sine on an isolated node holds the step near 7 ps from just
* before each launch to the end of the race window, and leaves the rest
* of the period to the truncation-error control. Races are judged only
* when led by 20 ps or more, far above the 0.3 ps that this step costs.
.param pace_ghz = 8
.param race_window = 5n
vwin  win 0 pulse(0 1 19.8n 20p 20p {race_window} 100n)
bpace pace 0 v = v(win) * sin({6.2831853e9 * pace_ghz} * time)
cpace pace 0 1p

* The default solver is kept. With the extracted array, KLU took four
* times the Newton iterations of this transient and three times its CPU.

.control
set num_threads=1
echo "# function races" > races.txt
let race_end = 4.6e-9

* ----------------------------------------------------------------------
* Calibration, all-zero and all-one
* ----------------------------------------------------------------------
save v(xdut.vreg) v(xdut.xcore.t0) v(xdut.xcore.b0) v(xdut.xcore.t1) v(xdut.xcore.b1) v(xdut.xcore.t2) v(xdut.xcore.b2) v(xdut.xcore.t3) v(xdut.xcore.b3) v(xdut.xcore.t4) v(xdut.xcore.b4) v(xdut.xcore.t5) v(xdut.xcore.b5) v(xdut.xcore.t6) v(xdut.xcore.b6) v(xdut.xcore.t7) v(xdut.xcore.b7) v(xdut.xcore.t8) v(xdut.xcore.b8) v(xdut.xcore.t9) v(xdut.xcore.b9) v(xdut.xcore.t10) v(xdut.xcore.b10) v(xdut.xcore.t11) v(xdut.xcore.b11) v(xdut.xcore.t12) v(xdut.xcore.b12) v(xdut.xcore.t13) v(xdut.xcore.b13) v(xdut.xcore.t14) v(xdut.xcore.b14) v(xdut.xcore.t15) v(xdut.xcore.b15) v(xdut.xcore.t16) v(xdut.xcore.b16)
tran 10p 220n 0 1n

let zero = vector(17) * 0
let one = vector(17) * 0
let r = 0
while r < 2
  let tl = 20e-9 + r * 100e-9
  let te = tl + 20e-9
  meas tran vr find v(xdut.vreg) at=$&tl
  let vth = vr / 2
  let k = 0
  while k < 17
    let tcal_t = -1
    let tcal_b = -1
    meas tran tcal_t trig at=$&tl targ v(xdut.xcore.t$&k) val=$&vth cross=1 td=$&tl
    meas tran tcal_b trig at=$&tl targ v(xdut.xcore.b$&k) val=$&vth cross=1 td=$&tl
    let lead = (tcal_b - tcal_t) * 1e12
    if tcal_t < 0
      let lead = 0
    end
    if tcal_b < 0
      let lead = 0
    end
    if r = 0
      let zero[k] = lead
      if k = 16
        if tcal_t > 0
          let race_end = tcal_t
        end
        if tcal_b > race_end
          let race_end = tcal_b
        end
      end
    else
      let one[k] = lead
    end
    let k = k + 1
  end
  let r = r + 1
end

* stage differences, pass from all-zero and cross from all-one
let pass = vector(17) * 0
let cross = vector(17) * 0
let k = 1
while k < 17
  let pass[k] = zero[k] - zero[k - 1]
  let cross[k] = one[k] + one[k - 1]
  let k = k + 1
end

* largest lead each way, by dynamic programming over the stages
let high = (zero[0] + one[0]) / 2
let low = high
let step_high = vector(17) * 0
let step_low = vector(17) * 0
let k = 1
while k < 17
  let keep_high = high + pass[k]
  let swap_high = cross[k] - low
  let keep_low = low + pass[k]
  let swap_low = cross[k] - high
  if keep_high >= swap_high
    let next_high = keep_high
  else
    let next_high = swap_high
    let step_high[k] = 1
  end
  if keep_low <= swap_low
    let next_low = keep_low
  else
    let next_low = swap_low
    let step_low[k] = 1
  end
  let high = next_high
  let low = next_low
  let k = k + 1
end
echo "# predicted leads $&high ps and $&low ps" >> races.txt

* trace both choices back to challenge bits
let which = 0
while which < 2
  let state = which
  let word = vector(16) * 0
  let k = 16
  while k > 0
    if state = 0
      let bit = step_high[k]
    else
      let bit = step_low[k]
    end
    let word[k - 1] = bit
    if bit = 1
      let state = 1 - state
    end
    let k = k - 1
  end
  let s = 0
  while s < 16
    let b = word[s]
    if which = 0
      alterparam high$&s = $&b
    else
      alterparam low$&s = $&b
    end
    let s = s + 1
  end
  let which = which + 1
end

* race window from the all-zero response, 0.25 ns past its end plus 5%
let window = 1.05 * race_end + 0.45e-9
alterparam race_window = $&window
echo "# race window $&window s" >> races.txt
reset

* ----------------------------------------------------------------------
* Sixteen responses
* ----------------------------------------------------------------------
save v(xdut.vreg) v(vdda) v(resp) v(resp_b) v(xdut.xcore.t16) v(xdut.xcore.b16) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)
tran 10p 1.62u 0 1n

* chosen challenges as applied, read back from the pins
let r = 2
while r < 4
  let tl = 20e-9 + r * 100e-9
  meas tran vd find v(vdda) at=$&tl
  let value = 0
  let s = 0
  while s < 16
    meas tran cv find v(c$&s) at=$&tl
    if cv > vd / 2
      let value = value + 2^s
    end
    let s = s + 1
  end
  echo "challenge main $&r $&value" >> races.txt
  let r = r + 1
end

let r = 0
while r < 16
  let tl = 20e-9 + r * 100e-9
  let te = tl + 20e-9
  let tc = tl + 50e-9
  meas tran vr find v(xdut.vreg) at=$&tl
  let vth = vr / 2
  * crossings relative to the launch, because meas keeps seven digits
  let top_rel = -1
  let bottom_rel = -1
  let lead_s = 0
  meas tran top_rel trig at=$&tl targ v(xdut.xcore.t16) val=$&vth cross=1 td=$&tl
  meas tran bottom_rel trig at=$&tl targ v(xdut.xcore.b16) val=$&vth cross=1 td=$&tl
  let ts = te
  let top_ns = -1
  let bottom_ns = -1
  let lead = 0
  if top_rel > 0
    if top_rel < 20e-9
      let top_ns = top_rel * 1e9
    end
  end
  if bottom_rel > 0
    if bottom_rel < 20e-9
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
  echo "race main 0 $&r $&top_ns $&bottom_ns $&lead $&vth $&vd $&rc $&rbc $&rs $&rbs" >> races.txt
  let r = r + 1
end
.endc
.end
