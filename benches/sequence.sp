sequence: challenge logic driving the whole circuit, 16 responses at 20 MHz
* ----------------------------------------------------------------------
* sequence.sp  Challenge logic driving the whole circuit
* ----------------------------------------------------------------------
.include $ROOT/cells/gr_top.spice

* ----------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------
vsup  vsup 0    {vdd}
vagg  vagg vsup pulse(-25m 25m 0 200p 200p 4.9545n 10.309n)
rsup  vagg vdda 1

vref  vref_source 0 1.0
rref  vref_source vref 10k
ibias vdda ibias 10u

* supply level read-back for the control section
vlevel level 0 {vdd}
rlevel level 0 1meg

* ----------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------
* Two clock edges fall within the reset and 234 follow its release: two
* for the logic's reset synchroniser, the 200-clock hold and sixteen
* responses of two clocks each. The clock then stops, so logic that
* holds longer captures fewer than sixteen responses.
.param period = 50n
.param edges  = 236
vclk clk 0 pulse(0 {vdd} {period/2} 200p 200p {period/2 - 200p} {period} {edges})
vrst rst 0 pwl(0 0 112.5n 0 112.7n {vdd})

* ----------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------
* The bridges and d_cosim default to 1 ns delays. They are set near a
* kit flip-flop's clock-to-output and the stimulus edges of the other
* whole-circuit benches instead.
aclock [clk rst resp_in] [clk_d rst_d resp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* vectors are passed most significant bit first
aseq [clk_d rst_d resp_d]
+ [launch_d
+  c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+  r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d] gr_seq
.model gr_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gr_seq.vvp"] delay=300p

adrive [launch_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d c12_d c13_d c14_d c15_d]
+ [lin cin0 cin1 cin2 cin3 cin4 cin5 cin6 cin7 cin8 cin9 cin10 cin11 cin12 cin13 cin14 cin15] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ----------------------------------------------------------------------
* Kit drivers on the aggressed rail
* ----------------------------------------------------------------------
xblaunch lin   0 0 vdda vdda launch sky130_fd_sc_hd__buf_2
xbc0     cin0  0 0 vdda vdda c0     sky130_fd_sc_hd__buf_1
xbc1     cin1  0 0 vdda vdda c1     sky130_fd_sc_hd__buf_1
xbc2     cin2  0 0 vdda vdda c2     sky130_fd_sc_hd__buf_1
xbc3     cin3  0 0 vdda vdda c3     sky130_fd_sc_hd__buf_1
xbc4     cin4  0 0 vdda vdda c4     sky130_fd_sc_hd__buf_1
xbc5     cin5  0 0 vdda vdda c5     sky130_fd_sc_hd__buf_1
xbc6     cin6  0 0 vdda vdda c6     sky130_fd_sc_hd__buf_1
xbc7     cin7  0 0 vdda vdda c7     sky130_fd_sc_hd__buf_1
xbc8     cin8  0 0 vdda vdda c8     sky130_fd_sc_hd__buf_1
xbc9     cin9  0 0 vdda vdda c9     sky130_fd_sc_hd__buf_1
xbc10    cin10 0 0 vdda vdda c10    sky130_fd_sc_hd__buf_1
xbc11    cin11 0 0 vdda vdda c11    sky130_fd_sc_hd__buf_1
xbc12    cin12 0 0 vdda vdda c12    sky130_fd_sc_hd__buf_1
xbc13    cin13 0 0 vdda vdda c13    sky130_fd_sc_hd__buf_1
xbc14    cin14 0 0 vdda vdda c14    sky130_fd_sc_hd__buf_1
xbc15    cin15 0 0 vdda vdda c15    sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------
* Device and response return
* ----------------------------------------------------------------------
xdut vdda 0 vref ibias launch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 resp resp_b gr_top

* RESP_B gets the same kit buffer as RESP, so both pins see equal loads
xbresp   resp   0 0 vdda vdda resp_in   sky130_fd_sc_hd__buf_1
xbresp_b resp_b 0 0 vdda vdda resp_b_in sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------
* Read-back of the register and the challenge
* ----------------------------------------------------------------------
* Each register bit becomes one base-3 digit (0, 1 for unknown, 2 for
* one), eight bits a word, so that an echoed value stays exact in six
* digits. The challenge pins are thresholded at half the supply.
ashow [r0_d r1_d r2_d r3_d r4_d r5_d r6_d r7_d r8_d r9_d r10_d r11_d r12_d r13_d r14_d r15_d]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15] to_digit
.model to_digit dac_bridge out_low=0 out_high=2 out_undef=1 t_rise=100p t_fall=100p
bword_low  word_low  0 v = v(r0) + 3*v(r1) + 9*v(r2) + 27*v(r3) + 81*v(r4) + 243*v(r5) + 729*v(r6) + 2187*v(r7)
bword_high word_high 0 v = v(r8) + 3*v(r9) + 9*v(r10) + 27*v(r11) + 81*v(r12) + 243*v(r13) + 729*v(r14) + 2187*v(r15)

