* Slicer decision memory
.include $ROOT/circuits/edge_slicer.spice

.option num_threads=1
* Eight conditions: trim codes 0, +31 and -31, each after a 20 mV and a 270 mV stir
* about the trip, and the full-scale codes after the CTLE's whole range, +-270 mV
* about zero.
* Each condition has two identical paths on the same bias line, one tested after a
* 1 and the other after a 0 at the same sampling edge, so the slow settling of the
* bias line under the DAC kickback is common to both trips. Each stir is the centre
* plus or minus the stir, and the centre follows the search towards the trip, except
* in the last two conditions, where it stays at zero. The conditions of one stir share
* a bias block, which then carries at most six trim DACs as in the lane.
* 270 mV is just above the CTLE's largest output at tt, ss and ff, 248 to 267 mV
* for the driver's full swing held at its inputs.
.param stir_small=0.02 stir_large=0.27
.param centre0=0 plus0=0 minus0=0 centre1=0 plus1=0 minus1=0
.param centre2=0 plus2=0 minus2=0 centre3=0 plus3=0 minus3=0
.param centre4=0 plus4=0 minus4=0 centre5=0 plus5=0 minus5=0
.param centre6=0 plus6=0 minus6=0 centre7=0 plus7=0 minus7=0

* supply and bias blocks
Vsupply vdd 0 {vdd}
Xbias_small bias_ctle_small bias_dac_small vdd 0 bias
Xbias_large bias_ctle_large bias_dac_large vdd 0 bias
Xbias_swing bias_ctle_swing bias_dac_swing vdd 0 bias

* sampling clock, 1 GHz with 50 ps edges through 100 ohm a path
Vclock clock_source 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)

* trim codes
Vone one 0 {vdd}
Vzero zero 0 0

* level shapes
* Levels change 250 ps before each sampling edge. Stirs alternate for four cycles,
* the last one +stir before the test after a 1 and -stir before the test after a 0,
* and the test comes at 5 ns.
Vafter_one after_one 0 pwl(0 -1 1.725n -1 1.775n 1 2.725n 1 2.775n -1 3.725n -1 3.775n 1 4.725n 1 4.775n 0)
Vafter_zero after_zero 0 pwl(0 1 1.725n 1 1.775n -1 2.725n -1 2.775n 1 3.725n 1 3.775n -1 4.725n -1 4.775n 0)
Vtest_gate test_gate 0 pwl(0 0 4.725n 0 4.775n 1)

* one path
* A copy of the lane's CTLE with balanced inputs at the centre tap's 2/3 vdd sets the
* slicer's common mode and source resistance at each corner, and a floating source
* adds the level. 50 fF a side stands for the five other slicer inputs on the CTLE.
.subckt memory_path clock_source bias_ctle bias_dac code5 code4 code3 code2 code1 code0 shape test_gate
+ decision vdd vss centre=0 stir=0.02 test=0
Vcentre_tap ctle_in vss {2*vdd/3}
Xctle ctle_in ctle_in ctlep ctlen bias_ctle vdd vss ctle
Blevel_p line_p ctlep V=0.5*({centre}+{stir}*v(shape)+({test}-{centre})*v(test_gate))
Blevel_n line_n ctlen V=-0.5*({centre}+{stir}*v(shape)+({test}-{centre})*v(test_gate))
Cother_p line_p vss 50f
Cother_n line_n vss 50f
Rclock clock_source clock 100
Xslicer line_p line_n clock code5 code4 code3 code2 code1 code0 bias_dac decision vdd vss edge_slicer
.ends memory_path

