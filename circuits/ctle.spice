* Source-degenerated CTLE
.subckt ctle inp inn outp outn bias vdd vss

* input pair, each drain feeds the opposite output so outp follows inp
* 24 um keeps gm/Id near 5, for a peak gain of about 2.0 dB into the 151 ohm loads
Xinput_p outn inp source_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4
Xinput_n outp inn source_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4

* tails, 1.5 mA each at tt
* 82 bias units at 5 uA/um. The sources sit near 0.24 V, so the tails give about 9% less
* than the 41:1 ratio to the bias diode.
Xtail_p source_p bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=82 m=82
Xtail_n source_n bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=82 m=82

* loads
* 151 ohm sets a 156 mV main cursor at tt, small enough for +-31 trim codes to reach past
* both edges of each conditional eye. It drops 0.23 V, so the output sits near 1.57 V.
Xload_p vdd outp vss sky130_fd_pr__res_high_po w=6 l=1.5
Xload_n vdd outn vss sky130_fd_pr__res_high_po w=6 l=1.5

* degeneration
* 217 ohm and 7.3 pF (zero near 100 MHz) leave 38 mV of h1 to the DFE at tt with h2 and h3
* within 5 mV (pulse run with the refitted channel). 3.6 pF left 25 to 31 mV of h1, too little
* for the DFE to show in the eye, and 5.5 pF 31 to 37 mV. More capacitance or less resistance
* raised h2 to 6 to 10 mV, and more resistance turned h3 negative.
Xdegeneration_r source_p source_n vss sky130_fd_pr__res_high_po w=4 l=1.4
Xdegeneration_c source_p source_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4

* wire estimate
Cwire_outp outp vss 20f
Cwire_outn outn vss 20f
Cwire_inp inp vss 10f
Cwire_inn inn vss 10f
Cwire_bias bias vss 10f

.ends ctle
