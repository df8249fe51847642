* Slicer offset trim
.option num_threads=1
.param vcm=1.55 vin=0 vprior=0.1 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0

* supply
Vsupply vdd 0 {vdd}

* trim reference, 32 uA into a w=1 l=1 diode as in the bias block
Ireference vdd bias 32u
Xreference bias bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling clock, 1 GHz with 50 ps edges through 100 ohm
Vclock clock_source 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
Rclock clock_source clock 100

* input through 100 ohm per side
* The first evaluation sees vprior, so every test starts from the same previous decision.
Vline_p line_p_source 0 pwl(0 {vcm+vprior/2} 1.6n {vcm+vprior/2} 1.7n {vcm+vin/2})
Vline_n line_n_source 0 pwl(0 {vcm-vprior/2} 1.6n {vcm-vprior/2} 1.7n {vcm-vin/2})
Rline_p line_p_source line_p 100
Rline_n line_n_source line_n 100

* trim code
Vcode5 code5 0 {c5*vdd}
Vcode4 code4 0 {c4*vdd}
Vcode3 code3 0 {c3*vdd}
Vcode2 code2 0 {c2*vdd}
Vcode1 code1 0 {c1*vdd}
Vcode0 code0 0 {c0*vdd}

* slicer under trim, loaded by its latch
Xslicer line_p line_n clock outp outn dacp dacn vdd 0 slicer
Xdac code5 code4 code3 code2 code1 code0 clock dacp dacn bias vdd 0 trim_dac
Xlatch outn outp decision decision_b vdd 0 sr_latch

.control
set num_threads=1

* sign, decided at magnitude zero with a zero input
echo "offset trim: successive approximation with zero input"
alterparam vin=0
reset
tran 2p 2.45n
let level = mean(v(vdd))/2
set half = "$&level"
meas tran first find v(outp) at=2.4n > /dev/null
set sign = 0
if first gt $half
  set sign = 1
end
alterparam c5=$sign
echo "sign bit $sign"

* magnitude, most significant bit first
* A bit stays while the decision keeps the polarity it had at magnitude zero.
foreach bit 4 3 2 1 0
  alterparam c$bit=1
  reset
  tran 2p 2.45n
  meas tran trial find v(outp) at=2.4n > /dev/null
  let positive = trial gt $half
  if positive ne $sign
    alterparam c$bit=0
  end
end
reset
tran 2p 2.45n
let magnitude = 16*mean(v(code4)) + 8*mean(v(code3)) + 4*mean(v(code2)) + 2*mean(v(code1)) + mean(v(code0))
let magnitude = floor(magnitude/mean(v(vdd)) + 0.5)
echo "trim code: sign $sign magnitude $&magnitude"

* residual threshold by a fine input search
set low = -0.04
set high = 0.04
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vin=$middle
  reset
  tran 2p 2.45n
  meas tran probe find v(outp) at=2.4n > /dev/null
  if probe gt $half
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let threshold_mv = ($low + $high)/2*1000
let residual_mv = abs(threshold_mv)
echo "threshold after trim $&threshold_mv mV"
echo "residual_mv = $&residual_mv"
.endc

.end
