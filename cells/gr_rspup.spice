* ----------------------------------------------------------------------
* gr_rspup.spice  Response level shifters to VDDA
* ----------------------------------------------------------------------
* One identical shifter on each latch output, so q and q_b see equal
* loads. resp = !q and resp_b = !q_b, both low while the latch rests.

.subckt gr_rspup q q_b resp resp_b vdda vreg vss

* shifter on q
* input inverter on VREG makes the complement, Wp = 2 Wn (inverter table)
xqip qn  q   vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xqin qn  q   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* pull-downs see only 1.4 V of gate drive, so they are 2.4x the long PMOS
xqnd qx  q   vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xqnu qy  qn  vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xqpx qx  qy  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
xqpy qy  qx  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
* output inverter drives one register input
xqop resp qy vdda vdda sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xqon resp qy vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* shifter on q_b
xbip bn  q_b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xbin bn  q_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbnd bx  q_b vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xbnu by  bn  vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xbpx bx  by  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
xbpy by  bx  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
xbop resp_b by vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbon resp_b by vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* estimated wire loads
cw_qn qn vss 0.8f
cw_qx qx vss 0.8f
cw_qy qy vss 0.8f
cw_bn bn vss 0.8f
cw_bx bx vss 0.8f
cw_by by vss 0.8f

.ends gr_rspup
