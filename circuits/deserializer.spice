* Deserializer, four 1:5 streams

.subckt deserializer even_data odd_data even_edge odd_edge theta thetab word_clock
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0
+ vdd vss

.subckt deserializer_flop d clock q vdd vss
* clock phases
Xclock_n_n clock_n clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, local clock inverter
Xclock_n_p clock_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for the rising clock edge
Xclock_p_n clock_p clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xclock_p_p clock_p clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for the rising clock edge
* input inverter
Xinput_n d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load
Xinput_p d_n d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x, delays the data for hold
* master latch, open while clock is low
Xmaster_pass_n master clock_n d_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
Xmaster_pass_p master clock_p d_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the nfet pulls most of the charge
Xmaster_n master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_p master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for rise time
Xmaster_keep_n master_f master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xmaster_keep_p master_f master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xmaster_hold_n master clock_p master_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
Xmaster_hold_p master clock_n master_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
* slave latch, open while clock is high
Xslave_pass_n slave clock_p master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
Xslave_pass_p slave clock_n master_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the nfet pulls most of the charge
Xslave_n slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xslave_p slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for rise time
Xslave_keep_n slave_f slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xslave_keep_p slave_f slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xslave_hold_n slave clock_n slave_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
Xslave_hold_p slave clock_p slave_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
* output
Xoutput_n q slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the next flop only
Xoutput_p q slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for rise time
.ends deserializer_flop

.subckt deserializer_output_flop d clock q vdd vss
* clock phases
Xclock_n_n clock_n clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, local clock inverter
Xclock_n_p clock_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for the rising clock edge
Xclock_p_n clock_p clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xclock_p_p clock_p clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for the rising clock edge
* input inverter
Xinput_n d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load
Xinput_p d_n d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x, delays the data for hold
* master latch, open while clock is low
Xmaster_pass_n master clock_n d_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
Xmaster_pass_p master clock_p d_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the nfet pulls most of the charge
Xmaster_n master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmaster_p master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for rise time
Xmaster_keep_n master_f master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xmaster_keep_p master_f master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xmaster_hold_n master clock_p master_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
Xmaster_hold_p master clock_n master_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
* slave latch, open while clock is high
Xslave_pass_n slave clock_p master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
Xslave_pass_p slave clock_n master_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the nfet pulls most of the charge
Xslave_n slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xslave_p slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for rise time
Xslave_keep_n slave_f slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xslave_keep_p slave_f slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xslave_hold_n slave clock_n slave_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
Xslave_hold_p slave clock_p slave_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
* output
Xoutput_n q slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, drives 15 fF of wire and logic
Xoutput_p q slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x of the nfet for rise time
.ends deserializer_output_flop

.subckt deserializer_inverter a y vdd vss
Xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum delay stage
Xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for rise time
.ends deserializer_inverter

.subckt deserializer_clock_driver a y vdd vss
Xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, drives 15 flop clock inputs
Xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2x of the nfet for rise time
.ends deserializer_clock_driver

* late theta for the edge captures
* The even edge becomes valid only 50 ps before theta at ss, less than the flop's setup time, so the
* edge captures and every flop fed by them run on theta delayed by six inverters (290 ps at ss,
* 170 ps at ff). The delay also widens the half-period step from late thetab to 550 ps or more.
Xtheta_delay1 theta theta_delay1 vdd vss deserializer_inverter
Xtheta_delay2 theta_delay1 theta_delay2 vdd vss deserializer_inverter
Xtheta_delay3 theta_delay2 theta_delay3 vdd vss deserializer_inverter
Xtheta_delay4 theta_delay3 theta_delay4 vdd vss deserializer_inverter
Xtheta_delay5 theta_delay4 theta_delay5 vdd vss deserializer_inverter
Xtheta_delay6 theta_delay5 theta_late vdd vss deserializer_clock_driver

* late thetab for the odd edge capture
* Six light stages put the odd edge capture 220 ps after thetab at ss and 120 ps at ff.
Xthetab_delay1 thetab thetab_delay1 vdd vss deserializer_inverter
Xthetab_delay2 thetab_delay1 thetab_delay2 vdd vss deserializer_inverter
Xthetab_delay3 thetab_delay2 thetab_delay3 vdd vss deserializer_inverter
Xthetab_delay4 thetab_delay3 thetab_delay4 vdd vss deserializer_inverter
Xthetab_delay5 thetab_delay4 thetab_delay5 vdd vss deserializer_inverter
Xthetab_delay6 thetab_delay5 thetab_late vdd vss deserializer_inverter

* even data, captured and shifted on theta
* Even data is captured by theta itself, because the mux output holds only 60 ps past theta at ff.
Xeven_data0 even_data theta even_data0 vdd vss deserializer_flop
Xeven_data1 even_data0 theta even_data1 vdd vss deserializer_flop
Xeven_data2 even_data1 theta even_data2 vdd vss deserializer_flop
Xeven_data3 even_data2 theta even_data3 vdd vss deserializer_flop
Xeven_data4 even_data3 theta even_data4 vdd vss deserializer_flop