* code 0
Xplus0 clock_source bias_ctle_small bias_dac_small zero zero zero zero zero zero after_one test_gate plus_decision0 vdd 0 memory_path
+ centre={centre0} stir={stir_small} test={plus0}
Xminus0 clock_source bias_ctle_small bias_dac_small zero zero zero zero zero zero after_zero test_gate minus_decision0 vdd 0 memory_path
+ centre={centre0} stir={stir_small} test={minus0}
Xplus1 clock_source bias_ctle_large bias_dac_large zero zero zero zero zero zero after_one test_gate plus_decision1 vdd 0 memory_path
+ centre={centre1} stir={stir_large} test={plus1}
Xminus1 clock_source bias_ctle_large bias_dac_large zero zero zero zero zero zero after_zero test_gate minus_decision1 vdd 0 memory_path
+ centre={centre1} stir={stir_large} test={minus1}
* code +31
Xplus2 clock_source bias_ctle_small bias_dac_small one one one one one one after_one test_gate plus_decision2 vdd 0 memory_path
+ centre={centre2} stir={stir_small} test={plus2}
Xminus2 clock_source bias_ctle_small bias_dac_small one one one one one one after_zero test_gate minus_decision2 vdd 0 memory_path
+ centre={centre2} stir={stir_small} test={minus2}
Xplus3 clock_source bias_ctle_large bias_dac_large one one one one one one after_one test_gate plus_decision3 vdd 0 memory_path
+ centre={centre3} stir={stir_large} test={plus3}
Xminus3 clock_source bias_ctle_large bias_dac_large one one one one one one after_zero test_gate minus_decision3 vdd 0 memory_path
+ centre={centre3} stir={stir_large} test={minus3}
* code -31
Xplus4 clock_source bias_ctle_small bias_dac_small zero one one one one one after_one test_gate plus_decision4 vdd 0 memory_path
+ centre={centre4} stir={stir_small} test={plus4}
Xminus4 clock_source bias_ctle_small bias_dac_small zero one one one one one after_zero test_gate minus_decision4 vdd 0 memory_path
+ centre={centre4} stir={stir_small} test={minus4}
Xplus5 clock_source bias_ctle_large bias_dac_large zero one one one one one after_one test_gate plus_decision5 vdd 0 memory_path
+ centre={centre5} stir={stir_large} test={plus5}
Xminus5 clock_source bias_ctle_large bias_dac_large zero one one one one one after_zero test_gate minus_decision5 vdd 0 memory_path
+ centre={centre5} stir={stir_large} test={minus5}
* code +31, whole range
Xplus6 clock_source bias_ctle_swing bias_dac_swing one one one one one one after_one test_gate plus_decision6 vdd 0 memory_path
+ centre={centre6} stir={stir_large} test={plus6}
Xminus6 clock_source bias_ctle_swing bias_dac_swing one one one one one one after_zero test_gate minus_decision6 vdd 0 memory_path
+ centre={centre6} stir={stir_large} test={minus6}
* code -31, whole range
Xplus7 clock_source bias_ctle_swing bias_dac_swing zero one one one one one after_one test_gate plus_decision7 vdd 0 memory_path
+ centre={centre7} stir={stir_large} test={plus7}
Xminus7 clock_source bias_ctle_swing bias_dac_swing zero one one one one one after_zero test_gate minus_decision7 vdd 0 memory_path
+ centre={centre7} stir={stir_large} test={minus7}

.control
set num_threads=1
save v(vdd) v(plus_decision0) v(minus_decision0) v(plus_decision1) v(minus_decision1) v(plus_decision2) v(minus_decision2) v(plus_decision3) v(minus_decision3) v(plus_decision4) v(minus_decision4) v(plus_decision5) v(minus_decision5) v(plus_decision6) v(minus_decision6) v(plus_decision7) v(minus_decision7)

* brackets
* Code 0 trips within 20 mV of zero, and the full-scale codes between 20 and 520 mV
* on the side their sign sets. Twelve halvings leave 0.12 mV at full scale.
let bracket_low = vector(8)
let bracket_high = vector(8)
let bracket_low[0] = -0.02
let bracket_high[0] = 0.02
let bracket_low[1] = -0.02
let bracket_high[1] = 0.02
let bracket_low[2] = 0.02
let bracket_high[2] = 0.52
let bracket_low[3] = 0.02
let bracket_high[3] = 0.52
let bracket_low[4] = -0.52
let bracket_high[4] = -0.02
let bracket_low[5] = -0.52
let bracket_high[5] = -0.02
let bracket_low[6] = 0.02
let bracket_high[6] = 0.52
let bracket_low[7] = -0.52
let bracket_high[7] = -0.02
let stirs = vector(8)
let stirs[0] = 0.02
let stirs[1] = 0.27
let stirs[2] = 0.02
let stirs[3] = 0.27
let stirs[4] = 0.02
let stirs[5] = 0.27
let stirs[6] = 0.27
let stirs[7] = 0.27
let follow = vector(8)*0 + 1
let follow[6] = 0
let follow[7] = 0
let plus_low = bracket_low
let plus_high = bracket_high
let minus_low = bracket_low
let minus_high = bracket_high
let plus_level = vector(8)
let minus_level = vector(8)
let stir_failed = vector(8)*0

