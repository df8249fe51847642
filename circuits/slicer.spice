* StrongARM slicer
.subckt slicer inp inn clock outp outn dacp dacn vdd vss

* clocked tail
* 3.5 um resolves 20 mV at the buffered outputs in under 300 ps at ss with a 1.25 V
* input common mode, and in about 320 ps with 1.1 V.
* A wider tail shortens the integration and shrinks the trim LSB at ff.
Xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* input pair
* 4 x 0.25 um, about 5 mV pair sigma and 9 fF on each CTLE output
Xinp dacp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn dacn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters
* half the input width, their offset is divided by the integration gain
Xlatch_np strongarm_n strongarm_p dacp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_nn strongarm_p strongarm_n dacn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_pp strongarm_n strongarm_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_pn strongarm_p strongarm_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output precharge
* 1 um restores the outputs well inside the 500 ps low phase
Xpre_outp strongarm_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_outn strongarm_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration node precharge
* 2 um because a node left short of vdd carries the last decision into the next one
Xpre_dacp dacp clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre_dacn dacn clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffers, two equal inverters a side
* The StrongARM sees only the first inverters, which every precharge returns to the same
* state, so the latch's stored bit cannot load one side more than the other. The buffers
* keep the polarity, so the outputs rest high through precharge, the hold state of a NAND latch.
* first stage, pfet-heavy so it answers the falling StrongARM output early
* The losing output dips only to about 1.3 V at ss, above this threshold.
Xfirst_np buffer_p strongarm_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_pp buffer_p strongarm_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xfirst_nn buffer_n strongarm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_pn buffer_n strongarm_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* second stage, nfet-heavy for the falling edge that sets the latch, about 8 fF with the route
Xsecond_np outp buffer_p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsecond_pp outp buffer_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsecond_nn outn buffer_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsecond_pn outn buffer_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimate
Cwire_inp inp vss 2f
Cwire_inn inn vss 2f
Cwire_clock clock vss 2f
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
Cwire_dacp dacp vss 1f
Cwire_dacn dacn vss 1f

.ends slicer
