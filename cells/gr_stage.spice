* ----------------------------------------------------------------------
* gr_stage.spice  Switch-box stage, pass or cross on c
* ----------------------------------------------------------------------
* c = 0 passes (in_t to out_t), c = 1 crosses (in_t to out_b).
* Both multiplexers are inverting, so the edge polarity alternates from
* stage to stage.

.subckt gr_stage in_t in_b c out_t out_b vreg vss

* select inverters on VREG
* minimum size, since they are static through the race
* c arrives at VDDA levels; the PMOS gate then sits 0.4 V above its source
xsp_n s_b c   vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsn_n s_b c   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsp_p s   s_b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xsn_p s   s_b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* top multiplexer, m_t = c ? in_b : in_t
* The NMOS stays minimum to keep its Vt mismatch, the PUF signal. It cuts
* off near 0.6 V on a rising edge and the PMOS finishes the swing, so the
* PMOS is 2x minimum (stage delay table).
xtpn in_t s_b m_t vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xtpp in_t s   m_t vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xtcn in_b s   m_t vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xtcp in_b s_b m_t vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* bottom multiplexer, m_b = c ? in_t : in_b
xbpn in_b s_b m_b vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbpp in_b s   m_b vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xbcn in_t s   m_b vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbcp in_t s_b m_b vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* output inverters
* within 1% of the fastest stage in the stage delay table, rise and fall
* within 1 ps of each other
xotp out_t m_t vreg vreg sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.548 ad=0.548 ps=4.36 pd=4.36
xotn out_t m_t vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.10 pd=3.10
xobp out_b m_b vreg vreg sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.548 ad=0.548 ps=4.36 pd=4.36
xobn out_b m_b vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.10 pd=3.10

* estimated wire loads
* about 6 um of met1 a net in a 5 um x 8 um stage; both paths alike
cw_mt  m_t   vss 0.8f
cw_mb  m_b   vss 0.8f
cw_ot  out_t vss 1.2f
cw_ob  out_b vss 1.2f
cw_s   s     vss 1.0f
cw_sb  s_b   vss 1.0f

.ends gr_stage
