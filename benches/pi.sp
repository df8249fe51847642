* Phase interpolator code sweep

* KLU and reltol 1e-3 halve the run time against reltol 1e-4. Delays agree with reltol 1e-4 within
* 3 ps, well inside the 15.6 ps code step.
.option klu reltol=1e-3

* bench quadrature clocks, 50 ps 20-80% edges through 50 ohm
.param edge=83.3p
Vck0 ck0_source 0 PULSE(0 {vdd} 0 {edge} {edge} {500p-edge} 1n)
Vck90 ck90_source 0 PULSE(0 {vdd} 250p {edge} {edge} {500p-edge} 1n)
Vck180 ck180_source 0 PULSE({vdd} 0 0 {edge} {edge} {500p-edge} 1n)
Vck270 ck270_source 0 PULSE({vdd} 0 250p {edge} {edge} {500p-edge} 1n)
Rck0 ck0_source ck0 50
Rck90 ck90_source ck90 50
Rck180 ck180_source ck180 50
Rck270 ck270_source ck270 50

* Gray code counters
* The data code counts up one step per output period from sweep_start, through 63 and back to 0, and
* the sources send its Gray code (bit i of binary b is bit i of b xor b/2). A step lasts 1015.625 ps,
* the output period while the code rises one code a period, so every code change lands midway between
* two register edges. The edge code is the data code plus 16, 250 ps later.
.param step=1015.625p sweep_start=4.0n edge_lag=250p
.param edge_start={sweep_start+edge_lag}
Vdcode0 dcode0_source 0 PULSE(0 {vdd} {sweep_start+1*step-edge/2} {edge} {edge} {2*step-edge} {4*step})
Vdcode1 dcode1_source 0 PULSE(0 {vdd} {sweep_start+2*step-edge/2} {edge} {edge} {4*step-edge} {8*step})
Vdcode2 dcode2_source 0 PULSE(0 {vdd} {sweep_start+4*step-edge/2} {edge} {edge} {8*step-edge} {16*step})
Vdcode3 dcode3_source 0 PULSE(0 {vdd} {sweep_start+8*step-edge/2} {edge} {edge} {16*step-edge} {32*step})
Vdcode4 dcode4_source 0 PULSE(0 {vdd} {sweep_start+16*step-edge/2} {edge} {edge} {32*step-edge} {64*step})
Vdcode5 dcode5_source 0 PULSE(0 {vdd} {sweep_start+32*step-edge/2} {edge} {edge} {32*step-edge} {64*step})
Vecode0 ecode0_source 0 PULSE(0 {vdd} {edge_start+1*step-edge/2} {edge} {edge} {2*step-edge} {4*step})
Vecode1 ecode1_source 0 PULSE(0 {vdd} {edge_start+2*step-edge/2} {edge} {edge} {4*step-edge} {8*step})
Vecode2 ecode2_source 0 PULSE(0 {vdd} {edge_start+4*step-edge/2} {edge} {edge} {8*step-edge} {16*step})
Vecode3 ecode3_source 0 PULSE({vdd} 0 {edge_start+8*step-edge/2} {edge} {edge} {16*step-edge} {32*step})
Vecode4 ecode4_source 0 PULSE({vdd} 0 {edge_start+32*step-edge/2} {edge} {edge} {32*step-edge} {64*step})
Vecode5 ecode5_source 0 PULSE(0 {vdd} {edge_start+16*step-edge/2} {edge} {edge} {32*step-edge} {64*step})

* logic drivers, about 500 ohm each
Rdcode0 dcode0_source dcode0 500
Rdcode1 dcode1_source dcode1 500
Rdcode2 dcode2_source dcode2 500
Rdcode3 dcode3_source dcode3 500
Rdcode4 dcode4_source dcode4 500
Rdcode5 dcode5_source dcode5 500
Recode0 ecode0_source ecode0 500
Recode1 ecode1_source ecode1 500
Recode2 ecode2_source ecode2 500
Recode3 ecode3_source ecode3 500
Recode4 ecode4_source ecode4 500
Recode5 ecode5_source ecode5 500

* separate supplies, so each interpolator's power can be read
Vdd vdd 0 {vdd}
Vdd_data vdd_data 0 {vdd}
Vdd_edge vdd_edge 0 {vdd}

