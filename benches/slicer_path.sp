* Slicer path timing

.option num_threads=1
.param vcm=1.25 a1=0.02 a2=0.4 hmode=0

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
Vline_p line_p_source 0 pwl(0 {vcm+a1/2} 1.725n {vcm+a1/2} 1.775n {vcm-a1/2} 2.725n {vcm-a1/2} 2.775n {vcm+a1/2} 3.725n {vcm+a1/2} 3.775n {vcm-a1/2} 4.725n {vcm-a1/2} 4.775n {vcm+a1/2} 5.725n {vcm+a1/2} 5.775n {vcm-a1/2} 6.725n {vcm-a1/2} 6.775n {vcm+a2/2} 7.725n {vcm+a2/2} 7.775n {vcm-a2/2} 8.725n {vcm-a2/2} 8.775n {vcm+a2/2} 9.725n {vcm+a2/2} 9.775n {vcm-a2/2} 10.725n {vcm-a2/2} 10.775n {vcm+a2/2} 11.725n {vcm+a2/2} 11.775n {vcm-a2/2})
Vline_n line_n_source 0 pwl(0 {vcm-a1/2} 1.725n {vcm-a1/2} 1.775n {vcm+a1/2} 2.725n {vcm+a1/2} 2.775n {vcm-a1/2} 3.725n {vcm-a1/2} 3.775n {vcm+a1/2} 4.725n {vcm+a1/2} 4.775n {vcm-a1/2} 5.725n {vcm-a1/2} 5.775n {vcm+a1/2} 6.725n {vcm+a1/2} 6.775n {vcm-a2/2} 7.725n {vcm-a2/2} 7.775n {vcm+a2/2} 8.725n {vcm+a2/2} 8.775n {vcm-a2/2} 9.725n {vcm-a2/2} 9.775n {vcm+a2/2} 10.725n {vcm+a2/2} 10.775n {vcm-a2/2} 11.725n {vcm-a2/2} 11.775n {vcm+a2/2})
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
* With hmode=1 the even mux is forced and its force value toggles at 3.55 and 7.55 ns, inside
* the odd clock's high phase (select delay), and at 5.2 and 6.2 ns, inside its low phase
* (select latch hold).
Vforce_select_even force_select_even 0 {hmode*vdd}
Vforce_value_even force_value_even 0 pwl(0 0 3.525n 0 3.575n {hmode*vdd} 5.175n {hmode*vdd} 5.225n 0 6.175n 0 6.225n {hmode*vdd} 7.525n {hmode*vdd} 7.575n 0)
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

* resolve, even pair, edges at 3 to 6 ns
meas tran even_rise_a trig v(clock_even) val=$&half rise=1 td=2.8n targ v(even_out) val=$&half rise=1 td=2.9n > /dev/null
meas tran even_fall_a trig v(clock_even) val=$&half rise=1 td=3.8n targ v(even_out) val=$&half fall=1 td=3.9n > /dev/null
meas tran even_rise_b trig v(clock_even) val=$&half rise=1 td=4.8n targ v(even_out) val=$&half rise=1 td=4.9n > /dev/null
meas tran even_fall_b trig v(clock_even) val=$&half rise=1 td=5.8n targ v(even_out) val=$&half fall=1 td=5.9n > /dev/null

* resolve, odd pair, edges at 3.5 to 6.5 ns
meas tran odd_rise_a trig v(clock_odd) val=$&half rise=1 td=3.3n targ v(odd_out) val=$&half rise=1 td=3.4n > /dev/null
meas tran odd_fall_a trig v(clock_odd) val=$&half rise=1 td=4.3n targ v(odd_out) val=$&half fall=1 td=4.4n > /dev/null
meas tran odd_rise_b trig v(clock_odd) val=$&half rise=1 td=5.3n targ v(odd_out) val=$&half rise=1 td=5.4n > /dev/null
meas tran odd_fall_b trig v(clock_odd) val=$&half rise=1 td=6.3n targ v(odd_out) val=$&half fall=1 td=6.4n > /dev/null

