* Speculative select mux
.subckt select_mux plus minus select clock force_select force_value out vdd vss

* local clock inverter
* 2 um keeps clock_b close behind clock with the pass gate's 8 um pfet on it
Xclock_inv_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclock_inv_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration override in front of the latch
* The forced value passes the latch like any select, so only the latch and the data mux lie
* between the latch input and out. The select side is in series with the pass gate and as wide.
* The force side is half as wide, enough for a value forced 200 ps before the latch closes at ss.
Xforce_select_inv_n force_select_b force_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xforce_select_inv_p force_select_b force_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_select_n select force_select_b latch_input vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinput_select_p select force_select latch_input vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinput_force_n force_value force_select latch_input vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinput_force_p force_value force_select_b latch_input vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* select latch, transparent while clock is high
* The latch keeps the previous bit of the other phase for a whole period, so its
* next decision cannot reach this output before the capture edge.
* 4 um pass gate, because sel carries the plus gate and the latch inverter behind two gates in series
Xlatch_pass_n latch_input clock sel vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlatch_pass_p latch_input clock_b sel vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* inverted output for the minus gate and the keeper
Xlatch_inv_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatch_inv_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* keeper, a clocked inverter from sel_b that is off while the latch is transparent
* Minimum size, because at the closing edge sel_b still drives the old value, and a stronger
* keeper pulls a half-written select back where the latch inverter would have carried it on.
Xkeeper_p_data keeper_p sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkeeper_p_clock sel clock keeper_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkeeper_n_clock sel clock_b keeper_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeeper_n_data keeper_n sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* data mux, out = nand(nand(sel, plus), nand(sel_b, minus))
* 4 um pfets and 3 um nfets for the output gate's 13 um of gates
Xplus_n_input plus_gated plus plus_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xplus_n_sel plus_stack sel vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xplus_p_input plus_gated plus vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xplus_p_sel plus_gated sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xminus_n_input minus_gated minus minus_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xminus_n_sel minus_stack sel_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xminus_p_input minus_gated minus vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xminus_p_sel minus_gated sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output gate
* sized for about 25 fF, the other select latch, a flop input and the route outside this block
* 8 um pfets, because out rises through one pfet alone
Xout_n_plus out plus_gated out_stack vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xout_n_minus out_stack minus_gated vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xout_p_plus out plus_gated vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xout_p_minus out minus_gated vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimate
* one compact group, the latch beside the data mux, each net within about 10 um
Cwire_select select vss 1f
Cwire_latch_input latch_input vss 1f
Cwire_sel sel vss 1.5f
Cwire_sel_b sel_b vss 1.5f
Cwire_plus_gated plus_gated vss 1f
Cwire_minus_gated minus_gated vss 1f
Cwire_out out vss 2f
Cwire_clock clock vss 2f
Cwire_clock_b clock_b vss 1f
Cwire_force_select force_select vss 1f
Cwire_force_value force_value vss 1f

.ends select_mux
