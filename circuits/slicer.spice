* StrongARM slicer
.subckt slicer inp inn clock outp outn dacp dacn vdd vss

* clocked tail
* 3.5 um resolves 20 mV in under 300 ps at ss down to a 1.1 V input common mode.
* A wider tail shortens the integration and shrinks the trim LSB at ff.
Xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* input pair
* 4 x 0.25 um, about 5 mV pair sigma and 9 fF on each CTLE output
Xinp dacp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn dacn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters
* half the input width, their offset is divided by the integration gain
Xlatch_np outn outp dacp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_nn outp outn dacn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_pp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_pn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output precharge
* 1 um restores the outputs well inside the 500 ps low phase
Xpre_outp outp clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_outn outn clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration node precharge
* 2 um because a node left short of vdd carries the last decision into the next one
Xpre_dacp dacp clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpre_dacn dacn clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
Cwire_inp inp vss 2f
Cwire_inn inn vss 2f
Cwire_clock clock vss 2f
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
Cwire_dacp dacp vss 1f
Cwire_dacn dacn vss 1f

.ends slicer
