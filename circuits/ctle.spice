* Source-degenerated CTLE
.subckt ctle inp inn outp outn bias vdd vss

* input pair, each drain feeds the opposite output so outp follows inp
* 24 um keeps gm/Id near 5, for a peak gain of about 2.4 dB into the 160 ohm loads
Xinput_p outn inp source_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4
Xinput_n outp inn source_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4

* tails, 1.5 mA each at tt
* 82 bias units at 5 uA/um. The sources sit near 0.24 V, so the tails give about 9% less
* than the 41:1 ratio to the bias diode.
Xtail_p source_p bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=82 m=82
Xtail_n source_n bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=82 m=82

* loads
* 160 ohm sets a 150 mV main cursor at tt, small enough for +-31 trim codes to reach past
* both edges of each conditional eye. It drops 0.24 V, so the output sits near 1.55 V.
Xload_p vdd outp vss sky130_fd_pr__res_high_po w=6 l=1.7
Xload_n vdd outn vss sky130_fd_pr__res_high_po w=6 l=1.7

* degeneration
* 266 ohm gave the largest DFE-corrected eye in the pulse run, with h1 left to the DFE and h2
* near zero. 200 ohm left a positive tail and 314 ohm a negative h2.
Xdegeneration_r source_p source_n vss sky130_fd_pr__res_high_po w=4 l=2
* 3.7 pF keeps the zero near 165 MHz
Xdegeneration_c source_p source_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2

* wire estimate
Cwire_outp outp vss 20f
Cwire_outn outn vss 20f
Cwire_inp inp vss 10f
Cwire_inn inn vss 10f
Cwire_bias bias vss 10f

.ends ctle
