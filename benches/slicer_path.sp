* Slicer path timing

.option num_threads=1
.param vcm=1.25 a1=0.02 a2=0.4 a3=0 hmode=0

* supply
Vsupply vdd 0 {vdd}

* trim reference, 20 uA into a w=1 l=1 diode as in the bias block
Ireference vdd bias 20u
Xreference bias bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling clocks, 1 GHz with 50 ps edges through 100 ohm
Vclock_even clock_even_source 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
Rclock_even clock_even_source clock_even 100
Vclock_odd clock_odd_source 0 pulse(0 {vdd} 1.475n 50p 50p 450p 1n)
Rclock_odd clock_odd_source clock_odd 100

* line input through 100 ohm per side, 50 ps edges, bits centred on the sampling edges
* Periods 0 to 5 carry 20 mV, periods 6 to 11 carry 400 mV, in the pattern ++--.
Vline_p line_p_data 0 pwl(0 {vcm+a1/2} 1.725n {vcm+a1/2} 1.775n {vcm-a1/2} 2.725n {vcm-a1/2} 2.775n {vcm+a1/2} 3.725n {vcm+a1/2} 3.775n {vcm-a1/2} 4.725n {vcm-a1/2} 4.775n {vcm+a1/2} 5.725n {vcm+a1/2} 5.775n {vcm-a1/2} 6.725n {vcm-a1/2} 6.775n {vcm+a2/2} 7.725n {vcm+a2/2} 7.775n {vcm-a2/2} 8.725n {vcm-a2/2} 8.775n {vcm+a2/2} 9.725n {vcm+a2/2} 9.775n {vcm-a2/2} 10.725n {vcm-a2/2} 10.775n {vcm+a2/2} 11.725n {vcm+a2/2} 11.775n {vcm-a2/2})
Vline_n line_n_data 0 pwl(0 {vcm-a1/2} 1.725n {vcm-a1/2} 1.775n {vcm+a1/2} 2.725n {vcm+a1/2} 2.775n {vcm-a1/2} 3.725n {vcm-a1/2} 3.775n {vcm+a1/2} 4.725n {vcm+a1/2} 4.775n {vcm-a1/2} 5.725n {vcm-a1/2} 5.775n {vcm+a1/2} 6.725n {vcm+a1/2} 6.775n {vcm-a2/2} 7.725n {vcm-a2/2} 7.775n {vcm+a2/2} 8.725n {vcm+a2/2} 8.775n {vcm-a2/2} 9.725n {vcm-a2/2} 9.775n {vcm+a2/2} 10.725n {vcm+a2/2} 10.775n {vcm-a2/2} 11.725n {vcm-a2/2} 11.775n {vcm+a2/2})
* The forced run adds a3 on the even bits at 6 and 7 ns only (+ then -), so the odd slicers
* see zero and the odd output follows its select alone.
Vhold_p line_p_source line_p_data pwl(0 0 5.725n 0 5.775n {a3/2} 6.225n {a3/2} 6.275n 0 6.725n 0 6.775n {-a3/2} 7.225n {-a3/2} 7.275n 0)
Vhold_n line_n_source line_n_data pwl(0 0 5.725n 0 5.775n {-a3/2} 6.225n {-a3/2} 6.275n 0 6.725n 0 6.775n {a3/2} 7.225n {a3/2} 7.275n 0)
Rline_p line_p_source line_p 100
Rline_n line_n_source line_n 100

* trim codes
* hmode=0 puts every slicer at zero threshold. hmode=1 sets +h1 (sign 1, magnitude 14)
* on the plus slicers and -h1 (sign 0, magnitude 14) on the minus slicers.
Vplus5 plus5 0 {hmode*vdd}
Vplus4 plus4 0 0
Vplus3 plus3 0 {hmode*vdd}
Vplus2 plus2 0 {hmode*vdd}
Vplus1 plus1 0 {hmode*vdd}
Vplus0 plus0 0 0
Vminus5 minus5 0 0
Vminus4 minus4 0 0
Vminus3 minus3 0 {hmode*vdd}
Vminus2 minus2 0 {hmode*vdd}
Vminus1 minus1 0 {hmode*vdd}
Vminus0 minus0 0 0

* calibration override
* With hmode=1 the even mux is forced. Its force value moves at 3.3 and 4.3 ns, late in the even
* clock's high phase, and the even output reaches the odd select while the odd latch is
* transparent (select delay). From 4.3 ns it selects the even plus slicer, which follows the a3
* bits (select latch hold).
Vforce_select_even force_select_even 0 {hmode*vdd}
Vforce_value_even force_value_even 0 pwl(0 {hmode*vdd} 3.275n {hmode*vdd} 3.325n 0 4.275n 0 4.325n {hmode*vdd})
Vforce_select_odd force_select_odd 0 0
Vforce_value_odd force_value_odd 0 0

