* ----------------------------------------------------------------------
* gr_top.spice  Whole arbiter PUF, regulator to response pins
* ----------------------------------------------------------------------

.subckt gr_top vdda vss vref ibias launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 resp resp_b
xldo  vdda vref ibias vreg vreg vss gr_ldo
xcore launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 q q_b vreg vss gr_core
xrsp  q q_b resp resp_b vdda vreg vss gr_rspup
.ends gr_top
