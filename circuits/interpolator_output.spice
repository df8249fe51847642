* Interpolator output stages, from the first output inverter to the slicer clock load
.subckt interpolator_output in out vdd vss

* fan-out about 3 up to the slicer clock load
Xstage2_p stage2 in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xstage2_n stage2 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xstage3_p out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xstage3_n out stage2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* wire estimate of the interpolator's output port
Cwire_out out vss 10f

.ends interpolator_output