* even and odd pairs, each selecting on the other's output
Xeven line_p line_n clock_even plus5 plus4 plus3 plus2 plus1 plus0 minus5 minus4 minus3 minus2 minus1 minus0 odd_out force_select_even force_value_even bias even_out vdd 0 slicer_pair
Xodd line_p line_n clock_odd plus5 plus4 plus3 plus2 plus1 plus0 minus5 minus4 minus3 minus2 minus1 minus0 even_out force_select_odd force_value_odd bias odd_out vdd 0 slicer_pair

* deserializer flop inputs
Xeven_load_n even_load even_out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xeven_load_p even_load even_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xodd_load_n odd_load odd_out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xodd_load_p odd_load odd_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.control
set num_threads=1
let flop_hold = 20e-12

* run zero thresholds with 20 mV and 400 mV data
echo "slicer path: zero thresholds, 20 mV then 400 mV data"
* step at most 2 ps, which moved no figure by more than 0.05 ps against 1 ps
tran 1p 12.5n 0 2p
let supply = mean(v(vdd))
let half = supply/2
let high_level = 0.9*supply
let low_level = 0.1*supply
echo "supply $&supply V"
let late = 0

* resolve and select latch setup, 20 mV, even edges at 3 to 6 ns and odd edges at 3.5 to 6.5 ns
* Each output must settle before the next rising edge of its own clock, which captures it, so
* the last crossing before that capture is timed, and an output that is not past mid-rail there
* is a late capture. The other pair's select latch closes on its clock's falling edge 1 ns after
* the sampling edge, and the setup margin runs from the crossing to that edge.
let resolve = 0
let select_setup = 1
foreach edge 3 3.5 4 4.5 5 5.5 6 6.5
  if $edge - floor($edge) > 0.25
    set own = clock_odd
    set other = clock_even
    set output = odd_out
  else
    set own = clock_even
    set other = clock_odd
    set output = even_out
  end
  if floor($edge) - 2*floor($edge/2) = 1
    set direction = rise
    let sign = 1
  else
    set direction = fall
    let sign = -1
  end
  let window = $edge*1e-9 - 0.2e-9
  let t_edge = -1
  let t_capture = -1
  let t_close = -1
  let t_output = -1
  let level = half
  meas tran t_edge when v($own)=$&half rise=1 td=$&window > /dev/null
  let window = window + 1e-9
  meas tran t_capture when v($own)=$&half rise=1 td=$&window > /dev/null
  meas tran t_close when v($other)=$&half fall=1 td=$&window > /dev/null
  meas tran t_output when v($output)=$&half $direction=last from=$&t_edge to=$&t_capture > /dev/null
  meas tran level find v($output) at=$&t_capture > /dev/null
  if t_output < 0 or (level - half)*sign <= 0
    let late = late + 1
    echo "late capture: $output at the $edge ns edge is not past mid-rail at its capture"
  else
    let delay_ps = (t_output - t_edge)*1e12
    let margin_ps = (t_close - t_output)*1e12
    echo "$output $direction at the $edge ns edge: resolve $&delay_ps ps, select latch setup $&margin_ps ps"
    if t_output - t_edge > resolve
      let resolve = t_output - t_edge
    end
    if t_close - t_output < select_setup
      let select_setup = t_close - t_output
    end
  end
end

* data hold, 400 mV, departure after the capture edges at 8 to 10.5 ns
let data_hold = 1
foreach edge 8 8.5 9 9.5 10 10.5
  if $edge - floor($edge) > 0.25
    set own = clock_odd
    set output = odd_out
  else
    set own = clock_even
    set output = even_out
  end
  if floor($edge) - 2*floor($edge/2) = 1
    set direction = rise
    let sign = 1
    let departure_level = low_level
  else
    set direction = fall
    let sign = -1
    let departure_level = high_level
  end
  let window = $edge*1e-9 - 0.2e-9
  let departure_window = $edge*1e-9 - 0.15e-9
  let t_edge = -1
  let t_capture = -1
  let t_departure = -1
  let level = half
  meas tran t_edge when v($own)=$&half rise=1 td=$&window > /dev/null
  let window = window + 1e-9
  meas tran t_capture when v($own)=$&half rise=1 td=$&window > /dev/null
  meas tran t_departure when v($output)=$&departure_level $direction=1 td=$&departure_window > /dev/null
  meas tran level find v($output) at=$&t_capture > /dev/null
  if t_departure < 0 or (level - half)*sign <= 0
    let late = late + 1
    echo "late capture: $output after the $edge ns edge is not past mid-rail at the next capture"
  else
    if t_departure - t_edge < data_hold
      let data_hold = t_departure - t_edge
    end
  end
