* ----------------------------------------------------------------------
* gr_arbiter.spice  NAND SR-latch arbiter
* ----------------------------------------------------------------------
* Both inputs idle low and both outputs high. The first input to rise
* pulls its own output low: in_t first gives q = 0.
*
* The offset comes from the NMOS stacks. At tt the decision moves
* 0.09 ps per mV of input-device Vt, 0.05 ps per mV of feedback-device
* Vt and under 0.01 ps per mV for either PMOS (arbiter_sensitivity.py).

.subckt gr_arbiter in_t in_b q q_b vreg vss

* NAND on in_t, q = !(in_t & q_b)
* input PMOS is off before the decision and only holds q at rest
xqpi q   in_t vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* feedback PMOS sets the latch gain; at 0.42 um a 5 ps race took twice as long at ss_cold
xqpf q   q_b  vreg vreg sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* input NMOS next to the output senses near VREG/2, so driver slew matters least
* Vt sigma 8.3 mV (kit Pelgrom term, geometry factor 1.67)
* 5.3 fF of input charge with its wire, against 8.6 fF into a gr_stage
xqni q   in_t nq   vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 as=0.87  ad=0.87  ps=6.58 pd=6.58
* feedback NMOS as wide as the input one; at 2 um the offset grew by a tenth
xqnf nq  q_b  vss  vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 as=0.87  ad=0.87  ps=6.58 pd=6.58

* NAND on in_b, q_b = !(in_b & q)
xbpi q_b in_b vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbpf q_b q    vreg vreg sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xbni q_b in_b nb   vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 as=0.87  ad=0.87  ps=6.58 pd=6.58
xbnf nb  q    vss  vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 as=0.87  ad=0.87  ps=6.58 pd=6.58

* estimated wire loads
cw_it in_t vss 0.5f
cw_ib in_b vss 0.5f
cw_q  q    vss 1.5f
cw_qb q_b  vss 1.5f
cw_nq nq   vss 0.3f
cw_nb nb   vss 0.3f

.ends gr_arbiter
