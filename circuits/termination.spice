* Line termination with mute and precharge
.subckt termination padp padn mute precharge vdd vss

* 50 ohm per side
* four 200 ohm units, 56 ohm of it poly heads, keep the head share and current density low
Xleg_p padp centre vss sky130_fd_pr__res_high_po w=6 l=2.41 mult=4 m=4
Xleg_n padn centre vss sky130_fd_pr__res_high_po w=6 l=2.41 mult=4 m=4

* centre tap at 2/3 vdd
* three equal 5.3 kohm units set the ratio, 16 kohm in all for 0.2 mW
Xdivider_top vdd centre vss sky130_fd_pr__res_high_po w=1 l=15.2
Xdivider_bottom_1 centre divider_mid vss sky130_fd_pr__res_high_po w=1 l=15.2
Xdivider_bottom_2 divider_mid vss vss sky130_fd_pr__res_high_po w=1 l=15.2
* 3.6 pF returns pad common-mode current above a few MHz
Xcentre_decap centre vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2

* mute control buffer
* one small inverter keeps the mute port load low and drives the 40 um of mute pfet gates, about 0.07 pF
Xmute_buffer_n mute_off mute vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmute_buffer_p mute_off mute vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge control buffer
* small first stage keeps the precharge port load low
Xbuffer_1n precharge_n1 precharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuffer_1p precharge_n1 precharge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 170 um of precharge nfet gates, about 0.3 pF
Xbuffer_2n precharge_on precharge_n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuffer_2p precharge_on precharge_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drives 1.2 mm of precharge pfet gates, about 2 pF
Xbuffer_3n precharge_off precharge_on vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbuffer_3p precharge_off precharge_on vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mute switch across the pads
* Sized for calibration alone, when the far end is idle and the mute only holds the pads
* together. 40 um short them with about 220 ohm at tt and add about 20 fF to each pad.
* No nfet, because at the 2/3 vdd pad level it would add capacitance for little conductance.
Xmute_switch padp mute_off padn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4

* precharge of the coupling capacitors through the centre tap
* The 16 kohm divider alone needs about 72 us to charge 2 x 10 nF of AC coupling. While precharge
* is high a switched divider of about 6.5 ohm holds the centre tap near 2/3 vdd and draws
* 62 mA at tt, so it has its own enable, high for the precharge step alone. The pads reach it
* through the 25 ohm of the two legs, so no precharge device loads a pad. The switches set the
* ratio within 35 mV over the corners, and the 16 kohm divider removes the rest after precharge falls.
* 120 x 10 um top switch and 34 x 5 um bottom switch, each about a third of its leg
Xprecharge_p precharge_top precharge_off vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=120 m=120
Xprecharge_n precharge_bottom precharge_on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=34 m=34
* 30 termination units on top and 30 pairs below set the 1:2 ratio
Xprecharge_top precharge_top centre vss sky130_fd_pr__res_high_po w=6 l=2.41 mult=30 m=30
Xprecharge_bottom_1 centre precharge_low vss sky130_fd_pr__res_high_po w=6 l=2.41 mult=30 m=30
Xprecharge_bottom_2 precharge_low precharge_bottom vss sky130_fd_pr__res_high_po w=6 l=2.41 mult=30 m=30

* wire estimate
Cwire_padp padp vss 10f
Cwire_padn padn vss 10f
Cwire_mute mute vss 5f
Cwire_precharge precharge vss 5f

.ends termination