end
let data_hold_ps = data_hold*1e12
echo "data path departure after capture, 400 mV, $&data_hold_ps ps"

* run speculative thresholds, forced even mux
echo "slicer path: +h1 and -h1 thresholds, forced even mux, zero input then 400 mV even bits"
alterparam hmode=1
alterparam a1=0
alterparam a2=0
alterparam a3=0.4
reset
tran 1p 8.6n 0 2p
let supply = mean(v(vdd))
let half = supply/2
let high_level = 0.9*supply
let low_level = 0.1*supply
let late = tran1.late

* select delay, odd latch transparent, even output moving after 3.3 and 4.3 ns
* The even output must settle before its capture 1 ns after the edge and the odd output before
* its own capture 1.5 ns after it, or the select latch has captured a period late.
let select = 0
foreach edge 3 4
  if $edge = 3
    set direction = rise
    set odd_direction = fall
    let sign = 1
  else
    set direction = fall
    set odd_direction = rise
    let sign = -1
  end
  let window = $edge*1e-9 + 0.25e-9
  let even_window = window + 0.5e-9
  let odd_window = window + 1e-9
  let t_even_capture = -1
  let t_odd_capture = -1
  let t_even = -1
  let t_odd = -1
  let even_level = half
  let odd_level = half
  meas tran t_even_capture when v(clock_even)=$&half rise=1 td=$&even_window > /dev/null
  meas tran t_odd_capture when v(clock_odd)=$&half rise=1 td=$&odd_window > /dev/null
  meas tran t_even when v(even_out)=$&half $direction=last from=$&window to=$&t_even_capture > /dev/null
  meas tran t_odd when v(odd_out)=$&half $odd_direction=last from=$&window to=$&t_odd_capture > /dev/null
  meas tran even_level find v(even_out) at=$&t_even_capture > /dev/null
  meas tran odd_level find v(odd_out) at=$&t_odd_capture > /dev/null
  if t_even < 0 or t_odd < 0 or (even_level - half)*sign <= 0 or (odd_level - half)*sign >= 0
    let late = late + 1
    echo "late capture: the select from the $edge ns period did not reach odd_out before its capture"
  else
    let delay_ps = (t_odd - t_even)*1e12
    echo "select delay, even_out $direction to odd_out $odd_direction: $&delay_ps ps"
    if t_odd - t_even > select
      let select = t_odd - t_even
    end
  end
end

* select latch hold, departure after the odd capture edges at 6.5 and 7.5 ns
* The even output moved about a resolve time after 6 and 7 ns, while the odd latch was closed.
let select_hold = 1
foreach edge 6.5 7.5
  if $edge = 6.5
    set direction = fall
    let sign = -1
    let departure_level = high_level
  else
    set direction = rise
    let sign = 1
    let departure_level = low_level
  end
  let window = $edge*1e-9 - 0.2e-9
  let departure_window = $edge*1e-9 - 0.4e-9
  let t_edge = -1
  let t_capture = -1
  let t_departure = -1
  let level = half
  meas tran t_edge when v(clock_odd)=$&half rise=1 td=$&window > /dev/null
  let window = window + 1e-9
  meas tran t_capture when v(clock_odd)=$&half rise=1 td=$&window > /dev/null
  meas tran t_departure when v(odd_out)=$&departure_level $direction=1 td=$&departure_window > /dev/null
  meas tran level find v(odd_out) at=$&t_capture > /dev/null
  if t_departure < 0 or (level - half)*sign <= 0
    let late = late + 1
    echo "late capture: odd_out after the $edge ns edge is not past mid-rail at the next capture"
  else
    if t_departure - t_edge < select_hold
      let select_hold = t_departure - t_edge
    end
  end
end
let select_hold_ps = select_hold*1e12
echo "select latch departure after capture $&select_hold_ps ps"

* figures
* A late capture fails every row, because a delay or a departure measured a period late
* would read as a long delay or a wide hold margin.
let resolve = tran1.resolve
let data_hold = tran1.data_hold
let select_setup = tran1.select_setup
let resolve_ps = resolve*1e12
let select_ps = select*1e12
let hold_ps = (min(data_hold, select_hold) - flop_hold)*1e12
let select_setup_ps = select_setup*1e12
if late > 0
  echo "$&late late captures, so the timing figures are set to fail"
  let resolve_ps = 1e6
  let select_ps = 1e6
  let hold_ps = -1e6
end
echo "hold is the earlier departure less a 20 ps flop hold"
echo "resolve_ps = $&resolve_ps"
echo "select_ps = $&select_ps"
echo "hold_ps = $&hold_ps"
echo "select_setup_ps = $&select_setup_ps"
echo "late_captures = $&late"
.endc

.end
