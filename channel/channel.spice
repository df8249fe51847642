* Host trace and cable channel

* Node 0 is the reference of every shunt branch and of both delay lines.
.subckt channel inp inn outp outn
xpositive inp outp channel_side
xnegative inn outn channel_side

* One side of the pair
* The two sides share no element, so the pair is uncoupled. Each segment takes its
* conductor and dielectric loss at 1 GHz in dB. A section's series branches carry
* rc = Z0*alpha/N from the conductor loss and rd the same from the dielectric loss
* (alpha in nepers, N sections), and its shunt branches are their duals, so the
* loss splits evenly between the two arms.
.subckt channel_side in out trace_rdc=0.15 trace_conductor_db=1.3 trace_dielectric_db=1.2
+ cable_rdc=0.033 cable_conductor_db=10 cable_dielectric_db=2.2
.param trace_rc={trace_conductor_db/8.686*50/4} trace_rd={trace_dielectric_db/8.686*50/4}
.param cable_rc={cable_conductor_db/8.686*50/12} cable_rd={cable_dielectric_db/8.686*50/12}

* host trace, 20 cm of FR-4 with 0.6 ohm DC in four sections
xtrace_shunt0 in channel_shunt rc={trace_rc} rd={trace_rd} share=0.5
xtrace1 in trace1 channel_series rdc={trace_rdc} rc={trace_rc} rd={trace_rd}
xtrace_shunt1 trace1 channel_shunt rc={trace_rc} rd={trace_rd} share=1
xtrace2 trace1 trace2 channel_series rdc={trace_rdc} rc={trace_rc} rd={trace_rd}
xtrace_shunt2 trace2 channel_shunt rc={trace_rc} rd={trace_rd} share=1
xtrace3 trace2 trace3 channel_series rdc={trace_rdc} rc={trace_rc} rd={trace_rd}
xtrace_shunt3 trace3 channel_shunt rc={trace_rc} rd={trace_rd} share=1
xtrace4 trace3 trace4 channel_series rdc={trace_rdc} rc={trace_rc} rd={trace_rd}
xtrace_shunt4 trace4 channel_shunt rc={trace_rc} rd={trace_rd} share=0.5

* 1 m cable with 0.4 ohm DC in twelve sections
xcable_shunt0 trace4 channel_shunt rc={cable_rc} rd={cable_rd} share=0.5
xcable1 trace4 cable1 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt1 cable1 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable2 cable1 cable2 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt2 cable2 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable3 cable2 cable3 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt3 cable3 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable4 cable3 cable4 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt4 cable4 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable5 cable4 cable5 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt5 cable5 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable6 cable5 cable6 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt6 cable6 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable7 cable6 cable7 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt7 cable7 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable8 cable7 cable8 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt8 cable8 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable9 cable8 cable9 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt9 cable9 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable10 cable9 cable10 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt10 cable10 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable11 cable10 cable11 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt11 cable11 channel_shunt rc={cable_rc} rd={cable_rd} share=1
xcable12 cable11 cable12 channel_series rdc={cable_rdc} rc={cable_rc} rd={cable_rd}
xcable_shunt12 cable12 channel_shunt rc={cable_rc} rd={cable_rd} share=0.5

* bulk delay
* The ladder holds 0.5 ns of the 6 ns that trace and cable take, so its
* sections stay short against the edges. The lossless line adds the rest.
Tdelay cable12 0 out 0 Z0=50 TD=5.5n rel=10
.ends channel_side

* Series arm of one section
* Lext and the 0.625 pF of the shunt arm make 31.25 ps a section at 50 ohm.
* Each R-L pair turns from inductive to resistive at its corner, 6 MHz times
* powers of six up to 47 GHz. The conductor weights make the real part rise as
* sqrt(f) and the dielectric weights as f, each within 6% from 10 MHz to 6 GHz
* and equal to rc or rd at 1 GHz.
.subckt channel_series a b rdc=0.1 rc=1 rd=1
.param r1={rc*0.1281+rd*0.0090} r2={rc*0.1124+rd*0.0394} r3={rc*0.4120+rd*0.2498}
.param r4={rc*0.8627+rd*1.4524} r5={rc*2.6326+rd*9.6047} r6={rd*48.38}
Rdc a dc_end {rdc}
Lext dc_end branch0 1.5625n
Rbranch1 branch0 branch1 {r1}
Lbranch1 branch0 branch1 {r1/3.770e7}
Rbranch2 branch1 branch2 {r2}
Lbranch2 branch1 branch2 {r2/2.262e8}
Rbranch3 branch2 branch3 {r3}
Lbranch3 branch2 branch3 {r3/1.357e9}
Rbranch4 branch3 branch4 {r4}
Lbranch4 branch3 branch4 {r4/8.143e9}
Rbranch5 branch4 branch5 {r5}
Lbranch5 branch4 branch5 {r5/4.886e10}
Rbranch6 branch5 b {r6}
Lbranch6 branch5 b {r6/2.931e11}
.ends channel_series

* Shunt arm of one section, share=0.5 at the ends of a segment
* Each R-C branch is the dual of one series R-L pair (R becomes 2500/R and L
* becomes C = L/2500), so the arms' ratio stays at (50 ohm)^2 at every
* frequency. The ladder then stays matched although its branches are large
* against the short sections' own L and C. Rdc has no dual, because a DC path
* to node 0 would pull the receiver's common mode.
.subckt channel_shunt a rc=1 rd=1 share=1
.param r1={rc*0.1281+rd*0.0090} r2={rc*0.1124+rd*0.0394} r3={rc*0.4120+rd*0.2498}
.param r4={rc*0.8627+rd*1.4524} r5={rc*2.6326+rd*9.6047} r6={rd*48.38}
Cext a 0 {share*0.625p}
Rbranch1 a branch1 {2500/(share*r1)}
Cbranch1 branch1 0 {share*r1/3.770e7/2500}
Rbranch2 a branch2 {2500/(share*r2)}
Cbranch2 branch2 0 {share*r2/2.262e8/2500}
Rbranch3 a branch3 {2500/(share*r3)}
Cbranch3 branch3 0 {share*r3/1.357e9/2500}
Rbranch4 a branch4 {2500/(share*r4)}
Cbranch4 branch4 0 {share*r4/8.143e9/2500}
Rbranch5 a branch5 {2500/(share*r5)}
Cbranch5 branch5 0 {share*r5/4.886e10/2500}
Rbranch6 a branch6 {2500/(share*r6)}
Cbranch6 branch6 0 {share*r6/2.931e11/2500}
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
