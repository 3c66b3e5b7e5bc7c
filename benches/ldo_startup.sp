Regulator start-up from a VDDA ramp into the 1.4 V band
* ----------------------------------------------------------------------
* ldo_startup.sp  Time for VREG to settle after power-up
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply ramp, reference and bias
* ----------------------------------------------------------------------
* VDDA rises from 0 to {vdd} in 1 us from 0.2 us. The bias current
* follows the same ramp, since no bench source can give current before
* its rail exists, while VREF is present from the start.
vsup vsup 0    pwl(0 0 0.2u 0 1.2u {vdd})
vagg vagg vsup 0
rsup vagg vdda 1
vref vrefs 0   1.0
rref vrefs vref 10k
.param bias_ua = 10
iref vdda ibias pwl(0 0 0.2u 0 1.2u {bias_ua * 1e-6})

* ----------------------------------------------------------------------
* Regulator and line, launch idle
* ----------------------------------------------------------------------
xldo  vdda vref ibias vreg vreg 0 gr_ldo
vl    ln 0 0
xbl   ln 0 0 vdda vdda launch sky130_fd_sc_hd__buf_2
vc    cn 0 0
xbc   cn 0 0 vdda vdda c sky130_fd_sc_hd__buf_2
xcore launch c c c c c c c c c c c c c c c c q q_b vreg 0 gr_core
xrsp  q q_b resp resp_b vdda vreg 0 gr_rspup

.control
set num_threads=1
save v(vreg) v(vdda)
tran 10n 20.2u 0 10n

* curve for the datasheet (doc/plots.py)
set wr_singlescale
set wr_vecnames
wrdata ldo_startup.txt v(vdda) v(vreg)

* last time outside 1.372 to 1.428 V
* A VREG that ends outside the band makes this the end of the window,
* so a regulator stuck at 0 V or at the rail reads the whole 20 us.
let outside  = (v(vreg) lt 1.372) | (v(vreg) gt 1.428)
let last_out = vecmax(time*outside)
let settle   = (last_out - 0.2u)/1u
if settle > 20
  let settle = 20
end
if settle < 0
  let settle = 20
end

let final = v(vreg)[length(time) - 1]
echo "settle_us = $&settle"
echo "vreg_final_v = $&final"
.endc
.end
