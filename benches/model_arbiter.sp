model_arbiter offsets of four arbiter copies by bisection
* ----------------------------------------------------------------------
* model_arbiter.sp  Offsets of four arbiter copies
* ----------------------------------------------------------------------
* guessrace/model_bench.py runs this deck with the corner's header and
* netlist placed after the title, and a seed of each deck's own. Each
* copy is the arbiter_offset bench's circuit on a regulator of its own.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------
vsup vsup 0 {vdd}
vagg vagg vsup pulse(0 0 0 200p 200p 4.955n 10.309n)
rsup vagg vdda 1
vref vrefs 0 1.0
rref vrefs vref 10k

* challenge bit held at pass
vc cn 0 0
xbc cn 0 0 vdda vdda c sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Four copies
* ----------------------------------------------------------------------
* Each copy's race edges come from its own pair of sources, moved by
* alter. lead > 0 sends the top edge first, split about 300 ps.
.subckt model_arbiter_copy vdda vref c srct srcb q q_b
iref vdda ibias 10u
xldo vdda vref ibias vreg vreg 0 gr_ldo
xbt srct 0 0 vdda vdda dt sky130_fd_sc_hd__buf_2
xbb srcb 0 0 vdda vdda db sky130_fd_sc_hd__buf_2
xlt dt t0 spare_t vreg 0 gr_launch
xlb db spare_b b0 vreg 0 gr_launch
xs1 t0 b0 c t1 b1 vreg 0 gr_stage
xs2 t1 b1 c t2 b2 vreg 0 gr_stage
xarb t2 b2 q q_b vreg 0 gr_arbiter
xrsp q q_b resp resp_b vdda vreg 0 gr_rspup
xrt resp 0 0 vdda vdda rt sky130_fd_sc_hd__buf_2
xrb resp_b 0 0 vdda vdda rb sky130_fd_sc_hd__buf_2
.ends model_arbiter_copy

vt1 srct1 0 pwl(0 0 300p 0 400p {vdd})
vb1 srcb1 0 pwl(0 0 300p 0 400p {vdd})
vt2 srct2 0 pwl(0 0 300p 0 400p {vdd})
vb2 srcb2 0 pwl(0 0 300p 0 400p {vdd})
vt3 srct3 0 pwl(0 0 300p 0 400p {vdd})
vb3 srcb3 0 pwl(0 0 300p 0 400p {vdd})
vt4 srct4 0 pwl(0 0 300p 0 400p {vdd})
vb4 srcb4 0 pwl(0 0 300p 0 400p {vdd})
xa1 vdda vref c srct1 srcb1 q1 qb1 model_arbiter_copy
xa2 vdda vref c srct2 srcb2 q2 qb2 model_arbiter_copy
xa3 vdda vref c srct3 srcb3 q3 qb3 model_arbiter_copy
xa4 vdda vref c srct4 srcb4 q4 qb4 model_arbiter_copy

.control
set num_threads=1

* The source leads of the four copies are bisected together, and each
* offset is the lead measured at its arbiter inputs, because the driving
* stages add skew of their own. Eleven halvings of 320 ps leave 0.16 ps.
* alter moves the edges without the reset that alterparam needs, which
* re-expanded the four copies in 6.5 s at every step.
op
let vhigh = v(vsup)
set level = "$&vhigh"
destroy all
let copies = 4
let steps  = 11
let low       = vector(copies) * 0 - 160e-12
let high      = vector(copies) * 0 + 160e-12
let lead_low  = vector(copies) * 0
let lead_high = vector(copies) * 0
let top_low   = vector(copies) * 0 - 1
let top_high  = vector(copies) * 0 - 1
let missing   = vector(copies) * 0
let source    = vector(copies) * 0
let measured  = vector(copies) * 0
let top       = vector(copies) * 0

let k = -2
while k < steps
  if k = -2
    let source = low
  else
    if k = -1
      let source = high
    else
      let source = 0.5 * (low + high)
    end
  end
  let j = 0
  while j < copies
    let copy = j + 1
    set c = "$&copy"
    let top_start = 300e-12 - source[j] / 2
    let top_end = top_start + 100e-12
    let bottom_start = 300e-12 + source[j] / 2
    let bottom_end = bottom_start + 100e-12
    alter vt{$c} pwl = [ 0 0 $&top_start 0 $&top_end $level ]
    alter vb{$c} pwl = [ 0 0 $&bottom_start 0 $&bottom_end $level ]
    let j = j + 1
  end
  save v(xa1.t2) v(xa1.b2) v(xa1.xarb.qi) v(xa1.xarb.qi_b) v(xa1.vreg)
  + v(xa2.t2) v(xa2.b2) v(xa2.xarb.qi) v(xa2.xarb.qi_b) v(xa2.vreg)
  + v(xa3.t2) v(xa3.b2) v(xa3.xarb.qi) v(xa3.xarb.qi_b) v(xa3.vreg)
  + v(xa4.t2) v(xa4.b2) v(xa4.xarb.qi) v(xa4.xarb.qi_b) v(xa4.vreg)
  tran 1p 3n 0 5p
  let last = length(time) - 1

  * Judge by the latch's own nodes at the end of the window, since the
  * filtered ports rest high while the latch is undecided.
  let j = 0
  while j < copies
    let copy = j + 1
    set c = "$&copy"
    let wave_vreg = v(xa{$c}.vreg)
    let wave_t = v(xa{$c}.t2)
    let wave_b = v(xa{$c}.b2)
    let latch_q = v(xa{$c}.xarb.qi)
    let latch_qb = v(xa{$c}.xarb.qi_b)
    let half = 0.5 * wave_vreg[0]
    let measured[j] = 0
    if (vecmax(wave_t) > half) & (vecmax(wave_b) > half)
      meas tran cross_t when wave_t=$&half rise=1
      meas tran cross_b when wave_b=$&half rise=1
      let measured[j] = cross_b - cross_t
    else
      let missing[j] = 1
    end
    let top[j] = latch_qb[last] gt latch_q[last]
    let j = j + 1
  end

  let j = 0
  while j < copies
    if k = -2
      let top_low[j] = top[j]
      let lead_low[j] = measured[j]
    else
      if k = -1
        let top_high[j] = top[j]
        let lead_high[j] = measured[j]
      else
        if top[j]
          let high[j] = source[j]
          let lead_high[j] = measured[j]
        else
          let low[j] = source[j]
          let lead_low[j] = measured[j]
        end
      end
    end
    let j = j + 1
  end
  let k = k + 1
  destroy all
end

* offsets, failing where the range does not bracket the flip
let j = 0
while j < copies
  let copy = j + 1
  set c = "$&copy"
  let offset = 0.5 * (lead_low[j] + lead_high[j]) * 1e12
  if (top_low[j] = 1) | (top_high[j] = 0) | (missing[j] = 1)
    let offset = 1000
  end
  echo "offset{$c}_ps = $&offset"
  let j = j + 1
end
rusage time
.endc
.end