bchal_low  chal_low  0 v = u(v(c0)-{vdd/2}) + 2*u(v(c1)-{vdd/2}) + 4*u(v(c2)-{vdd/2}) + 8*u(v(c3)-{vdd/2})
+ + 16*u(v(c4)-{vdd/2}) + 32*u(v(c5)-{vdd/2}) + 64*u(v(c6)-{vdd/2}) + 128*u(v(c7)-{vdd/2})
bchal_high chal_high 0 v = u(v(c8)-{vdd/2}) + 2*u(v(c9)-{vdd/2}) + 4*u(v(c10)-{vdd/2}) + 8*u(v(c11)-{vdd/2})
+ + 16*u(v(c12)-{vdd/2}) + 32*u(v(c13)-{vdd/2}) + 64*u(v(c14)-{vdd/2}) + 128*u(v(c15)-{vdd/2})

.control
set num_threads=1

* ngspice lowers trtol to 1 for the whole circuit once it holds XSPICE
* devices, which cost this run 1.4 times the CPU. xtrtol keeps the
* default of 7 that the other whole-circuit benches run at.
set xtrtol=7
save v(clk) v(rst) v(launch) v(resp) v(resp_b) v(vdda) v(xdut.vreg) v(level) v(word_low) v(word_high) v(chal_low) v(chal_high)
tran 50p 11.81u 0 1n

* ----------------------------------------------------------------------
* One record a clock edge
* ----------------------------------------------------------------------
* RESP, RESP_B, reset and VDDA are read at the clock edge, LAUNCH, the
* register and the challenge half a period after it.
meas tran vd find v(level) at=0
let threshold = vd / 2
meas tran vreg_v find v(xdut.vreg) at=10u
echo "# sequence edge INDEX TIME_NS RST_N LAUNCH RESP RESP_B VDDA WORD_LOW WORD_HIGH CHAL_LOW CHAL_HIGH" > sequence.txt
let n = 1
while n <= 236
  meas tran tedge when v(clk)=$&threshold rise=$&n
  let tmid = tedge + 25e-9
  let tns = tedge * 1e9
  meas tran rst_n find v(rst) at=$&tedge
  meas tran vresp find v(resp) at=$&tedge
  meas tran vresp_b find v(resp_b) at=$&tedge
  meas tran vdda_edge find v(vdda) at=$&tedge
  meas tran vlaunch find v(launch) at=$&tmid
  meas tran wlow find v(word_low) at=$&tmid
  meas tran whigh find v(word_high) at=$&tmid
  meas tran clow find v(chal_low) at=$&tmid
  meas tran chigh find v(chal_high) at=$&tmid
  echo "edge $&n $&tns $&rst_n $&vlaunch $&vresp $&vresp_b $&vdda_edge $&wlow $&whigh $&clow $&chigh" >> sequence.txt
  let n = n + 1
end
.endc
.end
