arbiter decision time for a 5 ps lead in both orders
* ----------------------------------------------------------------------
* arbiter.sp  Arbiter resolve time, 5 ps lead each way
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
.param lead  = 5p
.param start = 200p
vt srct 0 pwl(0 0 {start-lead/2} 0 {start-lead/2+100p} {vdd})
vb srcb 0 pwl(0 0 {start+lead/2} 0 {start+lead/2+100p} {vdd})
xbt srct 0 0 vdda vdda t0 sky130_fd_sc_hd__buf_2
xbb srcb 0 0 vdda vdda b0 sky130_fd_sc_hd__buf_2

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
xlt  resp   0 0 vdda vdda lt sky130_fd_sc_hd__buf_2
xlb  resp_b 0 0 vdda vdda lb sky130_fd_sc_hd__buf_2

* KLU gives the same transient about a fifth faster (it is never used
* for .noise, which it breaks).
.options klu

.control
set num_threads=1

* A race that is wrong, undecided or never starts reads as the whole
* window, so a broken arbiter fails its row and never voids the run.
let window = 10n
let target = 5e-12
let source = target
let negative = -target

* lead calibration
* The first stage passes VDDA-level edges and trims 10 to 20% off the
* lead, so the source lead is scaled once for 5 ps at the arbiter.
save v(t2) v(b2) v(vreg)
tran 1p 1.2n 0 2p
meas tran vr find v(vreg) at=100p
let half = 0.5 * vr
if (vecmax(v(t2)) > half) & (vecmax(v(b2)) > half)
  meas tran cross_t when v(t2)=$&half rise=1
  meas tran cross_b when v(b2)=$&half rise=1
  let measured = cross_b - cross_t
  if measured > 1e-12
    let source = target * target / measured
  end
end
let negative = -source

* race with the top leading
alterparam lead = $&source
reset
save v(t2) v(b2) v(q) v(q_b) v(vreg) v(vdda) v(resp) v(resp_b) i(vsd) i(vsr)
tran 1p 10.5n 0 2p
meas tran vr find v(vreg) at=100p
meas tran va find v(vdda) at=100p
meas tran idd_rest avg i(vsd) from=50p to=150p
meas tran ireg_rest avg i(vsr) from=50p to=150p
meas tran idd_won avg i(vsd) from=10n to=10.5n
meas tran ireg_won avg i(vsr) from=10n to=10.5n
let half = 0.5 * vr
let lead = 0
let resolve = window
let shifted = window
if (vecmax(v(t2)) > half) & (vecmax(v(b2)) > half)
  meas tran cross_t when v(t2)=$&half rise=1
  meas tran cross_b when v(b2)=$&half rise=1
  let lead = (cross_b - cross_t) * 1e12
  let later = cross_b
  if cross_t > cross_b
    let later = cross_t
  end
  let won = (v(q) lt 0.1 * vr) * (v(q_b) gt 0.9 * vr)
  * a lead outside 4.5 to 5.5 ps at the arbiter did not test a 5 ps race
  let fair = (lead gt 4.5) & (lead lt 5.5)
  if (won[length(won) - 1] > 0.5) & (fair > 0.5)
    meas tran decided when won=0.5 rise=last
    let resolve = decided - later
  end
  let out = (v(resp) gt 0.9 * va) * (v(resp_b) lt 0.1 * va)
  if out[length(out) - 1] > 0.5
    meas tran settled when out=0.5 rise=last
    let shifted = settled - later
  end
end
set lead_top = "$&lead"
set resolve_top = "$&resolve"
set shifted_top = "$&shifted"
let static_rest = abs(idd_rest) + abs(ireg_rest)
let static_top = abs(idd_won) + abs(ireg_won)
set static_rest = "$&static_rest"
set static_top = "$&static_top"
set vreg_top = "$&vr"

* race with the bottom leading
alterparam lead = $&negative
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
if (vecmax(v(t2)) > half) & (vecmax(v(b2)) > half)
  meas tran cross_t when v(t2)=$&half rise=1
  meas tran cross_b when v(b2)=$&half rise=1
  let lead = (cross_t - cross_b) * 1e12
  let later = cross_b
  if cross_t > cross_b
    let later = cross_t
  end
  let won = (v(q_b) lt 0.1 * vr) * (v(q) gt 0.9 * vr)
  let fair = (lead gt 4.5) & (lead lt 5.5)
  if (won[length(won) - 1] > 0.5) & (fair > 0.5)
    meas tran decided when won=0.5 rise=last
    let resolve = decided - later
  end
  let out = (v(resp_b) gt 0.9 * va) * (v(resp) lt 0.1 * va)
  if out[length(out) - 1] > 0.5
    meas tran settled when out=0.5 rise=last
    let shifted = settled - later
  end
end
set lead_bottom = "$&lead"
set resolve_bottom = "$&resolve"
set shifted_bottom = "$&shifted"
let static_bottom = abs(idd_won) + abs(ireg_won)
set static_bottom = "$&static_bottom"

* figures
* A decision before the later input crossing reads as zero, not as a
* negative time.
let worst = $resolve_top
if $resolve_bottom > worst
  let worst = $resolve_bottom
end
if worst < 0
  let worst = 0
end
let response = $shifted_top
if $shifted_bottom > response
  let response = $shifted_bottom
end
let static = $static_rest
if $static_top > static
  let static = $static_top
end
if $static_bottom > static
  let static = $static_bottom
end
let top_ns      = $resolve_top * 1e9
let bottom_ns   = $resolve_bottom * 1e9
let worst_ns    = worst * 1e9
let response_ns = response * 1e9
let static_na   = static * 1e9
let rest_na     = $static_rest * 1e9
let top_na      = $static_top * 1e9
let bottom_na   = $static_bottom * 1e9
let source_ps   = source * 1e12
echo "vreg_v = $vreg_top"
echo "source_lead_ps = $&source_ps"
echo "lead_top_ps = $lead_top"
echo "lead_bottom_ps = $lead_bottom"
echo "resolve_top_ns = $&top_ns"
echo "resolve_bottom_ns = $&bottom_ns"
echo "resolve_ns = $&worst_ns"
echo "resp_ns = $&response_ns"
echo "rspup_rest_na = $&rest_na"
echo "rspup_q_low_na = $&top_na"
echo "rspup_qb_low_na = $&bottom_na"
echo "rspup_static_na = $&static_na"
rusage time
.endc
.end
