* NAND set-reset latch
.subckt sr_latch s r q qb vdd vss

* Both inputs rest high, the hold state, while the slicer precharges, so the
* latch must be driven by the slicer's non-inverting buffers and never by inverters.

* set side, q = nand(s, qb)
* 1.5 um stack clears q one gate after qb rises, each slicer buffer sees about 5 fF
Xset_n_input q s set_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xset_n_hold set_stack qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the input pfet lifts q alone, so it is the widest device
Xset_p_input q s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold pfet small, it only keeps the state through precharge
Xset_p_hold q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset side, qb = nand(r, q), sized as the set side
Xreset_n_input qb r reset_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xreset_n_hold reset_stack q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xreset_p_input qb r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_p_hold qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimate
Cwire_q q vss 3f
Cwire_qb qb vss 1f

.ends sr_latch
