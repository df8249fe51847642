* Termination precharge from cold pads
.option num_threads=1

* supply and mute, muted from the start
vdd vdd 0 {vdd}
vmute mute 0 {vdd}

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

xtermination padp padn mute vdd 0 termination

.ic v(line_p)=0.9 v(line_n)=0.9 v(padp)=0 v(padn)=0
.tran 10n 30u uic

.control
run

* settle time, last excursion beyond 10 mV of the final common mode
let input_cm = (v(padp) + v(padn))/2
let points = length(input_cm)
let final_cm = input_cm[points-1]
let error = abs(input_cm - final_cm)
let index = points - 1
while index > 0
  if error[index] > 0.01
    break
  end
  let index = index - 1
end
let settle_time_us = time[index]*1e6
let precharge_ma = -i(vdd)[points-1]*1e3
echo "final_cm_v = $&final_cm"
echo "precharge_ma = $&precharge_ma"
echo "settle_us = $&settle_time_us"
.endc
.end
