# Design notes

Each note below records a design failure met while building the lane, with its cause and its fix. Figures are
from the schematic unless a note says otherwise, and each note names the run that showed it.

## Channel

### Long lumped sections added loss above 2 GHz

A numpy ABCD study of the ladder against a distributed line with the same R(f) and G(f) showed that 16
sections holding 1 ns of delay lost 3 dB more at 2 GHz and 12 dB more at 3 GHz. Keeping all 6 ns of delay in
the ladder would need hundreds of sections. The ladder now holds 0.5 ns and a lossless 5.5 ns T line the rest,
which leaves 14.7 dB at 1 GHz and about 3 dB of extra loss at 3 GHz.

### Return loss of the short ladder

With the delay taken out, the skin branches' internal inductance and the dielectric branches' capacitance were
large against the short sections' own L and C. The first ladder's differential return loss was therefore 10.4,
14.2 and 15.6 dB at 0.1, 0.5 and 1 GHz (ngspice .ac between matched 50 ohm ports). The delay cannot simply move
back into the ladder. A numpy ABCD study of the same ladder with 40 ps sections, and with a dielectric
conductance proportional to f, gave these figures.

| delay held in the ladder | worst return loss, 0.1 to 2 GHz (dB) | loss at 1 GHz (dB) |
| --- | --- | --- |
| 0.5 ns | 9.1 | 13.3 |
| 1 ns | 10.2 | 13.8 |
| 2 ns | 12.6 | 14.3 |
| 6 ns, 150 sections | 23.4 | 14.7 |

Each shunt arm is now the dual of its series arm instead. Every series R-L pair has a shunt branch of 2500/R in
series with L/2500, so the series impedance over the shunt admittance is (50 ohm)^2 at every frequency and the
ladder is matched at any length. The loss then splits evenly between the two arms. The series weights are fitted
by non-negative least squares, to sqrt(f) for the conductor loss and to f for the dielectric loss, on six corners
from 6 MHz to 47 GHz. The segments keep their losses at 1 GHz (trace 1.3 dB conductor and 1.2 dB dielectric,
cable 10 and 2.2 dB), and the first ladder's 6% allowance on the conductor loss is dropped. Rdc has no dual,
because it would put a DC path from the pads to ground.

| ngspice .ac of the channel alone between matched ports | first ladder | dual ladder |
| --- | --- | --- |
| insertion loss at 0.1, 0.5, 1 and 2 GHz (dB) | 3.58, 9.22, 14.71, 24.30 | 3.87, 9.82, 15.01, 24.01 |
| return loss at 0.1, 0.5, 1 and 2 GHz (dB) | 10.4, 14.2, 15.6, 25.5 | 42.4, 44.7, 41.1, 31.3 |
| worst return loss from 0.1 to 2 GHz (dB) | 10.3 | 31.3 |
| pulse against the inverse FFT of S21, channel bench at tt (% of peak) | 0.063 | 0.070 |

The figures of the dual ladder come from the channel bench's own AC run. Those of the first ladder come from the
numpy model, which matched ngspice's return loss at the four frequencies and its loss at 1 GHz for both ladders.

### DC bin of the pulse comparison

The AC coupling's 1 us tail does not fit in the 200 ns FFT period. With the DC bin at the coupled value of
zero, the inverse FFT came out 0.9 mV low everywhere, 0.6% of the pulse peak (channel bench at tt).
scripts/channel_pulse.py takes the DC bin from the magnitude of the first (5 MHz) bin instead, and the same run
then shows 0.063%.

### ngspice limits met

ngspice 45 rejects `PWL file=` on a plain V source, so scripts/pwl.py writes the full source lines. Its brace
expressions have no `pi`, so the channel sections use precomputed angular frequencies.

## Front end

### mult alone does not multiply a kit device

The kit's subcircuits take `mult` only to scale mismatch, so `mult=4` on its own simulates a single device. A
probe deck read 170 uA for a `mult=4` nfet plus a single nfet at the same bias (85 uA each), where 425 uA was
expected. With `mult=4 m=4` it read 426 uA. Every parallel copy in the lane is therefore written `mult=N m=N`.

### Precharge of the coupling capacitors

With only the 16 kohm divider, the two 10 nF coupling capacitors charge with a 72 us time constant. The
termination now drives its mute mid node to 2/3 vdd through an 18 ohm switched divider while mute is high.
The bench's 50 ohm per side sets a floor: an ideal source on that node needed 1.77 us at ss to come within
10 mV. The 18 ohm divider needs 4.5 us at ss (termination_precharge bench), and the input common mode is within
100 mV after 2.1 us. It draws 22 mA at tt while mute is high. A 27 ohm divider needed 5.6 us, and a 9 ohm one
gained only 0.6 us for 30 mA, so neither was kept. The sequencer must hold mute for at least 4.5 us before the
first calibration step.

### Mute mid node above vdd after unmute

When mute fell, the switch gates kicked the floating mid node of the mute switches to 1.75 V at ss, above the
1.71 V supply (plain transient with mute falling at 8 us). A 10 kohm res_high_po from the mid node to the
centre tap returns it to the common mode within 50 ns and carries no current in steady state.

### CTLE peaking across corners

The first CTLE (48 um pair, 0.82 pF degeneration, zero at 260 MHz) gave 9.7 dB of peaking at tt, 10.7 dB at ss
and 8.45 dB at ff (frontend_ac). The 1 GHz point sat on the rising slope of the zero, where the corner spread of
the degeneration RC moves the gain directly. The degeneration capacitor was raised to 1.37 pF (zero at 165 MHz)
and the pair reduced to 24 um. The peaking now spans 9.09 to 9.44 dB over the three corners.

### CTLE tail headroom at ss (open)

With the input common mode at 2/3 vdd, the CTLE sources sit at 0.24 V at tt and 0.19 V at ss. The tails'
output conductance then adds to the degeneration, which makes the ss DC gain -2.07 dB against -3.0 dB at tt
and the gain at +-400 mV 7.6% above the small-signal gain at ss (frontend_ac). A DC sweep with the input common
mode at 0.75 vdd brought the expansion down to 1.5%. The centre tap stays at 2/3 vdd as planned until the lane
shows that it matters.

### CTLE that removed h1

The first CTLE, with 705 ohm of degeneration and 340 ohm loads, gave a main cursor of 215.3 mV, h1 of 5.1 mV
and h2 of -9.9 mV at tt (pulse run of the termination and CTLE with the six slicers as loads). It
over-equalised and left the DFE nothing to cancel, so a DFE of the wrong polarity still passed. A sweep of the
degeneration at tt with the zero kept near 165 MHz gave the largest DFE-corrected eye with h1 left and h2 near
zero at 266 ohm (283.6 mV with 200 ohm loads). 200 ohm left h2 at +11 mV and 314 ohm at -2.8 mV. A zero at
130 MHz gave a larger eye but negative h2 and h3, so it was not kept. The loads were then cut from 340 to
160 ohm, so that the +h1 conditional eye plus three sigma of offset fits inside 31 codes of the trim DAC. The
pulse run then gives main 154.2, h1 26.7 and other ISI 34.9 mV at tt, and 170.1, 35.2 and 39.8 mV at ss. The
slow corner has the largest swing, because the res_high_po loads rise 17% there.

### DFE share too small after the first retune

With the refitted channel, the CTLE of the first retune (266 ohm, 3.6 pF, 162 ohm loads) gave main 146.3 mV and
h1 24.5 mV at tt (pulse run). The lane with the first channel had shown its eye without the DFE only 17% below
the eye with it, so a wrong or missing DFE would have cost little eye. The degeneration was swept in copies of
the lane's pulse deck (channel, termination, CTLE and the six slicers as loads) at tt, and the promising points at
ss and ff. Each eye below is an estimate that sums the pulse cursors from 3 UI before to 23 UI after the peak
over the lane's PRBS7 sequence, with the thresholds at plus and minus h1 (with the DFE) or at zero (without it).
The share is how far the eye without the DFE lies below the eye with it. Figures are in mV.