* data and edge interpolators, as in the lane
Xdata ck0 ck90 ck180 ck270 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dout doutb vdd_data 0 interpolator
Xedge ck0 ck90 ck180 ck270 ecode5 ecode4 ecode3 ecode2 ecode1 ecode0 eout eoutb vdd_edge 0 interpolator

* next stages as in the lane
* The slicer pairs, edge slicers and divider are the real cells, every trim code at 0. The deserializer's
* clock pins reach only the clock inverters of six flops and the first gates of its two delay chains, so
* they are capacitors. Over one edge the real pins draw 8.39 to 8.66 fF (theta) and 2.96 to 3.04 fF
* (thetab) at tt, ss and ff, and the capacitors move the clock crossings by under 0.6 ps (schematic,
* a charge probe deck behind the interpolator's last two output stages). deser_check prints the same
* charges for its own clock edges, 8.53 and 3.00 fF at tt.
Vctlep ctlep 0 1.26
Vctlen ctlen 0 1.24
Xbias bias_ctle bias_dac vdd 0 bias

* theta, even slicer pair and deserializer
Xdout_pair ctlep ctlen dout 0 0 0 0 0 0 0 0 0 0 0 0 doutb_pair_out 0 0 bias_dac dout_pair_out vdd 0 slicer_pair
Cdout_deserializer dout 0 8.5f

* theta+180, odd slicer pair, divider and deserializer
Xdoutb_pair ctlep ctlen doutb 0 0 0 0 0 0 0 0 0 0 0 0 dout_pair_out 0 0 bias_dac doutb_pair_out vdd 0 slicer_pair
Xdoutb_divider doutb word_clock vdd 0 divider
Cdoutb_deserializer doutb 0 3.0f

* clock branches to the deserializer and divider, beyond the interpolator's 10 fF port estimate
Cwire_dout dout 0 10f
Cwire_doutb doutb 0 10f

* theta+90 and theta+270, one edge slicer each, connected as in the edge slicer cell
Xeout_slicer ctlep ctlen eout eout_outp eout_outn eout_dacp eout_dacn vdd 0 slicer
Xeout_dac 0 0 0 0 0 0 eout eout_dacp eout_dacn bias_dac vdd 0 trim_dac
Xeout_latch eout_outn eout_outp eout_decision eout_decision_b vdd 0 sr_latch
Xeoutb_slicer ctlep ctlen eoutb eoutb_outp eoutb_outn eoutb_dacp eoutb_dacn vdd 0 slicer
Xeoutb_dac 0 0 0 0 0 0 eoutb eoutb_dacp eoutb_dacn bias_dac vdd 0 trim_dac
Xeoutb_latch eoutb_outn eoutb_outp eoutb_decision eoutb_decision_b vdd 0 sr_latch

.control
set num_threads=1
save v(vdd) v(ck0) v(dout) v(eout) i(vdd_data) i(vdd_edge)
save v(dcode5) v(dcode4) v(dcode3) v(dcode2) v(dcode1) v(dcode0)
save v(ecode5) v(ecode4) v(ecode3) v(ecode2) v(ecode1) v(ecode0)
tran 10p 72n 0 25p

* waveforms for the phase table
let half = 0.5*v(vdd)[0]
let reference = v(ck0)
let data_out = v(dout)
let edge_out = v(eout)

* binary codes from the Gray bits, b5 = g5 and bi = gi xor b(i+1)
let data5 = v(dcode5) gt half
let data4 = abs((v(dcode4) gt half)-data5)
let data3 = abs((v(dcode3) gt half)-data4)
let data2 = abs((v(dcode2) gt half)-data3)
let data1 = abs((v(dcode1) gt half)-data2)
let data0 = abs((v(dcode0) gt half)-data1)
let data_code = 32*data5+16*data4+8*data3+4*data2+2*data1+data0
let edge5 = v(ecode5) gt half
let edge4 = abs((v(ecode4) gt half)-edge5)
let edge3 = abs((v(ecode3) gt half)-edge4)
let edge2 = abs((v(ecode2) gt half)-edge3)
let edge1 = abs((v(ecode1) gt half)-edge2)
let edge0 = abs((v(ecode0) gt half)-edge1)
let edge_code = 32*edge5+16*edge4+8*edge3+4*edge2+2*edge1+edge0
let supply = v(vdd)
let data_current = -i(vdd_data)
let edge_current = -i(vdd_edge)
set wr_singlescale
set wr_vecnames
wrdata pi_waves.txt reference data_out edge_out data_code edge_code supply data_current edge_current
.endc
.end
