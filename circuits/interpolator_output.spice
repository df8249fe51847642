* Interpolator output stages, from the first output inverter to the slicer clock load
.subckt interpolator_output in out vdd vss

* The last stage is three of the first cut's 14/7 um inverter, for the steep top of the clock edge that the
* slicers' trim DACs need. A DAC's steering switches open only once the clock stands about a threshold above
* their steering node, so on theta's load (a slicer pair, the divider and the deserializer) one 14/7 um inverter
* opened them late in the integration, and code 31 shifted the data slicers by 157 to 163 mV at tt, against 247
* to 265 mV with three (trip decks on the lane's clock).
* stage 2 is two of the first cut's 5/2.5 um inverter, a fan-out of about 4 into stage 3
Xstage2_p stage2 in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
Xstage2_n stage2 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=2 m=2
Xstage3_p out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=3 m=3
Xstage3_n out stage2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult=3 m=3

* wire estimate of the interpolator's output port
Cwire_out out vss 10f

.ends interpolator_output
