* Trim current DAC
.subckt trim_dac code5 code4 code3 code2 code1 code0 clock dacp dacn bias vdd vss

* sign decode
* minimum size, the codes are static
Xsign_inv_n sign_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsign_inv_p sign_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock inverter for the dump switches
* 1.68 um drives the 10 um of dump gates within a few ps of the clock edge
Xclock_inv_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclock_inv_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* bit 0 enables
* minimum size, lower = code and not sign, raise = code and sign
Xbit0_lower_nand_n1 lower0_b code0 lower0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_lower_nand_n2 lower0_stack sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_lower_nand_p1 lower0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_lower_nand_p2 lower0_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_lower_inv_n lower0 lower0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_lower_inv_p lower0 lower0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbit0_raise_nand_n1 raise0_b code0 raise0_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_raise_nand_n2 raise0_stack code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_raise_nand_p1 raise0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_raise_nand_p2 raise0_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_raise_inv_n raise0 raise0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit0_raise_inv_p raise0 raise0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1 enables
Xbit1_lower_nand_n1 lower1_b code1 lower1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_lower_nand_n2 lower1_stack sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_lower_nand_p1 lower1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_lower_nand_p2 lower1_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_lower_inv_n lower1 lower1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_lower_inv_p lower1 lower1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbit1_raise_nand_n1 raise1_b code1 raise1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_raise_nand_n2 raise1_stack code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_raise_nand_p1 raise1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_raise_nand_p2 raise1_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_raise_inv_n raise1 raise1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit1_raise_inv_p raise1 raise1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2 enables
Xbit2_lower_nand_n1 lower2_b code2 lower2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_lower_nand_n2 lower2_stack sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_lower_nand_p1 lower2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_lower_nand_p2 lower2_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_lower_inv_n lower2 lower2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_lower_inv_p lower2 lower2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbit2_raise_nand_n1 raise2_b code2 raise2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_raise_nand_n2 raise2_stack code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_raise_nand_p1 raise2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_raise_nand_p2 raise2_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_raise_inv_n raise2 raise2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit2_raise_inv_p raise2 raise2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 3 enables
Xbit3_lower_nand_n1 lower3_b code3 lower3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_lower_nand_n2 lower3_stack sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_lower_nand_p1 lower3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_lower_nand_p2 lower3_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_lower_inv_n lower3 lower3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_lower_inv_p lower3 lower3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbit3_raise_nand_n1 raise3_b code3 raise3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_raise_nand_n2 raise3_stack code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_raise_nand_p1 raise3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_raise_nand_p2 raise3_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_raise_inv_n raise3 raise3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit3_raise_inv_p raise3 raise3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 4 enables
Xbit4_lower_nand_n1 lower4_b code4 lower4_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_lower_nand_n2 lower4_stack sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_lower_nand_p1 lower4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_lower_nand_p2 lower4_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_lower_inv_n lower4 lower4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_lower_inv_p lower4 lower4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbit4_raise_nand_n1 raise4_b code4 raise4_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_raise_nand_n2 raise4_stack code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_raise_nand_p1 raise4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_raise_nand_p2 raise4_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_raise_inv_n raise4 raise4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbit4_raise_inv_p raise4 raise4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 0 sinks, 1 unit
* The mirrors never switch off while enabled. Each side steers its current into the
* integration node while the clock is high and into vdd while it is low, so the
* steering node hardly moves. Both integration nodes carry the same switches for
* every code, because any node switched onto them shifts the threshold by tens of mV.
* l=2.2 rather than 1.85, a lone narrow device runs about 20 % strong in the slicer
Xmirror_lower0 lower0_steer bias lower0_source vss sky130_fd_pr__nfet_01v8 w=0.63 l=2.2 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xmirror_raise0 raise0_steer bias raise0_source vss sky130_fd_pr__nfet_01v8 w=0.63 l=2.2 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* static enables in the sources, half the mirror width and at least the minimum
Xenable_lower0 lower0_source lower0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable_raise0 raise0_source raise0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* steer and dump switches equal, so the steering node holds its level across the edge
Xsteer_lower0 dacp clock lower0_steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_lower0 vdd clock_b lower0_steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer_raise0 dacn clock raise0_steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_raise0 vdd clock_b raise0_steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1 sinks, 2 units
* w=0.63 l=1.85 per unit takes about 11 uA from the 32 uA w=1 l=1 diode, about 8 mV at tt
Xmirror_lower1 lower1_steer bias lower1_source vss sky130_fd_pr__nfet_01v8 w=1.26 l=1.85 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmirror_raise1 raise1_steer bias raise1_source vss sky130_fd_pr__nfet_01v8 w=1.26 l=1.85 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xenable_lower1 lower1_source lower1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xenable_raise1 raise1_source raise1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xsteer_lower1 dacp clock lower1_steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_lower1 vdd clock_b lower1_steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer_raise1 dacn clock raise1_steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_raise1 vdd clock_b raise1_steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2 sinks, 4 units
Xmirror_lower2 lower2_steer bias lower2_source vss sky130_fd_pr__nfet_01v8 w=2.52 l=1.85 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xmirror_raise2 raise2_steer bias raise2_source vss sky130_fd_pr__nfet_01v8 w=2.52 l=1.85 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xenable_lower2 lower2_source lower2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xenable_raise2 raise2_source raise2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsteer_lower2 dacp clock lower2_steer vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xdump_lower2 vdd clock_b lower2_steer vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xsteer_raise2 dacn clock raise2_steer vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xdump_raise2 vdd clock_b raise2_steer vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* bit 3 sinks, 8 units
* Steering switches carry about 10 units a um from bit 2 up. With 0.8 um on bit 4 at twice
* the unit current, bit 4 came out weaker than bits 0 to 3 together.
Xmirror_lower3 lower3_steer bias lower3_source vss sky130_fd_pr__nfet_01v8 w=5.04 l=1.85 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xmirror_raise3 raise3_steer bias raise3_source vss sky130_fd_pr__nfet_01v8 w=5.04 l=1.85 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xenable_lower3 lower3_source lower3 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xenable_raise3 raise3_source raise3 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xsteer_lower3 dacp clock lower3_steer vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xdump_lower3 vdd clock_b lower3_steer vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xsteer_raise3 dacn clock raise3_steer vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xdump_raise3 vdd clock_b raise3_steer vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* bit 4 sinks, 16 units
Xmirror_lower4 lower4_steer bias lower4_source vss sky130_fd_pr__nfet_01v8 w=10.08 l=1.85 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
Xmirror_raise4 raise4_steer bias raise4_source vss sky130_fd_pr__nfet_01v8 w=10.08 l=1.85 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
Xenable_lower4 lower4_source lower4 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xenable_raise4 raise4_source raise4 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xsteer_lower4 dacp clock lower4_steer vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xdump_lower4 vdd clock_b lower4_steer vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xsteer_raise4 dacn clock raise4_steer vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xdump_raise4 vdd clock_b raise4_steer vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* bias decoupling
* About 0.5 pF of gate. The mirror drains follow the integration nodes to ground at the
* end of every evaluation, and without it the shared bias line droops by 0.2 V at ff.
Xbias_decap vss bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimate
Cwire_dacp dacp vss 1f
Cwire_dacn dacn vss 1f
Cwire_clock clock vss 2f
Cwire_bias bias vss 2f
Cwire_code5 code5 vss 1f
Cwire_code4 code4 vss 1f
Cwire_code3 code3 vss 1f
Cwire_code2 code2 vss 1f
Cwire_code1 code1 vss 1f
Cwire_code0 code0 vss 1f

.ends trim_dac
