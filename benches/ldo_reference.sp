Regulator transfer from VREF and VDDA to VREG, and the VREF range of the band
* ----------------------------------------------------------------------
* ldo_reference.sp  VREF and VDDA ripple to VREG, VREF DC range
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------
* gbias is the output conductance of the bias source to VDDA, zero by
* default as in the other benches. A 1e15 ohm resistor in its place made
* every operating point 3.6 times slower.
.param reference    = 1.0
.param bias_ua      = 10
.param bias_gout_us = 0
vsup  vsup  0    {vdd}
vagg  vagg  vsup 0 ac 0
rsup  vagg  vdda 1
vref  vrefs 0    {reference} ac 1
rref  vrefs vref 10k
iref  vdda  ibias {bias_ua * 1e-6}
gbias vdda  ibias vdda ibias {bias_gout_us * 1e-6}

* ----------------------------------------------------------------------
* Regulator and load
* ----------------------------------------------------------------------
xldo  vdda vref ibias vreg vreg 0 gr_ldo
iload vreg 0 dc 0

* ----------------------------------------------------------------------
* Line capacitance: core and response shifters, inputs held low
* ----------------------------------------------------------------------
vl    ln 0 0
xbl   ln 0 0 vdda vdda launch sky130_fd_sc_hd__buf_2
vc    cn 0 0
xbc   cn 0 0 vdda vdda c sky130_fd_sc_hd__buf_2
xcore launch c c c c c c c c c c c c c c c c q q_b vreg 0 gr_core
xrsp  q q_b resp resp_b vdda vreg 0 gr_rspup

.control
set num_threads=1
save v(vreg) v(vrefs)
set wr_singlescale
set wr_vecnames

let ref_low_gain   = 0
let ref_peak_gain  = 0
let ref_band_mhz   = 0
let ref_gain_97mhz = 0
let sup_low_gain   = 0
let sup_peak_gain  = 0
let sup_gain_97mhz = 0
let vref_low       = 0
let vref_high      = 10
let band_low       = 10
let band_high      = 0
let level          = 0
let nominal        = 0

foreach load 0 10u 25u 50u
  alter iload dc = $load
  op
  let level   = v(vreg)
  let nominal = v(vrefs)

  * VREF to VREG
  alter @vref[acmag] = 1
  alter @vagg[acmag] = 0
  ac dec 50 10 10g
  let gain   = mag(v(vreg))
  let freq   = real(frequency)
  let points = length(gain)
  wrdata ldo_reference_{$load}.txt gain

  * The band edge is the last point at or above 0.707 of the
  * low-frequency gain, and 97 MHz is read between its neighbours.
  let k      = 1
  let edge   = 0
  let top    = gain[0]
  let top_at = freq[0]
  let at_97  = 0
  while k < points
    if gain[k] ge 0.7071 * gain[0]
      let edge = freq[k]
    end
    if gain[k] > top
      let top    = gain[k]
      let top_at = freq[k]
    end
    if (freq[k-1] < 97e6) & (freq[k] ge 97e6)
      let share = ln(97e6/freq[k-1])/ln(freq[k]/freq[k-1])
      let at_97 = gain[k-1] + share*(gain[k] - gain[k-1])
    end
    let k = k + 1
  end
  let low_gain = gain[0]
  let edge_mhz = edge/1e6
  let top_mhz  = top_at/1e6
  echo "load $load A: VREF gain $&low_gain, peak $&top at $&top_mhz MHz, band $&edge_mhz MHz, $&at_97 at 97 MHz"
  if low_gain > ref_low_gain
    let ref_low_gain = low_gain
  end
  if top > ref_peak_gain
    let ref_peak_gain = top
  end
  if edge_mhz > ref_band_mhz
    let ref_band_mhz = edge_mhz
  end
  if at_97 > ref_gain_97mhz
    let ref_gain_97mhz = at_97
  end

  * VREF range of the 1.4 V +-2% band
  * VREG is linear in VREF over the band, so the ends come from the level
  * and the low-frequency gain, and are checked by op below.
  let lowest  = nominal + (1.372 - level)/low_gain
  let highest = nominal + (1.428 - level)/low_gain
  echo "load $load A: VREG $&level V, in band for VREF $&lowest to $&highest V"
  if lowest > vref_low
    let vref_low = lowest
  end
  if highest < vref_high
    let vref_high = highest
  end

  * VDDA to VREG
  alter @vref[acmag] = 0
  alter @vagg[acmag] = 1
  ac dec 50 10 10g
  let gain   = mag(v(vreg))
  let freq   = real(frequency)
  let points = length(gain)
  wrdata ldo_supply_{$load}.txt gain

  let k      = 1
  let top    = gain[0]
  let top_at = freq[0]
  let at_97  = 0
  while k < points
    if gain[k] > top
      let top    = gain[k]
      let top_at = freq[k]
    end
    if (freq[k-1] < 97e6) & (freq[k] ge 97e6)
      let share = ln(97e6/freq[k-1])/ln(freq[k]/freq[k-1])
      let at_97 = gain[k-1] + share*(gain[k] - gain[k-1])
    end
    let k = k + 1
  end
  let low_gain = gain[0]
  let top_mhz  = top_at/1e6
  echo "load $load A: VDDA gain $&low_gain, peak $&top at $&top_mhz MHz, $&at_97 at 97 MHz"
  if low_gain > sup_low_gain
    let sup_low_gain = low_gain
  end
  if top > sup_peak_gain
    let sup_peak_gain = top
  end
  if at_97 > sup_gain_97mhz
    let sup_gain_97mhz = at_97
  end
end

* range check at both ends, idle and at 50 uA
foreach load 0 50u
  alter iload dc = $load
  alter vref dc = $&vref_low
  op
  let level = v(vreg)
  if level < band_low
    let band_low = level
  end
  alter vref dc = $&vref_high
  op
  let level = v(vreg)
  if level > band_high
    let band_high = level
  end
end

echo "ref_low_gain = $&ref_low_gain"
echo "ref_peak_gain = $&ref_peak_gain"
echo "ref_band_mhz = $&ref_band_mhz"
echo "ref_gain_97mhz = $&ref_gain_97mhz"
echo "sup_low_gain = $&sup_low_gain"
echo "sup_peak_gain = $&sup_peak_gain"
echo "sup_gain_97mhz = $&sup_gain_97mhz"
echo "vref_low_v = $&vref_low"
echo "vref_high_v = $&vref_high"
echo "band_low_v = $&band_low"
echo "band_high_v = $&band_high"
.endc
.end
