* Lane bias reference
.subckt bias bias_ctle bias_dac vdd vss

* trim DAC reference, 32 uA at tt
* 21 kohm drops vdd minus the 1.14 V diode voltage. The current sets the trim LSB, which must
* reach past the conditional eyes and stay at or below 10 mV at every corner.
Xdac_resistor vdd bias_dac vss sky130_fd_pr__res_high_po w=1 l=62
* w=1 l=1 diode is the unit the trim DAC mirrors
Xdac_diode bias_dac bias_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CTLE tail reference, 40 uA at tt
* 26 kohm drops vdd minus the 0.75 V diode voltage
Xctle_resistor vdd bias_ctle vss sky130_fd_pr__res_high_po w=1 l=79.4
* two tail units at 5 uA/um keep the tails saturated near 0.15 V
Xctle_diode bias_ctle bias_ctle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

* bias decoupling
* 1.8 pF holds bias_dac against the kickback of six clocked trim DACs
Xdac_decap bias_dac vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 0.8 pF, the CTLE tail gates add about 3 pF more
Xctle_decap bias_ctle vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire estimate
Cwire_bias_ctle bias_ctle vss 20f
Cwire_bias_dac bias_dac vss 20f

.ends bias
