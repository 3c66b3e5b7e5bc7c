model_core stage differences of one core copy
* ----------------------------------------------------------------------
* model_core.sp  Stage differences of one core copy
* ----------------------------------------------------------------------
* guessrace/model_bench.py runs this deck with the corner's header and
* netlist placed after the title, and a seed of each deck's own.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------
vsup vsup  0    {vdd}
vagg vagg  vsup pulse(0 0 0 200p 200p 4.955n 10.309n)
rsup vagg  vdda 1
vref vrefs 0    1.0
rref vrefs vref 10k

* ----------------------------------------------------------------------
* One copy on a regulator of its own
* ----------------------------------------------------------------------
* Each deck holds one copy, because netlist expansion grows with the
* square of the copies (about 2 s for one and 40 s for four), and copies on one
* regulator would share its race droop.
iref vdda ibias 10u
xldo vdda vref ibias vreg vreg 0 gr_ldo

* launch at 1 ns
vl ln 0 pwl(0 0 1n 0 1.1n {vdd})
xbl ln 0 0 vdda vdda launch sky130_fd_sc_hd__buf_2

* challenge bits
vc0  cn0  0 0
vc1  cn1  0 0
vc2  cn2  0 0
vc3  cn3  0 0
vc4  cn4  0 0
vc5  cn5  0 0
vc6  cn6  0 0
vc7  cn7  0 0
vc8  cn8  0 0
vc9  cn9  0 0
vc10 cn10 0 0
vc11 cn11 0 0
vc12 cn12 0 0
vc13 cn13 0 0
vc14 cn14 0 0
vc15 cn15 0 0
xbc0  cn0  0 0 vdda vdda c0  sky130_fd_sc_hd__buf_2
xbc1  cn1  0 0 vdda vdda c1  sky130_fd_sc_hd__buf_2
xbc2  cn2  0 0 vdda vdda c2  sky130_fd_sc_hd__buf_2
xbc3  cn3  0 0 vdda vdda c3  sky130_fd_sc_hd__buf_2
xbc4  cn4  0 0 vdda vdda c4  sky130_fd_sc_hd__buf_2
xbc5  cn5  0 0 vdda vdda c5  sky130_fd_sc_hd__buf_2
xbc6  cn6  0 0 vdda vdda c6  sky130_fd_sc_hd__buf_2
xbc7  cn7  0 0 vdda vdda c7  sky130_fd_sc_hd__buf_2
xbc8  cn8  0 0 vdda vdda c8  sky130_fd_sc_hd__buf_2
xbc9  cn9  0 0 vdda vdda c9  sky130_fd_sc_hd__buf_2
xbc10 cn10 0 0 vdda vdda c10 sky130_fd_sc_hd__buf_2
xbc11 cn11 0 0 vdda vdda c11 sky130_fd_sc_hd__buf_2
xbc12 cn12 0 0 vdda vdda c12 sky130_fd_sc_hd__buf_2
xbc13 cn13 0 0 vdda vdda c13 sky130_fd_sc_hd__buf_2
xbc14 cn14 0 0 vdda vdda c14 sky130_fd_sc_hd__buf_2
xbc15 cn15 0 0 vdda vdda c15 sky130_fd_sc_hd__buf_2

* core, with the level shifters loading the latch as in gr_top
xcore launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 q q_b vreg 0 gr_core
xrsp q q_b resp resp_b vdda vreg 0 gr_rspup

* The default solver is kept. KLU is faster only for four copies, whose
* operating point the default solver found by slow gmin stepping.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Every path node is written out, and
* guessrace/model_bench.py takes the crossings at VREG/2 from the files.
* The stop is 1 ps off the step grid, to avoid a last step of a few ulps.
* A 10 ps step cap moved the node differences by 0.3 ps at most against
* a 2 ps cap, at a fifth of the CPU, against stage differences of 13 ps.
save v(vsup) v(vreg)
+ v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8) v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16)
+ v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6) v(xcore.b7) v(xcore.b8) v(xcore.b9) v(xcore.b10) v(xcore.b11) v(xcore.b12) v(xcore.b13) v(xcore.b14) v(xcore.b15) v(xcore.b16)

* all-zero
tran 1p 7.001n 0 10p
wrdata zero.txt all
let vhigh = v(vsup)[0]
set high = "$&vhigh"

* all-one
alter vc0  dc = $high
alter vc1  dc = $high
alter vc2  dc = $high
alter vc3  dc = $high
alter vc4  dc = $high
alter vc5  dc = $high
alter vc6  dc = $high
alter vc7  dc = $high
alter vc8  dc = $high
alter vc9  dc = $high
alter vc10 dc = $high
alter vc11 dc = $high
alter vc12 dc = $high
alter vc13 dc = $high
alter vc14 dc = $high
alter vc15 dc = $high
tran 1p 7.001n 0 10p
wrdata one.txt all

* mixed challenge 0xB2E5 (c0 first), never used by the fit
alter vc1  dc = 0
alter vc3  dc = 0
alter vc4  dc = 0
alter vc8  dc = 0
alter vc10 dc = 0
alter vc11 dc = 0
alter vc14 dc = 0
tran 1p 7.001n 0 10p
wrdata mixed.txt all
echo "mixed_challenge = 45797"
rusage time
.endc
.end
