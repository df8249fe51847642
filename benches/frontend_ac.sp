* Front end small-signal response
.option num_threads=1

* supply, mute and precharge
vdd vdd 0 {vdd}
vmute mute 0 0
vprecharge precharge 0 0

* differential source, 50 ohm a side, AC coupled
* The sine gives +-400 mV differential on the pads for the large-signal check.
vdrive_p drive_p 0 dc 0.9 ac 0.5 sin(0.9 0.4 5e6)
vdrive_n drive_n 0 dc 0.9 ac 0.5 180 sin(0.9 -0.4 5e6)
rsource_p drive_p line_p 50
rsource_n drive_n line_n 50
ccouple_p line_p padp 10n
ccouple_n line_n padn 10n

* pad and ESD
cpad_p padp 0 200f
cpad_n padn 0 200f

* front end
xbias bias_ctle bias_dac vdd 0 bias
xtermination padp padn mute precharge vdd 0 termination
xctle padp padn ctle_p ctle_n bias_ctle vdd 0 ctle

* six slicer inputs a side
cslicers_p ctle_p 0 60f
cslicers_n ctle_n 0 60f

* copy with the degeneration shorted, for the output pole
* It has its own supply so that power_mw counts only the front end.
vpole_supply pole_vdd 0 {vdd}
vpole_p pole_inp 0 dc {2*vdd/3} ac 0.5
vpole_n pole_inn 0 dc {2*vdd/3} ac 0.5 180
xctle_pole pole_inp pole_inn pole_outp pole_outn bias_ctle pole_vdd 0 ctle
cpole_slicers_p pole_outp 0 60f
cpole_slicers_n pole_outn 0 60f
cpole_short xctle_pole.source_p xctle_pole.source_n 1u

* copy of termination and CTLE driven at the pads, for the pad capacitance
* Its pads are held at the centre tap voltage, so no current flows at DC.
vcap_supply cap_vdd 0 {vdd}
vcap_p cap_padp 0 dc {2*vdd/3} ac 0.5
vcap_n cap_padn 0 dc {2*vdd/3} ac 0.5 180
xcap_termination cap_padp cap_padn mute precharge cap_vdd 0 termination
xcap_ctle cap_padp cap_padn cap_outp cap_outn bias_ctle cap_vdd 0 ctle
ccap_slicers_p cap_outp 0 60f
ccap_slicers_n cap_outn 0 60f

.control

* operating point, mute low
op
let supply_power_mw = -i(vdd)*@vdd[dc]*1e3
let output_cm = (v(ctle_p) + v(ctle_n))/2
let input_cm = (v(padp) + v(padn))/2
echo "power_mw = $&supply_power_mw"
echo "out_cm_v = $&output_cm"
echo "in_cm_v = $&input_cm"

* CTLE response from pads to output
ac dec 100 1e6 20e9
let gain = abs(v(ctle_p) - v(ctle_n))/abs(v(padp) - v(padn))
let gain_db = db(gain)
let dc_gain = gain_db[0]
let points = length(gain_db)
let peak_index = 0
let near_index = 0
let index = 0
while index < points
  if gain_db[index] > gain_db[peak_index]
    let peak_index = index
  end
  if abs(log10(frequency[index]/1e9)) < abs(log10(frequency[near_index]/1e9))
    let near_index = index
  end
  let index = index + 1
end
let peak_gain = gain_db[peak_index]
let peak_freq_ghz = real(frequency[peak_index])/1e9
let gain_1ghz = gain_db[near_index]
let peaking = gain_1ghz - dc_gain
echo "dc_gain_db = $&dc_gain"
echo "peak_gain_db = $&peak_gain"
echo "peak_freq_ghz = $&peak_freq_ghz"
echo "gain_1ghz_db = $&gain_1ghz"
echo "peaking_db = $&peaking"

* pad capacitance of termination and CTLE at 1 GHz, each pad
let pad_admittance_p = -i(vcap_p)/v(cap_padp)
let pad_admittance_n = -i(vcap_n)/v(cap_padn)
let pad_cap_p = imag(pad_admittance_p[near_index])/(2*3.14159265*real(frequency[near_index]))*1e15
let pad_cap_n = imag(pad_admittance_n[near_index])/(2*3.14159265*real(frequency[near_index]))*1e15
let pad_cap = pad_cap_p
if pad_cap_n > pad_cap_p
  let pad_cap = pad_cap_n
end
echo "pad_cap_p_ff = $&pad_cap_p"
echo "pad_cap_n_ff = $&pad_cap_n"
echo "pad_cap_ff = $&pad_cap"

* differential return loss at 1 GHz against 100 ohm, pads included
let line_current = (v(drive_p) - v(line_p))/50
let input_impedance = (v(padp) - v(padn))/line_current
let reflection = (input_impedance - 100)/(input_impedance + 100)
let return_loss = db(reflection[near_index])
echo "return_loss_db = $&return_loss"

* termination resistance at 1 MHz
let source_current = (v(drive_p) - v(line_p))/50
let rdiff = abs(v(padp) - v(padn))/abs(source_current)
let rdiff_ohm = rdiff[0]
echo "rdiff_ohm = $&rdiff_ohm"

* output pole, 3 dB below the shorted copy's gain at 10 MHz
let pole_gain = abs(v(pole_outp) - v(pole_outn))
let reference_index = 0
while frequency[reference_index] < 1e7
  let reference_index = reference_index + 1
end
let index = reference_index
while pole_gain[index] > pole_gain[reference_index]/sqrt(2)
  let index = index + 1
end
let output_pole_ghz = real(frequency[index])/1e9
echo "output_pole_ghz = $&output_pole_ghz"

* small-signal gain at 5 MHz for the large-signal check
let index = 0
while frequency[index] < 5e6
  let index = index + 1
end
let small_gain = gain[index]
set small_gain_value = $&small_gain

* large-signal gain at +-400 mV, second period of 5 MHz
tran 0.2n 400n 200n
let output_diff = v(ctle_p) - v(ctle_n)
let input_diff = v(padp) - v(padn)
let large_gain = (vecmax(output_diff) - vecmin(output_diff))/(vecmax(input_diff) - vecmin(input_diff))
let gain_error = 100*(large_gain/$small_gain_value - 1)
echo "gain_error_400mv_pct = $&gain_error"

* again with mute high and precharge low, as through calibration
alter vmute dc = @vdd[dc]
ac dec 10 1e6 1e7
let source_current = (v(drive_p) - v(line_p))/50
let rmute = abs(v(padp) - v(padn))/abs(source_current)
let rmute_ohm = rmute[0]
echo "rmute_ohm = $&rmute_ohm"
.endc
.end
