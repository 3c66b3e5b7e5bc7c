* ----------------------------------------------------------------------
* gr_ldo.spice  Capacitor-less 1.4 V regulator for the race
* ----------------------------------------------------------------------
* VREG = VREF (R1 + R2) / R2 with R1:R2 = 2:5, so 1.4 V from 1.0 V.
* The divider hangs on sense, which the level above ties to vreg at
* the load; the loop-gain bench breaks the loop there.
* Widths come from design/ldo_size.py and the tt gm/ID tables.

.subckt gr_ldo vdda vref ibias vreg sense vss

* bias mirror, 10 uA in, tail 3x
* L = 1 um units at gm/ID 16 match the diode to the tail
xmb  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1.0 as=2.465 ad=2.465 ps=17.58 pd=17.58
xmt1 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1.0 as=2.465 ad=2.465 ps=17.58 pd=17.58
xmt2 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1.0 as=2.465 ad=2.465 ps=17.58 pd=17.58
xmt3 tail  ibias vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1.0 as=2.465 ad=2.465 ps=17.58 pd=17.58

* input pair, fb on the mirror side so the loop is negative
* gm/ID 19 at L = 0.5 um for gain with low offset
xm1 dm fb   tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
xm2 go vref tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58

* PMOS mirror load
* Minimum L sets the OTA gain near 12 and keeps the gate pole high. It
* also matches the pass device, so both gates track over the corners.
xm3 dm dm vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58
xm4 go dm vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58

* pass device, 60 uA at 0.22 V headroom at ss and 0 C
xmp vreg go vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* feedback divider, seven equal high-po units, also the minimum load
xr1 sense r1a vss sky130_fd_pr__res_high_po w=0.35 l=20
xr2 r1a   fb  vss sky130_fd_pr__res_high_po w=0.35 l=20
xr3 fb    r3a vss sky130_fd_pr__res_high_po w=0.35 l=20
xr4 r3a   r4a vss sky130_fd_pr__res_high_po w=0.35 l=20
xr5 r4a   r5a vss sky130_fd_pr__res_high_po w=0.35 l=20
xr6 r5a   r6a vss sky130_fd_pr__res_high_po w=0.35 l=20
xr7 r6a   vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* MOS decoupling, 10 x 500 um2 at 7.8 fF/um2 = 39 pF
* L = 10 um keeps the channel's series resistance near 8 ohm in all,
* which the quasi-static model does not show.
xc1  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc2  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc3  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc4  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc5  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc6  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc7  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc8  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc9  vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58
xc10 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 as=14.5 ad=14.5 ps=100.58 pd=100.58

* estimated wire loads
cw_go   go   vss 5f
cw_dm   dm   vss 3f
cw_fb   fb   vss 3f
cw_tail tail vss 3f

.ends gr_ldo