| degeneration (ohm / pF) | zero (MHz) | loads (ohm) | main | h1 | h2 | h3 | eye with DFE | eye without | share (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 184 / 3.6 | 237 | 162 | 149.1 | 33.2 | 10.4 | 8.1 | 221.8 | 164.8 | 25.7 |
| 217 / 3.6 | 202 | 162 | 147.7 | 29.2 | 6.6 | 5.6 | 237.1 | 185.7 | 21.7 |
| 266 / 3.6 | 165 | 162 | 146.3 | 24.5 | 2.1 | 2.3 | 253.1 | 208.0 | 17.8 |
| 184 / 5.5 | 158 | 162 | 159.5 | 37.1 | 7.4 | 4.2 | 263.1 | 192.8 | 26.7 |
| 217 / 5.5 | 135 | 162 | 158.7 | 34.3 | 4.1 | 1.3 | 275.7 | 207.0 | 24.9 |
| 266 / 5.5 | 110 | 162 | 157.9 | 31.1 | 0.2 | -2.1 | 271.9 | 209.6 | 22.9 |
| 184 / 7.3 | 119 | 162 | 166.2 | 42.8 | 7.4 | 1.9 | 283.5 | 198.0 | 30.2 |
| 201 / 7.3 | 109 | 162 | 165.9 | 41.7 | 5.9 | 0.5 | 282.2 | 198.7 | 29.6 |
| 217 / 7.3 | 101 | 162 | 165.7 | 40.8 | 4.6 | -0.8 | 280.7 | 199.2 | 29.0 |
| 241 / 7.3 | 91 | 162 | 165.4 | 39.6 | 2.9 | -2.5 | 278.9 | 199.8 | 28.4 |
| 266 / 7.3 | 82 | 162 | 165.2 | 38.5 | 1.5 | -4.0 | 277.5 | 200.4 | 27.8 |
| 201 / 9.1 | 87 | 162 | 170.6 | 45.4 | 7.2 | -0.3 | 283.8 | 193.0 | 32.0 |
| 217 / 9.1 | 81 | 162 | 170.4 | 44.7 | 6.1 | -1.5 | 283.1 | 193.7 | 31.6 |
| 184 / 10.9 | 79 | 162 | 174.2 | 50.4 | 10.1 | 0.8 | 290.3 | 189.4 | 34.8 |
| 217 / 10.9 | 67 | 162 | 173.9 | 49.3 | 8.3 | -1.3 | 288.4 | 191.0 | 33.8 |
| 266 / 10.9 | 55 | 162 | 173.7 | 48.0 | 6.2 | -3.7 | 276.1 | 188.6 | 31.7 |
| 217 / 7.3 | 101 | 151 | 155.6 | 38.0 | 4.2 | -0.8 | 263.5 | 187.5 | 28.8 |
| 217 / 7.3 | 101 | 145 | 150.4 | 36.6 | 4.0 | -0.8 | 254.7 | 181.6 | 28.7 |

| degeneration (ohm / pF), loads (ohm) | ss main / h1 / h2 | ss eye, share | ff main / h1 / h2 | ff eye, share |
| --- | --- | --- | --- | --- |
| 266 / 3.6, 162 | 161.5 / 32.4 / 2.1 | 282.7, 22.9% | 140.6 / 18.6 / 3.8 | 234.7, 13.8% |
| 217 / 5.5, 162 | 172.4 / 43.0 / 6.2 | 289.9, 29.7% | 156.7 / 27.2 / 3.3 | 270.7, 18.9% |
| 266 / 5.5, 162 | 171.8 / 40.7 / 3.0 | 286.5, 28.4% | 155.3 / 22.4 / -1.6 | 271.7, 14.2% |
| 201 / 7.3, 162 | 178.5 / 50.7 / 9.5 | 297.9, 34.1% | 166.4 / 32.7 / 2.8 | 293.7, 22.2% |
| 217 / 7.3, 162 | 178.3 / 50.1 / 8.5 | 297.4, 33.7% | 166.0 / 31.2 / 1.0 | 292.3, 20.9% |
| 266 / 7.3, 162 | 178.0 / 48.5 / 6.1 | 293.8, 32.4% | 165.0 / 27.5 / -3.3 | 285.1, 17.9% |
| 217 / 9.1, 162 | 182.3 / 55.6 / 11.3 | 299.5, 35.4% | 172.6 / 36.8 / 0.9 | 297.8, 24.7% |
| 217 / 7.3, 151 | 166.9 / 46.6 / 7.8 | 278.0, 33.5% | 156.7 / 29.0 / 0.7 | 275.8, 20.4% |
| 217 / 7.3, 145 | 161.1 / 44.8 / 7.5 | 268.3, 33.4% | 152.0 / 27.8 / 0.6 | 267.3, 20.2% |

A larger degeneration capacitor lowers the zero and leaves more h1, but it also raises the main cursor, and
with it the codes that the h1 search must reach. 7.3 pF gave 38 to 43 mV of h1 at tt. At that capacitance,
less resistance raised h2 and more resistance turned h3 negative, so 217 ohm was kept. 9.1 pF and more raised h2
to 6 to 11 mV and the main cursor to 170 to 182 mV. The loads were then cut from 162 to 151 ohm, which brings
the main cursor back to 156 mV at tt. At ss the +h1 conditional eye then ends at main + h1 - other ISI =
166.9 + 46.6 - 27.9 = 185.6 mV, and with three sigma of slicer offset (33 mV) the codes must reach 219 mV,
against 31 codes of 8.24 mV (255 mV, the lane's DAC step at ss).

The lane bench with this CTLE (`signoff sim`, schematic, first-cut codes) gave these figures.

| lane | tt | ss | ff |
| --- | --- | --- | --- |
| errors / edge errors in 140 bits | 0 / 0 | 0 / 0 | 0 / 0 |
| main / h1 of the pulse run (mV) | 155.6 / 38.0 | 166.9 / 46.6 | 156.7 / 29.0 |
| eye with the DFE (mV) | 263.4 | 277.4 | 263.8 |
| eye without the DFE (mV) | 187.9 | 189.8 | 219.3 |
| eye without the DFE below the eye with it | 28.7% | 31.6% | 16.9% |
| trim codes +h1 / -h1, DAC step (mV) | 5 / -5, 8.24 | 6 / -6, 8.24 | 4 / -4, 8.05 |
| energy per bit (pJ) | 9.49 | 7.68 | 11.79 |

The estimate came within 0.4 mV of both tt eyes, but gave 12 mV too much at ff. Only tt must show the eye
without the DFE at least 20% below the eye with it, and ff, with the least h1, shows 16.9%. At tt and ff the
codes must reach 203 and 200 mV against 255 and 250 mV. The trim DAC was not changed, and the offset bench at tt
(ten samples, `signoff sim`) gave a worst residual of 10.40 mV against 10.46 mV before. The CTLE's peaking at
1 GHz fell from 6.46 to 5.96 dB at tt, from 6.27 to 5.69 dB at ss and from 6.84 to 6.60 dB at ff (frontend_ac).

### Trim DAC bit 4 weaker than bits 0 to 3

At a 40 uA reference with 0.8 um bit 4 steering switches, code +8 tripped at 39.8 mV, +16 at 71.5 mV and +31
at 154.9 mV at tt. Bit 4 was worth about 73 mV against about 85 mV for bits 0 to 3 together. The steering and
dump switches now scale with the bit weight above bit 1 (0.6, 1.2 and 2.4 um for bits 2 to 4), and the 15 to
16 step is +10 to +31 mV over the corners.

### Trim DAC step depends on how many DACs share the bias line (open)

Code -31 tripped at -186 mV with 15 DACs on one bias block at 30 uA, at -231.5 mV with 11 DACs at 35 uA, and
at -252 mV with 7 DACs at 32 uA. The mirror drains fall with the integration nodes at every evaluation and
kick bias_dac through their gate-drain capacitance, and the diode restores it slowly. This cause is inferred
and was not probed. The 32 uA reference gives 7.7 to 8.4 mV a code with 7 DACs, close to the lane's 6. A
trip run with one DAC on its own bias block reads a larger step than the lane applies.

### A higher output common mode shrinks the trim step

The smaller CTLE loads lift the slicer common mode from 1.29 to 1.56 V, and the old DAC then gave 3.1 mV a
code against 4.0 mV at 1.25 V. The DAC reference was raised from 20 to 32 uA and the mirrors widened by half.

### Mute and precharge on the pads

The first termination carried 1 mm mute pfets, 100 um nfets and an 18 ohm precharge divider on the pads. An AC
probe at tt gave 292 fF of differential capacitance, 584 fF on each pad, against 200 fF of pad and ESD. The
precharge now drives the centre tap through a 6.5 ohm switched divider, and the mute is a single 40 um pfet
across the pads (about 220 ohm at tt), sized for calibration alone. Termination and CTLE now add 80 to 85 fF to
each pad, and the differential return loss at 1 GHz is -27.1 dB at tt and -20.7 dB at ss (frontend_ac). The
common mode settles from discharged coupling capacitors in 5.35 us at ss (termination_precharge).

### Precharge divider ratio and current (open)

The first centre-tap divider, with an 80 x 10 um pfet and 23 x 5 um nfet, held the common mode at 1.224 V at ss
against 1.14 V. The 120 and 34 unit sizing brings it within 35 mV over the corners. The divider now draws 62 mA
at tt and 81 mA at ff while mute is high, against 22 mA before, because the legs' 25 ohm sit in its path. Mute
also shorts the pads during calibration, so the current flows for the whole calibration as well. A 10 ohm
divider would draw about 40 mA but settle in 5.7 us at ss.

## Deserializer and divider

### Power above the plan

The first deser_check run at tt gave 1.67 mW against the planned 1.5 mW, with 2x pfets in every flop stage.
The pass-gate and keeper pfets were made minimum and the inverter pfets 1.5x. The check now gives 1.43 mW at tt,
and the flop's clock-to-q at ss rose from 262 ps to about 300 ps.

### Word check found no words at ss

After the resize, deser_check at ss found no words although the circuit was correct. The deck looked for the
word_clock rise within 950 ps of a theta edge, but at ss word_clock rises 955 ps after theta. The deck now
refers each word to the thetab edge that starts the word_clock rise, and checks that consecutive words are
exactly five theta edges apart.

### Edge captures need a late theta

The even edge is valid only 50 ps before theta at ss, less than the flop's setup time. The edge captures and
every flop after them run on theta delayed by six inverters (290 ps at ss), and the odd edge capture on a
matching thetab delay. Equal chains first gave 90 ps of setup margin for the odd edge at ff against 150 ps for
the even edge, because the theta chain carries fifteen flops. Six inverters on each chain now match them, and
the half-period step from late thetab to late theta has 313 ps of slack at ss. The captures are still taken on
the theta or thetab edge that follows the sampling edge, as the retiming of the design review requires.

## Slicer path

### Trim DAC nodes switched onto the integration nodes

The first trim DAC put a static steering switch and its sink node onto dacp or dacn. Any single bit moved the
threshold by 8 to 35 mV with the wrong sign, and bits 0 to 3 gave the same shift, because about 1 fF of
switched node charge outweighs the 0.2 fC that a 4 uA LSB delivers in the 60 ps window. Every DAC node is now
attached to both integration nodes in the same way for every code.

### Source-switched mirrors were too slow

Mirrors switched at their sources delivered 15 to 25% of an ideal clocked current, because their channel takes
about 100 ps to form, and the LSB at ff fell to 0.54 of tt. The mirrors now stay on and steer their current
into the integration node while the clock is high and into vdd while it is low. The LSB is 4.0 mV at tt,
3.4 mV at ff and 4.9 mV at ss (single slicer with its DAC, 1.25 V common mode).

### Offset at magnitude zero that depended on the sign bit

With NOR enables and floating mirror sources, code 0 and code 32 sat at -3.8 and +3.8 mV at tt. The steering
DAC has no floating source in the current path, and both codes now read within 0.1 mV of zero.

### Integration node precharge

With 1 um precharge devices the integration nodes ended precharge 30 to 60 mV below vdd while the DAC still
drew current, and the full-scale threshold moved by up to 36 mV with the previous decision at ss. The
integration nodes now have 2 um precharge devices, and the remaining dependence is below 3 mV.

### Tail too narrow at ss

A 1 um tail left the outputs at 0.62 and 1.56 V at the end of the high phase with a 20 mV input at ss. The
tail is now 3.5 um. With the output buffers, a 20 mV input reaches the buffered outputs 255 to 270 ps after
the clock edge at ss with a 1.25 V input common mode, and 294 to 320 ps with 1.1 V (one slicer path with
340 ohm sources, hand-run deck). The 1.1 V figure misses the plan's 300 ps, and the lane's slicers now sit
near 1.5 V.

### Shared bias line droop

In the two-pair slicer_path bench at ff, the odd plus slicer at +h1 decided 1 with zero input, because the
mirror drains follow the integration nodes to ground at the end of each evaluation and pulled the bias line
down by 0.2 V. Each trim DAC now carries 0.5 pF of MOS decoupling, and the droop is about 70 mV without the bias
block's own capacitance.

### Slow select path

An AOI22 override with stacked pfets after a clocked-inverter latch gave 520 ps from select to out at ss, and
the latch node was still at mid-level when the latch closed. The mux now uses a transmission-gate latch, a
transmission-gate override and a NAND-NAND data mux, and the select delay is 302 ps at ss (slicer_path).

## Slicer pair layout

The even-phase slicer pair is drawn by layout/slicer_pair.py with KLayout's Python module, and `make slicer-gds`
writes build/layout/slicer_pair.gds in under a second. Each MOSFET is a row of equal fingers on one diffusion
with li1 contact columns. Rows run from the select mux on the centre line at the top, through the slicer and SR
latch rows, to the trim DAC rows (steering switches, dumps, mirrors, enables and code logic). The minus half is
the mirror image of the plus half about the centre line. Each slicer's input pair is ABBA with tied-off
dummies at its ends, and the clock reaches both tails on mirror-image met3 columns. Horizontal tracks are met2,
vertical joins met3, and all 22 ports are labelled on met2 in the top cell.

`signoff run signoff/slicer_pair.toml` on 224799a gives zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match of all 319 devices (the dummies dropped), 7623.1 um2 and 1018.2 fF of
extracted wiring capacitance. Its layout fault (one half of each input pair drawn 1.5 um wide) is caught
by LVS.

### Wire estimates in the drawn cells

The drawn pair's cells first lost their wire-estimate capacitors, and the edge slicer took them over. In the
CI run of 19d303a the offset row then failed at ss sample 2 with 13.4 mV against 12 mV (10.51 mV in the CI
run of 421b333), because the pair's schematic, which the lane still runs, had lost about 1 to 3 fF on each
port. The cells keep their estimates again, and `make slicer-gds` writes copies without the Cwire lines into
build/lvs/ for LVS. The estimates leave the cells once the lane runs on the extraction.

### Extracted slicer path twice as slow as the schematic (open)

The first drawn pair resolved 20 mV in 698 to 734 ps at tt (`signoff sim signoff/rx.toml slicer_path --corner tt`
on the extraction of 82ecba4), against 362.6 ps on the schematic. At ss the odd pair missed its decision. On
that extracted netlist at tt, hand-run ngspice decks gave these times.

| capacitors kept | resolve at tt (ps) |
| --- | --- |
| all | 734 |
| only those to vdd and vss | 499 |
| none | 361 |

Coupling between signal nets therefore cost about 235 ps and the capacitance to the rails about 140 ps. The
schematic estimates had put 1 to 3 fF on the slicer's ports and nothing on strongarm_p and strongarm_n. The
layout puts 7 to 8 fF of wiring on each StrongARM node and about 10 fF on each integration node, where the
DAC's steering switches join it.

A second pass shortened the decision path. The SR latch now has each nfet under its pfet with joined gates,
nets that never meet share a track, and the mux's data and output gates are joined by poly. The wiring fell on
outp from 11.5 to 5.7 fF, on the latch output from 15.4 to 8.5 fF and on the mux select from 12.0 to 7.3 fF.
On 49506a4 the path resolves in 613.6 ps at tt (select 327.8 ps, hold 271.9 ps), but at ss the odd pair's
last 20 mV decision comes a period late, and resolve_ps reads 1504.5 ps (`signoff run
signoff/slicer_pair.toml` on 224799a, select 1004.6 ps in a run on 49506a4). The
StrongARM outputs of that pair fall about 370 ps after the clock edge for a positive input and 418 ps for a
negative one, so the next bit's 400 mV arrives before the latch has regenerated. The StrongARM nodes carry
equal summed capacitance (7.28 and 7.30 fF), but strongarm_p couples more to the clock than strongarm_n does.

Because of this, rx.toml still simulates the pair's schematic, and `make slicer-layout` runs the lane on the
extraction with `-D pair_layout=build/layout/slicer_pair.gds`. The StrongARM core has since been placed on
the slicer axis (next section), which shortened the path but does not yet meet the row.

### StrongARM core on the slicer axis

Each slicer now has its cross-coupled pfets and nfets beside its axis, one inverter on each side, with the two
output precharge pfets on one diffusion between them. The precharge gates are joined by poly to the tail,
which is one two-finger chain under them and takes its clock on the axis column. strongarm_p and
strongarm_n have no channel track. Each node's two drains are bridged low, and one riser takes the node over
the precharge to the far latch gate, strongarm_n on li1 at the lower pad level and strongarm_p on met1 at
the upper one. The first buffer stage is one 2.5 um finger. Its gate reaches the latch pad through a poly
bar, because a met1 strap there would cross the clock stub of the integration-node precharge, and its
output joins the second stage's gate pad on met1. The input pair keeps its ABBA order and end dummies, now
outside the latch, and the dacn spur is 4 um, which makes dacp and dacn equal again.

`signoff run signoff/slicer_pair.toml` on eef8b4c gives zero DRC errors, an LVS match of 298 devices and
22 ports, 7593.8 um2 and 1006.4 fF of extracted wiring, and its layout fault is still caught by LVS. The
row stays open. The same run on 36d43bc, with LVS reading the cells from build/lvs/, gives the same
figures (resolve_ps 856.3 ps and select_ps 1005.6 ps at ss, SIGNOFF OPEN).

| figure | before | eef8b4c |
| --- | --- | --- |
| strongarm_p, strongarm_n wiring (fF) | 7.28, 7.30 | 5.03, 4.95 |
| their coupling to the clock (fF) | 0.81, 0.69 | 0.33, 0.27 |
| dacp, dacn wiring (fF) | 10.0, 10.0 | 10.33, 10.33 |
| buffer_p, buffer_n wiring (fF) | 4.04, 3.87 | 2.57, 2.61 |
| resolve_ps at ss, limit 750 | 1504.5 | 856.3 |
| select_ps at ss | 1004.6 | 1005.6 |
| resolve_ps at tt | 613.6 | 565.9 |
| select_ps at tt | 327.8 | 327.8 |

The new ss figures come from that run, and the tt figures from `signoff sim signoff/slicer_pair.toml
slicer_path --corner tt` on 3f1e0b9, which draws the same shapes. The timings before are those of the
previous section, and the capacitances before were summed from the extraction of 19d303a in the same way as
the new ones, from build/extracted/slicer_pair.spice.

The worst edge at ss is still the odd pair's last 20 mV decision, after which the line turns to 400 mV of
the other sign 225 ps after the clock edge. Hand-run ngspice decks (the bench's first transient, to 7.5 ns
unless noted, on the extraction of 3f1e0b9, times from the clock source's edge) show its StrongARM outputs
falling at 433 ps, against 363 ps for the same polarity one period earlier. The buffers, SR latch and mux
then take 123, 161 and 150 ps. Removing groups of capacitors from the same deck gives these times.

| capacitors removed | StrongARM fall, last edge (ps) | output, last edge (ps) | output, other edges (ps) |
| --- | --- | --- | --- |
| none | 433 | 867 | 762 to 780 |
| on tail (4.6 fF a slicer) | 397 | 832 | 751 to 766 |
| on the select mux nets and out | 432 | 828 | 682 to 751 |
| on the buffer, SR latch and mux nets | 410 | after 7 ns, where this deck ends | 599 to 643 |

On the extraction of 5b06d41, whose StrongARM nodes carried 5.2 fF, the last edge's StrongARM fall moved
from 437 ps to 278 ps without the capacitors on strongarm_p and strongarm_n, and to 339 ps without those on
dacp and dacn. Most of what remains on the StrongARM nodes belongs to their own gate and contact columns.
The next gains are in the routes of dacp, dacn and tail (the trim DAC's columns and the slicer's
source-drain channel) and in the SR latch and select mux routes.

### Lane on the first extraction

The transistor lane at tt ran with the extraction of the first drawn pair (layout of 82ecba4, resolve 698 to
734 ps at tt) through `signoff sim signoff/rx.toml lane --corner tt -D pair_layout=...`. It carried the PRBS
with 0 errors in 140 compared bits and 0 edge errors, with a DFE-corrected eye of 230.2 mV against 240.4 mV on
the model (4.5%) and 10.08 pJ/bit. The lane at ss and ff was not run on an extraction.

### Unequal sides in the first extraction

In the first extraction dacp and strongarm_p carried more wiring than dacn and strongarm_n, and at ss the
20 mV input of the slicer_path bench was decided with the wrong sign. Spurs on the dacn and strongarm_n tracks
now equal the two sides' summed capacitance, and +20 mV and -20 mV decide within about 10 to 20 ps of each
other at ss (scratch probe on the extraction). The spurs must be retuned whenever the slicer rows change.

### Slicer path bench windows

The slicer_path deck stopped at 11 ns, so on the slower extraction the last departure measure found no edge
and the bench gave no figure at all. The first run now lasts 12.5 ns and the forced-select run 9.5 ns. The
schematic figures are unchanged (560.83 and 301.35 ps at ss, hold 120.81 ps at ff, `signoff sim` on 8bba73d).

### Slicer path time step

Without a largest step ngspice takes the 1 ps print step as its largest, so slicer_path stepped at 1 ps. Both
transients now give a largest step of 2 ps. The table gives `signoff sim signoff/rx.toml slicer_path --corner ss`
and `--corner ff` on the schematic before and after, with the CPU seconds of the whole command on a machine
that carried a load of about 10 on 8 cores.

| corner | largest step | resolve_ps | select_ps | hold_ps | CPU s |
| --- | --- | --- | --- | --- | --- |
| ss | 1 ps | 560.83 | 301.35 | 224.23 | 437 |
| ss | 2 ps | 560.84 | 301.36 | 224.22 | 229 |
| ff | 1 ps | 311.34 | 174.53 | 120.81 | 448 |
| ff | 2 ps | 311.38 | 174.54 | 120.81 | 248 |

The circuit fault (select latch transparent on the wrong clock phase), applied to a copy, still fails at ff
with the 2 ps step, with hold_ps -109.36, select_ps 491.75 and resolve_ps 316.92.

### Slicer offset from the first layout

With the extraction of 82ecba4 in the lane's trip runs at tt, all four slicers of the data pairs tripped at
-8.63 mV at code 0 (lane bench, `-D pair_layout`), where the schematic's trips sat within 1.3 mV of zero (CI run of 421b333).
The two sides of each slicer were not balanced in wiring then. The trim DAC absorbs it (codes +4 and -2), but
it uses about one sixth of the calibration range.

## Interpolator

### S-shaped phase curve of the plain thermometer

Equal mixer units gave an S-shaped curve of plus and minus 14 to 20 ps in each quadrant at every corner, which
is 5 to 7 degrees. A sine predistortion of the unit weights brings it to about plus and minus 7 ps. Every unit
stays inside one model bin, because a prototype whose units crossed the 5 um bin boundary showed a 13 ps kink
at ff.

### Mixing bow depends on the unit p/n ratio

A pfet/nfet ratio of 2.7 flattened the tt quadrant but bowed the ss quadrant by +68 ps and made it
non-monotonic, because the units fight while one phase has switched and the other has not. A ratio of 2.0
keeps the bow within -15 ps at ff and +8 ps at ss.

### Late enables at the slow corner

The first full sweep at ss gave 6.1 degrees of INL with a zig-zag of up to 17 ps in the odd quadrants. The
thermometer enables there rise through four-high pfet stacks and settled about 600 ps after the output edge,
so an update still moved the next edge. The stacks were widened by their depth and the register outputs made
stronger. The ss sweep now gives 3.3 degrees (pi bench).

### Gray conversion ahead of the code register

The first interpolator converted the binary code to Gray code ahead of its register, so the register stored
the Gray code of whatever binary value sat on its pins at the edge. A 31 to 32 step whose bit 5 arrived after
the edge loaded code 0 and gave theta an edge 484 ps early. The logic now sends Gray code, one code at each
word clock edge, and the register takes it as it is, so a change across the edge loads the old or the new code.
pi_glitch counts pulses narrower than 300 ps of any height on both outputs while the code steps back and forth
across 15/16, 31/32, 47/48 and 63/0. The first version of the bench stepped every 1012.5 ps, and it read 0 at
tt, ss and ff. A copy of the old cell driven with binary codes whose bit 5 switched 200 ps late counted 27 at tt
over its 15/16 and 31/32 sweeps, and 0 with all bits switching together. The same copy on the present bench is
given under the next note.

### Code steps against the moving register edge

The first pi_glitch stepped the code every 1012.5 ps, up and down in turn, so that the steps of one direction
moved 25 ps against the bench clock. A load moves the next register edge by about one code (about 18 ps at tt
and ff at these boundaries, under 6 ps at ss), so near the sampling instant a code held 1012.5 ps could fall
between two sampling instants and never reach the register. The waveforms of that bench (`signoff sim` at tt
and ff on the code of 13a7f19, edges told apart by the spacing that each load leaves) show one or two steps a
direction that the register never took at each boundary at tt, and 25 to 94 ps at tt (26 to 73 ps at ff)
between the last step that an edge took and the first that waited for the next edge. At ss the loads move the
edge too little to be told apart this way.

The bench now places the steps against the register instead of the bench clock. Each code is held at least
1050 ps, longer than two register edges can be apart after a load, so the register takes every step at the
first sampling instant after it. scripts/pi_glitch_codes.py predicts the sampling instant of the code in force
(366 ps after the bench clock at code 0, plus 15.625 ps a code) and gives each direction at each boundary 36
target skews against it. They are 20 ps apart within 250 ps of the prediction and 45.5 ps apart over the rest
of the period. The sampling instants of the first bench lay 247 ps (ff) to 486 ps (ss) after the bench clock at
code 0, so the dense targets reach at least 130 ps past the instant of every corner. Each step takes the
target after which the next step can come soonest.

The deck saves the port and register bits. `pi_table.py runts` finds the register step that took each port
step and places every taken step twice. The first placement is against the register edge of the code in force,
at the median delay of the output edges that this code sets in the run, and the second is against the output
edge nearest to the step in the record. The median leaves out the few edges that a step moves itself. A step
that the edge did not take came after its sampling instant. For each tested code step the script prints, in
both placements, where the register samples and the largest step between skews within 100 ps either side of
that instant. The worst of these are edge_step_ps and nearest_edge_step_ps. The bench fails when either
exceeds 25 ps or when a tested code step is missing or never straddles the instant.

### Steps after a late load

The two placements differ for a step that follows a late one. A step that comes after its sampling instant is
loaded at the next instant, and the output edge right after that load is still set by the older code, about
one code away from the edges of the new one. With every code held 1050 ps (the 370.3 ns schedule), the steps
that followed a late step lay 50 to 130 ps after the instant, and against the nearest edge they all moved by
about one code. In the down direction (16 to 15, 32 to 31, 48 to 47 and 0 to 63) this left an empty slot in
the window, and the largest steps against the nearest edge reached 39.2, 40.7 and 42.3 ps at tt, ss and ff. In
the up direction the moved steps only crowded their neighbours. At ss the delays of 15 and 16 differ by under
1 ps, and there the steps were moved instead by loads close to the instant, by up to 13 ps.

A code entered by a step among the dense targets is now held 1170 ps, so a step that follows a late load comes
at least 170 ps after that load. The instants of 47 and 48 (and of 63 and 0) lie 36 ps apart, so such a step
lies at least 134 ps after the instant of its own code, and the slot 20 ps below it stays outside the window.
A hold of 1100 ps would leave that slot at 44 ps, inside the window (computed, not run).

The first runs with the longer hold (421.8 ns, `signoff sim` at tt and ss) read 20.0 and 21.7 ps at tt but
33.9 ps on 31 to 32 and 28.9 ps on 63 to 0 at ss. In both, the step off its slot was the first of the sweep,
which took a target 30 ps before the instant and followed the count-up step into the lower code. At ss the
edges that 31 sets after 30 lie 12 to 14 ps early against those it sets after 32 (63 after 62, 7 to 9 ps).
Holding the lower code a period longer before each sweep (425.8 ns, `signoff sim` at ss and ff) did not change
this, and ss read 32.3 and 27.3 ps (ff 22.1 ps). The first step of each direction in a sweep now takes a
target outside the dense window, and the run ends at 419.6 ns against 370.3 ns.

| pi_glitch, 419.6 ns schedule (schematic) | tt | ss | ff |
| --- | --- | --- | --- |
| runts | 0 | 0 | 0 |
| edge_step_ps | 20.0 | 20.0 | 20.1 |
| nearest_edge_step_ps | 21.7 | 20.7 | 22.0 |
| register samples before its edge, by code step (ps) | 148 to 171 | 188 to 232 | 116 to 140 |
| CPU / wall of `signoff sim` (s) | 1597 / 1597 | 1482 / 1482 | 1777 / 1778 |
| edge_step_ps / nearest_edge_step_ps, 370.3 ns schedule | 20.0 / 39.2 | 20.0 / 40.7 | 20.1 / 42.3 |
| CPU / wall of `signoff sim`, 370.3 ns schedule (s) | 1518 / 1610 | 1467 / 1551 | 1554 / 1581 |
| CPU / wall of `signoff sim`, first bench (s) | 1462 / 1486 | 1449 / 1699 | 1726 / 1971 |

The 419.6 ns figures come from `signoff sim signoff/rx.toml pi_glitch` at each corner on the code of fee06d7.
The 370.3 ns figures come from `pi_table.py runts` run again on the waveforms of the `signoff sim` runs of
that schedule. The runs shared the 8 cores with other work, which moves CPU times by several percent.

A copy of the cell with the old binary-to-Gray conversion ahead of the register, driven on the 370.3 ns
schedule with binary codes whose bit 5 switches 200 ps late (tests/faults/fault_gray_conversion.patch, applied
to a copy and run once with `signoff sim` at tt), counted 95 runts: 25 narrow pulses and 39 missing, extra or
off-period edges on theta, and 31 such edges on theta+180. Its step measurement stops there, because binary
codes on the port are not the Gray steps that it looks for.

### Clock loads of the phase tables

The pi bench loaded each data output with 40 fF, while theta drives a slicer pair, the deserializer and the
wires in the lane. The outputs now drive their real next stages (slicers, select muxes, the divider), with
capacitors that draw the measured charge of the trim DACs and deserializer flops, about 81 fF on theta and
33 fF on each edge output. At tt the data delay at code 0 grew from 484.5 to 496.3 ps and the edge delay fell
from 479.6 to 478.5 ps, a 13 ps change of the data-to-edge skew. INL moved from 3.0 to 3.1 degrees (data) and
from 3.4 to 3.5 degrees (edge).

### Parameterised helper subcircuits

2000 devices in a parameterised helper subcircuit took 61 s to expand against 3.8 s without parameters, so
every helper in the interpolator has fixed sizes.

### Cost of the code sweep

The pi bench's sweep (72 ns, both interpolators with their real next stages) is also the interpolator table run
of the lane and model benches, so a sign-off runs it about 12 times. `rusage all` on the first 16 ns of the deck
at tt (plain ngspice on the deck that `signoff sim` writes, schematic, on the shared machine) shows where its
time goes.

| first 16 ns at tt | value |
| --- | --- |
| time points, accepted / rejected | 1276 / 46 |
| Newton iterations | 5896, 4.5 a time point |
| device evaluation (matrix load) | 112.6 s, 76% of the transient |
| KLU factorisation | 16.7 s, 11% |
| solve and truncation error | 4.5 s and 4.3 s |

The deck holds 3074 kit transistors. The two interpolators hold 2812 of them, and the six slicers, two select
muxes and the divider 262, so the loads cost under a tenth of each evaluation. Every Newton iteration evaluates
every device, about 19 ms on the shared machine. The time points follow the sources. Each corner of a clock ramp
is a breakpoint (eight a nanosecond), after which ngspice cuts the step to a tenth of the last one. The 20 ps
after such a corner hold about four time points against about one elsewhere, which adds about a quarter of the
run's 5961 points. The corners of the code bits add about 12% more. The screens did not separate the switching
of the code register and decoder from the corners of the code sources. Steps at the 25 ps maximum cover 22 of
the 72 ns.

You judge a cut against the unchanged deck. Each table entry must stay within 2 ps, the agreement with
reltol 1e-4 that the deck claims, and INL and the smallest step within 0.1 degree, rounded up from the 0.22 ps
(0.08 degree) by which the first code of the sweep repeats at its end. The screens below ran the first 16 ns at
tt and compare the delays of the 11 or 12 edges after 4.5 ns.

| change, first 16 ns at tt | Newton iterations | largest delay change against the unchanged deck | against reltol 1e-4 |
| --- | --- | --- | --- |
| none | 5896 | | 2.9 ps |
| reltol 1e-4 | 12391 | 2.9 ps | |
| maximum step 50 ps | 5893, 117 rejected points | 2.6 ps | 3.6 ps |
| bypass=1 | 5891, load time 10% lower | 1.0 ps | 3.0 ps |
| clock sources as B sources without breakpoints | 4337 | 4.6 ps, 2.2 ps on average | 5.2 ps |
| code bits as B sources without breakpoints, with vntol 100 uV | 5097 | 3.0 ps | 2.4 ps |
| vntol 100 uV and abstol 0.1 nA | 5662 | 0.03 ps | 2.9 ps |

Three changes were run in full. The first moved the sweep two periods earlier and ended the run at 70 ns, with
vntol 100 uV and abstol 0.1 nA. It changes neither the circuit nor the stimulus's phase against the clocks, yet
at tt the edge INL rose from 3.092 to 3.612 degrees and the edge table moved by up to 2.7 ps (0.8 ps rms). The
second kept only vntol and abstol, which end the Newton iterations of nodes resting near 0 V sooner. INL and the
smallest step stayed within 0.05 degree at tt, ss and ff, but at ff the data table moved by 3.6 ps at code 38 and
by 2.8 ps at code 6. The third replaced the code sources by B sources without breakpoints, with vntol and abstol
as well. At tt it took 4880 time points against 5961 and 578 CPU s against 756, but moved the data and edge INL
to 3.021 and 2.878 degrees (0.11 and 0.21 lower), the smallest steps to 4.482 and 4.410 degrees, and the tables by
up to 2.6 and 3.5 ps. All three failed and were reverted, so the deck keeps its sources and options.

| pi bench, schematic | tt | ss | ff |
| --- | --- | --- | --- |
| data / edge INL, unchanged deck (deg) | 3.135 / 3.092 | 3.128 / 2.992 | 4.888 / 4.714 |
| data / edge INL, vntol and abstol (deg) | 3.136 / 3.086 | 3.127 / 2.993 | 4.859 / 4.701 |
| data / edge smallest step, unchanged deck (deg) | 4.388 / 4.339 | 4.289 / 4.389 | 3.285 / 3.169 |
| data / edge smallest step, vntol and abstol (deg) | 4.383 / 4.371 | 4.291 / 4.390 | 3.284 / 3.211 |
| data / edge delay at code 0, both decks (ps) | 496.33 / 478.55 | 618.85 / 596.44 | 403.77 / 387.33 |
| data / edge power, both decks (mW) | 4.082 / 3.769 | 3.525 / 3.247 | 4.834 / 4.477 |
| largest data / edge table change, vntol and abstol (ps) | 0.37 / 1.31 | 0.03 / 0.15 | 3.59 / 1.65 |
| CPU s, unchanged deck / vntol and abstol | 756 / 728 | 681 / 683 | 997 / 916 |
| peak memory, both decks (MB) | 2238 | 2237 | 2238 |

The tt and ss figures come from `signoff sim signoff/rx.toml pi --corner tt` (ss), with the unchanged deck on
the code of 10c7e78. At ff `signoff sim` stopped the unchanged deck at the bench's 20 minutes, so both ff columns
come from ngspice run directly on the deck that `signoff sim` wrote, followed by `pi_table.py table`. CPU seconds
are user and system time of the whole command from /usr/bin/time on the 8-core machine while about eleven other
processes shared it, against the 392 to 421 CPU s that the design review's sign-off cost finding gives for the
same deck. The CPU differences between the decks lie within the spread of such a shared machine.

The runs show that the figures carry about half a degree and the table entries 2 to 4 ps of integration error
that depends on where the time points fall. Every cut that moves the time points moves the tables by about that
much, so no cut can be judged against the unchanged deck at 2 ps a table entry, and the cuts that keep the time
points in place save too little to measure. The code bits without breakpoints save 13% of the iterations and land
closer to reltol 1e-4 than the unchanged deck does. The clock corners are needed, because without them the delays
shift by 2.2 ps on average. Bypass saves too little to pay for its 1 ps. The aim of 150 CPU s a run needs the
time points or the device evaluations cut by more than half, and a measure of accuracy that is judged against a
converged reference rather than against the unchanged deck.

## Lane bench

### Print step that forced a 2 ps time step

The first lane decks used `tran 2p`, and ngspice takes the print step as the largest internal step when no
maximum is given. The whole lane then ran at 2 ps steps. The decks now give a 20 ps maximum step and let the
simulator refine around edges.

### Expansion time of the kit's devices

A deck with the whole lane spent 478 s expanding its netlist before the first time point (plain ngspice,
tt). The time grew with the square of the device count: 1000 kit transistors took 19.6 s and 2000 took 71 s.
With `set ngbehavior=hsa`, which the sign-off runs also use, 1000 transistors take 1.5 s and the whole lane 13 s.
Every ngspice run of the lane bench gets that setting in a .spiceinit of its own folder.

### Interpolator tables from a slow sweep

The first lane bench swept each interpolator code for four periods over 260 ns, with slicers as clock loads,
and the run had not finished after ten minutes. The lane bench now runs the pi bench's own sweep, one code a
period, and reads it with the same code as the pi bench.

### Cost of the lane deck

Each corner's lane deck held 4.6 GB and took over 20 CPU minutes for about 195 bits. A `.save` of the vectors
that the bench reads brought the peak to 3.56 GB, and the CPU time did not move. Short decks of 10 ns at tt
with the same 4538 kit transistors showed where the rest goes.

| deck, 10 ns at tt | CPU s | peak MB |
| --- | --- | --- |
| lane as it runs | 216 | 3584 |
| bypass=1 | 189 | 3584 |
| method=gear | 225 | 3584 |
| maximum step 40 ps | 194 | 3584 |
| interpolators replaced by ideal clocks (study only) | 99 | 1544 |
| deserializer and divider removed (study only) | 151 | 2709 |

Device evaluation takes the time, at about 4.2 Newton iterations a time point, and the interpolators take
about half of it. The kit's per-instance model expansion takes about 0.8 MB a transistor, so the interpolators
hold about 2.0 GB and the deserializer about 0.9 GB. No ngspice setting found lowers that. Bypass saved a fifth
of the CPU time but moved the sampling instants by up to 2.7 ps and the eye by 1.6 mV, gear was slower, and a
40 ps maximum step added rejected steps, so none of them was kept. The lane now prints cpu_s_per_bit and
peak_memory_mb of its own whole-lane run (8.2 CPU s a bit and 3557 MB at tt on a loaded machine, before the
front-end repairs).

### Block runs copied between benches

The lane and model benches once copied each other's block runs through a store beside their run folders, so
that each deck ran once a corner. That broke the rule that benches share no results, and each bench now makes
its own block runs. In `signoff sim signoff/rx.toml model --corner tt` of fa4d677 (schematic, on a loaded
machine) the model bench's block runs took 1630 CPU s, which its baseline run at the parent commit had copied
from the lane bench (1652 CPU s there).

| block run at tt | CPU s |
| --- | --- |
| interpolator tables | 724 |
| trips, three runs | 835 |
| pulse | 37 |
| aperture | 26 |
| integration | 7 |
| noise | 1 |

A sign-off run thus costs about 1650 CPU s more at tt, and about 5000 CPU s over three corners if ss and ff
cost the same, which was not run. The model bench printed the same figures as in the baseline run. Building
the model bench once before the run (`make model-build`, 90 CPU s) instead of in each of the six lane and model
runs takes back about 450 CPU s of it.

### Time points of the lane deck

The lane bench prints ngspice's own counts of its whole-lane run beside cpu_s_per_bit: time_points,
rejected_points, newton_iterations and load_time_pct, the share of the analysis time spent loading devices.
The record of the baseline run at tt (10c7e78, schematic) holds 8118 accepted time points over
97.7 ns, a third of them at the 20 ps maximum step.

| part of the tt lane deck | time | time points |
| --- | --- | --- |
| before the clocks start | 0 to 1.1 ns | 64 |
| clocks running, before the first bit arrives | 1.1 to 9.7 ns | 718 |
| settling, 20 bits | 9.7 to 19.7 ns | 874 |
| word latency | 19.7 to 27.7 ns | 633 |
| compared words | 27.7 to 97.7 ns | 5828 |

Each time point takes about 4.6 Newton iterations, and device loading takes three quarters of the analysis.
ngspice cuts its step to a tenth of the last one at each corner of a PWL or PULSE source and lets it at most
double after that, so each corner costs about four extra points. The four clocks have 774 corners in the deck,
and 1728 points lie within 5 ps after one. The driver has two corners at each transition, 190 in all, with
290 points within 5 ps and 671 within 20 ps after one. Those corners never reach the receiver, because the
channel rounds them, so the lane deck's driver now takes the same points as `pwl(time, ...)` in B sources,
which set no breakpoints. The pulse deck keeps its PWL driver.

| lane deck at tt, schematic | time points | rejected | Newton iterations | CPU s | eye_mv | energy_pj_per_bit |
| --- | --- | --- | --- | --- | --- | --- |
| PWL driver, the baseline deck of 10c7e78 run again | 8130 | 12 | 37139 | 1741 | 239.4 | 9.50 |
| B-source driver, `signoff sim signoff/rx.toml lane --corner tt` of 7a71949 | 7084 | 27 | 33979 | 1556 | 238.6 | 9.51 |

Both decks took the same codes from the handover and ran side by side on a loaded machine, where the CPU
seconds vary by a tenth from run to run (the baseline run's own deck took 1614 CPU s), so the Newton
iterations give the saving, 8.5%. The integer figures stayed. The eye and the eye without DFE fell by 0.8 mV,
eye_error_pct rose from 5.3 to 5.6, the fitted h1 rose by 0.1 mV and the edge clock offset fell from 18.5 to
17.8 ps. The CTLE output at the sampling instants moved by up to 1.1 mV, within the 1.6 mV that reltol=1e-3
allows at its 1.57 V, and crossings read between time points up to 20 ps apart move by about a picosecond.
The cut was kept against a tolerance of 1 mV on the eyes, 0.5 on eye_error_pct, 1 ps on timing figures and 1%
on energy, with the bit and error counts unchanged.

Bench clocks as B sources of the same shape cut the points of a 14 ns lane deck at tt (schematic, fixed study
codes) by 32% and its analysis time by 34%. The interpolator outputs then crossed up to 2.6 ps away, and the word clock 1.8 ps, because a clock
corner is then only as sharp as the step that meets it. The clocks keep their PULSE sources.

The settling and the word latency are left as they are. The word clock falls at 2.5 ns plus multiples of
5 ns. The first word read after the settling and the 8 ns word latency (27.7 ns) is the one at 32.5 ns, so
the compared bits begin with the 30th bit sent, nine bits after the settling ends. A word latency of 3 to
7.7 ns would compare from the word before and end the deck 5 ns sooner. In the baseline record cut at that
stop, the errors, the edge check and the eye stayed, the fitted h1 fell from 34.8 to 33.9 mV and the energy
rose from 9.50 to 9.52 pJ a bit, but a different set of 140 bits was compared, so that change was not made.

### Edge check that cannot see an edge clock at the data centre

A sign check of each edge sample at its own clock crossing cannot catch an edge clock that sits at the data
centre, because a slicer always agrees with the signal at its own instant. The lane therefore also places each
edge clock crossing against the middle of its two data sampling instants, and a crossing more than a quarter
UI from it counts every edge sample as an error. The sign check then catches samples taken away from the
measured crossing, such as a slicer clocked from the wrong net. On the first lane it judged only 4 transitions
at tt and ss and none at ff, because few transitions lie more than 40 mV from zero at the edge instant.

### Slicer decision memory in the trip runs

The first trip runs swept the slicer input upward across 240 cycles and read 9.8 mV of offset at code 0 at tt
for a slicer without mismatch. A sweep with the previous decision stirred by +-100 mV on alternate cycles
showed a band from about -7 to +8 mV in which the decision followed the previous one. The band came from the
SR latch, not from the StrongARM. The latch's input devices loaded the two StrongARM outputs unequally,
depending on the stored bit, and the same slicer and DAC with each output loaded by an equal inverter repeated
its decision only at 0 mV. Each StrongARM output now drives two equal inverters inside the slicer, and the
latch sits behind them, so the stored bit no longer reaches the StrongARM. The slicer_memory bench finds the
trip points after a 1 and after a 0 by bisection. On the earlier circuits it read -8.26 and +8.61 mV at tt, a
band of 16.9 mV. The buffered slicer reads 0.04 mV at tt and ss, which is the bench's resolution, and 0.12 mV
at ff. The lane's trip runs still stir the previous decision.

### Latch inputs at rest

One inverter a side ahead of the NAND latch holds both latch inputs low through every precharge and forces
both outputs high. The buffers therefore have two inverters a side, so the latch inputs rest high, the hold
state, while the StrongARM precharges. A copy with one inverter a side read 1 on every decision in
slicer_memory, which then printed memory_mv = 1000.

### Reference settling in the memory bench

The first memory bench tested its levels at 3 and 5 ns, while the trim reference was still settling under
the DAC switching. With mismatch it read bands of up to 3.4 mV of either sign (tt, one sample at -3.44 mV).
The same sample read 0.16 mV after 10 warm-up cycles and after 24, so the bench now runs 10 warm-up cycles of
+-100 mV before it tests.

### Slicer offset sigma above the plan (open)

Twelve fixed-seed samples of one slicer path at tt with the DAC at code 0 spread from -13.1 to +17.8 mV, a
sigma of 10.9 mV against the plan's 8 mV. The circuits before the buffers gave 10.6 mV with the same seeds,
so the StrongARM pair and its integration nodes set it. The trim DAC's 31 codes of about 8 mV still reach
three sigma past both edges of each conditional eye. Widening the pair would lower it but moves the trim step.

## Offset bench

### Residual of one trim step

The calibration keeps the largest code that still decides 1, so it leaves each trip point between zero and
one step below zero, and nearly every residual of the offset bench is negative. On tt sample 4 the odd edge
slicer's step from code 1 to 2 is 9.8 mV at the CTLE output, and at code 2 it trips at +0.3 mV, so the search
keeps code 1 and leaves -10.4 mV (hand-run deck with the sample's header and netlist). The worst residuals of
five samples a corner were 10.46, 9.30 and 9.00 mV at tt, ss and ff. The row holds while the largest step at
the CTLE output stays below about 12 mV.

### Trip judged at the sampling instant

The first check sorted decisions by the CTLE output at each clock edge. After each stir the CTLE's peaking
tail moved that output by about 4 mV at 450 ps, so the decisions did not sort and the run stopped with
"samples do not cross" at tt. The check now bisects the driver level and refers the trip to the CTLE output
through the settled low-frequency gain (0.30 to 0.34).

### Conditional trips that differ (open)

Each slicer is bisected twice, once after a stir above its level and once after a stir below it, and the trip
is the mean of the two. With a 40 mV stir ss sample 1 put one trip outside the +-48 mV sweep, because the two
trips sat 13 to 14 mV apart at the CTLE output, so the stir is now 16 mV and the sweep +-64 mV. The two
conditional trips still differ by 0.6 to 11.5 mV on the buffered slicer, while slicer_memory reads 0.04 mV.
The CTLE's tail after the stir and decision-dependent kickback into the shared CTLE outputs are the likely
causes. Neither was isolated by a run. The mean is not biased by either to first order.

### Cost of a sample (open)

The row runs 30 samples a sign-off, and each sample is one transient. Before the changes below tt sample 1
simulated 212 ns: 72 ns for 18 search steps of four periods, 6 ns for the zero and gain windows and 131 ns for
three check passes of 15 to 20 levels each, at two periods a level. ngspice took about 60 time points a ns at
about 5 Newton iterations each, and device evaluation took four fifths of the CPU time. The bench now differs
in two ways.

- The check brackets end below 5 mV at the driver instead of below 3 mV, so each ends 4 mV wide, about
  1.3 mV at the CTLE output, and the trip, the middle of the bracket, is known to 0.7 mV. Each bracket takes
  five levels instead of six. The bench fails if the level limit ends a bracket that is still wider.
- ngspice runs with bypass=1, which skips the evaluation of a device whose terminals did not move. It
  saves about a fifth of the CPU time at the same time points. It was judged on the codes that the
  samples reach, -3 to +3. On the trip decks it moved the shifts of codes 16 to 31 by up to 16 mV and the
  trip at code 0 by 0.55 mV (Trip decks, third attempt), . A search tests codes of 8 and more only in its
  first steps, where the DAC's shift of 60 mV or more against an offset of a few mV leaves the decision far
  beyond that error (an estimate from the DAC step, not a run); the residual is read at the final codes.

The search, its groups and watches, the stir, the leads and the order of the check are as before. The
bench's .spiceinit also sets norefvalue, because it hides signoff's own. ngspice then prints no reference
value at every time point, and the log of tt sample 1 shrinks from 117 kB to 52 kB.

#### Tolerance for a cut

A cut counts when every code stays the same and each slicer's residual, and the sample's worst, moves by at
most 2 mV. Changes of the numerics alone moved residuals by up to 2.2 mV (first study, below), so a sample
repeats its residual only to about 2 mV, and a tighter bound would reject every change. A code that moves
changes the residual by a whole trim step of 8 to 10 mV and always fails.

#### Before and after

Each pair of rows is one sample of the row's seeds before and after the change, schematic, on the same shared
8-core machine. The before rows of tt come from `signoff sim signoff/rx.toml offset --corner tt --samples 3`
on the bench as it was, and those of ss and ff from that bench run by hand on the header and netlist that
`signoff sim` wrote for the sample. The after rows come from the same command on the changed bench, and
from `signoff sim signoff/rx.toml offset --corner ss,ff --samples 2 -j 2`, because signoff takes no single
sample. That run gave 10.17 mV at ss sample 2 and 5.64 mV at ff sample 2, which have no before run.
CPU s is the bench's own figure and depends on the load, which was heavier during the before runs (load
average about 10 against about 5). Newton iterations and time points do not depend on it.

| sample | bench | residual_mv | CPU s | time points | Newton iterations | peak MB | simulated ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt 1 | before | 7.91 | 520.9 | 12895 | 63876 | 705 | 212 |
| tt 1 | after | 7.92 | 310.5 | 11373 | 56377 | 705 | 188 |
| tt 2 | before | 10.40 | 492.5 | 12426 | 61878 | 705 | 204 |
| tt 2 | after | 9.13 | 278.5 | 10030 | 49966 | 705 | 166 |
| tt 3 | before | 5.57 | 434.1 | 10911 | 54785 | 705 | 180 |
| tt 3 | after | 5.88 | 274.4 | 9269 | 46564 | 705 | 154 |
| ss 1 | before | 8.51 | 459.9 | 11816 | 53858 | 705 | 218 |
| ss 1 | after | 8.15 | 283.4 | 10452 | 47740 | 705 | 194 |
| ff 1 | before | 8.59 | 611.6 | 13616 | 72446 | 706 | 216 |
| ff 1 | after | 8.89 | 335.9 | 11269 | 60378 | 706 | 180 |

Residuals of each slicer at the CTLE output in mV, and the codes in the same order:

| sample | bench | even_edge | odd_edge | even_plus | odd_plus | even_minus | odd_minus | codes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt 1 | before | 0.00 | -4.61 | -0.66 | -7.91 | -2.97 | -1.65 | -1 0 -1 1 0 0 |
| tt 1 | after | 0.00 | -4.62 | -0.66 | -7.92 | -2.64 | -1.98 | same |
| tt 2 | before | -3.90 | -5.20 | -10.40 | -3.25 | -4.55 | -1.62 | 1 0 3 3 1 -1 |
| tt 2 | after | -3.91 | -5.22 | -9.13 | -3.26 | -3.91 | -3.26 | same |
| tt 3 | before | -3.93 | -4.58 | -4.26 | -4.26 | -3.93 | -5.57 | -3 -1 0 -1 -2 -2 |
| tt 3 | after | -3.92 | -4.57 | -4.57 | -3.92 | -3.92 | -5.88 | same |
| ss 1 | before | -0.74 | -5.92 | -2.22 | -8.51 | -3.70 | -7.77 | -1 0 -1 1 0 -1 |
| ss 1 | after | -2.22 | -4.44 | -2.96 | -8.15 | -3.70 | -8.15 | same |
| ff 1 | before | -0.32 | -4.45 | -8.59 | -4.45 | -1.27 | -7.00 | -1 0 -2 1 0 -1 |
| ff 1 | after | -1.90 | -4.44 | -8.89 | -5.08 | -2.54 | -6.35 | same |

The largest move is 1.64 mV (odd_minus of tt sample 2), and no code moved.

#### Cuts that failed

Each row below changed the bench in one more way. The rows that name `signoff sim` ran there, and the others
by hand on the deck of the named sample, with the sample's header and netlist from `signoff sim`, on the same
shared machine, all on the schematic. None was kept.

| cut | run | time points | Newton iterations | CPU s | what moved |
| --- | --- | --- | --- | --- | --- |
| search in two groups of three, the +h1 pair beside the odd edge slicer and the -h1 pair beside the even edge slicer, the other edge slicer the watch, with bypass and 4 mV brackets | `signoff sim` tt 1 to 3, ss 1 and 2, ff 1 and 2 | 10330, 9129, 7819, 9220, 8247, 10264, 9331 | 51271, 45564, 39250, 42040, 37653, 54848, 49843 | 335, 314, 258, 306, 249, 404, 342 | even_edge of ff sample 1 from -0.32 to -2.54 mV (2.22 mV), its trip after a stir above 7 mV lower at the driver |
| three slicers a check pass (leads 450, 700 and 950 ps), with the search in two groups, bypass and 4 mV brackets | `signoff sim` tt 1 to 3 | 8239, 7163, 6208 | 41179, 35873, 31311 | 285, 247, 224 | odd_minus of tt sample 2 from -1.62 to -3.89 mV (2.27 mV), both of its trips 7 mV lower at the driver |
| abstol=1e-10, with three-slicer passes, the search in two groups and bypass | tt 1 | 10071 | 49644 | 326 | even_plus code -1 to -2, residual -0.66 to -9.85 mV |
| clock edges from a B source without breakpoints, the same trapezoid, with three-slicer passes, the search in two groups and bypass | tt 1 | 4878 | 38008 | 244 | even_plus from -0.66 to -3.62 mV, its trip after a stir above 14 mV lower at the driver |
| trtol=14, with three-slicer passes, the search in two groups, bypass and 4 mV brackets | tt 1 | 7169 | 35428 | 223 | even_plus code -1 to -2, residual -0.66 to -9.20 mV |
| reltol=2e-3, with three-slicer passes, the search in two groups, bypass and 4 mV brackets | tt 1 | 7346 | 35710 | 220 | even_plus code -1 to -2, residual -0.66 to -9.90 mV |
| next level chosen from the brackets whose last level is read, so that a pass needs no idle cycles, with the search in two groups, bypass and 4 mV brackets | tt 1 and 2 | 10107, 9285 | 50122, 46129 | 332, 310 | no fewer iterations on sample 2 (45564 without), even_plus of sample 2 1.96 mV from before |

The search in two groups of three keeps every rule of the logic for each slicer (six steps from the top bit,
three decisions a step, a bit kept on a strict majority, -31 as the lowest code, a step repeated when the
watch toggles) and takes 48 ns instead of 72 ns. With it and bypass together, the even edge slicer of ff
sample 1 comes to the check after its own search instead of after 48 ns parked 8 codes above its code, and
its first decision after a stir above turned over. Each of the two alone stayed within the tolerance on that
sample: the two groups with 4 mV brackets and without bypass moved no residual by more than 0.64 mV (56771
iterations, by hand), and the bench as it now stands moved even_edge by 1.58 mV (60378 iterations). Bypass,
which saves more, was kept.

With three slicers a pass, the even and odd +h1 slicers share each level with the even edge slicer, and the
-h1 slicers with the odd edge slicer, so the check of tt sample 1 took 79 ns instead of 107 ns. The middle
slicer of each pass then samples 700 ps after the level changes, and odd_minus moves from 950 to 450 ps.
Both trips of sample 2's odd_minus moved down together by 7 mV at the driver. The trip therefore depends on
the time since the level changed as well as on the stir, and the mean of the two conditional trips does not
cancel that. Each of the numeric changes moved the code of sample 1's even_plus, whose trip at its kept code
lies within a fraction of a step of zero, or its trip after a stir above.

#### Where the time goes now

On tt sample 1 the run now simulates 188 ns: 72 ns for the 18 search steps, 6 ns for the windows and 107 ns
for the three check passes of 12 to 16 levels. The levels take 88 ns, and the rest are the first stir of
each pass and idle cycles, in which one condition waits for the last level of the other to be read. ngspice
still takes about 60 time points a ns at about 5 Newton iterations each. Device evaluation and the
restart of the step at each corner of the PULSE clocks set the cost, and every further change of either that
was tried moved a residual beyond 2 mV. The changes take 11 to 19% off the Newton iterations at tt, ss and ff,
and bypass takes about a fifth off the CPU time of each iteration, so a sample costs about two thirds of its
CPU time before. The row's samples still miss the 90 CPU s a sample that the sign-off run's budget allows.
The search in two groups and the three-slicer passes, which together took another 27% off the iterations
of tt sample 1, each moved a residual beyond the tolerance.

### First study of the cost

A sample took 330 to 505 CPU s in the study below. On tt sample 1 the run simulated 218 ns: 72 ns for the 18
search steps of four periods, 6 ns for the zero and gain windows and 137 ns for the three check passes of 20
levels each, at two periods a level. Half of the time points lay within 30 ps after the start or the
end of a clock edge, because ngspice restarts its step at a tenth of the previous one at each corner of the
PULSE clocks. The same deck of tt sample 1 took 426 CPU s in one `signoff sim` run and 504 CPU s in another
with more runs sharing the machine, so the bench now also prints its accepted and rejected time points and
Newton iterations (13281, 1331 and 65774 for that deck).

Short runs of tt sample 1, stopped after the edge slicers' search at 26.8 ns, each changed one thing:

| change | time points accepted / rejected | Newton iterations | CPU s | trim codes |
| --- | --- | --- | --- | --- |
| none | 1504 / 161 | 7683 | 58.6 | even_edge -1, odd_edge 0 |
| maximum step 100 ps | 1476 / 171 | 7574 | 59.5 | same |
| method=gear | 1913 / 229 | 9113 | 63.9 | same |
| bypass=1 | 1504 / 169 | 7708 | 45.2 | same |
| bypass=1 trtol=14 | 1312 / 93 | 6653 | 39.3 | same |
| bypass=1 and tanh clock edges without breakpoints (study only) | 707 / 222 | 6530 | 34.5 | odd_edge 1 |

Whole runs then gave these residuals at the CTLE output, in mV. Samples 1 and 2 as they run come from
`signoff sim`, and the other rows from the same deck run by hand with the sample's header and netlist, on a
machine shared with other runs:

| run | CPU s | even_edge | odd_edge | even_plus | odd_plus | even_minus | odd_minus | codes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt sample 1 as it runs | 426 | 0.00 | -4.30 | -0.61 | -7.37 | -3.38 | -1.84 | -1 0 -1 1 0 0 |
| bypass=1 | 377 | -0.92 | -4.91 | -0.61 | -7.37 | -2.76 | -1.84 | same |
| bypass=1 trtol=14 | 323 | 0.00 | -5.84 | -9.83 | -6.76 | -3.99 | -0.61 | even_plus -2 |
| reltol=1e-4 | 974 | -0.31 | -4.30 | 0.31 | -7.69 | -3.38 | -1.23 | same |
| tt sample 2 as it runs | 383 | -4.25 | -4.56 | -8.81 | -2.43 | -4.25 | -2.73 | 1 0 3 3 1 -1 |
| reltol=1e-4 | 887 | -4.55 | -5.16 | -9.41 | -2.43 | -5.16 | -2.43 | same |
| tt sample 4 as it runs | 432 | -3.37 | -10.42 | -1.84 | -6.44 | -4.29 | -5.52 | 1 1 1 0 0 1 |
| reltol=1e-4 | 858 | -1.22 | -9.79 | -2.45 | -6.43 | -4.90 | -5.81 | same |

Every change of the numerics moved some residuals, by up to 0.9 mV with bypass and up to 2.2 mV with the tighter
reltol, while the codes stayed the same. In the two cases traced, the first decision that differed lay within
0.1 mV of the slicer's trip at the CTLE output, and from there the bisection tested other levels. A decision at a given level
also depends on the levels tested before it. On sample 1's odd_minus after a stir below, the run as it stands
decided 1 at -4.92 mV at the CTLE output, and the bypass run with trtol=14 decided 0 at -3.64 mV. One flipped
decision moves one conditional trip by 2 to 4 mV at the driver and the residual by 0.3 to 0.6 mV, and several
can add up. The residual of a sample is therefore reproducible only to about 2 mV. The tighter reltol raised
the worst residual of sample 2 from 8.81 to 9.41 mV and lowered that of sample 4 from 10.42 to 9.79 mV. No
change of time step, tolerance, clock shape or level sequence can be shown to leave the residuals within
0.2 mV, so none was kept in that study.

The other savings were ruled out without runs of their own:

- The search votes three decisions a step. The logic votes vote_cycles words (16 at reset, 160 decisions of
  each slicer) after four settling words and keeps a bit only on a strict majority, so the bench's vote is
  already far shorter than the logic's. In samples 1 and 2, 3 of 72 slicer steps did not give three equal
  decisions (101, 110 and 001). The bench kept the 101 step, which the logic's even-length vote would not keep
  if the slicer alternated for the whole vote. Longer bench votes were not run.
- Each check bracket needed six levels from 128 mV to 2 mV at the driver, 0.6 to 0.7 mV at the CTLE output.
  One level fewer leaves 1.2 to 1.4 mV. That was later taken, because it moves no residual by more than
  the 2 mV that a sample repeats to.
- Every device in the deck carries signal or is a real load of a slicer or of the CTLE. The kit draws each
  instance's mismatch in netlist order, so a deck without some devices would also be a different sample.
- The run saves only the ten vectors that the bench reads.

A cheaper bench first needed a check whose residual does not depend on the order of the levels, so that a
change of tolerance could be judged against it. No such check was found, and the cuts above are judged against
the 2 mV that a sample repeats to.

### Helpers copied from the lane bench (open)

benches/offset.py keeps its own copies of the lane bench's Corner class (the SIGNOFF_* environment), the
quadrature clock sources, the supply line, the .spiceinit and the ngspice run. The copies have drifted. The
lane run takes the CPU time of its own child and fails on "Error:" and "Simulation interrupted", while the
offset run takes the difference of all children's CPU time and fails on "Error", "can't find" and "Can't".
They are not merged yet.

## Logic and model

### Select latch race in the model

The first model mux had no delay, so when the select latch opened on theta the mux output changed in the same
time step as the deserializer capture on that edge. Verilator then captured the old decision with the next
bit's select, which is the DR1 race. Open loop at data code 63 and h1 code 13 it gave 79 errors in 20,000 bits
while the noise-free eye was still +135 mV, and the closed-loop h1 search settled on code 1. The model mux now
has 250 ps from the sampling edge to the select latch and 100 ps from select to output. Errors then appear only
where the eye closes, and the search finds the range -10 to 24 and takes code 7. Icarus orders the race the
other way, so an Icarus test of the model alone does not catch it.

### Gear-shift assertion that fired on a good shift

The first gear-shift assertion compared the phase register with a path extrapolated from the loaded
frequency. It fired at -8 codes while the true sampling offset stayed within 36.6 ps. The assertion now bounds
the run of equal votes to 48 in the 1023 cycles after a shift.

### Gear-shift fault that no case catches (open)

A copy of the logic whose shift keeps the wide gear's frequency instead of the 64-cycle mean passed every case
of the logic bench. The plan expects the wide gear's frequency to swing about 0.25 codes a cycle, but on the
model it swings 0.031 codes a cycle once settled, well inside the narrow gear's Kp of 0.125. After 3 us of
acquisition it is still ramping (-0.59 against -0.64 codes a cycle settled). The logic fault therefore plants
a different slip, the pattern-based idle rule that DR19 removed, which the D10.2 cases catch.

The logic bench case shift_through now counts bits and errors through the shift. It acquires for 12 us at +1000
ppm, steps the far end's phase back by 150 ps 0.1 us before acquisition ends, so that the wide gear's frequency
register swings (-0.68 to -0.57 codes a cycle) as the shift takes its mean, and checks every bit from 2 us before
the step to the start of the h1 search. The present logic gave 0 errors in 5153 bits and loaded -0.619 codes a
cycle. A scratch copy whose shift keeps the wide gear's frequency loaded -0.578 and also gave 0 errors in 5153
bits, with its worst sampling offset 24.8 ps after the shift against 22.5 ps, and it passed shift_plus,
shift_minus, cold_plus and cold_minus as well (logic bench, typical set). The narrow gear's proportional path
covers 0.125 codes a cycle, so a handover 0.06 off costs no bits on this model, and a phase step large enough to
swing the register further would itself put samples at the crossings. The fault stays uncaught.

### Registers without an edge on their reset

Verilator zero-initialises registers, so the word-clock reset never saw an edge and the Gray code jumped two
bits at the first word clock, which the model's step check flagged. The benches now build with random initial
values and assert the reset on an edge. The model's code checks arm after 100 interpolator edges, because the
logic's reset load is itself a step of more than one code.

### Icarus 13 defects

`$countones` of a one-bit vector returned 12, a `case` on a string stopped vvp with an operand width mismatch,
`$isunknown` of a concatenation always returned 1, and function arguments named `before` or `after` are a
syntax error. The logic and model avoid all four. The 1e6-bit run took 1534 CPU s in Icarus and 14.8 s in
Verilator, so the long model runs use Verilator and Icarus runs the reset test.

### Wake with late data lost lock under slicer noise

The model bench's wake with the far end returning 10 us after the wake command stopped on "lock lost while
trained" in 2 of 8 starting phases, with tt parameters from the block runs, and in 2, 5 and 3 of 8 phases at 3, 4
and 6 mV rms of slicer noise set by hand. Those parameters are not in the tree. On the typical set the same
scenario passed at 3, 5 and 10 mV rms (tests/cases/model_noise_3mv.txt, 5mv and 10mv, `scripts/model_run.py
--scenarios wake`), because there the +h1 threshold sits 42 mV above an idle line. With the pulse narrowed to the
transistor lane's ff cursors (main 148.3 mV, h1 20.4 mV) it failed at 8 and 10 mV rms
(tests/cases/model_ff_noise_8mv.txt and 10mv).

A trace of the 8 mV run showed the cause. While the far end was idle, one +h1 sample in twenty above its
threshold was enough to end a hold, because a held word had to be all zeros. Each break restarted the Kp steps,
released the probe and let the votes of the idle line (1010 data against noisy edge slicers) reach the loop for
about 13 cycles until 16 idle words were seen again. The Kp steps kept running through those gaps, so they
reached the narrow gear, and in a cycle with neither hold nor probe the sequencer took the wake as finished. The
lane went to track 0.25 us after the wake command with the far end still idle, was held in only 4 of the 982
cycles before the far end returned, and its frequency register drifted by 0.115 codes a cycle (180 ppm). The
narrow gear covers only 195 ppm, so the loop slipped and lock was lost 0.87 us after the far end returned.

Two changes fix it, and the architecture's idle rules stay as they are:

- A word read through the +h1 slicers counts as idle while at most three of its ten samples are ones
  (parameter NOISE_ONES of cdr_filter). Slicer noise gives a few scattered ones, while D10.2 gives five a word
  and a returning far end gives more. The hold still needs 16 idle words running and ends at the first word
  that is not idle.
- The Kp steps restart at every idle word as well as at the first word after a hold. Wake therefore cannot
  reach the narrow gear, and end, while the probe still sees the far end idle.

On the fixed logic the wake scenarios pass at every level run, with the worst phase clean after 0.092 us at
1 mV, 0.052 us at 3 mV, 0.057 us at 5 mV and 0.072 us at 10 mV on the typical set, and 0.082 and 0.057 us at 8
and 10 mV with the ff cursors. At 1 mV the worst phase was clean after 0.047 us before the change, because any
one in a held word ended the hold, where now a word with four ones is needed. The logic bench case wake_noise
(tests/cases/logic_wake_noise.txt, the ff cursors with 6 mV rms on every slicer and the bench's own offsets)
runs the far end idle while tracking and back 10 us after the wake command. On the old logic it failed
hold_while_far_end_idle with the frequency register 0.0488 codes a cycle off after 9.9 us of idle. The idle
cases now also check that the lane stays in wake, untrained, until the far end returns. A sweep of the old
and fixed logic over six noise seeds of that case gave these failed checks:

| slicer noise, ff cursors | old logic | NOISE_ONES 1 | NOISE_ONES 2 | NOISE_ONES 3 |
| --- | --- | --- | --- | --- |
| 6 mV rms | 1 to 4 in every seed | 1 in one seed | 0 | 0 |
| 8 mV rms | 3 or 4 in every seed | 1 in two seeds | 1 in two seeds | 0 |
| 10 mV rms | 4 or 5 in every seed | 1 to 3 in four seeds | 1 in one seed | 0 |

The sweep ran the case's binary directly with the model's +seed=1 to 6, outside the bench script, so it is not
part of the logic bench. Every NOISE_ONES column includes the Kp restart. Three ones a word were kept because
they left no failure at 10 mV, where the +h1 threshold of that set sits about 2 sigma above the idle line. With
the Kp restart alone and words still judged on zeros, the lane stayed in wake but its frequency register still
drifted, and the case failed at 5, 6 and 8 mV (seed 7 of the bench). The restart is kept beside the new idle
judgement so that a hold broken by noise can never end a wake.

### Slicer noise for the model

The model's slicer noise comes from a .noise run of the slicer with its input pair biased as in its
integration phase. The clock is held high, so the tail conducts, the inputs sit at the CTLE output's common
mode from the pulse run, and voltage sources hold the integration nodes at their mean level over the
integration window of a transient with 5 mV of input. That window opens at the clock's crossing and closes
when the latch nodes have fallen by vdd/4, where the cross-coupled pfets conduct and regeneration takes over.
The output is the difference of the two drain currents, and the input-referred density is integrated from
1/(0.7 ms), the longest model run, to 1/(2 T_int). Offset calibration removes drift slower than that run, and
a sampler that integrates for T_int sees noise up to about 1/(2 T_int). The latch is off at that point and
the DAC's sinks are off at code 0, so the figure is the input pair's. At tt it gives 0.520 mV rms, with
T_int = 94.0 ps and the integration nodes at 1.182 V (model bench). An earlier run that held the integration
nodes at 25 mV put the pair in deep triode with a gain of 0.01 and gave 15 mV rms.

### Trip runs of the six slicers

The model's trip points and DAC table come from runs that hold the lane's six slicers on one bias block, each
on its own clock phase, because the DAC step depends on the DACs that share the bias line. A linear sweep of
60 levels with a stir between them cost about 7 CPU s a ns, over half an hour a run. Each trip is now found
by successive approximation in eight steps of three cycles, a stir and two at the level, with the control
block stopping the transient at each read and moving the level. Corners of the level sources that fell a few
fs from the clocks' own corners slowed the run, so the sources use the clocks' rounded edge. The decks run the
default solver (next section).

A search at code c covers 8c +- (10 + 2|c|) mV. When its decisions all agree, the trip lies beyond one end of
that range. If that end faces zero, the trip run is repeated with the search's range mirrored about zero
(-8c mV, with the same span and stir), and the searches that found their trips keep the first run's values.
A trim DAC that moves the threshold the wrong way is measured that way and reaches the model as a falling
table, and the logic's offset calibration must then flag it. A trip beyond its expected shift, or between the
two ranges (a dead bit, for example), still ends the block runs. A single range of 0 +- (10 + 10|c|) mV for
every search also measured a reversed DAC, but it moved some normal bit weights by 1 to 2.4 mV in a model bench
run at tt (schematic), +1 giving 6.61 against 7.85 mV. Its stir grows with the range, up to 660 mV at full
scale, so the normal searches keep their own range and the mirrored one is run only when needed. With the
mirrored search in place, the unpatched model bench at tt (`signoff sim`, schematic) wrote a parameter file
equal in every value to that of the CI run of ef09119, with train_us 52.42 us.

### Trip decks on KLU

KLU stopped trips_zero at tt with a time step too small at 12.93 ns, naming the odd input's B source, and with
E sources in their place at 13.6 ns, naming the odd select latch's output. Neither stop came from the latch.
The clock sources write their high width with five digits (416.67 ps), so every falling clock corner lies 3 fs
after the quarter-period grid on which the stir sources changed. At 12.85 and 12.93 ns the even stir's first
edge meets the falling ck90 and the rising ck270, and at 13.6 ns its return meets the falling ck0 and the
rising ck180, which opens the odd select latch. Two corners 3 fs apart force a step of 3 fs, which the default
solver passed and KLU did not. A copy of the deck with the clock widths written in full ran to its end on KLU,
and so did a deck that moved each level corner lying within 1 ps of a clock corner onto it.

KLU then ran every trip deck to its end, at tt, ss and ff, but it was not cheaper. The table gives the CPU
seconds of each deck (schematic). The KLU figures and the default-solver figures at ss and ff come from the
moved corners, and the default-solver figures at tt from the decks before the move. Each comes from a scratch
driver that calls trims() and one applied trip run (codes +5, +6, -5, -4, +1 and -1) on a corner folder at the
pulse run's common mode (1.573, 1.503 and 1.640 V at tt, ss and ff), or from one deck of it run alone. The
machine carried a load of about 10 on 8 cores, so the figures are above those of a quiet machine. The empty
cells were not run.

| deck | tt, default | tt, KLU | ss, default | ss, KLU | ff, default | ff, KLU |
| --- | --- | --- | --- | --- | --- | --- |
| trips_zero | 264 | 189 | 189 | 208 | 215 | 422 |
| trips_weights | 273 | 166 | | 199 | | 317 |
| trips_full | 281 | 445 | 259 | | 236 | |
| trips_applied | 263 | 200 | | 203 | | 437 |

At tt the full run took 61448 Newton iterations and 321 rejected steps on KLU against 22528 and 15 on the
default solver, with the same decisions. Decks of 20 ns traced this to a pair whose two slicers see the level
of a full-scale code (248 mV) on their shared clock net behind the bench's 50 ohm. Either slicer alone, the two
on separate clock resistors, or the clock source on the net directly, ran in about 5000 iterations on KLU, as
on the default solver. Without the resistor the full run's trips moved by up to 2.5 mV, so the resistor stays.
KLU reuses its pivots from one factorisation to the next, and at ff it lost even at code 0, so the trip decks
keep the default solver.

The decks with the corners moved, on the default solver, took 216, 210, 211 and 216 CPU s at tt for
trips_zero, trips_weights, trips_full and trips_applied, with the same driver at a load of about 5. Against
the decks before the move, they left the six trips at code 0, the six applied trips and 21 of the 22 DAC
shifts the same to 0.001 mV. The shift of the even edge slicer at +4 moved from 31.27 to 31.69 mV, on either
solver, because one decision at 31.44 mV, about 0.2 mV from its trip, changed. That is 0.12 mV beyond the
0.3 mV to which the trip runs' tests hold a search on ideal slicers. The move was therefore a failed cut, and
it gave no saving that the load did not hide (with the move the decks took 247 to 310 CPU s in the CI run of
2fc0054, and without it 114 to 169 in the CI runs of 10c7e78, on a machine less loaded). It was reverted, and
the trip decks stand as before on the default solver.

### Trim DAC with its sign swapped

The model's circuit fault (tests/faults/fault_circuit_model.patch, applied to a copy) exchanges the inputs
code5 and sign_b of the two enable NANDs in every bit of the trim DAC, so a positive code lowers the threshold.
Every search at a nonzero code then ran against the end of its range that faces zero, and 18 searches ran
again in their mirrored range. In the model bench at tt (`signoff sim` of the patched copy, schematic) the
shifts came out close to the normal ones with the sign reversed: +1 gave -5.62 mV (7.85 normally), +16
-134.31 mV (135.14) and +31 -250.20 and -257.10 mV (251.99 and 259.15). The trips at code 0 did not move. The
model took the falling table, and the logic's offset calibration walked all six trims to full scale and
flagged every slicer 9.66 us after reset. The bench stops training at the fault and prints train_us as its
200 us limit, so the train row fails on its value. That run took 31 min on a shared machine and 2480 CPU s,
against 1680 CPU s for the unpatched bench, because the three mirrored trip runs added about 850 CPU s. Before
the mirrored search, the block runs ended at the first trip search, and the logic never saw the fault.

### DAC shift above the sum of its bit weights

At ff the +31 code shifted the even +h1 slicer by 238.9 mV and the even edge slicer by 243.5 mV, against
234.5 mV summed from the bit weights (trip runs of the model bench). The shift grows a little faster than the
DAC's current, by 2 to 4% at full scale, and the DACs also differ by about 3% with their position and clock
phase (252.0 against 259.2 mV at +31 at tt). A table of summed weights missed the edge slicer's full scale by
more than a code step. A square term that met the mean at +-31 still missed the measured +-24 by 10 to 12 mV
at ss and ff (1.2 to 1.5 code steps) in a CI run, which ended the lane and model benches there. Each sign's
table now runs through the mean shift of every measured code (the bit weights, +-15, +-24 and +-31), linear
between them, so it meets each measured code exactly and no consistency check between codes remains. The table
keeps the direction that the circuit gives, so a falling or folded table reaches the model as measured, and
only a missing or non-finite shift fails. One table serves all six slicers in the model, so the spread of
about 3% between the DACs is left out of it.

The DACs also shift each other's steps through the shared bias line. At ff the edge slicer's +31 shift rose
from 243.5 to 269.7 mV, and the even +h1 slicer's fell from 238.9 to 234.2 mV, when the two -h1 slicers sat at
+15 and -15 instead of 0 (trip runs of two model bench runs). A pair slicer that a trip search leaves out
therefore sits at code 0. The model keeps one table, so it does not represent this coupling, which is largest
while the h1 search holds all four data slicers at large codes.

### Wake with the far end returning near the crossing

In the model bench at ss (CI run of ef09119), the wake with the far end returning 10 us after the command ran
clean from the 0, 8, 16 and 24-code starts (0.032 to 0.127 us), and 1.3 us after the 24-code wake the logic's
assertion "lock lost while trained" fired. The far end had come back with the data sample 223 ps from the
pulse peak, close to the crossing, where the edge sample sits near a bit centre and the votes nearly cancel.
The loop lingered there while Kp stepped down to 1/8 in 24 cycles, so the sequencer saw a settled filter and
went to tracking with the phase still half a UI off. The narrow gear then pulled in with one-sided votes and
wound the frequency register from -0.636 to -0.741 codes a cycle. Its proportional path needs over 80% of the
votes to hold that, so the lock window failed for about a microsecond after the data was already clean.

Wake now leaves for tracking only on a lock window taken wholly after the hold ended. A hold restarts the lock
window, so the votes of an idle line no longer count as lock. The logic bench case wake_phases sets the far
end's phase just before it returns, from the model's own sampling offset, to +-250, +-240, +-225, +-200 and
+-150 ps from the pulse peak. The earlier logic lost lock for 60 cycles while trained in that case, and the
present logic passes it with every return trained and clean (logic bench, typical set). On the parameter files
of that CI run, `scripts/model_run.py` with the present logic gave train_us 52.42, 53.42 and 55.56 us, wake_us
0.037, 0.127 and 0.047 us, and no errors in 1e6 bits at tt, ss and ff (model, 2 ps rms jitter, slicer noise
from the block runs). The logic bench reports tracking 0.69 us after the far end returns in idle_wake, where
it reported 0.29 us before, because tracking now waits for a full lock window. The wake row counts clean data,
not the tracking state, so it is unchanged.

### Cold start that never saw activity at 0 ppm

While the logic waits for activity it holds data code 0 and reads the +h1 slicers alone, so the far end is
seen at one fixed instant. A held-out model run at tt hung in that wait at 2 of 10 clock phases 100 ps apart,
because at those phases the instant fell near the crossings, where the +h1 slicers see too few ones for a
word to count as activity. At 1000 ppm the phase slides through a UI in about a microsecond, so the train row
never met it. While waiting for activity the logic now parks both edge slicers at the +h1 threshold as well,
and a word counts as activity when either its data or its edge samples show the far end. The two instants lie
half a UI apart, so at every phase one of them is at least a quarter of a UI from the crossings.

The logic bench cases cold_phases_zero, cold_phases_plus50 and cold_phases_minus50 start the logic ten times
(once from reset, then by the start command) with the far end set, from the model's own sampling offset at
code 0, to -250 to +200 ps from the pulse peak in steps of 50 ps. The landed logic stayed in the wait for
activity for 100 us at -250 and -200 ps at 0 ppm and trained at the other eight phases in 55.5 to 57.7 us.
At +-50 ppm it trained at all ten, because there the far end drifts a UI in 10 us. The present logic trains
at all 30 starts in 55.5 to 56.6 us (logic bench, typical set, one run of each logic in a scratch copy), and in
54.4 to 56.6 us with the later changes below (logic bench, `signoff sim`). The
start command jumps the code target to 0, so the filter's code-target assertion now skips the cycle after a
clear.

The model bench's handover scenario on the tt parameter file of the baseline sign-off run, with clock_phase_ps
moved by +300 and +800 ps (`scripts/model_run.py --scenarios handover` on edited copies of the file), stopped on
"not trained 200 us after reset, state 3" with the landed logic at both phases. The present logic trained at
both and held data code 17 with 0 errors in 20000 bits and a 258.7 mV eye (model).

### Trained again too soon after a hold in track

Trained was simply the track state without a hold. After a hold the filter restarts its Kp steps and its lock
window, but trained rose again at the first word that was not idle, with the loop still pulling in. With the
far end stopped for 20 us while tracking at +1000 ppm and no idle command, the landed logic reported trained
with 10143 errors in 20124 checked bits, and lock was lost for 63 cycles while trained, where the logic's own
assertion fired 63 times (logic bench case track_hold, typical set, landed logic in a scratch copy). The
sequencer now keeps a relock flag from any hold in track until the filter is settled, locked on a window taken
after the hold and no longer probing, as a wake ends, and trained stays low while it is set. The flag has no
time-out. track_hold returns the far end at the wake cases' ten phase offsets (+-250, +-240, +-225, +-200 and
+-150 ps from the pulse peak) and checks every word while trained from just before the return. The present
logic had 0 errors in 20130 bits and reached 2000 clean bits while trained 1.70 to 3.00 us after each return
(logic bench, typical set).

### Clock crossings of the 2:1 step

The pair was loaded on the falling word clock edge 2.5 ns before the logic clock's rising edge, and the votes,
calibration and checker read it straight from there, while the word domain read the code target on the
falling edge 2.5 ns after the logic edge. A synthesis preview gave -11.3 ns of setup slack at tt on those paths.
word_step now registers the pair on the logic clock (logic_pair_data and logic_pair_edge) before any logic
reads it, and cdr_filter's word domain takes the target into word_target only on the falling edge where the
logic clock is low, 7.5 ns after it was loaded, and steps towards that. The loop's latency grows by one logic
cycle for the pair and half a cycle for the target, so the probe's latency and calibration's settling grow from
4 to 5 cycles.

The logic bench checks both crossings in every case (check clock_crossings). The host word must carry each pair
one logic cycle after the pair register took it, and each data code step must follow the target taken at the
last falling word edge with the logic clock low. On the landed logic, cold_plus gave 6028 of 11694 code steps
and 4713 of 5844 host words out of place (logic bench, scratch copy), and the present logic gives none in any
case. The flow is not in the tree yet, so the slack rows were not run.

Train and wake ran again with the added latency through `scripts/model_run.py --scenarios train wake` (model,
2 ps rms jitter), on the landed logic in a scratch copy and on the present logic, with no assertion message in
either, the gear shift's bound on equal votes included.

| parameter file | logic | train_us, worse sign (+1000 / -1000 ppm) | wake_us, worst of eight phases (data at the command / far end back 10 us later) |
| --- | --- | --- | --- |
| tests/cases/model_typical.txt | landed | 56.58 (55.66 / 56.58) | 0.092 (0.000 / 0.092) |
| tests/cases/model_typical.txt | present | 56.59 (55.42 / 56.59) | 0.142 (0.000 / 0.142) |
| tt block runs of the baseline sign-off run (schematic) | landed | 52.42 (52.18 / 52.42) | 0.037 (0.000 / 0.037) |
| tt block runs of the baseline sign-off run (schematic) | present | 54.43 (54.34 / 54.43) | 0.077 (0.000 / 0.077) |

The present logic also calibrates 0.8 us longer (next entry), which accounts for part of the longer training.

### Calibration that kept the code below the trip

Calibration kept the largest code that still decided 1, so every residual lay between -1 LSB and 0. With the
typical set's trips (4, -6, 2.5, -3.5, 5.5 and -4.5 mV, 1 mV rms of noise) the landed logic left -2.0, -6.0,
-3.5, -3.5, -0.5 and -4.5 mV where the nearest codes give 2.5 mV at most. The search now votes once more, at the
code above its result, and keeps that code where its share of ones lies nearer one half than the result's (the
result's share is the vote of the step that kept it, and a tie keeps the result). The extra step makes the
calibration 4.41 us long instead of 3.60 us, and 5.04 us with two steps repeated for far-end bursts.

The logic bench case calibration_trips runs calibration on those trips. The present logic left -2.0, 0.0, 2.5,
-3.5, -0.5 and 1.5 mV (logic bench), so the even -h1 and odd edge slicers moved to their nearest codes and the odd
-h1 slicer stayed 3.5 mV off. A vote of 160 samples cannot separate codes whose residuals both lie near half an
LSB. At 1 mV rms a code 2.5 mV from its trip gives about one decision in 160 on the far side of one half, and a
code 3.5 mV off about 0.04, so the nearer code wins only when that one decision happens, in about 61% of seeds
(Poisson estimate). Run directly with the model's +seed=1 to 30, outside the bench script, the case's binary took
the nearer code of the odd +h1 and of the odd -h1 slicer in 19 of 30 seeds each and of both in 12, and always
the nearest code of the other four. The landed logic's binary took it for neither odd slicer in any seed and left
the even -h1 slicer at -6.0 mV in 16. A strict half-LSB check would therefore fail on chance. The bench's trim check accepts the
nearest code, or its neighbour where the expected counts of far-side decisions at the two codes differ by less
than three standard deviations of that difference. It rejects any other code, so the landed logic fails it at
-6.0 and -4.5 mV in this case and at -5.0 mV in every case on the bench's own offsets, and the present logic
passes it everywhere. At the 0.52 mV rms of the block runs at tt, a vote sees far-side decisions only at codes
within about 1.2 mV of their trip, so the comparison takes the worst residual from one LSB to about one LSB less
1.2 mV. Half an LSB at every trip needs a longer vote at the last two codes or a finer DAC step, and the
calibration's 5 us inside the far end's idle leaves no room for the first.

### h1 search that ends on the DAC's reach

A side of the h1 search that stepped to the end of the DAC's reach without errors took the next code as its
edge and flagged nothing, so a search with a +h1 slicer trimmed near full scale trained on a wrong h1. The
search now flags each side that ends on reach (status bits 13 and 14), and when neither side saw errors it ends
in fault 9 instead of taking a middle that says nothing about h1. The logic bench case h1_reach puts the even +h1
trip at -178 mV (trim +30), so the search reaches the DAC's end one code past h1 code 1. The logic before the
flag trained with h1 code -4 (-24 mV) and no flag; the present logic marks the upper side at code 1, its last
code within reach, flags it, and trains with h1 code -5. The case h1_unbounded also puts the odd +h1 trip at
+178 mV, so both sides end on reach. The logic before the flag trained with h1 code 0, and the present logic
stops in fault 9 with both sides flagged, marked at 1 and -1 (logic bench, typical set with those trips).

### h1 search that walks clean to code +31

Where the DAC's last code lies below the +h1 eye's upper edge, the upper side of the search stepped clean to
h1 = +31 and then marked the side with the next code, +32, which the 6-bit signed mark holds as -32, so the
middle was taken from -32. With the +h1 trims at -1 and the -h1 trims at +1 the reach test still passed at +32,
so h1 itself wrapped to -32 and the side ended on errors there. Either way cold training ended in fault 7.

The logic bench cases h1_dac_end and h1_dac_end_trims run the typical set with its DAC table scaled to end at
120 mV (the typical pulse meets errors near +140 and -61 mV), with every trip at zero in the first and the
+h1 trips at -dac(-1), the -h1 trips at -dac(+1) in the second. The landed search ended both in fault 7 with the
upper mark at -32, the lower at -16 and h1 taken at -24. The search now counts a step past +-31 as out of reach,
and marks a side at the code where it ends: the first code with errors, or the last code within reach. Both
cases now mark the upper side at +31 with its flag, the lower at -16, take h1 code 7, train and carry 4013 bits of
PRBS7 without errors. The cases' trims, marks and middles are checks of their own (`signoff sim
signoff/rx.toml logic` on the change, model, 23 cases, 0 failures, 139636 bits).

A side that ends on reach was marked before by its first code out of reach, so h1_reach's middle moves by half a
code, from -4 to -5. Where both sides end on errors the marks and the middle are as before, so the model bench's
h1 search, whose sides ended on errors at tt, ss and ff in the CI run of 3e3960d, takes the same codes there.

### Precharge on its own enable

The centre-tap precharge (a 6.5 ohm switched divider) ran from the mute, so it drew its 62 mA at tt (81 mA at ff)
for the whole of calibration as well as the precharge step. The termination now has a precharge port with its
own three-stage buffer for the precharge switches, and the mute port drives only the mute switch through one
small inverter. The sequencer drives a new logic output, precharge, in the precharge state alone, and mute
alone holds through calibration. The logic bench checks in every cold case that precharge rises with mute,
stays high for the 6 us precharge step, falls before calibration starts and is never high outside the step
(check precharge_step), and the landed logic, which has no such output, fails it.

termination_precharge now drives precharge for 6 us with mute held for 30 us. It prints the supply current at
the end of the precharge step and at the end of the run with mute alone, the common-mode drift over the 24 us
after precharge falls, and the settling time to within 10 mV of the common mode at the end of the precharge
step, where it used to take the common mode after 30 us of precharge.

| termination_precharge, schematic, `signoff sim` | tt | ss | ff |
| --- | --- | --- | --- |
| supply current while precharging (mA) | 61.82 | 47.80 | 80.84 |
| supply current with mute alone (mA) | 0.114 | 0.089 | 0.146 |
| common-mode drift in the 24 us after precharge falls (mV) | -1.6 | -8.7 | 11.4 |
| settling within the precharge step (us) | 4.43 | 4.72 | 4.11 |

The landed termination, with precharge held by mute, drew 61.7, 47.7 and 80.8 mA at the end of its 30 us and
settled in 4.81, 5.35 and 4.32 us against the common mode at 30 us. frontend_ac (schematic, `signoff sim`,
precharge low) gives the same pad capacitance and return loss as before at all three corners (83.1, 84.7 and
81.8 fF, -27.0, -20.7 and -20.7 dB), and 69.1, 80.0 and 57.1 ohm across the pads with mute alone at tt, ss and
ff (68.8 ohm at tt on the landed termination, with precharge on). The lane deck, the model's pulse run and the
offset bench hold precharge low, as the lane is during calibration and operation.

## Sign-off run cost

### Before and after the cuts

Each cut was judged by running its bench before and after at one corner on the same logic, and kept only where
every printed figure stayed within the bench's own tolerance. The slicer path rows bind at ss and ff, so that
bench was compared there. Every figure below is from the schematic, and CPU seconds were taken on a machine
shared with other runs, where they vary by about a tenth between runs of one deck and rise with the load.

| bench | change | figures before | figures after | CPU s before / after | runs |
| --- | --- | --- | --- | --- | --- |
| lane deck, tt | driver as B sources of the same points, without breakpoints | 0 errors in 140 bits, 0 edge errors, eye 239.4 mV, model eye 252.0 mV, 9.50 pJ/bit | 0 in 140, 0, 238.6 mV, 252.0 mV, 9.51 pJ/bit | 1741 / 1556 (37139 / 33979 Newton iterations) | baseline deck of 10c7e78 run again; `signoff sim` lane at 7a71949 (Time points of the lane deck) |
| lane and model block runs, tt | each bench makes its own block runs | model bench figures | the same, every figure | model: 0 (copied) / 1630 | `signoff sim` model at 10c7e78 and fa4d677 (Block runs copied between benches) |
| model build | built once by `make model-build` | | | six builds of 42 to 111 / one of about 90 | CI runs of 10c7e78; `make model-build` |
| offset, tt samples 1 to 3 | bypass=1, check brackets ending at 4 mV | 7.91, 10.40, 5.57 mV, the same codes | 7.92, 9.13, 5.88 mV | 521, 493, 434 / 311, 279, 274 | `signoff sim` offset `--samples 3` before and after (Cost of a sample) |
| slicer_path, ss | 2 ps maximum step | 560.83 / 301.35 / 224.23 ps | 560.84 / 301.36 / 224.22 ps | 437 / 229 | `signoff sim` slicer_path at ss (Slicer path time step) |
| slicer_path, ff | 2 ps maximum step | 311.34 / 174.53 / 120.81 ps | 311.38 / 174.54 / 120.81 ps | 448 / 248 | `signoff sim` slicer_path at ff |
| trip decks, tt | level corners moved onto the clock corners | six trips at code 0, 22 DAC shifts | one shift 0.42 mV off, beyond the tests' 0.3 mV | 264 to 281 / 210 to 216 | scratch driver of trims() (Trip decks on KLU); failed cut, reverted |
| trip decks, tt and ff | bypass=1 | six trips at code 0, 22 DAC shifts | shifts up to 15.41 mV off at tt, 13.59 mV at ff | 199 to 235 / 175 to 200 | decks run by hand (Trip decks, third attempt); failed cut, not kept |
| trip decks, tt and ff | 4 guard cycles instead of 8 | six trips at code 0, 22 DAC shifts, six applied trips | shifts up to 1.81 mV off at tt, 3.28 mV at ff | 190 to 235 / 166 to 198 | decks run by hand (Trip decks, third attempt); failed cut, not kept |
| pi, tt | none kept of three attempts | INL 3.135 / 3.092 degrees, smallest steps 4.388 / 4.339 degrees | the same | 756 / 756 | `signoff sim` pi (Cost of the code sweep) |
| lane deck, tt and ff | bypass=1 on the lane deck alone | 0 errors in 140 bits, 0 edge errors, eye 247.3 mV, model eye 258.6 mV, 9.46 pJ/bit, edge clock 17.3 ps | 0 in 140, 0, 247.4 mV, 258.6 mV, 9.51 pJ/bit, 17.3 ps | 1154 / 943, the two decks side by side (33925 / 33980 Newton iterations) | `signoff sim` lane at 6281082 and its deck run again by hand with and without bypass (Device bypass in the lane and slicer path decks); at ff the eye fell from 242.8 to 188.8 mV and eye_error_pct rose to 34.3; failed cut, reverted |
| slicer_path, ss and ff | bypass=1 | 560.84 / 301.36 / 224.22 ps at ss, 311.38 / 174.54 / 120.81 ps at ff | 558.80 / 301.37 / 224.20 ps, 310.31 / 174.51 / 120.76 ps; resolve_ps 2.04 and 1.07 ps off, beyond 0.5 ps | 299 / 228 for both corners | `signoff sim` slicer_path `--corner ss,ff -j 2` at 6281082 before and after; failed cut, reverted |
| logic bench and model build | Verilator's generated code at -O1 and its runtime library at -O2 instead of -Os | 21 case logs, failures 0, 131610 bits, fault flagged 1; model scenario figures | identical | logic 233 and 284 / 191 and 227 (two pairs); model build and scenarios 84 and 86 / 71 and 78 | scratch pairs on 6281082 (Verilator optimisation) |
| logic bench | -fno-inline-funcs-eager | the same | identical | 200 to 226 / 134 to 154 (four pairs) | scratch pairs on 254b52f (Verilator optimisation); not kept, because Debian's Verilator 5.032 refuses the option |
| lane and model benches | lane deck and interpolator sweep held back until the machine has their memory | | the same decks | no change to any deck | CI run of 3e3960d (Memory and time-outs of the loaded run) |

The logic bench grew from 250 to 353 CPU s with the cases of the logic repairs above, which is not a cut. The
lane and model figures of the CI run of 2fc0054 also carry the logic repairs, whose codes differ from the
landed logic's, so they are not compared here. That run met every row that was met before.

### Memory and time-outs of the loaded run

The pi bench's sweep at tt did not finish within the bench's 20 minutes in the baseline `signoff sim` run of
10c7e78, which shared the machine with five other simulation jobs, and the ff sweep took 24 minutes in another
loaded run. The sweep then took 12 to 17 CPU minutes, so the time-out was a hang guard set too close to a loaded
machine's wall time, and the bench now has 45 minutes. In the CI run of 2fc0054, sampled every 30 s, the
machine used up to 23.5 of its 24.1 GB while three lane decks (3.6 GB each) ran beside the three model benches'
interpolator and trip runs and the pi sweeps, because each bench now makes its own block runs. No run was
killed, but the margin is about 0.6 GB.

The lane and model benches now hold a lane deck (3.7 GB expected) or an interpolator sweep (2.3 GB expected)
back until /proc/meminfo shows that much free beside a reserve of 2 GB (scripts/memory.py). Starts take turns
at a lock file in the machine's temporary folder, which every bench process and every fault copy of the
project reads, and each run keeps the lock until its ngspice holds 80% of its expected memory, has ended, or
has had 180 s, so the next start reads what is really left. The decks, their time points and their figures
are the same; only a start can move later. In the CI run of 3e3960d, sampled every 30 s, the machine used at most 21.9
GB, two interpolator sweeps of the lane bench waited 65 and 155 s, and no deck was killed. That run's wall
time rose to 6276 s from 5803 s in the CI run of 2fc0054, mostly in the faults group (2473 s against 1806 s),
whose model fault ran tt and ss at once and ff after them. The waits account for under 4 minutes; the rest
of the rise was not traced. Decks under 1.5 GB (trip decks, pulse, aperture, noise), the offset
bench's decks (0.7 GB) and the decks that signoff runs itself (pi, pi_glitch, slicer_path) start at once, and
the others see them only through the memory they take. A bench logs each wait and its length.

### Trip decks, third attempt

Two changes were tried on the trip decks of the model bench at 6281082 (schematic): `bypass=1` on the decks'
option line, as the offset bench runs, and a guard of 4 cycles instead of 8 before each search. The decks
came from `signoff sim signoff/rx.toml model --corner tt --out build/signoff/trips2_tt` and the same at ff
(`--out build/signoff/trips2_ff`), stopped once the trip decks were written, at the pulse run's common mode
of 1.5729 V at tt and 1.6404 V at ff. trips_applied was written by trip_deck() with the codes +5, +6, -5, -4,
+1 and -1 for even_plus, odd_plus, even_minus, odd_minus, even_edge and odd_edge. Each deck, unchanged and
changed, ran in its own folder with `ngspice -b deck.sp` and `rusage all` added, at most three at once, at a
load of 3 to 7.5 on 8 cores; the guard decks were written by trip_deck() with SEARCH_GUARD set to 4. A cut
had to leave every decision the same, or else every trip at code 0, DAC shift and applied trip within 0.3 mV.
Trips are computed from each deck's decisions by slicer_model.search_trip, as trip_run() does.

| change | deck | corner | Newton iterations | time points | CPU s | decisions of 64, largest trip move |
| --- | --- | --- | --- | --- | --- | --- |
| bypass=1 | trips_zero | tt | 25169 / 25606 | 6357 / 6351 | 228 / 176 | 7 differ; even_edge at 0 by 0.55 mV, at +1 by 0.66 mV |
| bypass=1 | trips_weights | tt | 25470 / 26072 | 6344 / 6364 | 199 / 175 | 23 differ; even_edge +16 by 8.53 mV |
| bypass=1 | trips_full | tt | 25508 / 26020 | 6313 / 6319 | 228 / 176 | 33 differ; even_edge +24 by 15.86 mV |
| bypass=1 | trips_zero | ff | 26574 / 26883 | 6427 / 6412 | 224 / 180 | 2 differ; even_edge +1 by 0.38 mV |
| bypass=1 | trips_weights | ff | 27000 / 27545 | 6343 / 6358 | 235 / 200 | 25 differ; even_edge +16 by 9.19 mV |
| bypass=1 | trips_full | ff | 28060 / 28441 | 6596 / 6597 | 222 / 189 | 27 differ; even_edge +24 by 13.59 mV |
| guard 4 | trips_zero | tt | 25169 / 22643 | 6357 / 5784 | 228 / 178 | identical |
| guard 4 | trips_weights | tt | 25470 / 22959 | 6344 / 5762 | 199 / 186 | 3 differ; even_edge +4 by 0.42 mV |
| guard 4 | trips_full | tt | 25508 / 23012 | 6313 / 5747 | 228 / 187 | 6 differ; even_edge +24 by 1.81 mV |
| guard 4 | trips_applied | tt | 25347 / 22891 | 6326 / 5752 | 198 / 166 | 12 differ; even_minus -5 by 1.41 mV |
| guard 4 | trips_zero | ff | 26574 / 23903 | 6427 / 5828 | 224 / 191 | identical |
| guard 4 | trips_weights | ff | 27000 / 24452 | 6343 / 5802 | 235 / 198 | 17 differ; even_edge +16 by 3.28 mV |
| guard 4 | trips_full | ff | 28060 / 25200 | 6596 / 5961 | 222 / 180 | 3 differ; even_edge +31 by 2.25 mV |
| guard 4 | trips_applied | ff | 26829 / 24220 | 6372 / 5787 | 190 / 173 | 6 differ; odd_minus -4 by 0.84 mV |

Bypass cut the CPU time by 12 to 23 % through the device loading (143 to 106 s in trips_zero at tt) while the
Newton iterations grew by 1 to 2.4 %, but it moved the DAC shifts by up to 15.41 mV at tt and 13.59 mV at ff,
most of the large codes' shifts away from zero, and the even edge slicer's trip at code 0 by 0.55 mV at tt.
The shorter guard cut the iterations and time points by 10 % and left trips_zero's decisions the same at both
corners, but it moved the DAC shifts by up to 1.81 mV at tt and 3.28 mV at ff and the applied trips by up to
1.41 mV. At ff the first decision of the even edge slicer's search at +16 turned from 0 to 1, both read at a
rail, so after a code change the DAC needs more than 4 cycles to settle. Both changes failed, and the decks
stand as before.

Decisions near a trip are read while the slicer output still moves: seven of the even edge slicer's 16 reads
in trips_zero at tt (codes 0 and +1) lay 0.1 V or more from a rail (1.10 V unchanged and 0.80 V with bypass at
the same step), so a change of the numerics alone can flip a decision near a trip. A guard of 12 cycles
(trips_weights only) also moved trips: at tt by 0.11 mV at most, at ff the odd edge slicer's trip at -16 by
1.64 mV, to the value that the guard of 4 gave, from a decision read at a rail. At ff at least one trip at a
large code therefore depends on the guard by more than the 0.3 mV to which a search is held, even between 8
and 12 cycles; this was not studied further (open).

### Verilator optimisation

The logic bench and the model bench's binary are compiled by Verilator's makefile, which builds the generated
code and Verilator's runtime library at -Os by default. scripts/sv_build.py now asks for -O1 for the generated
code and -O2 for the runtime library. Both keep IEEE arithmetic (no -ffast-math, no -march), and no run uses
threads. The compile command is part of the build key and of the build stamp, so a binary made at -Os is
rebuilt.

The build is most of the logic bench's cost. One generated function, the bench's initial block with every task
inlined (17.8 MB of C++), took 104 CPU s to compile at -Os alone (`-ftime-report`). Each variant was built from
the sources of 6281082 by a scratch driver that only added its flags to the Verilator command. Each pair below
ran at once, so both runs saw the same load. The load changed between pairs: the logic bench's cases took
60 s in one run and 78 s in another from byte-identical C++. So compare within a pair, not across pairs. Logic CPU s
are the bench's children (build and 21 cases); model CPU s are the build and the train (+1000 and -1000 ppm),
wake, wake_return, ber (10^6 bits) and handover runs on tests/cases/model_typical.txt.

| pair | fast code / runtime library | logic build | logic cases | logic total | model build | model scenarios |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | -Os / -Os (before) | 136.7 | 96.7 | 233.4 | | |
| 1 | -O1 / -O2 (kept) | 108.9 | 82.2 | 191.1 | | |
| 2 | -Os / -Os (before) | 162.4 | 121.7 | 284.1 | | |
| 2 | -O1 / -O2 (kept) | 130.9 | 95.7 | 226.6 | | |
| 3 | -O1 / -O1 | 122.4 | 84.2 | 206.6 | | |
| 3 | -O2 / -O2 | 196.7 | 69.6 | 266.3 | | |
| 4 | -Os / -Os (before) | | | | 62.1 | 22.2 |
| 4 | -O1 / -O2 (kept) | | | | 51.0 | 19.5 |
| 5 | -Os / -Os (before) | | | | 60.0 | 26.4 |
| 5 | -O1 / -O2 (kept) | | | | 56.5 | 21.8 |
| 6 | -O2 / -O2 | | | | 71.4 | 15.8 |
| 6 | -O1 / -O2 (kept) | | | | 55.3 | 18.3 |

A sign-off run builds and runs the logic bench twice: once itself and once in its fault's copy, if that copy
runs every case. With pairs 1 and 2 that is about 520 CPU s before and 420 after. It builds the model binary
twice (`make model-build` and the model fault's copy) and runs the four scenarios nine times. With pairs 4 and 5
that is about 340 CPU s before and 290 after, on the typical parameters. The block runs' parameters of a real
run may take longer.

At -O2 the model ran fastest, but the logic bench's build grew by more than its cases saved. The estimate for a
sign-off run put -O2 on par with -O1 for the model, so -O2 loses overall. Verilator's own -O3 wrote byte-identical
C++ for both benches, so it was dropped. `python3 scripts/model_run.py --build-once` (the command that `make
model-build` runs) took 79.4 CPU s before and 69.6 after, run one after the other.

Outputs compared, all identical: every line of the 21 case logs of `python3 benches/logic_bench.py`, apart from
Verilator's closing wall-time and CPU lines. That includes every check line and the totals failures = 0,
bits_checked = 131610 and calibration_fault_flagged = 1. Every bench log of the model runs above, apart from the
same two lines, and the handover's eye samples byte for byte. And every figure printed, for example train_us
56.590 (+1000 ppm 55.420), h1_code 6, wake_us 0.142, ber_errors 0 in 1000000 bits with 0 slips, eye_mv
194.680 and eye_fit_mv 211.381. This held for every variant in the table. It held again for `python3
benches/logic_bench.py` and `python3 scripts/model_run.py tests/cases/model_typical.txt --scenarios train wake
ber handover` run on the committed build command (logic 219.9 CPU s, loaded). All of these figures are from
the model, not from transistor runs.

`-fno-inline-funcs-eager` was then tried on the logic bench's build (as one more entry of COMPILE_OPTIONS in
benches/logic_bench.py). Verilator then leaves pure SystemVerilog functions as C++ calls instead of inlining them at every call. The bench's C++ fell
from 20.1 MB to 1.9 MB, and its largest function, the initial block, from 206,388 lines to 11,184. Verilator's
splitting options did not reach that function. It is a coroutine, because the block waits on time and events;
`--output-split-cfuncs 2000` left it whole (still 17.8 MB), and `--output-split` only spreads whole functions over
files. `-fno-inline-funcs`, which would keep every function and task as a call, is refused for this design (43
errors for functions that read module variables). `--unroll-count 62` leaves loops of 63 or more steps rolled, such
as the bench's search over the 63 trim values. It cut the C++ to 3.5 MB, but the cases ran slower. Each variant was
built from the sources of 254b52f at the committed -O1 / -O2 by a scratch driver that only added its options to the
Verilator command. In pairs 7 to 10, three logic benches ran at once, one of them with the committed command; pairs
11 and 12 ran two model runs at once. The columns are as in the table above, in CPU s.

| pair | Verilator options added | logic build | logic cases | logic total | model build | model scenarios |
| --- | --- | --- | --- | --- | --- | --- |
| 7 | none (before) | 142.3 | 83.9 | 226.2 | | |
| 7 | -fno-inline-funcs-eager (tried) | 53.9 | 99.6 | 153.5 | | |
| 7 | --output-split 2000 --output-split-cfuncs 2000 | 151.2 | 87.4 | 238.6 | | |
| 8 | none (before) | 149.7 | 75.8 | 225.5 | | |
| 8 | -fno-inline-funcs-eager (tried) | 51.5 | 89.5 | 141.0 | | |
| 8 | -fno-inline-funcs-eager, generated code at -O2 | 67.0 | 86.8 | 153.8 | | |
| 9 | none (before) | 121.7 | 87.5 | 209.2 | | |
| 9 | -fno-inline-funcs-eager (tried) | 55.8 | 81.8 | 137.6 | | |
| 9 | --unroll-count 62 | 72.1 | 73.7 | 145.8 | | |
| 10 | none (before) | 132.3 | 68.0 | 200.3 | | |
| 10 | -fno-inline-funcs-eager (tried) | 53.0 | 81.0 | 134.0 | | |
| 10 | --output-split 5000 --output-split-cfuncs 500 | 123.4 | 70.0 | 193.4 | | |
| 11 | none (before) | | | | 45.2 | 18.1 |
| 11 | -fno-inline-funcs-eager | | | | 34.7 | 16.8 |
| 12 | none (before) | | | | 50.4 | 19.3 |
| 12 | -fno-inline-funcs-eager | | | | 33.5 | 18.2 |

The run with the option, whose build was the shortest, started its cases while the others of its group were
still compiling, so its cases ran on a busier machine. The cases were therefore timed again by a scratch runner
that ran each case with each binary of a group in turn, all 21 cases twice. Pair 9's binaries took 155.5 CPU s
(before), 154.0 (tried) and 169.6 (--unroll-count 62). Pair 10's took 135.6, 131.6 and 142.8 (split at 500). So the
cases run as fast as before, and each logic bench run saves about 70 CPU s of build, about 140 in a sign-off run
that builds it twice. `python3 benches/logic_bench.py` on 254b52f and with the option, run at once (pair 13), took
247.5 and 153.2 CPU s, with builds of 154.5 and 62.5 s wall time on a loaded machine.

The model bench's build gains as well (pairs 11 and 12). Run at once, `python3 scripts/model_run.py --build-once`
took 54.3 CPU s before and 44.3 with the option. Its scenarios lost, though. A scratch runner took the two binaries
of a before/after pair of `python3 scripts/model_run.py tests/cases/model_typical.txt --scenarios train wake ber
handover` and ran the four scenarios with each binary in turn, three rounds, and this three times (the first beside
the --build-once pair). Before against with, the scenarios took 63.4 against 70.5, 75.1 against 78.6 and 66.1
against 68.5 CPU s, 4 to 11 % more. A sign-off run builds the model twice and runs the scenarios nine times. The
net gain is then between nothing and about 25 CPU s on the typical parameters, and it would shrink or turn into a
loss on the block runs' longer parameters. So it was not tried further on the model bench.

Outputs compared, all identical apart from Verilator's closing wall-time and CPU lines and the project's folder in
the paths: all 21 case logs of every logic run and in-turn run above, and the logic runs' printed totals; the model
runs' printed figures, bench logs and handover eye samples; and the figures of the model's in-turn runs. Verilator
5.046, which the project's machines have on PATH, knows the option. The older Debian Verilator 5.032 in /usr/bin
refuses it as an invalid option, so a build with that one fails rather than running without the option. .ci/run
installs Debian's Verilator on a machine that has none on PATH, where the logic bench would then fail to build, so
the option was not kept, and the logic bench keeps its options; the saving it leaves is about 140 CPU s a
sign-off. All of these figures are from the model and the logic bench, not from transistor runs.

### Device bypass in the lane and slicer path decks

ngspice's bypass=1 skips the evaluation of a device whose terminal voltages moved by less than the tolerances
since its last evaluation. The offset bench already runs with it (Cost of a sample). It was tried on the
whole-lane deck and on the slicer path deck, both on the schematic at 6281082.

The lane deck's figures were compared on one record of inputs. `signoff sim signoff/rx.toml lane --corner tt` ran
the bench as it was. Its lane deck, with the handover's codes, was then run again by hand with
`.option klu reltol=1e-3 bypass=1`, and the bench's lane_figures() read both records with the inputs that the bench wrote
beside them (the launch, settling, stop, cursors, applied thresholds and aperture). That reading of the unchanged
record gave every figure of the bench's own print, and the same eye files byte for byte. The bench's own deck and
the first bypass run ran at different times on the shared machine, and the bypass run's factor time, which bypass
does not change, was a third higher (124 against 93 s). The CPU saving is therefore taken from a third pair of
runs, the unchanged deck and the bypass deck by hand side by side on the same machine, whose records were
identical to the first two.

| lane deck at tt, schematic | time points | rejected | Newton iterations | load s | CPU s | peak MB |
| --- | --- | --- | --- | --- | --- | --- |
| unchanged, in `signoff sim` lane | 7256 | 35 | 33925 | 765 | 1049 | 3593 |
| bypass=1, by hand, after the bench | 7256 | 36 | 33980 | 745 | 1061 | 3593 |
| unchanged, by hand, side by side | 7256 | 35 | 33925 | 858 | 1154 | 3593 |
| bypass=1, by hand, side by side | 7256 | 36 | 33980 | 654 | 943 | 3593 |

| lane figure at tt | unchanged | bypass=1 | tolerance |
| --- | --- | --- | --- |
| errors / bits / edge errors | 0 / 140 / 0 | 0 / 140 / 0 | unchanged |
| eye_mv | 247.32 | 247.37 | 1 mV |
| eye_nodfe_mv | 188.62 | 188.66 | 1 mV |
| model_eye_mv | 258.6 | 258.6 | 1 mV |
| eye_error_pct | 4.55 | 4.53 | 0.5 |
| eye_h1_mv | 36.71 | 36.73 | 1 mV |
| edge_clock_offset_ps | 17.27 | 17.27 | 1 ps |
| energy_pj_per_bit | 9.464 | 9.515 | 1% |

At tt the time points and Newton iterations stayed, the device loading fell by 24% and the deck's CPU time by
18%. The sampling instants of the 140 compared bits moved by at most 0.10 ps and the CTLE output at them by at most
0.19 mV. The energy rose by 0.54%, the largest move against its tolerance. The lane deck then ran with bypass, and
`signoff sim signoff/rx.toml lane --corner ss,ff -j 2` on a clean clone of 0fa4b29 ran the bench with it at ss and
ff. At ss it gave 0 errors in 140 bits, an eye of 248.5 mV against the model's 251.9 mV and 7.60 pJ/bit, close to
the CI run of 2fc0054 (248.7 mV, 7.58 pJ/bit). At ff it gave 0 errors but an eye of 188.8 mV against the model's
253.7 mV, so eye_error_pct read 34.3 and missed the model agreement row (at most 20). That run's ff deck, with the
same codes and inputs, was run again by hand without bypass and read by the same scratch driver:

| lane deck at ff, schematic, handover codes of the 0fa4b29 run | bypass=1, in `signoff sim` | unchanged, by hand |
| --- | --- | --- |
| errors / bits / edge errors | 0 / 140 / 0 | 0 / 140 / 0 |
| eye_mv / eye_nodfe_mv | 188.84 / 162.6 | 242.83 / 216.53 |
| model_eye_mv / eye_error_pct | 253.7 / 34.3 | 253.7 / 4.46 |
| energy_pj_per_bit | 11.16 | 11.85 |
| edge_clock_offset_ps | 15.40 | 15.43 |
| Newton iterations / time points | 39880 / 7650 | 39121 / 7650 |
| analysis s (not side by side) | 966 | 1441 |

The unchanged deck gives the figures of the CI run of 2fc0054 at ff (242.8 mV, 11.85 pJ/bit), so bypass alone
took 54 mV off the eye and 6% off the energy at ff. A bypassed device keeps its last currents while its terminals
move less than the tolerances, and at ff, with the fastest edges and the lowest thresholds, those errors add up in
the CTLE and the slicers' inputs; that was not traced further. The cut failed, and the lane deck keeps its options
(3d64ec3 takes bypass off again). The short 10 ns decks of Cost of the lane deck, with study codes, had also moved
the sampling instants by up to 2.7 ps with bypass.

For slicer_path, `signoff sim signoff/rx.toml slicer_path --corner ss,ff -j 2` ran before and after bypass=1 was
added to the deck's `.option` line. CPU s is the user and system time of the whole command, both corners.

| slicer_path, schematic | resolve_ps | select_ps | hold_ps | worst rising resolve, ps | data path departure, ps | CPU s |
| --- | --- | --- | --- | --- | --- | --- |
| ss, before | 560.84 | 301.36 | 224.22 | 536.42 | 360.17 | 299 (both corners) |
| ss, bypass=1 | 558.80 | 301.37 | 224.20 | 535.16 | 358.30 | 228 (both corners) |
| ff, before | 311.38 | 174.54 | 120.81 | 301.76 | 174.27 | |
| ff, bypass=1 | 310.31 | 174.51 | 120.76 | 300.76 | 174.16 | |

Bypass took about a quarter off the CPU time, but resolve_ps moved by 2.04 ps at ss and 1.07 ps at ff, beyond the
bench's 0.5 ps. Both are the 20 mV decision, which regenerates from a small imbalance, where skipped evaluations
are the likely cause; that was not tested further. select_ps and hold_ps moved by at most 0.06 ps. The deck keeps
its options, and the circuit fault was not run with bypass.


## Crossed corners

The locked corners pair slow transistors with low supply, heat and high passives, and fast transistors with high
supply, cold and low passives. The specification's ranges (1.71 to 1.89 V, -20 to 105 C, every process corner of
the kit, res and cap high or low) allow the other pairings too. `make crossed` runs each block's shortest bench
and the model bench at the corners below, outside CI. benches/crossed.toml includes the project's configuration
and adds only these corners, so every row keeps its limit. The offset bench runs 3 fixed-seed samples a corner
instead of the row's 10.

| corner | process | supply (V) | temperature (C) | res and cap |
| --- | --- | --- | --- | --- |
| ss_cold | ss | 1.71 | -20 | high |
| ff_hot_low | ff | 1.71 | 105 | low |
| ss_rc_low | ss | 1.71 | 105 | low |
| ff_rc_high | ff | 1.89 | -20 | high |
| sf | sf | 1.8 | 27 | typical |
| fs | fs | 1.8 | 27 | typical |

Every figure below comes from `signoff sim benches/crossed.toml BENCH --corner CORNER` on the schematic of 8a61125
(the model bench's figures from the model with that corner's block runs). The slicer path holds no kit resistor or
capacitor, so ss_rc_low and ff_rc_high repeat the locked ss and ff figures of slicer_path and slicer_memory
exactly.

| bench | corner | figure | limit | result |
| --- | --- | --- | --- | --- |
| slicer_path | ss_cold | resolve_ps / select_ps / hold_ps | at most 750 / at most 350 / at least 0 | 489.3 / 298.1 / 219.4, met |
| slicer_path | ff_hot_low | resolve_ps / select_ps / hold_ps | at most 750 / at most 350 / at least 0 | 402.1 / 224.7 / 155.6, met |
| slicer_path | ss_rc_low | resolve_ps / select_ps / hold_ps | at most 750 / at most 350 / at least 0 | 560.8 / 301.4 / 224.2, met |
| slicer_path | ff_rc_high | resolve_ps / select_ps / hold_ps | at most 750 / at most 350 / at least 0 | 311.3 / 174.5 / 120.8, met |
| slicer_path | sf | resolve_ps / select_ps / hold_ps | at most 750 / at most 350 / at least 0 | 386.0 / 228.8 / 162.7, met |
| slicer_path | fs | resolve_ps / select_ps / hold_ps | at most 750 / at most 350 / at least 0 | 433.9 / 228.1 / 167.4, met |
| pi | ss_cold | data / edge INL, data / edge smallest step (deg) | at most 15, at least 0 | 6.03 / 6.36, 3.35 / 2.94, met |
| pi | ff_hot_low | data / edge INL, data / edge smallest step (deg) | at most 15, at least 0 | 1.25 / 1.65, 4.86 / 4.64, met |
| pi | ss_rc_low | data / edge INL, data / edge smallest step (deg) | at most 15, at least 0 | 3.13 / 2.99, 4.29 / 4.39, met |
| pi | ff_rc_high | data / edge INL, data / edge smallest step (deg) | at most 15, at least 0 | 4.89 / 4.71, 3.29 / 3.17, met |
| pi | sf | data / edge INL, data / edge smallest step (deg) | at most 15, at least 0 | 4.72 / 5.38, 3.96 / 3.39, met |
| pi | fs | data / edge INL, data / edge smallest step (deg) | at most 15, at least 0 | 2.53 / 2.86, 4.50 / 4.05, met |
| offset | ss_cold | residual_mv, worst of samples 1 to 3 | at most 12 | 11.58 (6.27 to 11.58), met |
| offset | ff_hot_low | residual_mv, worst of samples 1 to 3 | at most 12 | 9.47 (6.06 to 9.47), met |
| offset | ss_rc_low | residual_mv, worst of samples 1 to 3 | at most 12 | 9.34 (7.22 to 9.34), met |
| offset | ff_rc_high | residual_mv, worst of samples 1 to 3 | at most 12 | 7.13 (2.50 to 7.13), met |
| offset | sf | residual_mv, worst of samples 1 to 3 | at most 12 | 9.25 (4.60 to 9.25), met |
| offset | fs | residual_mv, worst of samples 1 to 3 | at most 12 | 10.37 (4.89 to 10.37), met |
| model | ss_cold | train_us / wake_us / ber_errors in ber_bits | at most 100 / at most 2 / 0 in at least 1e6 | 64.15 / 0.052 / 0 in 1e6, met |
| model | ff_hot_low | train_us / wake_us / ber_errors in ber_bits | at most 100 / at most 2 / 0 in at least 1e6 | 42.69 / 0.072 / 0 in 1e6, met |
| model | ss_rc_low | train_us / wake_us / ber_errors in ber_bits | at most 100 / at most 2 / 0 in at least 1e6 | 39.40 / 0.042 / 0 in 1e6, met |
| model | ff_rc_high | train_us / wake_us / ber_errors in ber_bits | at most 100 / at most 2 / 0 in at least 1e6 | 72.84 / 0.062 / 0 in 1e6, met |

The wake figures also meet the stretch row (0.5 us). The error counts are estimates with 2 ps rms of jitter and
the slicer noise of each corner's .noise run (0.45 to 0.60 mV rms).

No row binds frontend_ac, termination_precharge or slicer_memory. Their figures are given against the locked
corners, which were run with `signoff sim signoff/rx.toml BENCH --corner tt` (ss, ff) on the same commit.

| figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CTLE gain at 1 GHz (dB) | 1.97 | 1.70 | 3.29 | 2.63 | -0.04 | -0.08 | 5.01 | 2.07 | 1.85 |
| CTLE peaking at 1 GHz over DC (dB) | 5.96 | 5.69 | 6.60 | 6.21 | 5.13 | 4.47 | 7.63 | 6.03 | 5.86 |
| pad capacitance of termination and CTLE (fF) | 83.1 | 84.7 | 81.8 | 85.3 | 80.2 | 81.3 | 86.0 | 84.8 | 81.2 |
| differential return loss at 1 GHz (dB) | -27.0 | -20.7 | -20.7 | -22.8 | -22.9 | -22.7 | -22.6 | -27.0 | -27.1 |
| termination, differential (ohm) | 99.96 | 117.05 | 84.69 | 111.48 | 88.87 | 88.55 | 111.89 | 99.96 | 99.96 |
| input common mode settled from discharged coupling capacitors (us) | 4.81 | 5.35 | 4.32 | 5.11 | 4.59 | 4.65 | 5.10 | 4.79 | 4.84 |
| slicer decision memory band (mV) | 1.21 | 1.64 | 0.82 | 2.27 | 0.59 | 1.64 | 0.82 | 0.82 | 1.68 |

CPU seconds of each `signoff sim` run, its ngspice and Verilator children included, on the 8-core machine shared
with other runs:

| bench | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| frontend_ac, termination_precharge | 7 | 7 | 6 | 6 | 6 | 7 |
| slicer_memory | 185 | 156 | 139 | 138 | 148 | 171 |
| slicer_path | 384 | 368 | 377 | 400 | 317 | 328 |
| pi | 651 | 510 | 596 | 793 | 636 | 641 |
| offset, 3 samples | 1090 | 1301 | 1096 | 1443 | 1286 | 1202 |
| model | 1588 | 1653 | 1571 | 1495 | not run | not run |

A crossed corner costs about 65 CPU minutes, and `make crossed` runs one bench at a time (the model bench runs two
ngspice decks at once), so the six corners take most of a working day.

### Trim DAC reach at ff_rc_high (open)

Every row holds at the crossed corners, but at ff_rc_high the trim DAC no longer reaches past the upper edge of
the +h1 conditional eye, as the architecture requires. The h1 search on the model stepped up to code +31 without
an error (h1_upper_errors = 0) and took code 5, the middle between -20 and the end of the DAC, at 28.9 mV. The
middle of that eye lies near 43 mV. Training, wake and the error estimate still pass, because the threshold stays
well inside the eye, but the search has lost the edge that it centres on.

| model bench | tt (ss, ff) | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
| --- | --- | --- | --- | --- | --- |
| main cursor / h1 (mV) | 155.6 / 38.0 (166.9 / 46.6, 156.7 / 29.0) | 177.9 / 45.3 | 116.7 / 29.2 | 117.0 / 31.6 | 225.0 / 47.7 |
| DAC step (mV) | 8.24 (8.24, 8.05) | 6.84 | 8.42 | 9.35 | 6.55 |
| DAC at +31 (mV) | | 211.4 | 262.3 | 290.3 | 203.6 |
| upper edge of the +h1 eye, estimate (mV) | | 196.7 | 123.2 | 117.8 | 232.1 |
| h1 search edges (codes) | | -16, 26 | -8, 14 | -6, 13 | -20, 31 without errors |

The tt, ss and ff figures come from the lane runs with first-cut codes (DFE share too small after the first
retune, above). The eye edges were summed from the model's own pulse over one PRBS7 period with the previous bit 1
(computed from the parameter files of these runs, not simulated).

The cause is that one resistance sets both ends of the ratio. The CTLE's main cursor grows with its res_high_po
loads and with the degeneration's RC zero, while the DAC reference is (vdd minus the diode voltage) over a
res_high_po, so its step shrinks as the resistance rises. At the locked corners high resistance comes with slow
transistors (a larger input-referred step) and low resistance with fast ones, and the two effects cancel (8.05 to
8.24 mV). The crossings add them instead, and the main cursor over the DAC step spans 12.5 (ss_rc_low) to 34.4
(ff_rc_high) against 18.9 to 20.3 at the locked corners. With 3 sigma of slicer offset (33 mV) the codes must
reach 265 mV at ff_rc_high, which needs a step of at least 8.55 mV there. Raising the DAC reference alone cannot
do it, because ss_rc_low already has a 9.35 mV step and the architecture holds the step at 10 mV or less for the
offset row. ss_cold also falls short once offset is counted, with 211.4 mV of reach against 229.7 mV.

The mend that is proposed is a seventh trim bit, sign and six bits of magnitude, with the present step. The reach
at ff_rc_high becomes 63 x 6.55 = 413 mV, and the residual stays within one step (9.35 mV at ss_rc_low). The cost
is a 32-unit sink pair in each trim DAC, 7-bit trim ports through rx_logic, the registers, the model and the bench
scripts, and one more search step for each slicer (21 calibration steps against 18). A DAC reference that does not
depend on res_high_po would remove the res share of the spread but not the process share, which the cancellation
at the locked corners suggests is of about the same size, so it was not pursued. Neither mend was run.

### Slicer decision memory from the DAC steering nodes (open)

slicer_memory reads a band of 2.27 mV at ss_cold, above the 2 mV that the architecture allows, and the present
circuits read 1.21, 1.64 and 0.82 mV at tt, ss and ff (the band of 0.04 mV under Slicer decision memory in the
trip runs was measured on earlier circuits). The band follows the nfet threshold. It is 0.82 mV at sf, whose nfet
threshold parameter sits 27 mV below typical, and 1.68 mV at fs, where it sits 27 mV above.

A probe run of the ss_cold deck (one pass at zero input, voltages read 30 ps before the rising clock) found the
cause in the trim DAC. At code 0 every sink is disabled, so no current flows through the nfet dump switches, and
in the low phase they charge the ten steering nodes only toward vdd minus an nfet threshold. The nodes end the
precharge at 0.75 to 0.81 V and still carry the last decision. After a 1 each raise node sat 2.4 to 3.4 mV above
its lower node, and after a 0 it sat 4.3 to 5.3 mV below it. The integration nodes themselves were within 0.04 mV
of each other. At the rising clock the steering switches connect these nodes to the integration nodes, so the
imbalance enters the next decision.

### Steering nodes pulled to vdd (not kept)

The mend that was proposed returns every steering node to vdd in the low phase, whatever the code and the last
decision. It was tried in eight forms on the schematic of 6b2e8fc, each changing the trim DAC alone. None was
kept. The forms that narrowed the band clearly lost DAC step wherever the step was measured, and the others
narrowed it by 0.2 mV at most or widened it.

| form | change to the trim DAC |
| --- | --- |
| a1 | each nfet dump switch replaced by a pfet of the same width from vdd, gated by the clock, and the clock inverter removed |
| a2 | the pfets of a1 gated by clock_d from a second local inverter behind clock_b |
| b1 | nfet dumps kept, and a 0.42 um pfet from each steering node to vdd, gated by the clock |
| b2 | as b1 through two 0.42 um pfets in series, the second gated by the sink's enable, so that only a disabled sink's node is pulled up |
| b3 | as b1 with each pfet as wide as its dump switch |
| b4 | as b3, gated by clock_d |
| b5 | an enable-gated pfet from each steering node to a rail on its side, and a 2.4 um pfet from each rail to vdd, gated by clock_d |
| b6 | as b5 with the rail pfets gated by the clock |

The band comes from slicer_memory. The trip at code +31 and the clock charge come from two probe decks that
were run through `signoff sim` and are not kept in the project. The first is the slicer_memory deck with the
code at +31, a 600 mV stir and a 600 mV bracket, and it gives the mean of the two conditional trips (one edge
slicer on a 20 uA reference at a 1.25 V common mode, so its step is smaller than the lane's). The second reads the
charge drawn through the DAC's clock pin over one rising edge, divided by vdd. A 9.3 fF capacitor beside it read
9.3 fF.

| form | band at tt (mV) | band at ss_cold (mV) | trip at code +31, tt (mV) | clock pin charge, tt (fF) |
| --- | --- | --- | --- | --- |
| present DAC | 1.21 | 2.27 | -201.3 | 22.2 |
| a1 | 0.86 | 1.84 | -121.6 | 28.2 |
| a2 | 0.59 | 1.41 | -58.8 | 23.1 |
| b1 | 1.45 | not run | -218.4 | 27.8 |
| b2 | 2.46 | not run | not run | not run |
| b3 | 0.82 | not run | -111.9 | not run |
| b4 | 0.55 | not run | not run | not run |
| b5 | 1.05 | 2.23 | -280.0 | 22.9 |
| b6 | 1.72 | not run | not run | not run |

Only strong pull-ups on every steering node narrowed the band clearly (a1, a2, b3, b4), and the three that the
probe ran lost 40 to 71% of the full-scale trip. A minimum pull-up (b1, b2) widened the band. The enable-gated pull-ups (b5,
b6) leave an enabled sink's node alone. At code 0 every sink is disabled, so b5 pulls up every steering node in
the memory bench too, yet it moved the band at ss_cold by only 0.04 mV, and it raised the full-scale trip by
39%. Whether its 0.42 um enable pfets leave the larger nodes short of vdd, or its rails share charge between the
nodes of one side, was not probed.

a1 was taken through the remaining benches (`signoff sim`, schematic), and a transmission gate in place of each
dump switch was not tried. The model bench's DAC table is read from its model parameter file.

| figure | present DAC | a1 |
| --- | --- | --- |
| slicer_memory at tt / ss / ff / ss_cold (mV) | 1.21 / 1.64 / 0.82 / 2.27 | 0.86 / 1.56 / 0.66 / 1.84 |
| slicer_path at ss, resolve_ps / select_ps | 505.0 / 272.1 | 636.8 / 272.1 |
| slicer_path at ff, hold_ps | 116.8 | 116.2 |
| model at tt, DAC at -31 / +31 (mV) | -248.5 / 249.4 | -223.6 / 223.7 |
| model at tt, DAC at -1 / +1 (mV) | -7.12 / 7.85 | -3.21 / 2.95 |
| model at tt, smallest / largest step (mV) | 5.94 / 22.96 (-16 to -15) | 2.92 / 41.37 (-16 to -15) |
| model at tt, integration_ps / aperture_ps | 93.2 / 36 | 128.2 / 40.7 |
| model at tt, train_us | 53.5 | 56.74 |
| pi at tt, data / edge INL (deg) | 2.87 / 3.26 | 3.28 / 3.15 |
| pi at tt, data / edge delay at code 0 (ps) | 493.6 / 477.6 | 498.9 / 480.8 |
| pi at tt, data / edge power (mW) | 4.04 / 3.75 | 4.12 / 3.79 |

The pi bench draws each DAC's clock load from a capacitor, so the a1 run raised each of its six DAC capacitors
from 9.3 to 15.3 fF, by the 6.0 fF that the clock charge probe added for a1. That run is therefore an estimate of
the extra load, and the model's phase tables in the a1 model run kept 9.3 fF.

a1 meets every row that these runs judge and narrows the band at every corner, but it costs DAC linearity,
integration time and resolve time. Its largest step grows from 23 to 41 mV against the architecture's 10 mV LSB,
its smallest falls to 2.9 mV, its integration time grows by 35 ps and resolve_ps at ss by 132 ps. With the lane's
32 uA reference and six DACs the model bench loses only 10% of the full scale, against 40% in the probe, but the
loss falls on the small bits (code +1 fell from 7.85 to 2.95 mV). A plausible cause, not probed, is that behind an
nfet dump an enabled sink's node sits one nfet gate-source voltage below vdd, the level at which its steering
switch conducts, while behind a pfet it starts at vdd and the sink must first discharge its own node. clock_d rises
61 ps after the clock at tt (50% points, clock charge probe of a2), so the pull-ups that it gates stay on through
most of the integration time and feed vdd into the integration nodes through the steering switches.

The nfet dumps stay. The band at ss_cold remains open, and a mend must keep the level of an enabled sink's node at
the rising edge.

Two further findings of the probes were not followed up. With a 600 mV stir, the present DAC's two conditional
trips at code +31 differed by 22.7 mV (14.2 mV with a1), far more than the band at code 0. The stir and the code
were not separated. The clock pin of the present DAC drew 22.2 fF of charge at tt, against the 9.3 fF capacitor
that stands for each DAC in the pi and pi_glitch benches (Clock loads of the phase tables).

### Offset residual at ss_cold

The offset row holds at every crossed corner, but ss_cold sample 3 left 11.58 mV on the even edge slicer at code
-4, 0.42 mV inside the limit. The step from code -4 to -3 at ss_cold is about 8.7 mV (model bench trip runs), so
the search kept a code more than one step below the trip. The memory band above and the bench's 3-decision vote
(open item offset-vote-length) both act on the decisions near the trip, and a residual repeats only to about 2 mV
(Cost of a sample, above). Only 3 of the row's 10 samples were run, so this corner is the first to rerun with the
full row once the DAC is mended.

### Other figures

The interpolators' INL at ss_cold is about twice the locked ss figure (6.0 and 6.4 against 3.3 and 3.1 degrees),
which fits the late thermometer enables described under Interpolator, but it stays well inside the row. The CTLE
gain at 1 GHz spans -0.08 to 5.01 dB over the crossed corners against 1.70 to 3.29 dB over the locked ones, and
the main cursor falls to 117 mV at ff_hot_low and ss_rc_low. The model bench met every row there, but the
transistor lane was not run at these corners, so the eye row has not been checked there.

### Not run

The lane and pi_glitch benches were not run at the crossed corners, because no shorter bench showed a fault that
needs them. The offset bench ran 3 samples a corner, not the row's 10. The corners sf and fs ran frontend_ac,
termination_precharge, slicer_memory, slicer_path, pi and offset but not the model bench.

## Slicer pair, second drawing

The first drawn pair resolved 20 mV in 856 ps at ss on its extraction, and its odd select latch captured a whole
period late. The circuits had too little margin for any layout, so the select latch, the slicer and the trim DAC
were changed first, and the pair was then drawn again by hand as one compact column per slicer. The circuits and
the drawing went back to their landed form at the end of the round (Offset samples with the new select latch),
and what stays in the tree are the bench changes.

### Select latch that captured a period late (not in the tree)

On the extraction of the first drawn pair at ss the select input reached mid-rail 59 ps before the odd latch
closed. The minimum keeper, gated by the clock behind a transmission gate, held the latch node near mid-rail for
500 ps, and the output changed a period later (select_ps 1005.6 ps). The slicer path bench printed this as a long
delay instead of failing.

The latch was rebuilt. The calibration override is now a transmission-gate mux in front of the latch (select side
4/8 um, force side 2/4 um), so the latched value drives the data mux with no gate after it. The pass gate grew from
0.84/1.68 to 4/8 um. The keeper is a clocked inverter from sel_b, off while the latch is transparent. A keeper of
twice the minimum size lost a select that arrived 61 ps before the close in a single-mux deck at ss, because it
pulled the half-written node back, so the keeper stays at the minimum size. The 15 fF route estimate left the
mux's out port. The route to the deserialiser and to the other pair lies outside the drawn pair, so its estimate
now sits on the deserialiser's data inputs in the lane and on each out in the slicer path bench.

The slicer path bench now times each edge at its last crossing before the next capture, checks the level at that
capture, and prints 1e6 ps for resolve_ps and select_ps and -1e6 ps for hold_ps when a capture comes a period late.
It also prints the select latch's setup margin (select_setup_ps), the time from the select input's mid-rail
crossing to the close of the other pair's latch, worst case.

| slicer_path, schematic with the leaves' wire estimates | tt | ss | ff |
| --- | --- | --- | --- |
| resolve_ps, old mux / new mux | 400.3 / 421.8 | 531.8 / 562.0 | 304.7 / 317.8 |
| select_ps, old mux / new mux | 228.2 / 228.6 | 301.3 / 288.7 | 174.5 / 198.8 |
| select_setup_ps, old mux with the new bench / new mux | 599.9 / 578.5 | 468.4 / 438.3 | 695.6 / 682.6 |
| hold_ps, old mux / new mux | 163.7 / 124.3 | 223.3 / 198.6 | 120.0 / 87.9 |

These are `signoff sim signoff/rx.toml slicer_path` runs on the slicer of 91b0fc0. Latch plus select to out is
288.7 ps at ss against the architecture's 250 ps, and resolve grew by 30 ps at ss because the wider select and
mux gates load the other pair's output. Two other forms were tried at ss and ff and not kept: one complex output
gate (select 258 ps at ss, but resolve 601 ps at ss and hold 39 ps at ff), and pass gates clocked through
force_select instead of the mux in front (select 310 ps at ss, because the gated window opens two gate delays
later). The fault entry fault-circuit now swaps the clock phases of the new pass gate and keeper. On a copy at ff
the select departure was -101.4 ps and one capture came a period late, so select_hold_ff fails.

### Slicer resized for resolve (not kept)

The tail grew from 3.5 to 5.25 um (-28 ps at ss), the cross-coupled pfets shrank from 2 to 1 um (about -15 ps),
and the second buffer nfets grew from 1.26 to 2 um (about -10 ps). On the schematic with the old mux, resolve_ps
fell from 531.8 to 481.0 ps at ss, from 400.3 to 365.0 ps at tt and from 304.7 to 273.8 ps at ff, with select and
hold unchanged within 0.3 ps. A 7 um tail gained about 12 ps more but adds 1.75 um of gate on each interpolator
output, and a 1.5 um first-buffer pfet was 6 ps slower, so neither was kept. The StrongARM now crosses at about
165 ps at ss and the buffered outputs at about 245 ps. The tail is not reset in precharge. It sits at ground after
every evaluation and recharges only through the input pair, and the memory bench below finds it a smaller carrier
than the DAC's summing nodes within the CTLE's range.

The leaves' wire estimates were set to what one compact column gives, about 0.1 fF per um of metal 1 and 2 with
their vias. They stay in the leaves because the edge slicers are not drawn, and make slicer-gds strips them from
the copies that LVS reads.

The resized slicer was not kept. With the steering-switch DAC and the new select latch, the offset bench in a
fresh-clone CI run of 856dbc4 left a worst residual of 13.28 mV at ss (sample 5, odd_plus at code -4) and
12.65 mV at ff (sample 5, odd_plus), against the 12 mV row, while tt stayed at 8.61 mV. Every residual of that
run was negative, and the trips after a stir above and below differed by 4.4 to 5.9 mV in every slicer of the
failing ss sample. The three size changes were not tried apart, so which of them moved the residuals is not
known. The run was stopped once the
offset row had failed, and the slicer and its drawing went back to the 3.5 um tail, 2 um latch pfets, 1.26 um
second buffer nfets and the old wire estimates.

### Trim DAC behind one summing node, first cut

The first cut of the new trim DAC kept the old unit current (w=0.42 l=2.5 units, about 5.2 uA each) behind one
summing node per side, a 1.5 um nfet switch on the clock and a 1 um reset pfet. It did not work. Trip decks at
the lane's input common mode (1.573, 1.503 and 1.640 V at tt, ss and ff, one edge slicer per code on an ideal
32 uA reference) gave steps of 1.5 to 16.7 mV over a full sweep at tt (four steps above 10 mV), an LSB of 6.8 mV
from the reach at +-31, and trips up to 4.3 mV apart at one code when only the start of the search changed.

The step came from charge sharing rather than from the sink current. After each decision the summing node followed
its integration node to ground, the long units went into triode and loaded it with 150 to 250 fF, and the 1 um
reset could not bring it back to vdd in the low phase. At code 16 at tt the two summing nodes sat at 0.52 and
1.45 V at the clock edge. The triode units also kicked the bias line by about 60 mV each cycle. Run as a true
current DAC with a 4 um reset, the same units gave about 1.9 mV a unit, the sink current over the input pair's
transconductance, so a step near 9 mV needs about 25 uA a unit. The old DAC reached 8 mV with 5.5 uA units only
because its steering nodes shared charge with the integration nodes at every edge, which also carried its memory.

### DAC reference that follows the slicer's gain (not kept)

A reference for bias_dac was built from a scaled replica of the slicer's input pair and clocked tail, with its
gates a vdd ratio apart about the CTLE's common mode, and its current difference mirrored into the w=1 l=1 diode.
No resistor value enters it. It was run in one-DAC trip decks at tt, ss, ff and the six crossed corners. With the
first-cut DAC above it made the step's spread worse (4.2 times against 2.56), because that DAC's step did not
follow its current. With a single always-on unit standing in for a current DAC, it narrowed the spread of the
step over the nine corners from 1.62 to 1.39 times. The target was 1.17 times (8.55 to 10 mV). What remains is a
temperature-by-process error: ss_cold sits 16% below tt and ff_hot_low 17% above. The bias block would draw
182 uA at tt against 72 uA (the architecture's bias row allows 0.2 mW), and the reference current's mismatch sigma
grew from 1.7 to 6.3% over 30 samples at tt. It starts up on its own from a 20 ns or a 1 us supply ramp. It was
not kept, and trim-dac-reach-crossed stays open.

### Memory bench at the lane's operating point

slicer_memory now drives its slicers from the real bias block, with at most six trim DACs on each bias line as
in the lane, and from a copy of the lane's CTLE with balanced inputs, so the common mode (1.573, 1.503 and
1.640 V) and the source resistance (145, 171 and 121 ohm a side) follow the corner. Two identical slicers on one
bias line are tested at the same edge, one after a 1 and one after a 0, because the bias line settles over tens of
ns under the DACs' kickback and a sequential test read up to 6 mV of false band at full scale. Stirs reach 270 mV,
the CTLE's largest output (210 to 233 mV over 254 PRBS7 bits through the channel, 245 to 267 mV with 400 mV held
on its input). The bench costs about 14 CPU minutes a corner at its 2 ps step, and no row reads it.

| band (mV), first-cut DAC, schematic | tt | ss | ff | ss_cold |
| --- | --- | --- | --- | --- |
| code 0, 20 mV stir | -0.40 | 0.36 | -0.50 | 0.42 |
| code 0, 270 mV stir | 0.62 | 0.85 | 0.77 | 1.36 |
| +-31, 20 mV about the trip | -1.10 | -5.13 | -1.71 | -0.73 |
| +-31, 270 mV about the trip (inputs near 470 mV) | -6.96 | -4.15 | -15.99 | -8.42 |

The tt column is from the committed deck at 2 ps (with -1.46 mV at full scale); ss, ff and ss_cold are from the
same deck at a 10 ps step, which moved full-scale bands by up to 0.73 mV at tt. A probe at tt and ss found the
summing nodes to be the main carrier: at code 0 they end the precharge at 1.62 to 1.64 V with 12 mV (tt) and
22 mV (ss) between the two histories, and at full scale the enabled side stays near 0.45 V because its sinks draw
about 160 uA against the reset pfet. The tail is the second carrier (5 to 7 mV between histories within the
CTLE's range, 86 mV after a 470 mV input), and it dominates the bands beyond the CTLE's range. A full-scale slicer
at ff trips near 321 mV, so a stir of 270 mV about zero cannot set its decision there, and the bench prints its
band as failed.

The bench has not run on the steering-switch DAC that the project returned to. Two runs at tt and ss on 617a473
stopped at signoff's 30-minute limit on a loaded machine, so the bench now has 45 minutes, and the open rows
slicer-memory-crossed and slicer-memory-full-scale keep the figures of the old bench.

### Interpolator loads from the real cells

The pi and pi_glitch benches loaded each interpolator output with 9.3 fF for each trim DAC clock pin, while the
old DAC's pin drew 22.9 to 24.7 fF of charge over an edge. The new DAC's pin draws 8.0 to 9.2 fF, so the
capacitor came close in charge, but it still put the output crossings 1 to 3 ps late, because most of the
switches' gate charge is drawn after the crossing, once the integration nodes fall. Both benches now load theta
and thetab with a real slicer pair each (selects crossed as in the lane, bias from a real bias cell) and each edge
output with a real edge slicer written out from its leaves, all codes at 0. The lane and model benches take their
interpolator tables from the same deck, so they follow. The deserialiser keeps its stand-ins (8.5 fF on theta,
3.0 fF on thetab), which deser_check now meters against the real pins: 8.47 and 2.98 fF at tt, 8.39 and 2.96 fF at
ss, 8.65 and 3.04 fF at ff, with crossings moved by under 0.6 ps.

| crossing shift against the all-real load, rise/fall (ps) | tt | ss | ff |
| --- | --- | --- | --- |
| theta, 9.3 fF a DAC pin | 2.21/1.48 | 2.89/2.35 | 1.75/0.89 |
| theta, real cells, deserialiser stand-in | 0.35/0.42 | 0.48/0.56 | 0.21/0.24 |
| edge output, 9.3 fF a DAC pin | 1.02/0.52 | 1.31/0.87 | 0.84/0.31 |

These pin figures were measured on the single-switch DAC. The steering-switch DAC that the tree holds draws 22.9
to 24.7 fF a pin, and the real cells in the benches now carry that load as it is. The shifts come from a probe deck
driven through copies of the interpolator's last two stages, on the schematic.
`signoff sim signoff/rx.toml pi --corner tt` gave a data INL of 3.100 degrees (3.135 before), an edge INL of 3.288
(3.092), smallest steps of 4.477 and 3.890 degrees (4.388 and 4.339), and 696 CPU s (674). pi_glitch at tt had no
runt before or after, and cost 1549 CPU s (1590). pi and pi_glitch were not run at ss and ff with these loads.

### Model at ff with the real interpolator loads

With the real slicer pairs and edge slicers on the pi deck's outputs, the model bench at ff stopped in fault 7
(errors in the confirm step) 55.66 us after reset, so train, wake and ber had no value at ff in the CI run of
bd9facf. The new phase tables at ff have steps of 8.3 to 24.7 ps (data) and 6.4 to
21.5 ps (edge), all 64 codes monotonic. The cause was in the h1 search. It dwelt the whole 100 cycles at a code
with errors before it stepped on, and at ff the model's DAC table stepped by 29.4 mV from code -15 to -16
(-102.70 and -132.14 mV in that run; a table that mixed two slicers, as the next section finds), so code -16 put
the +h1 thresholds well past the lower edge of their eye and most of its decisions were wrong. The CDR's phase detector reads the same decisions, and over the dwell the loop walked off
the data (trace of `model_bench +trace`: the sample offset went from -7.6 to -228 ps in 0.65 us, and lock was
lost just as the confirm step began). With the landed tables and the same dwell, the model had trained at ff (57.67 us in the CI run of 2fc0054).

A code now ends its dwell on its first word in error (rtl/h1_search.sv), so the loop sees at most one word of
wrong decisions at each edge of the search; a clean code still dwells the full dwell_cycles. The logic bench's
cold training cases check that the search stays no cycle at a code already in error: the landed logic stayed
114 cycles in cold_plus, the new logic none. Figures of this change, schematic block runs:

| corner | train_us | wake_us | ber errors / bits | source |
| --- | --- | --- | --- | --- |
| tt | 52.53 | 0.032 | 0 / 1e6 | `signoff sim signoff/rx.toml model --corner tt` |
| ss | 52.42 | 0.062 | 0 / 1e6 | `signoff sim signoff/rx.toml model --corner ss` |
| ff | 55.60 | 0.007 | 0 / 1e6 | the new model bench on the ff parameter file of the failed run, whose block runs this change does not touch |

The ber figures are estimates of the model with 2 ps rms jitter and its noise. The 29.4 mV step itself is the
trim-dac-largest-step item.

### The DAC table's largest step, measured on one slicer

The model's DAC table runs through the shifts of codes 1, 2, 4, 8, 15, 16, 24 and 31, and each trip run searches
four slicers at once, so the codes fell on different slicers: 16 and 24 on the edge slicers, 15 and 8 on the -h1
slicers. The edge slicers' shifts run about 10% above the data slicers' at large codes, so the table's step from
15 to 16, the figure behind trim-dac-largest-step, mixed two slicers. A scratch trip run (the model bench's
trip_run with codes 15 and 16 swapped between the -h1 and the edge slicers, on the cells and header of the CI
run of bd9facf at ff, schematic) measured the step on one slicer:

| step from 15 to 16 at ff (mV) | -h1 slicer | edge slicer | model's table |
| --- | --- | --- | --- |
| landed DAC | 16.6 (102.70 to 119.30) | 18.7 (112.66 to 131.39) | 29.4 |
| matched units, trial 3 below | 11.8 (105.8 to 117.7) | 11.7 (116.4 to 128.1) | 22.1 |

So the landed DAC's same-slicer step at ff is 17 to 19 mV, not 29.4 mV, and still above the architecture's
10 mV. The trip runs now measure 15, 16 and 24 on data slicers, and 15 and 16 on the same ones, while the edge
slicers carry the small codes 1, 2, 4 and 8 that their offset trims use (benches/model_blocks.py, TRIP_RUNS); the
runs and their cost are as before. With that plan the landed DAC's table steps from 15 to 16 by 14.6 and 16.1 mV
at tt (the two signs), 19.7 mV at ss and 14.8 and 17.7 mV at ff (`signoff sim` model runs at ss and ff and the
lane run's block runs at tt, schematic), and the model trained in 52.03 us at ss and 57.82 us at ff.

Three trim DACs built from matched units, `mult=N m=N` copies of one w=0.63 sink in the same model bin, were run
through the model bench (not kept):

| trial | sinks | step 15 to 16 of the model's table, tt / ss / ff (mV) | table at +31, tt (mV) | train tt / ss / ff (us) |
| --- | --- | --- | --- | --- |
| landed | single devices of 0.63 to 10.08 um, bit 0 l=2.2 | 18.6 / 24.5 / 29.4 | 255.6 | 52.53 / 52.42 / 55.60 |
| 1 | units l=1.85, bit 0 l=1.85 | 7.95 / not run / not run | 219.3 | 57.79 / not run / not run |
| 2 | units l=1.6, bit 0 l=1.95 | 12.8 / 16.1 / 25.9 | 255.1 | 53.54 / 54.65 / 53.7 |
| 3 | units l=1.85, bit 0 l=2.2, reference resistor l=52 instead of 62 | 10.26 / 16.12 / 22.05 | 239.0 | not run |

Trials 1 and 2 and the landed row at tt and ss are whole model bench runs (`signoff sim`, schematic, on the earlier
trip plan, with the h1 search of the section before); the landed row at ff takes its step from the failed CI run
of bd9facf and its train figure from the new model bench on that run's parameter file; trial 3 ran only the three
trip runs in scratch. Units remove most of bit 4's excess: on one slicer at ff the step falls from 17 to
19 mV to 12 mV. What is left is the shift's growth with current, about 10 mV a code between 16 and 24 at ff
against 7 mV near zero, so a 6-bit DAC that reaches 250 mV has local steps near 10 mV at its upper codes. Trial 1
meets 10 mV at tt but loses 14% of the full scale, which the crossed corners cannot spare (trim-dac-reach-crossed).
None was kept: none meets 10 mV at every corner, and none was taken through the lane and layout runs in time
for this change's CI run, where a changed DAC moves every trim.

After that CI run, trial 3 went through the offset bench at all three corners (`signoff sim signoff/rx.toml offset`
on a scratch branch of a31b5fd with trial 3's trim_dac and bias, schematic, 10 samples each). The sinks keep their
device count, so the mismatch draws are the landed ones, and the row held at every corner:

| worst residual of 10 samples (mV) | tt | ss | ff |
| --- | --- | --- | --- |
| landed DAC (CI run of a31b5fd) | 10.53 | 11.18 | 10.21 |
| trial 3 | 10.59 (sample 5) | 11.07 (sample 10) | 8.95 (sample 1) |

The same branch ran the lane bench at each corner and slicer_path at ss (`signoff sim`, schematic, the trip plan
of a31b5fd). The model's table steps from 15 to 16 by 7.76 and 11.60 mV at tt, 11.26 and 11.91 mV at ss and 10.63
and 10.01 mV at ff (the two signs), against 14.6 to 19.7 mV for the landed DAC on the same plan, so trial 3 still
misses 10 mV by 1.9 mV at ss, and no step reaches 2 LSB (14.7 mV at ss, from the table's mean step over +-31).

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| lane errors / edge errors in 140 bits | 0 / 0 | 0 / 0 | 0 / 0 |
| lane eye (mV), trial 3 / landed DAC in the CI run of a31b5fd | 261.3 / 247.3 | 257.0 / 260.1 | 259.1 / 253.8 |
| model agreement (%), trial 3 / landed | 4.3 / 4.1 | 3.2 / 4.5 | 5.0 / 6.1 |
| energy (pJ/bit), trial 3 / landed | 9.51 / 9.46 | 7.66 / 7.65 | 11.83 / 11.87 |
| slicer_path resolve_ps at ss, trial 3 / landed | | 565.73 / 560.84 | |

Trial 3 is not in the tree: it still misses 10 mV, has no fresh-clone CI run, and the drawn pair's script
(layout/slicer_pair.py, DAC_MIRRORS) still draws the landed sinks, so the drawing does not follow trial 3's
schematic; DRC, LVS and extraction were not run on trial 3.

### Trim DAC as a current DAC (not kept)

The second attempt kept the single-switch form and made its sinks true current sources: units of w=0.42 l=0.35
(23.8 uA at tt, 20.7 at ss, 27.3 at ff from the 32 uA diode), a pfet summing switch on a local inverter, and an
8 um reset held on by a second inverter until the switch has closed. It has no memory: searches started 8, 20 and
30 mV off centre agreed within 0.11 mV. But its step is small and compresses, and it spreads 2.7 times over the
corners.

| trip (mV) at code | 1 | 2 | 4 | 8 | 16 | 31 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.81 | 3.72 | 7.01 | 12.93 | 22.55 | 34.39 |
| ss | 3.20 | 6.44 | 12.08 | 21.74 | 38.30 | 59.91 |
| ff | 1.19 | 2.32 | 4.39 | 8.18 | 14.12 | 21.45 |

The StrongARM pulls its integration nodes from 1.8 to 0.35 V within about 50 ps of the clock edge, and a switch
that closes after the edge meets a node that has already fallen. A sink current that arrives then moves the
threshold by about 0.075 mV per uA, so a 9 mV step would need about 120 uA a unit and 3.7 mA at full scale. A
switch that closes during the edge lets the summing node fall with it, and the step returns to charge sharing
(variants with 3 to 12 um switches gave 11 to 18 mV at code 1, compressing to 57 to 96 mV at codes 8 to 16). The
sinks also draw their current through the reset while the clock is low, 151 uA at code 6 and 765 uA at code 31 at
tt. The variants ran in one-DAC trip decks on an ideal 32 uA reference (schematic, 340 to 541 CPU s a corner).

The project therefore returned to the trim DAC with ten steering switches a side, whose step is set in part by
the charge that its steering nodes share with the integration nodes at every edge. DR27 stays open: a single
summing node needs either an auxiliary trim input pair driven by a static voltage DAC, or a charge DAC whose
capacitance is sized on purpose. The hand-drawn pair places the ten steering switches of each side beside the
input pair's drains instead.

### Hand-placed layout (not in the tree)

The layout script had grown into a channel router (track assignment for 135 nets over 18 channels) and a device
generator, and its rows and channels put 11 to 12 fF on the select latch nets and 21 to 23 um columns on the DAC's
steering nodes. It was written again as a script for this block alone, with a strip drawer (series and parallel
fingers on one diffusion), bars, via stacks, taps and labels, and explicit coordinates for every device and route.
Each slicer is one column at +-24 um from the centre line: the tail, the ABBA input pair with end dummies, the DAC's
ten steering and dump switches beside the pair's drains, the StrongARM and buffer nfets with their pfets directly
above, and the SR latch on top. Each trim DAC's mirrors sit under their steering-node lines with the enables,
decode, sign and clock inverters and the bias decap below them. The select mux sits between the columns, and a
clock spine on the centre line feeds both tails on mirrored routes. The script is 803 lines against 1029.

The extraction of the drawn pair (signoff run signoff/slicer_pair.toml --only drc,lvs,pex, and signoff extract,
on 724bc6d) gave the following wiring, summed over every capacitor on each net.

| net | first drawing (10c7e78 circuits) | hand-placed (724bc6d) |
| --- | --- | --- |
| dacp / dacn (fF) | 10.33 / 10.33 | 7.75 to 8.00 / 8.35 |
| steering nodes, all 20 in the pair (fF) | about 110 | 50.1 |
| strongarm_p / strongarm_n (fF) | 5.03 / 4.95 | 4.99 / 5.01 |
| tail (fF) | 4.63 | 3.91 |
| select latch node (fF) | 12.08 | 12.05 (latch input), 11.39 (sel) |
| decision, plus / minus (fF) | 8.53 | 9.12 / 9.44 |
| clock (fF) | 59.1 | 51.26 |
| wiring of the pair (fF) | 1006.4 | 531.9 |
| area (um2) | 7593.8 | 4917 |

On that extraction slicer_path at ss gave resolve_ps 882.0, select_ps 350.12, select_setup_ps 119.0 and hold_ps
342.3, with no late capture, against 533.1, 285.0, 468.1 and 191.6 on the schematic of the same circuits. Ending the
dacp and dacn bars at their own pins saved about 0.8 fF on each but resolved 14 ps later (896.1 ps), so it was
undone. The extraction resolves late because its differential bars are not symmetric and its wiring exceeds the
leaves' estimates (next section). Drawings of the two single-switch DACs were made on the
way (summing nodes of 16.5 and then 12.4 fF a side) and went with those circuits.

### Extraction slower than the schematic (open)

The hand-drawn pair's extraction resolves 20 mV at ss in 882.0 ps, against 492.9 ps for the schematic without its
wire estimates and 533.1 ps with them. The devices are not the cause. A comparison of the flattened schematic and
the extraction found all 291 device groups equal in type, terminal nets, length and total width, every bulk on its
rail, and no diffusion larger than the schematic's, and the extraction with every capacitor removed resolves in
495.2 ps. The wiring is the cause, in two parts.

| node, 50% crossing after the edge, one 20 mV decision at ss (ps) | schematic | extracted |
| --- | --- | --- |
| dacp / dacn | 59 / 62 | 86 / 92 |
| StrongARM output, decisions of 1 | 172 to 188 | 252 to 266 |
| StrongARM output, decisions of 0 | 168 to 178 | 329 to 374 |
| SR latch output | 301 to 348 | 467 to 687 |
| pair output | 441 to 493 | 662 to 882 |

First, the extracted slicer has an input offset of -14.1 mV (0.0 mV on the schematic, from a bisection on a
constant input), so a 20 mV input acts as 6 mV in one direction. The dacp and dacn bars and the two StrongARM
bars do not see the same neighbours: dacn has 1.17 fF to vdd against 0.58 fF on dacp and 3.04 fF to vss against
2.62 fF, because its bar runs just under the buffer nfets' vss tap, and the clock couples 0.23 fF to strongarm_p
against 0.10 fF to strongarm_n. On an edited copy of the extraction, mirror-symmetric capacitance on those four
nets took the offset to +0.2 mV and resolve to 774.0 ps. Second, the wiring itself is two to three times the
leaves' estimates. On the symmetric copy, removing the StrongARM output wiring gave 681.1 ps, the SR latch, select
latch and mux wiring 666.3 ps, the buffer and output wiring 715.2 ps, and the dacp and dacn wiring 734.6 ps, and
moving the couplings between signal nets to ground (1.60 fF between the StrongARM outputs, 1.27 fF between dacp
and dacn) gave 724.7 ps. A late output of one pair also lands in the other pair's select latch while it is
transparent and drags its select node to 0.94 V, which slows that pair's next output.

These runs used a shortened copy of the slicer_path deck (first transient to 7.6 ns), which gave the same 882.03
and 492.89 ps as the full bench, on the layout of 724bc6d at ss. The leaves' wire estimates are lower than the
extraction finds and were not raised.

### Symmetric routes of the drawn pair (not in the tree)

The dacp and dacn bars now swap tracks on the column axis, so each is on the lower track on its own side and
under the vss tap on the other. The clock, vdd and one vss riser left the column, the input trunks run on past
both halves of the DAC, the mux's sel and sel_b no longer run side by side, and the latch and mux output gates'
pads stand off from the drain lines between them. With the resized slicer of the section above, the extraction
(signoff sim signoff/slicer_pair.toml slicer_path at ss, one run after each change) moved as follows.

| layout | resolve_ps | select_ps | select_setup_ps | hold_ps |
| --- | --- | --- | --- | --- |
| 724bc6d | 882.03 | 350.12 | 118.95 | 342.31 |
| dacp and dacn tracks swapped, risers moved (cd689a1) | 781.93 | 350.32 | 219.10 | 342.66 |
| sel and sel_b apart (b554e60) | 781.73 | 348.96 | 219.31 | 341.72 |
| crossover on met3, pads stood off (763098c) | 774.83 | 348.88 | 226.20 | 339.78 |
| precharge drains inboard (acb3b57) | 774.38 | 348.86 | 226.65 | 339.55 |

dacp and dacn of the plus half now carry 7.94 and 7.84 fF, with 0.55 and 0.54 fF to vdd and 2.67 and 2.60 fF to
vss, against 0.58 and 1.17 fF and 2.62 and 3.03 fF before. The coupling between them rose from 1.27 to 1.51 fF
at the crossover, and the StrongARM outputs still couple by 1.47 fF, which spreading their bars did not change.
The worst edges left are even_out's falls with the plus slicer selected (774 and 754 ps), and their cause was not
found. The minus half's dacp still carries 0.33 fF more than its dacn, from the mux beside it.

With the slicer returned to its 3.5 um tail, 2 um latch pfets and 1.26 um second buffer nfets, the same layout
(f4bdc88, `signoff run signoff/slicer_pair.toml`) is DRC clean and LVS matched and its fault is caught, but its
extracted slicer path at ss captures one edge a period late (late_captures 1, select_setup_ps 76.6), so
resolve_ss has no value.

### Offset samples with the new select latch (open)

The redesigned select latch, the hand-placed drawing and the symmetric routes are not in the tree. With the
slicer returned and the steering-switch DAC, a fresh-clone CI run of eee506a met every offset sample at tt and ss
(worst 11.80 and 11.78 mV) and nine at ff (worst 11.95 mV), but ff sample 7 stopped the bench: after its trim the
even edge slicer did not cross its trip within 64 mV at the driver (20 mV at the CTLE output, whose gain is 0.314
there), so the row had no value for that sample and fails. The edge slicers' circuits were those of the landed
run, where that sample passed. The offset deck places both pairs ahead of the edge slicers, and the kit draws each
device's mismatch in netlist order, so the new latch's other device count gave the odd pair and both edge slicers
new draws. The offset row therefore held in the landed run for its own draws, with a worst residual of 11.18 mV,
and the new draws of this run came to 11.95 mV and one failed sample. The CI run was stopped there, with the lane
rows met at tt and ss (0 errors in 140 bits, eye 247.6 and 250.2 mV, agreement 4.6 and 1.3%), and the select
mux, the deserialiser's route estimate and the drawing went back to their landed form so that the netlist, and
with it every draw, is the landed one. The slicer path bench keeps its late-capture check and setup margin, and
the pi benches keep their real loads.

What made the failed sample's trim end so far from its trip was not found in the time left. The open items that
bear on it are offset-vote-length (the bench votes 3 decisions a step where the logic votes 16 words),
trim-dac-largest-step (a 22.96 mV step at -16 to -15) and the trip-guard-settling item. They stand in
signoff/pending with offset-draws.

## Trim DAC reach on the lane's clock

### Trip runs on the bench's pulse sources

The model's trip runs clocked the slicers straight from the bench's ck0 to ck270 pulse sources through 50 ohm,
a clock that no slicer in the lane sees. The lane clocks them from the interpolators, whose output stage drove
theta's load (a slicer pair, the divider and the deserializer) with one 14/7 um inverter. On that clock the trim
DAC's code 31 moved the data slicers far less. A scratch trip deck at tt (the model bench's trip_deck with the
two interpolators in the deck, data code 39, the real divider and deserializer, one search at +-31) gave 163.5 and
-157.2 mV on the +h1 slicers, and 220.0 and -213.7 mV on the edge slicers, each of which is the only load of its
interpolator output. The model's table on the pulse sources gave 252 to 259 mV at +31. The model bench's h1
search met the +h1 eye's upper edge near 170 to 185 mV, so on the lane's own clock its upper side could end on
the DAC's reach.

### The DAC's shift against the clock edge

One edge slicer at code 31 with its own bias block, its input ramped by 0.9 mV a period (scratch deck at tt),
tripped at these differential inputs:

| clock | trip at code 31 (mV) |
| --- | --- |
| 50 ohm source, linear ramps of 30 / 60 / 83 / 110 / 150 / 200 ps | 265.5 / 270.8 / 265.5 / 238.5 / 187.4 / 141.6 |
| the 83 ps source through two inverters, nfet 2 / 4 / 8 / 16 um, pfet twice that | 141.6 / 211.6 / 243.9 / 249.3 |

Waveforms at tt show why. The DAC's nfet steering switches have their source on the steering node, which the
dump switch holds near 0.73 V, so they conduct only once the clock stands about 0.65 V above it, near 1.4 V. The
slicer's tail conducts from about 0.5 V, and on a 60 ps edge the integration nodes fall from 1.8 to 0.35 V within
about 50 ps. On a 200 ps edge they were already falling when the clock reached 1.4 V, so the DAC's charge came
late in the integration and moved the trip less.

Two changes inside the DAC were tried on the same deck and not kept. An nfet-heavy clock inverter (3.36/0.84 um)
released the dump switches earlier and raised the trip on a 150 ps edge from 187.4 to 222.4 mV, but on a 60 ps
edge from 270.8 to 313.9 mV too, so the offset bench's step, measured on pulse sources, would have grown with it.
Steering gates on a buffered clock left the trip at 7.0 to 50.1 mV on every edge: the steering opened while the
precharge still held the integration nodes, and the DAC's charge was lost.

### Interpolator output stage for the slicers' clock edge

The interpolators' output stages after the first inverter are now their own cell, circuits/interpolator_output.spice,
with three of the 14/7 um inverters in the last stage and two of the 5/2.5 um inverters before it. On the scratch
trip deck at tt the +h1 slicers' trips at +31 and -31 rose to 265.3 and -247.5 mV and the edge slicers' to 231.8
and -231.8 mV, and theta's rise from 20 to 80% of the supply took 30.7 ps at tt, 38.0 at ss and 26.2 at ff (56.1,
65.9 and 48.9 ps before; scratch decks with the lane's loads). The trim DAC, its layout, the slicers and the
offset bench, which clocks the slicers from the pulse sources, are unchanged. The pi bench on the resized stage
(`signoff sim signoff/rx.toml pi` at tt, ss and ff, schematic) gave INL of 3.57 / 3.68, 2.70 / 2.86 and 4.21 /
4.27 degrees (data / edge) and smallest steps of 3.68 / 3.95, 3.76 / 3.77 and 3.63 / 2.70 degrees.

### Trip runs on the lane's clock

The trip runs now clock the slicers through the interpolators' real output stages with the lane's loads
(benches/model_blocks.py). A clock run per bench drives both interpolators from the bench clocks at fixed codes,
with the slicer pairs, the edge slicers, the divider and the deserializer as loads, and records one period of
each interpolator's first output inverter. Each trip deck replays those four waveforms into four
interpolator_output cells, which drive the slicers, the divider and the deserializer as in rx_lane, and settles
30 periods for the DAC bias line before its first search. The codes of the h1 search's range, 31 among them, are
now measured on data slicers only, since the model takes one table for all six slicers and the edge slicers'
lighter clock load gives them larger shifts.

A new specification row, h1_sides_on_errors, counts the sides of the model's h1 search that end on errors, the
fewer of the two cold trainings, and must be 2 at every corner.

The model bench on the two stages (`signoff sim signoff/rx.toml model`, schematic; the landed stage at tt and ff
on the tree of f9cbe86, the resized stage at tt, ss and ff on the same trip runs with ranges of 8 mV a code, three
searches a deck and a sign step that moved only ranges that exclude zero):

| stage | corner | code +31 / -31 in the model's table (mV) | h1 search: first errors below, upper mark, middle (mV) | sides on errors | train (us) |
| --- | --- | --- | --- | --- | --- |
| one 14/7 um inverter | tt | 142.2 / -149.0 | -99.3, 142.2 at code 31 without errors, 44.2 | 1 | 70.75 |
| one 14/7 um inverter | ff | 178.7 / -176.3 | -114.5, 156.3 at code 28, 35.1 | 2 | 67.01 |
| three 14/7 um inverters | tt | 223.4 / -247.5 | -96.4, 165.0 at code 21, 28.5 | 2 | 53.84 |
| three 14/7 um inverters | ss | 220.9 / -204.3 | -94.4, 187.5 at code 24, 39.0 | 2 | 57.95 |
| three 14/7 um inverters | ff | 271.6 / -230.1 | -112.1, 174.0 at code 19, 16.1 | 2 | 52.45 |

On the landed stage the row failed at tt, as the search's upper side walked clean to +31, and held at ff with three
codes to spare; ss was not run on it. With the resized stage every corner ends both sides on errors, with 5 to 12
codes to spare on the upper side; a lane whose +h1 trims sit a few codes positive keeps fewer. Wake was 0.097 /
0.067 / 0.082 us and the ber runs counted 0 errors in 1e6 bits at each corner, a model estimate with 2 ps rms
jitter. The table's largest step, 15 to 16, is 14.7 and 20.7 mV at tt, 21.7 and 19.5 mV at ss and 20.6 and 14.2 mV
at ff (positive and negative codes), against 14.6 to 19.7 mV on the pulse sources (trim-dac-largest-step).

### Trip decks with the whole interpolators, and with ideal clocks (not kept)

With both whole interpolators in every trip deck, a deck of two searches took 717 to 992 CPU s and 3.5 GB (4.2 to
4.5 GB with the real deserializer), so the sign-off run could not have ended inside CI's limit. Replaying the four
clocks themselves from ideal sources cost 51 to 65 CPU s a deck, but its trips differed from the whole-interpolator
decks by up to 24.8 mV at code 31, because an ideal source does not sag under the slicers' current as the output
stage does. Replaying the first inverter into the real output stages keeps that sag. Against the whole
interpolators, one search at +-31 at tt moved by 5 to 11 mV on the landed stage (169.8 / -168.7 / 213.7 / -208.5
against 163.5 / -157.2 / 220.0 / -213.7 mV on the even +h1, odd +h1, even edge and odd edge slicers) and by up to 33
mV on the resized one (231.8 / -255.9 / 262.1 / -244.3 against 265.3 / -247.5 / 231.8 / -231.8 mV), where the
whole-interpolator deck sampled 131 ps after the stir schedule's clock instant; at code 31 the slicer's two
conditional trips differ by 22.7 mV (slicer-memory-full-scale), so a search's result there depends on the decision
that came before it.

### Sign step, and decisions cut by other output

The model circuit fault, whose trim DAC has its sign swapped, used to rerun every trip deck with its range
mirrored. Each search now decides once at zero input first and takes its range on the side where the slicer trips, so a
reversed DAC is measured in the same deck; a trip that still lies outside its range is searched again about the
mirrored shift as before. The ranges were widened to 7 mV a code plus 10 mV and 3 mV a code either side, so that
they reach 4 to 10 mV a code: on the landed stage code 31 lay below the old range of 248 +- 72 mV.

In one run ngspice's stop message, written unbuffered to stderr, landed inside an echoed decision line that the
block-buffered stdout had cut, so the run found 8 of 9 decisions. ngspice now runs under `stdbuf -oL`, each
decision line ends in "end", and a line that does not match in full fails the run.
