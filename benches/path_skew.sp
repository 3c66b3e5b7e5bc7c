path_skew systematic path skew, all-zero and all-one challenges
* ----------------------------------------------------------------------
* path_skew.sp  Race delta with mismatch off, both challenges
* ----------------------------------------------------------------------
.include $ROOT/cells/gr_core.spice
.include $ROOT/cells/gr_top.spice

* supply, reference and bias
vsup vsup  0    {vdd}
vagg vagg  vsup pulse(0 0 0 200p 200p 4.955n 10.309n)
rsup vagg  vdda 1
vref vrefs 0    1.0
rref vrefs vref 10k
iref vdda  ibias 10u

* launch at 2 ns, once VREG has settled from the operating point
vl ln 0 pwl(0 0 2n 0 2.1n {vdd})
xbl ln 0 0 vdda vdda launch sky130_fd_sc_hd__buf_2

* challenge, low for the first race and high for the second
vc cn 0 0
xbc cn 0 0 vdda vdda c sky130_fd_sc_hd__buf_2

xdut vdda 0 vref ibias launch c c c c c c c c c c c c c c c c resp resp_b gr_top

* KLU gives the same transient about a fifth faster (it is never used
* for .noise, which it breaks).
.options klu

.control
set num_threads=1
save v(vsup) v(xdut.vreg) v(xdut.xcore.t16) v(xdut.xcore.b16)

* all-zero race
* The stop is 1 ps off the 2 ps grid that starts at the launch edge, to
* avoid a last step of a few ulps that ngspice rejects.
tran 1p 7.001n 0 2p
let vhigh    = v(vsup)[0]
let half_t16 = v(xdut.xcore.t16) - v(xdut.vreg) / 2
let half_b16 = v(xdut.xcore.b16) - v(xdut.vreg) / 2
* a failed measure keeps the value set here, which marks a missing edge
let zero_t16 = 0
let zero_b16 = 0
meas tran zero_t16 when half_t16=0 rise=1 from=1.9n
meas tran zero_b16 when half_b16=0 rise=1 from=1.9n
if zero_t16 > 1.9n & zero_b16 > 1.9n
  let zero_ps = (zero_b16 - zero_t16) * 1e12
else
  let zero_ps = 1000
end
set zero_text = "$&zero_ps"

* all-one race
alter vc dc = $&vhigh
tran 1p 7.001n 0 2p
let half_t16 = v(xdut.xcore.t16) - v(xdut.vreg) / 2
let half_b16 = v(xdut.xcore.b16) - v(xdut.vreg) / 2
let one_t16 = 0
let one_b16 = 0
meas tran one_t16 when half_t16=0 rise=1 from=1.9n
meas tran one_b16 when half_b16=0 rise=1 from=1.9n
if one_t16 > 1.9n & one_b16 > 1.9n
  let one_ps = (one_b16 - one_t16) * 1e12
else
  let one_ps = 1000
end

* figures
let zero_ps = $zero_text
let skew_ps = (abs(zero_ps) + abs(one_ps) + abs(abs(zero_ps) - abs(one_ps))) / 2
echo "skew_ps = $&skew_ps"
echo "skew_zero_ps = $&zero_ps"
echo "skew_one_ps = $&one_ps"
.endc
.end
