arbiter decision time and regeneration, 5 ps and near-tie leads both ways
* ----------------------------------------------------------------------
* arbiter.sp  Arbiter resolve time and regeneration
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
* lead > 0 sends the top edge first, small sets the near-tie lead
.param lead  = 5p
.param small = 0.5p
.param start = 300p
vsmall small_level 0 {small}
rsmall small_level 0 1meg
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
* zero-volt ammeters carry the shifters' own supply currents
xarb t2 b2 q q_b vreg 0 gr_arbiter
vsd vdda vdda_rsp 0
vsr vreg vreg_rsp 0
xrsp q q_b resp resp_b vdda_rsp vreg_rsp 0 gr_rspup
xlt_reg resp   0 0 vdda vdda lt sky130_fd_sc_hd__buf_2
xlb_reg resp_b 0 0 vdda vdda lb sky130_fd_sc_hd__buf_2

* KLU gives the same transient about a fifth faster (it is never used
* for .noise, which it breaks).
.options klu

.control
set num_threads=1

* A race that is wrong, undecided or never starts reads as the whole
* window, so a broken arbiter fails its rows and never voids the run.
let window = 10n
let target = 5e-12
let scale = 1
let both = 0
let order = 0
let small_lead = 0.5e-12
let wanted = target
let sign = 1
let results = vector(4) * 0
let leads = vector(4) * 0
let shifts = vector(4) * 0
let missed = vector(4) * 0
let statics = vector(4) * 0

* lead calibration
* The source lead reaching the arbiter is scaled by the driver edges, so
* one race measures the ratio and every later lead is set through it.
save v(t2) v(b2) v(vreg) v(small_level)
tran 1p 1.4n 0 2p
let small_lead = v(small_level)[0]
meas tran vr find v(vreg) at=100p
let half = 0.5 * vr
if (vecmax(v(t2)) > half) & (vecmax(v(b2)) > half)
  meas tran cross_t when v(t2)=$&half rise=1
  meas tran cross_b when v(b2)=$&half rise=1
  let measured = cross_b - cross_t
  if measured > 1e-12
    let scale = target / measured
  end
end

* four races: 5 ps each way, then the near-tie lead each way
while order < 4
  let wanted = target
  if order > 1
    let wanted = small_lead
  end
  let sign = 1
  if (order = 1) | (order = 3)
    let sign = -1
  end
  let source = sign * wanted * scale
  alterparam lead = $&source
  reset
  save v(t2) v(b2) v(q) v(q_b) v(vreg) v(vdda) v(resp) v(resp_b) i(vsd) i(vsr)
  tran 1p 10.5n 0 2p
  meas tran vr find v(vreg) at=100p
  meas tran va find v(vdda) at=100p
  meas tran idd_won avg i(vsd) from=10n to=10.5n
  meas tran ireg_won avg i(vsr) from=10n to=10.5n
  let half = 0.5 * vr
  let lead = 0
  let resolve = window
  let shifted = window
  let answered = 0

  * resp and resp_b both above half the rail at any time point
  let high_both = (v(resp) gt 0.5 * va) * (v(resp_b) gt 0.5 * va)
  let both = both + mean(high_both) * length(high_both)

  if (vecmax(v(t2)) > half) & (vecmax(v(b2)) > half)
    meas tran cross_t when v(t2)=$&half rise=1
    meas tran cross_b when v(b2)=$&half rise=1
    let lead = sign * (cross_b - cross_t)
    let later = cross_b
    if cross_t > cross_b
      let later = cross_t
    end
    if sign > 0
      let won = (v(q) lt 0.1 * vr) * (v(q_b) gt 0.9 * vr)
      let out = (v(resp) gt 0.9 * va) * (v(resp_b) lt 0.1 * va)
    else
      let won = (v(q_b) lt 0.1 * vr) * (v(q) gt 0.9 * vr)
      let out = (v(resp_b) gt 0.9 * va) * (v(resp) lt 0.1 * va)
    end

    * a lead more than 10% off its target did not test that race
    let fair = (lead gt 0.9 * wanted) & (lead lt 1.1 * wanted)
    if (won[length(won) - 1] > 0.5) & (fair > 0.5)
      meas tran decided when won=0.5 rise=last
      let resolve = decided - later
    end
    if (out[length(out) - 1] > 0.5) & (fair > 0.5)
      meas tran settled when out=0.5 rise=last
      let shifted = settled - later
      let answered = 1
    end
  end
  let results[order] = resolve
  let leads[order] = lead
  let shifts[order] = shifted
  let missed[order] = 1 - answered
  let statics[order] = abs(idd_won) + abs(ireg_won)
  destroy all
  let order = order + 1
end

* figures
* A decision before the later input crossing reads as zero, not as a
* negative time.
let worst = vecmax(results[0,1])
if worst < 0
  let worst = 0
end
let near_tie = vecmax(shifts[2,3])
let clear = vecmax(shifts[0,1])
let decades = log10(target / small_lead)
let growth = (near_tie - clear) / decades

* A dead latch reads the whole window in both races and so shows no
* growth at all. Any race without its right answer therefore sets the
* growth to the window as well.
if vecmax(missed) > 0
  let growth = window
end

let resolve_ns   = worst * 1e9
let resp_ns      = clear * 1e9
let resp_tie_ns  = near_tie * 1e9
let growth_ns    = growth * 1e9
let top_ns       = results[0] * 1e9
let bottom_ns    = results[1] * 1e9
let lead_top     = leads[0] * 1e12
let lead_bottom  = leads[1] * 1e12
let tie_top      = leads[2] * 1e12
let tie_bottom   = leads[3] * 1e12
let static_na    = vecmax(statics) * 1e9
echo "lead_top_ps = $&lead_top"
echo "lead_bottom_ps = $&lead_bottom"
echo "tie_lead_top_ps = $&tie_top"
echo "tie_lead_bottom_ps = $&tie_bottom"
echo "resolve_top_ns = $&top_ns"
echo "resolve_bottom_ns = $&bottom_ns"
echo "resolve_ns = $&resolve_ns"
echo "resp_ns = $&resp_ns"
echo "resp_tie_ns = $&resp_tie_ns"
echo "growth_ns_decade = $&growth_ns"
echo "both_asserted = $&both"
echo "rspup_static_na = $&static_na"
rusage time
.endc
.end
