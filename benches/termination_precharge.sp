* Termination precharge from cold pads
.option num_threads=1

* supply, mute and precharge, muted from the start and precharged for the sequencer's 6 us
vdd vdd 0 {vdd}
vmute mute 0 {vdd}
vprecharge precharge 0 pwl(0 {vdd} 6u {vdd} 6.01u 0)

* bench driver at its common mode, 50 ohm a side
vdrive_p drive_p 0 0.9
vdrive_n drive_n 0 0.9
rsource_p drive_p line_p 50
rsource_n drive_n line_n 50

* AC coupling, charged to the driver common mode with the pads at 0 V
ccouple_p line_p padp 10n
ccouple_n line_n padn 10n
cpad_p padp 0 200f
cpad_n padn 0 200f

xtermination padp padn mute precharge vdd 0 termination

.ic v(line_p)=0.9 v(line_n)=0.9 v(padp)=0 v(padn)=0
.tran 10n 30u uic

.control
run

* end of the precharge step
let input_cm = (v(padp) + v(padn))/2
let points = length(input_cm)
let step_end = 0
while time[step_end] < 5.9u
  let step_end = step_end + 1
end
let step_cm = input_cm[step_end]

* settle time, last excursion beyond 10 mV of the common mode at the end of the precharge step
let error = abs(input_cm - step_cm)
let index = step_end
while index > 0
  if error[index] > 0.01
    break
  end
  let index = index - 1
end
let settle_time_us = time[index]*1e6

* supply current with precharge, then with mute alone, and the drift after precharge falls
let precharge_ma = -i(vdd)[step_end]*1e3
let mute_ma = -i(vdd)[points-1]*1e3
let final_cm = input_cm[points-1]
let drift_mv = (final_cm - step_cm)*1e3
echo "final_cm_v = $&final_cm"
echo "precharge_ma = $&precharge_ma"
echo "mute_ma = $&mute_ma"
echo "drift_after_precharge_mv = $&drift_mv"
echo "settle_us = $&settle_time_us"
.endc
.end
