arbiter mismatch offset by bisection on the input lead
* ----------------------------------------------------------------------
* arbiter_offset.sp  Arbiter offset, input lead at the flip
* ----------------------------------------------------------------------

* supply and references
vsup vsup 0 {vdd}
vagg vagg vsup pulse(0 0 0 200p 200p 4.955n 10.309n)
rsup vagg vdda 1
vref vrefs 0 1.0
rref vrefs vref 10k
iref vdda ibias 10u
xldo vdda vref ibias vreg vreg 0 gr_ldo

* race edges, split symmetrically about start
* lead > 0 sends the top edge first
.param lead  = 0
.param start = 300p
vt srct 0 pwl(0 0 {start-lead/2} 0 {start-lead/2+100p} {vdd})
vb srcb 0 pwl(0 0 {start+lead/2} 0 {start+lead/2+100p} {vdd})
xbt srct 0 0 vdda vdda dt sky130_fd_sc_hd__buf_2
xbb srcb 0 0 vdda vdda db sky130_fd_sc_hd__buf_2

* VREG-level drive
* One launch driver a path re-drives the VDDA edge on VREG, as in the
* core; each uses the output on its own side, the other stays open.
xlt dt t0 spare_t vreg 0 gr_launch
xlb db spare_b b0 vreg 0 gr_launch

* challenge bit held at pass
vc cn 0 0
xbc cn 0 0 vdda vdda c sky130_fd_sc_hd__buf_2

* two stages, the second drives the arbiter as the line does
xs1 t0 b0 c t1 b1 vreg 0 gr_stage
xs2 t1 b1 c t2 b2 vreg 0 gr_stage

* arbiter, response shifters and register inputs
xarb t2 b2 q q_b vreg 0 gr_arbiter
xrsp q q_b resp resp_b vdda vreg 0 gr_rspup
xrt  resp   0 0 vdda vdda rt sky130_fd_sc_hd__buf_2
xrb  resp_b 0 0 vdda vdda rb sky130_fd_sc_hd__buf_2

* KLU gives the same transient about a fifth faster (it is never used
* for .noise, which it breaks).
.options klu

.control
set num_threads=1

* The source lead is bisected, and the offset is the lead measured at
* the arbiter inputs, because the driving stages add skew of their own
* (up to 80 ps at ss_cold in 16 samples). The run keeps its mismatch
* draw across alterparam and reset. Eleven halvings of 320 ps leave
* 0.16 ps, a tenth of the offset sigma.
let low  = -160e-12
let high = 160e-12
let steps = 11
let top_at_low = -1
let top_at_high = -1
let lead_low = 0
let lead_high = 0
let missing = 0

* endpoints, then bisection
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
  alterparam lead = $&source
  reset
  save v(t2) v(b2) v(xarb.qi) v(xarb.qi_b) v(vreg)
  tran 1p 3n 0 2p
  meas tran vr find v(vreg) at=100p
  let half = 0.5 * vr
  let measured = 0
  if (vecmax(v(t2)) > half) & (vecmax(v(b2)) > half)
    meas tran cross_t when v(t2)=$&half rise=1
    meas tran cross_b when v(b2)=$&half rise=1
    let measured = cross_b - cross_t
  else
    let missing = 1
  end

  * Judge by the sign of qi_b - qi, the latch's own nodes, at the end
  * of the window. The filtered ports rest high while the latch is
  * undecided, which would read as a bottom win.
  let last = length(v(xarb.qi)) - 1
  let top = v(xarb.qi_b)[last] gt v(xarb.qi)[last]
  if k = -2
    let top_at_low = top
    let lead_low = measured
  else
    if k = -1
      let top_at_high = top
      let lead_high = measured
    else
      if top
        let high = source
        let lead_high = measured
      else
        let low = source
        let lead_low = measured
      end
    end
  end
  let k = k + 1
  destroy all
end

* figures, with a failing offset when the range does not bracket the flip
let offset = 0.5 * (lead_low + lead_high) * 1e12
let skew = (0.5 * (lead_low + lead_high) - 0.5 * (low + high)) * 1e12
if (top_at_low = 1) | (top_at_high = 0) | (missing = 1)
  let offset = 1000
end
echo "offset_ps = $&offset"
echo "drive_skew_ps = $&skew"
rusage time
.endc
.end
