model_noise jitter estimate of one stage edge from .noise
* ----------------------------------------------------------------------
* model_noise.sp  Stage-edge jitter estimate from .noise
* ----------------------------------------------------------------------
* guessrace/model_bench.py runs this deck with the corner's header and
* netlist placed after the title. ngspice has no periodic noise
* analysis, so the jitter is the output noise of a stage held at its
* switching point over the slew of a real edge through the same stage.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, reference and bias
vsup vsup  0    {vdd}
rsup vsup  vdda 1
vref vrefs 0    1.0
rref vrefs vref 10k
iref vdda  ibias 10u
xldo vdda vref ibias vreg vreg 0 gr_ldo

* challenge bit held at pass
vc cn 0 0
xbc cn 0 0 vdda vdda c sky130_fd_sc_hd__buf_2

* stage held at its switching point, loaded by the next stage
vin hold 0 dc 0.7 ac 1
xsn hold hold c nt nb vreg 0 gr_stage
xln nt nb c nt2 nb2 vreg 0 gr_stage

* real edge through two stages into the same load
vl ln 0 pwl(0 0 1n 0 1.1n {vdd})
xbl ln 0 0 vdda vdda launch sky130_fd_sc_hd__buf_2
xlaunch launch t0 b0 vreg 0 gr_launch
xs1 t0 b0 c t1 b1 vreg 0 gr_stage
xs2 t1 b1 c t2 b2 vreg 0 gr_stage
xs3 t2 b2 c t3 b3 vreg 0 gr_stage

* KLU is never used here, because it breaks .noise.

.control
set num_threads=1

* switching point, where the stage output sits at VREG/2
* Values cross plots as strings, since every analysis makes a new plot.
op
let half = 0.5 * v(vreg)
set half = "$&half"
dc vin 0.3 1.1 1m
meas dc trip when v(nt)=$half fall=1
set trip = "$&trip"
alter vin dc = $trip
op
let offset_mv = (v(nt) - 0.5 * v(vreg)) * 1e3
echo "trip_v = $trip"
echo "trip_offset_mv = $&offset_mv"

* output noise there, 10 kHz to 100 GHz
noise v(nt) vin dec 10 10k 100g
let noise_uv = onoise_total * 1e6
set noise = "$&noise_uv"
echo "noise_uv = $noise"

* slew of the rising edge at the second stage output
tran 1p 3.001n 0 2p
let half_t2 = v(t2) - 0.5 * v(vreg)
let rate = deriv(half_t2)
meas tran slew find rate when half_t2=0 rise=1
let slew_v_ns = slew * 1e-9
let jitter_fs = $noise * 1e-6 / slew * 1e15
echo "slew_v_ns = $&slew_v_ns"
echo "jitter_fs = $&jitter_fs"
rusage time
.endc
.end
