Regulator loop gain by Tian's probe over the DC load points
* ----------------------------------------------------------------------
* ldo_loop.sp  Regulator phase margin from idle to 50 uA
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------
vsup vsup 0    {vdd}
vagg vagg vsup 0
rsup vagg vdda 1
vref vrefs 0   1.0
rref vrefs vref 10k
.param bias_ua = 10
iref vdda ibias {bias_ua * 1e-6}

* ----------------------------------------------------------------------
* Regulator, probe and load
* ----------------------------------------------------------------------
* The loop is broken between vreg and sense: vprobe carries the voltage
* injection and iprobe the current injection into sense.
xldo   vdda vref ibias vreg sense 0 gr_ldo
vprobe vreg sense dc 0 ac 1
iprobe 0    sense dc 0 ac 0
iload  vreg 0     dc 0

* ----------------------------------------------------------------------
* Line capacitance: core and response shifters, inputs held low
* ----------------------------------------------------------------------
vl   ln 0 0
xbl  ln 0 0 vdda vdda launch sky130_fd_sc_hd__buf_2
vc   cn 0 0
xbc  cn 0 0 vdda vdda c sky130_fd_sc_hd__buf_2
xcore launch c c c c c c c c c c c c c c c c q q_b vreg 0 gr_core
xrsp  q q_b resp resp_b vdda vreg 0 gr_rspup

.control
set num_threads=1
save v(vreg) v(sense) i(vprobe)
set wr_singlescale
set wr_vecnames

let worst_pm  = 1000
let worst_ugf = 0
let worst_dc  = 0
let vreg_low  = 10
let vreg_high = 0

foreach load 0 10u 25u 50u
  alter iload dc = $load

  * regulated level, loop closed at DC through vprobe
  op
  let level = v(vreg)
  if level < vreg_low
    let vreg_low = level
  end
  if level > vreg_high
    let vreg_high = level
  end

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 50 10 10g
  set voltage_plot = $curplot

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 10 10g

  * Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2),
  * with Tv = -v(vreg)/v(sense) from the first run and
  * Ti = -i(vprobe)/(i(vprobe) + 1) from the second
  let tv    = -{$voltage_plot}.v(vreg)/{$voltage_plot}.v(sense)
  let ti    = -i(vprobe)/(i(vprobe) + 1)
  let loop  = (tv*ti - 1)/(tv + ti + 2)
  let gain  = db(loop)
  let phase = 180/pi*cph(loop)
  let freq  = real(frequency)

  * curve for the datasheet (doc/plots.py), one file a load point
  wrdata ldo_loop_{$load}.txt gain phase

  * first fall through 0 dB, interpolated in log frequency
  * A loop that starts below 0 dB, has positive feedback or gives a
  * non-finite margin keeps pm = 0.
  let points = length(gain)
  let dc  = gain[0]
  let pm  = 0
  let ugf = 0
  if (dc > 0) & (abs(phase[0]) < 90)
    let k = 1
    while k < points
      if gain[k] <= 0
        let share  = gain[k-1]/(gain[k-1] - gain[k])
        let margin = 180 + phase[k-1] + share*(phase[k] - phase[k-1])
        if (margin > -360) & (margin < 360)
          let pm  = margin
          let ugf = freq[k-1]*exp(share*ln(freq[k]/freq[k-1]))
        end
        break
      end
      let k = k + 1
    end
  end

  let ugf_mhz = ugf/1e6
  echo "load $load A: phase margin $&pm deg, crossover $&ugf_mhz MHz, dc gain $&dc dB"
  if pm < worst_pm
    let worst_pm  = pm
    let worst_ugf = ugf_mhz
    let worst_dc  = dc
  end
end

echo "pm_deg = $&worst_pm"
echo "ugf_mhz = $&worst_ugf"
echo "dc_gain_db = $&worst_dc"
echo "vreg_low_v = $&vreg_low"
echo "vreg_high_v = $&vreg_high"
.endc
.end