* odd data, thetab then shifted on late theta
* Odd data is captured by thetab itself for the same 60 ps hold.
Xodd_data_half odd_data thetab odd_data_half vdd vss deserializer_flop
Xodd_data0 odd_data_half theta_late odd_data0 vdd vss deserializer_flop
Xodd_data1 odd_data0 theta_late odd_data1 vdd vss deserializer_flop
Xodd_data2 odd_data1 theta_late odd_data2 vdd vss deserializer_flop
Xodd_data3 odd_data2 theta_late odd_data3 vdd vss deserializer_flop
Xodd_data4 odd_data3 theta_late odd_data4 vdd vss deserializer_flop

* even edge on late theta
Xeven_edge0 even_edge theta_late even_edge0 vdd vss deserializer_flop
Xeven_edge1 even_edge0 theta_late even_edge1 vdd vss deserializer_flop
Xeven_edge2 even_edge1 theta_late even_edge2 vdd vss deserializer_flop
Xeven_edge3 even_edge2 theta_late even_edge3 vdd vss deserializer_flop
Xeven_edge4 even_edge3 theta_late even_edge4 vdd vss deserializer_flop

* odd edge, late thetab then shifted on late theta
Xodd_edge_half odd_edge thetab_late odd_edge_half vdd vss deserializer_flop
Xodd_edge0 odd_edge_half theta_late odd_edge0 vdd vss deserializer_flop
Xodd_edge1 odd_edge0 theta_late odd_edge1 vdd vss deserializer_flop
Xodd_edge2 odd_edge1 theta_late odd_edge2 vdd vss deserializer_flop
Xodd_edge3 odd_edge2 theta_late odd_edge3 vdd vss deserializer_flop
Xodd_edge4 odd_edge3 theta_late odd_edge4 vdd vss deserializer_flop

* word registers
* Stage 4 holds the oldest theta edge of the word, so it lands in bit 0 and 1.
Xword_data0 odd_data4 word_clock data0 vdd vss deserializer_output_flop
Xword_data1 even_data4 word_clock data1 vdd vss deserializer_output_flop
Xword_data2 odd_data3 word_clock data2 vdd vss deserializer_output_flop
Xword_data3 even_data3 word_clock data3 vdd vss deserializer_output_flop
Xword_data4 odd_data2 word_clock data4 vdd vss deserializer_output_flop
Xword_data5 even_data2 word_clock data5 vdd vss deserializer_output_flop
Xword_data6 odd_data1 word_clock data6 vdd vss deserializer_output_flop
Xword_data7 even_data1 word_clock data7 vdd vss deserializer_output_flop
Xword_data8 odd_data0 word_clock data8 vdd vss deserializer_output_flop
Xword_data9 even_data0 word_clock data9 vdd vss deserializer_output_flop
Xword_edge0 odd_edge4 word_clock edge0 vdd vss deserializer_output_flop
Xword_edge1 even_edge4 word_clock edge1 vdd vss deserializer_output_flop
Xword_edge2 odd_edge3 word_clock edge2 vdd vss deserializer_output_flop
Xword_edge3 even_edge3 word_clock edge3 vdd vss deserializer_output_flop
Xword_edge4 odd_edge2 word_clock edge4 vdd vss deserializer_output_flop
Xword_edge5 even_edge2 word_clock edge5 vdd vss deserializer_output_flop
Xword_edge6 odd_edge1 word_clock edge6 vdd vss deserializer_output_flop
Xword_edge7 even_edge1 word_clock edge7 vdd vss deserializer_output_flop
Xword_edge8 odd_edge0 word_clock edge8 vdd vss deserializer_output_flop
Xword_edge9 even_edge0 word_clock edge9 vdd vss deserializer_output_flop

* output wires
Cwire_data9 data9 vss 10f $ wire estimate
Cwire_data8 data8 vss 10f $ wire estimate
Cwire_data7 data7 vss 10f $ wire estimate
Cwire_data6 data6 vss 10f $ wire estimate
Cwire_data5 data5 vss 10f $ wire estimate
Cwire_data4 data4 vss 10f $ wire estimate
Cwire_data3 data3 vss 10f $ wire estimate
Cwire_data2 data2 vss 10f $ wire estimate
Cwire_data1 data1 vss 10f $ wire estimate
Cwire_data0 data0 vss 10f $ wire estimate
Cwire_edge9 edge9 vss 10f $ wire estimate
Cwire_edge8 edge8 vss 10f $ wire estimate
Cwire_edge7 edge7 vss 10f $ wire estimate
Cwire_edge6 edge6 vss 10f $ wire estimate
Cwire_edge5 edge5 vss 10f $ wire estimate
Cwire_edge4 edge4 vss 10f $ wire estimate
Cwire_edge3 edge3 vss 10f $ wire estimate
Cwire_edge2 edge2 vss 10f $ wire estimate
Cwire_edge1 edge1 vss 10f $ wire estimate
Cwire_edge0 edge0 vss 10f $ wire estimate

.ends deserializer
