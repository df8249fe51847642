* Divide-by-five word clock

.subckt divider clock word_clock vdd vss

.subckt divider_flop d clock q vdd vss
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
Xoutput_n q slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
Xoutput_p q slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for rise time
.ends divider_flop

.subckt divider_nor a b y vdd vss
Xpull_down_a y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpull_down_b y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpull_up_a stack a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, two in series
Xpull_up_b y b stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, two in series
.ends divider_nor

.subckt divider_inverter a y vdd vss
Xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, first buffer stage
Xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x of the nfet for rise time
.ends divider_inverter

.subckt divider_driver a y vdd vss
Xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 6x, drives 20 word flops and the logic
Xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 2x of the nfet for rise time
.ends divider_driver

* state register
* The shift register state0 -> state1 -> state2, fed by next0 = nor(state1, state2), runs through
* 000 100 110 011 001. The other three states reach 001 or 011 within two clocks, so no reset is needed.
Xstate0 next0 clock state0 vdd vss divider_flop
Xstate1 state0 clock state1 vdd vss divider_flop
Xstate2 state1 clock state2 vdd vss divider_flop
Xfeedback state1 state2 next0 vdd vss divider_nor

* output buffer, high two clocks of five
Xbuffer state0 word_clock_n vdd vss divider_inverter
Xdriver word_clock_n word_clock vdd vss divider_driver
Cwire_word_clock word_clock vss 10f $ wire estimate

.ends divider
