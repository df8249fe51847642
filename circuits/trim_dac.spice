* Trim current DAC
* Sign and magnitude. Each side has its own binary-weighted sinks of matched unit devices behind one
* summing node, and a single clocked switch joins that node to its integration node. Both switches
* close on every evaluation whatever the code, so dacp and dacn always carry the same load.
.subckt trim_dac code5 code4 code3 code2 code1 code0 clock dacp dacn bias vdd vss

* sign decode
* minimum size, the codes are static
Xsign_inv_n sign_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsign_inv_p sign_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* summing switches, closed while the clock is high
* the only DAC devices on the integration nodes, placed beside the input pair
Xswitch_lower dacp clock sum_lower vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xswitch_raise dacn clock sum_raise vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* summing node reset to vdd while the clock is low, so no decision is kept into the next one
Xreset_lower sum_lower clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset_raise sum_raise clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit sinks
* Every bit is 2^k copies of one stack: a mirror unit, a code switch and a sign switch, so the
* bits match in their switches as well as their mirrors.
* w=0.42 l=2.5 takes about 5.2 uA from the 32 uA w=1 l=1 diode at tt, near the old LSB
Xmirror_lower0 sum_lower bias lower0_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode_lower0 lower0_code code0 lower0_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xsign_lower0 lower0_sign sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xmirror_lower1 sum_lower bias lower1_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
Xcode_lower1 lower1_code code1 lower1_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=2 m=2
Xsign_lower1 lower1_sign sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=2 m=2
Xmirror_lower2 sum_lower bias lower2_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
Xcode_lower2 lower2_code code2 lower2_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=4 m=4
Xsign_lower2 lower2_sign sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=4 m=4
Xmirror_lower3 sum_lower bias lower3_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
Xcode_lower3 lower3_code code3 lower3_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=8 m=8
Xsign_lower3 lower3_sign sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=8 m=8
Xmirror_lower4 sum_lower bias lower4_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
Xcode_lower4 lower4_code code4 lower4_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=16 m=16
Xsign_lower4 lower4_sign sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=16 m=16
Xmirror_raise0 sum_raise bias raise0_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode_raise0 raise0_code code0 raise0_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xsign_raise0 raise0_sign code5 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xmirror_raise1 sum_raise bias raise1_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
Xcode_raise1 raise1_code code1 raise1_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=2 m=2
Xsign_raise1 raise1_sign code5 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=2 m=2
Xmirror_raise2 sum_raise bias raise2_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
Xcode_raise2 raise2_code code2 raise2_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=4 m=4
Xsign_raise2 raise2_sign code5 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=4 m=4
Xmirror_raise3 sum_raise bias raise3_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
Xcode_raise3 raise3_code code3 raise3_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=8 m=8
Xsign_raise3 raise3_sign code5 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=8 m=8
Xmirror_raise4 sum_raise bias raise4_code vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
Xcode_raise4 raise4_code code4 raise4_sign vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=16 m=16
Xsign_raise4 raise4_sign code5 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=16 m=16

* bias decoupling
* About 0.5 pF of gate. The sinks pull their summing nodes to ground at the end of every
* evaluation, and without it the shared bias line droops at ff.
Xbias_decap vss bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimate
* compact column, the summing switches abut the input pair drains, so dacp and dacn
* carry a short strap here and the slicer holds the rest of their wire
Cwire_dacp dacp vss 1f
Cwire_dacn dacn vss 1f
Cwire_clock clock vss 2f
Cwire_bias bias vss 2f
Cwire_code5 code5 vss 1f
Cwire_code4 code4 vss 1f
Cwire_code3 code3 vss 1f
Cwire_code2 code2 vss 1f
Cwire_code1 code1 vss 1f
Cwire_code0 code0 vss 1f

.ends trim_dac