echo "slicer memory: trip points after a 1 and after a 0, codes 0, +31 and -31, stirs of 20 and 270 mV about the trip, and +-270 mV about zero at full scale"
let step = 0
while step lt 12
  foreach path 0 1 2 3 4 5 6 7
    let plus_level[$path] = (plus_low[$path] + plus_high[$path])/2
    let minus_level[$path] = (minus_low[$path] + minus_high[$path])/2
    let centre = follow[$path]*(plus_level[$path] + minus_level[$path])/2
    let plus_value = plus_level[$path]
    let minus_value = minus_level[$path]
    alterparam centre$path=$&centre
    alterparam plus$path=$&plus_value
    alterparam minus$path=$&minus_value
  end
  reset
  * 2 ps steps, because 10 ps moved the full-scale bands at tt by up to 0.73 mV
  tran 2p 5.96n 2.5n
  let half = mean(v(vdd))/2

  foreach path 0 1 2 3 4 5 6 7
    * read the stirs and both tests
    * Only the last stir is judged. At full scale the trip still moves by more than
    * the small stir over the first cycles, while the bias line settles.
    meas tran plus_stir find v(plus_decision$path) at=4.95n > /dev/null
    meas tran test_plus find v(plus_decision$path) at=5.95n > /dev/null
    meas tran minus_stir find v(minus_decision$path) at=4.95n > /dev/null
    meas tran test_minus find v(minus_decision$path) at=5.95n > /dev/null
    let plus_one = test_plus gt half
    let minus_one = test_minus gt half
    let stirs_right = (plus_stir gt half) and (minus_stir lt half)

    * judge the stirs once the bracket is narrower than the stir
    let width = plus_high[$path] - plus_low[$path]
    if (stirs_right eq 0) and (width lt stirs[$path])
      let stir_failed[$path] = 1
    end

    * halve both brackets
    if plus_one eq 1
      let plus_high[$path] = plus_level[$path]
    else
      let plus_low[$path] = plus_level[$path]
    end
    if minus_one eq 1
      let minus_high[$path] = minus_level[$path]
    else
      let minus_low[$path] = minus_level[$path]
    end
  end
  let step_number = step + 1
  echo "step $&step_number of 12"
  let step = step + 1
end

* figures
* A trip within one resolution of its bracket's end lies outside the bracket.
* memory_mv takes the conditions whose inputs stay within the CTLE's +-270 mV. The
* 270 mV stirs about a full-scale trip reach about 470 mV, so they are printed apart.
let beyond = vector(8)*0
let beyond[3] = 1
let beyond[5] = 1
let memory_mv = 0
let beyond_mv = 0
let failed = 0
foreach path 0 1 2 3 4 5 6 7
  let resolution = plus_high[$path] - plus_low[$path]
  let plus_trip_mv = (plus_low[$path] + plus_high[$path])/2*1e3
  let minus_trip_mv = (minus_low[$path] + minus_high[$path])/2*1e3
  let signed_mv = minus_trip_mv - plus_trip_mv
  let outside = (plus_low[$path] le bracket_low[$path]) or (plus_high[$path] ge bracket_high[$path])
  let outside = outside or (minus_low[$path] le bracket_low[$path]) or (minus_high[$path] ge bracket_high[$path])
  let resolution_mv = resolution*1e3
  echo "path $path: trip after a 1 at $&plus_trip_mv mV, after a 0 at $&minus_trip_mv mV, each within $&resolution_mv mV"
  if outside eq 1
    echo "path $path: a trip lies outside its bracket"
    let failed = 1
  end
  if stir_failed[$path] eq 1
    echo "path $path: a stir did not set the decision"
    let failed = 1
  end
  if (beyond[$path] eq 0) and (abs(signed_mv) gt memory_mv)
    let memory_mv = abs(signed_mv)
  end
  if (beyond[$path] eq 1) and (abs(signed_mv) gt beyond_mv)
    let beyond_mv = abs(signed_mv)
  end
  let band_$path = signed_mv
end
echo "a positive band repeats the previous decision, a negative one inverts it"
echo "band_code0_stir20_mv = $&band_0"
echo "band_code0_stir270_mv = $&band_1"
echo "band_plus31_stir20_mv = $&band_2"
echo "band_plus31_stir270_mv = $&band_3"
echo "band_minus31_stir20_mv = $&band_4"
echo "band_minus31_stir270_mv = $&band_5"
echo "band_plus31_range_mv = $&band_6"
echo "band_minus31_range_mv = $&band_7"
if failed eq 1
  echo "no band measured, a stir failed or a trip lies outside its bracket"
  let memory_mv = 1000
  let beyond_mv = 1000
end
echo "memory_beyond_range_mv = $&beyond_mv"
echo "memory_mv = $&memory_mv"
.endc

.end
