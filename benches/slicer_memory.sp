* Slicer decision memory
.include $ROOT/circuits/edge_slicer.spice

.option num_threads=1
.param vcm=1.25 stir=0.1 after_plus=0 after_minus=0

* supply
Vsupply vdd 0 {vdd}

* trim reference, 20 uA into a w=1 l=1 diode as in the bias block
Ireference vdd bias 20u
Xreference bias bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling clock, 1 GHz with 50 ps edges through 100 ohm
Vclock clock_source 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
Rclock clock_source clock 100

* input through 340 ohm per side, the CTLE's load resistance
* Levels change 250 ps before each sampling edge. Ten cycles of alternating stirs
* come first, because the trim reference line takes several nanoseconds to settle
* under the DAC's switching, and with mismatch its drift between the two tests
* read as up to 3.4 mV of memory. Then come after_plus at 11 ns, -stir and
* after_minus at 13 ns, so each test level follows a decision forced the other way
* from the one before it.
Vline_p line_p_source 0 pwl(0 {vcm-stir/2}
+ 1.725n {vcm-stir/2} 1.775n {vcm+stir/2}
+ 2.725n {vcm+stir/2} 2.775n {vcm-stir/2}
+ 3.725n {vcm-stir/2} 3.775n {vcm+stir/2}
+ 4.725n {vcm+stir/2} 4.775n {vcm-stir/2}
+ 5.725n {vcm-stir/2} 5.775n {vcm+stir/2}
+ 6.725n {vcm+stir/2} 6.775n {vcm-stir/2}
+ 7.725n {vcm-stir/2} 7.775n {vcm+stir/2}
+ 8.725n {vcm+stir/2} 8.775n {vcm-stir/2}
+ 9.725n {vcm-stir/2} 9.775n {vcm+stir/2}
+ 10.725n {vcm+stir/2} 10.775n {vcm+after_plus/2}
+ 11.725n {vcm+after_plus/2} 11.775n {vcm-stir/2}
+ 12.725n {vcm-stir/2} 12.775n {vcm+after_minus/2})
Vline_n line_n_source 0 pwl(0 {vcm+stir/2}
+ 1.725n {vcm+stir/2} 1.775n {vcm-stir/2}
+ 2.725n {vcm-stir/2} 2.775n {vcm+stir/2}
+ 3.725n {vcm+stir/2} 3.775n {vcm-stir/2}
+ 4.725n {vcm-stir/2} 4.775n {vcm+stir/2}
+ 5.725n {vcm+stir/2} 5.775n {vcm-stir/2}
+ 6.725n {vcm-stir/2} 6.775n {vcm+stir/2}
+ 7.725n {vcm+stir/2} 7.775n {vcm-stir/2}
+ 8.725n {vcm-stir/2} 8.775n {vcm+stir/2}
+ 9.725n {vcm+stir/2} 9.775n {vcm-stir/2}
+ 10.725n {vcm-stir/2} 10.775n {vcm-after_plus/2}
+ 11.725n {vcm-after_plus/2} 11.775n {vcm+stir/2}
+ 12.725n {vcm+stir/2} 12.775n {vcm-after_minus/2})
Rline_p line_p_source line_p 340
Rline_n line_n_source line_n 340

* trim code 0
Vcode code 0 0

* one slicer path
Xpath line_p line_n clock code code code code code code bias decision vdd 0 edge_slicer

.control
set num_threads=1
save v(vdd) v(clock) v(decision)

* bracket both trip points, then halve the bracket 10 times
* Each run tests one level after a +stir decision and one after a -stir decision.
* A decision is read 50 ps before the next sampling edge, after the whole
* precharge, so a latch that loses its state there reads wrong.
echo "slicer memory: trip points after a +100 mV and after a -100 mV decision"
let plus_low = -0.02
let plus_high = 0.02
let minus_low = -0.02
let minus_high = 0.02
let bracket_failed = 0
let step = 0
while step le 11
  if step eq 0
    let plus_level = plus_low
    let minus_level = minus_low
  end
  if step eq 1
    let plus_level = plus_high
    let minus_level = minus_high
  end
  if step gt 1
    let plus_level = (plus_low + plus_high)/2
    let minus_level = (minus_low + minus_high)/2
  end
  alterparam after_plus=$&plus_level
  alterparam after_minus=$&minus_level
  reset
  tran 2p 13.96n 8.5n
  let half = mean(v(vdd))/2

  * read the stirs and both tests
  meas tran stir_minus find v(decision) at=9.95n > /dev/null
  meas tran stir_plus find v(decision) at=10.95n > /dev/null
  meas tran test_plus find v(decision) at=11.95n > /dev/null
  meas tran stir_again find v(decision) at=12.95n > /dev/null
  meas tran test_minus find v(decision) at=13.95n > /dev/null
  let plus_one = test_plus gt half
  let minus_one = test_minus gt half
  let stirs_right = (stir_minus lt half) and (stir_plus gt half) and (stir_again lt half)

  let plus_mv = plus_level*1e3
  let minus_mv = minus_level*1e3
  echo "step $&step: after +stir $&plus_mv mV gives $&plus_one, after -stir $&minus_mv mV gives $&minus_one"
  if stirs_right eq 0
    echo "a 100 mV stir did not set the decision"
    let bracket_failed = 1
  end

  * check the bracket ends
  if step eq 0
    if plus_one eq 1
      echo "after +stir the decision is 1 at the low end"
      let bracket_failed = 1
    end
    if minus_one eq 1
      echo "after -stir the decision is 1 at the low end"
      let bracket_failed = 1
    end
  end
  if step eq 1
    if plus_one eq 0
      echo "after +stir the decision is 0 at the high end"
      let bracket_failed = 1
    end
    if minus_one eq 0
      echo "after -stir the decision is 0 at the high end"
      let bracket_failed = 1
    end
  end

  * halve both brackets
  if step gt 1
    if plus_one eq 1
      let plus_high = plus_level
    else
      let plus_low = plus_level
    end
    if minus_one eq 1
      let minus_high = minus_level
    else
      let minus_low = minus_level
    end
  end
  let step = step + 1
end

* figures
let plus_trip_mv = (plus_low + plus_high)/2*1e3
let minus_trip_mv = (minus_low + minus_high)/2*1e3
let resolution_mv = (plus_high - plus_low)*1e3
echo "trip after a 1 at $&plus_trip_mv mV, after a 0 at $&minus_trip_mv mV, each within $&resolution_mv mV"
echo "a positive width repeats the previous decision, a negative one inverts it"
let signed_mv = minus_trip_mv - plus_trip_mv
echo "signed band $&signed_mv mV"
let memory_mv = abs(signed_mv)
if bracket_failed eq 1
  echo "no band measured, a stir failed or a trip point lies outside the 40 mV bracket"
  let memory_mv = 1000
end
echo "memory_mv = $&memory_mv"
.endc

.end
