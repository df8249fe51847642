* Speculative select mux
.subckt select_mux plus minus select clock force_select force_value out vdd vss

* local clock inverter
* 0.84 um, it drives only the two latch gates
Xclock_inv_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclock_inv_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* select latch, transparent while clock is high
* The latch keeps the previous bit of the other phase for a whole period, so its
* next decision cannot reach this output before the capture edge.
* pass gate sized so the select input settles the latch node in tens of ps
Xlatch_pass_n select clock latch_node vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlatch_pass_p select clock_b latch_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* two inverters give both select polarities, sized for the select gates
Xlatch_inv_n latch_b latch_node vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_inv_p latch_b latch_node vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlatch_true_n latched latch_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xlatch_true_p latched latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* feedback gate, minimum size
Xlatch_hold_n latched clock_b latch_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatch_hold_p latched clock latch_node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* calibration override, static
* force_value_b is in the forced select path, so it is twice minimum
Xforce_select_inv_n force_select_b force_select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xforce_select_inv_p force_select_b force_select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xforce_value_inv_n force_value_b force_value vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xforce_value_inv_p force_value_b force_value vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* select gates, sel = force_select ? force_value : latched select
* Transmission gates keep the override out of the gate count of the select path,
* sized like the latch inverters that drive them.
Xsel_latch_n latched force_select_b sel vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsel_latch_p latched force_select sel vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xsel_force_n force_value force_select sel vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsel_force_p force_value force_select_b sel vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xsel_b_latch_n latch_b force_select_b sel_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsel_b_latch_p latch_b force_select sel_b vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xsel_b_force_n force_value_b force_select sel_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsel_b_force_p force_value_b force_select_b sel_b vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* data mux, out = nand(nand(sel, plus), nand(sel_b, minus))
* 2.5 um, half the width of the output gate they drive
Xplus_n_input plus_gated plus plus_stack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xplus_n_sel plus_stack sel vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xplus_p_input plus_gated plus vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xplus_p_sel plus_gated sel vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xminus_n_input minus_gated minus minus_stack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xminus_n_sel minus_stack sel_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xminus_p_input minus_gated minus vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xminus_p_sel minus_gated sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output gate
* sized for about 25 fF, the other select latch, a flop input and the route
Xout_n_plus out plus_gated out_stack vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xout_n_minus out_stack minus_gated vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xout_p_plus out plus_gated vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xout_p_minus out minus_gated vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire estimate
* the route to the other pair and the deserializer
Cwire_out out vss 15f
Cwire_clock clock vss 2f
Cwire_force_select force_select vss 1f
Cwire_force_value force_value vss 1f

.ends select_mux
