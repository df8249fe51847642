* StrongARM slicer
.subckt slicer inp inn clock outp outn dacp dacn vdd vss

* clocked tail
* 5.25 um took 28 ps off resolve at ss against 3.5 um, and 7 um about 12 ps more for another
* 1.75 um of gate on the interpolator's clock.
* The tail needs no reset. It ends every evaluation at ground and recharges through the
* input pair alone in precharge, so its level at the next edge depends on the input only.
Xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08

* input pair
* 4 x 0.25 um, about 5 mV pair sigma and 9 fF on each CTLE output
Xinp dacp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn dacn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters
* nfets half the input width, their offset is divided by the integration gain
Xlatch_np strongarm_n strongarm_p dacp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_nn strongarm_p strongarm_n dacn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um pfets keep the StrongARM outputs light, about 15 ps sooner at ss than 2 um, and the
* losing output still stays above 1.2 V there
Xlatch_pp strongarm_n strongarm_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_pn strongarm_p strongarm_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* The losing output dips only to about 1.3 V at ss, above this threshold. A 1.5 um pfet
* lightened the StrongARM but slowed this stage by more.
Xfirst_np buffer_p strongarm_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_pp buffer_p strongarm_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xfirst_nn buffer_n strongarm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirst_pn buffer_n strongarm_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* second stage, nfet-heavy for the falling edge that sets the latch, about 7 fF with the route
* 2 um sets the latch about 10 ps sooner at ss than 1.26 um, and 3 um gained nothing more
Xsecond_np outp buffer_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsecond_pp outp buffer_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsecond_nn outn buffer_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsecond_pn outn buffer_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimate
* One compact column: input pair at the foot with the DAC switch beside its drains, latch,
* buffers and SR latch stacked above, about 0.1 fF/um of metal 1 and 2 with its vias.
* The clock runs the column's height to the tail and the four precharge gates, each
* integration node about 15 um, each output about 15 um up to the SR latch.
Cwire_inp inp vss 2f
Cwire_inn inn vss 2f
Cwire_clock clock vss 3f
Cwire_outp outp vss 2f
Cwire_outn outn vss 2f
Cwire_dacp dacp vss 1.5f
Cwire_dacn dacn vss 1.5f

.ends slicer
