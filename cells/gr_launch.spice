* ----------------------------------------------------------------------
* gr_launch.spice  Symmetric launch driver into both paths
* ----------------------------------------------------------------------

.subckt gr_launch launch in_t in_b vreg vss

* input inverter on VREG
* LAUNCH arrives at VDDA levels; only this gate sees the 1.8 V rail
xinp n1 launch vreg vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62
xinn n1 launch vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.10 pd=3.10

* split driver
* Wp = 2 Wn balances the edges (inverter table), taper about 2 a stage
xdrp n2 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 as=1.462 ad=1.462 ps=10.66 pd=10.66
xdrn n2 n1 vss  vss  sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62

* matched buffers
* Their mismatch biases every challenge alike, so they are 4x and 8x
* minimum; an 8x output stage still leaves the split under 0.2 ns.
xt1p t1   n2 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.30 pd=7.30
xt1n t1   n2 vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xt2p in_t t1 vreg vreg sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
xt2n in_t t1 vss  vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.30 pd=7.30
xb1p b1   n2 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.30 pd=7.30
xb1n b1   n2 vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xb2p in_b b1 vreg vreg sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02
xb2n in_b b1 vss  vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.30 pd=7.30

* estimated wire loads
cw_n1 n1 vss 1.0f
cw_n2 n2 vss 2.0f
cw_t1 t1 vss 1.0f
cw_b1 b1 vss 1.0f

.ends gr_launch