let resolve = max(max(max(even_rise_a, even_fall_a), max(even_rise_b, even_fall_b)), max(max(odd_rise_a, odd_fall_a), max(odd_rise_b, odd_fall_b)))
let resolve_rise = max(max(even_rise_a, even_rise_b), max(odd_rise_a, odd_rise_b))*1e12
let resolve_fall = max(max(even_fall_a, even_fall_b), max(odd_fall_a, odd_fall_b))*1e12
echo "resolve worst rising $&resolve_rise ps, worst falling $&resolve_fall ps"

* data hold, 400 mV, departure after the capture edges at 8 to 10 ns
meas tran even_hold_a trig v(clock_even) val=$&half rise=1 td=7.8n targ v(even_out) val=$&high_level fall=1 td=7.85n > /dev/null
meas tran even_hold_b trig v(clock_even) val=$&half rise=1 td=8.8n targ v(even_out) val=$&low_level rise=1 td=8.85n > /dev/null
meas tran even_hold_c trig v(clock_even) val=$&half rise=1 td=9.8n targ v(even_out) val=$&high_level fall=1 td=9.85n > /dev/null
meas tran odd_hold_a trig v(clock_odd) val=$&half rise=1 td=8.3n targ v(odd_out) val=$&high_level fall=1 td=8.35n > /dev/null
meas tran odd_hold_b trig v(clock_odd) val=$&half rise=1 td=9.3n targ v(odd_out) val=$&low_level rise=1 td=9.35n > /dev/null
meas tran odd_hold_c trig v(clock_odd) val=$&half rise=1 td=10.3n targ v(odd_out) val=$&high_level fall=1 td=10.35n > /dev/null
let data_hold = min(min(min(even_hold_a, even_hold_b), even_hold_c), min(min(odd_hold_a, odd_hold_b), odd_hold_c))
let data_hold_ps = data_hold*1e12
echo "data path departure after capture, 400 mV, $&data_hold_ps ps"

* run speculative thresholds, forced even mux
echo "slicer path: +h1 and -h1 thresholds, zero input, forced even mux"
alterparam hmode=1
alterparam a1=0
alterparam a2=0
reset
tran 1p 9.5n 0 2p
let supply = mean(v(vdd))
let half = supply/2
let high_level = 0.9*supply
let low_level = 0.1*supply

* select delay, odd latch transparent
meas tran select_a trig v(even_out) val=$&half fall=1 td=3.5n targ v(odd_out) val=$&half rise=1 td=3.5n > /dev/null
meas tran select_b trig v(even_out) val=$&half rise=1 td=7.5n targ v(odd_out) val=$&half fall=1 td=7.5n > /dev/null
let select = max(select_a, select_b)
let select_a_ps = select_a*1e12
let select_b_ps = select_b*1e12
echo "select delay falling-to-rising $&select_a_ps ps, rising-to-falling $&select_b_ps ps"

* select latch hold, departure after the odd capture edges at 5.5 and 6.5 ns
* The force value moved at 5.2 and 6.2 ns, while the odd latch was closed.
meas tran select_hold_a trig v(clock_odd) val=$&half rise=1 td=5.3n targ v(odd_out) val=$&high_level fall=1 td=5.3n > /dev/null
meas tran select_hold_b trig v(clock_odd) val=$&half rise=1 td=6.3n targ v(odd_out) val=$&low_level rise=1 td=6.3n > /dev/null
let select_hold = min(select_hold_a, select_hold_b)
let select_hold_ps = select_hold*1e12
echo "select latch departure after capture $&select_hold_ps ps"

* figures
let resolve = tran1.resolve
let data_hold = tran1.data_hold
let resolve_ps = resolve*1e12
let select_ps = select*1e12
let hold_ps = (min(data_hold, select_hold) - flop_hold)*1e12
echo "hold is the earlier departure less a 20 ps flop hold"
echo "resolve_ps = $&resolve_ps"
echo "select_ps = $&select_ps"
echo "hold_ps = $&hold_ps"
.endc

.end
