* Host trace and cable channel

* Node 0 is the reference of every shunt branch and of both delay lines.
.subckt channel inp inn outp outn
xpositive inp outp channel_side
xnegative inn outn channel_side

* One side of the pair
* The two sides share no element, so the pair is uncoupled. Section values
* come from the loss at 1 GHz split evenly over the sections, with
* r1g = 2*Z0*alpha and g1g = 2*alpha/Z0 (alpha in nepers). The trace takes
* 1.3 dB of conductor and 1.2 dB of dielectric loss, the cable 10 dB and
* 2.2 dB. Conductor loss is raised 6% above these to bring the lumped ladder
* to 14.7 dB, because its short sections lose a little less than the line.
.subckt channel_side in out trace_rdc=0.15 trace_r1g=3.97 trace_g1g=1.38m
+ cable_rdc=0.033 cable_r1g=10.17 cable_g1g=0.844m

* host trace, 20 cm of FR-4 with 0.6 ohm DC in four sections
xtrace_shunt0 in channel_shunt g1g={trace_g1g} share=0.5
xtrace1 in trace1 channel_series rdc={trace_rdc} r1g={trace_r1g}
xtrace_shunt1 trace1 channel_shunt g1g={trace_g1g} share=1
xtrace2 trace1 trace2 channel_series rdc={trace_rdc} r1g={trace_r1g}
xtrace_shunt2 trace2 channel_shunt g1g={trace_g1g} share=1
xtrace3 trace2 trace3 channel_series rdc={trace_rdc} r1g={trace_r1g}
xtrace_shunt3 trace3 channel_shunt g1g={trace_g1g} share=1
xtrace4 trace3 trace4 channel_series rdc={trace_rdc} r1g={trace_r1g}
xtrace_shunt4 trace4 channel_shunt g1g={trace_g1g} share=0.5

* 1 m cable with 0.4 ohm DC in twelve sections
xcable_shunt0 trace4 channel_shunt g1g={cable_g1g} share=0.5
xcable1 trace4 cable1 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt1 cable1 channel_shunt g1g={cable_g1g} share=1
xcable2 cable1 cable2 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt2 cable2 channel_shunt g1g={cable_g1g} share=1
xcable3 cable2 cable3 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt3 cable3 channel_shunt g1g={cable_g1g} share=1
xcable4 cable3 cable4 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt4 cable4 channel_shunt g1g={cable_g1g} share=1
xcable5 cable4 cable5 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt5 cable5 channel_shunt g1g={cable_g1g} share=1
xcable6 cable5 cable6 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt6 cable6 channel_shunt g1g={cable_g1g} share=1
xcable7 cable6 cable7 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt7 cable7 channel_shunt g1g={cable_g1g} share=1
xcable8 cable7 cable8 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt8 cable8 channel_shunt g1g={cable_g1g} share=1
xcable9 cable8 cable9 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt9 cable9 channel_shunt g1g={cable_g1g} share=1
xcable10 cable9 cable10 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt10 cable10 channel_shunt g1g={cable_g1g} share=1
xcable11 cable10 cable11 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt11 cable11 channel_shunt g1g={cable_g1g} share=1
xcable12 cable11 cable12 channel_series rdc={cable_rdc} r1g={cable_r1g}
xcable_shunt12 cable12 channel_shunt g1g={cable_g1g} share=0.5

* bulk delay
* The ladder holds 0.5 ns of the 6 ns that trace and cable take, so its
* sections stay short against the edges. The lossless line adds the rest.
Tdelay cable12 0 out 0 Z0=50 TD=5.5n rel=10
.ends channel_side

* Series arm of one section
* Lext and the 0.625 pF of the shunt arm make 31.25 ps a section at 50 ohm.
* Each R-L pair turns from inductive to resistive at its corner, so the sum
* rises about as sqrt(f) between 10 MHz and 6 GHz (within 4%). Corners are
* 6 MHz times powers of six, weights fitted at 1 GHz = r1g.
.subckt channel_series a b rdc=0.1 r1g=1
Rdc a dc_end {rdc}
Lext dc_end skin0 1.5625n
Rskin1 skin0 skin1 {r1g*0.117}
Lskin1 skin0 skin1 {r1g*0.117/37.70e6}
Rskin2 skin1 skin2 {r1g*0.135}
Lskin2 skin1 skin2 {r1g*0.135/226.2e6}
Rskin3 skin2 skin3 {r1g*0.390}
Lskin3 skin2 skin3 {r1g*0.390/1.357e9}
Rskin4 skin3 skin4 {r1g*0.884}
Lskin4 skin3 skin4 {r1g*0.884/8.168e9}
Rskin5 skin4 b {r1g*2.64}
Lskin5 skin4 b {r1g*2.64/49.01e9}
.ends channel_series

* Shunt arm of one section, share=0.5 at the ends of a segment
* Each R-C pair turns from capacitive to resistive at its corner (150 MHz,
* 700 MHz, 3.5 GHz, 17 GHz), so the sum of conductances rises about as f
* from 100 MHz to 6 GHz (within 13%), weights fitted at 1 GHz = g1g.
.subckt channel_shunt a g1g=1m share=1
Cext a 0 {share*0.625p}
Rdiel1 a diel1 {1/(share*g1g*0.234)}
Cdiel1 diel1 0 {share*g1g*0.234/0.9425e9}
Rdiel2 a diel2 {1/(share*g1g*0.557)}
Cdiel2 diel2 0 {share*g1g*0.557/4.398e9}
Rdiel3 a diel3 {1/(share*g1g*4.21)}
Cdiel3 diel3 0 {share*g1g*4.21/21.99e9}
Rdiel4 a diel4 {1/(share*g1g*17.0)}
Cdiel4 diel4 0 {share*g1g*17.0/106.8e9}
.ends channel_shunt

.ends channel

* Coupling, channel and pads
* The 10 nF coupling capacitors sit at the driver, so the channel and pads
* take the receiver's common mode. Pads are 200 fF of pad and ESD a side.
.subckt channel_link drvp drvn padp padn
Ccouplep drvp linep 10n
Ccouplen drvn linen 10n
xchannel linep linen padp padn channel
Cpadp padp 0 200f
Cpadn padn 0 200f
.ends channel_link
