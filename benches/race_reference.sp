race_reference race difference of one die against a VREF step
* ----------------------------------------------------------------------
* race_reference.sp  Race delta per mV of VREF and of VREG
* ----------------------------------------------------------------------
.include $ROOT/cells/gr_top.spice

* ----------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------
* raise = 1 lifts VREF by step_mv for the second race
.param reference = 1.0
.param step_mv   = 5
.param raise     = 0
vsup vsup  0    {vdd}
vagg vagg  vsup 0
rsup vagg  vdda 1
vref vrefs 0    {reference + raise * step_mv * 1e-3}
rref vrefs vref 10k
iref vdda  ibias 10u

* launch at 2 ns, once VREG has settled from the operating point
vl ln 0 pwl(0 0 2n 0 2.1n {vdd})
xbl ln 0 0 vdda vdda launch sky130_fd_sc_hd__buf_2

* all-zero challenge
vc cn 0 0
xbc cn 0 0 vdda vdda c sky130_fd_sc_hd__buf_2

xdut vdda 0 vref ibias launch c c c c c c c c c c c c c c c c resp resp_b gr_top

* KLU is faster here, as in path_skew, because the 2 ps step cap sets
* the time points.
.options klu

.control
set num_threads=1

let delta          = 1000
let level          = 0
let source         = 0
let nominal_delta  = 0
let nominal_level  = 0
let nominal_source = 0
let count          = 0

* The same die races twice from its operating point, at the nominal
* reference and one step above it. A missing edge reads as 1000 ps.
while count < 2
  if count = 1
    alterparam raise = 1
    reset
  end
  save v(vrefs) v(xdut.vreg) v(xdut.xcore.t16) v(xdut.xcore.b16)
  tran 1p 9.001n 0 2p
  let half_t16 = v(xdut.xcore.t16) - v(xdut.vreg) / 2
  let half_b16 = v(xdut.xcore.b16) - v(xdut.vreg) / 2
  let edge_t16 = 0
  let edge_b16 = 0
  meas tran edge_t16 when half_t16=0 rise=1 from=1.9n
  meas tran edge_b16 when half_b16=0 rise=1 from=1.9n
  meas tran vreg_launch find v(xdut.vreg) at=2n
  meas tran vref_launch find v(vrefs) at=2n
  let delta = 1000
  if edge_t16 > 1.9n & edge_b16 > 1.9n
    let delta = (edge_b16 - edge_t16) * 1e12
  end
  let level = vreg_launch
  let source = vref_launch
  if count = 0
    let nominal_delta  = delta
    let nominal_level  = level
    let nominal_source = source
  end
  let count = count + 1
end

* figures
let vref_step_mv      = (source - nominal_source) * 1e3
let vreg_step_mv      = (level - nominal_level) * 1e3
let shift_fs          = (delta - nominal_delta) * 1e3
let shift_fs_per_vref = shift_fs / vref_step_mv
let shift_fs_per_vreg = shift_fs / vreg_step_mv
echo "delta_ps = $&nominal_delta"
echo "delta_step_ps = $&delta"
echo "vreg_v = $&nominal_level"
echo "vref_step_mv = $&vref_step_mv"
echo "vreg_step_mv = $&vreg_step_mv"
echo "shift_fs_per_mv_vref = $&shift_fs_per_vref"
echo "shift_fs_per_mv_vreg = $&shift_fs_per_vreg"
.endc
.end
