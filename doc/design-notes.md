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

With the delay taken out, the skin branches' internal inductance and the dielectric branches' capacitance are
large against the short sections' L and C, so the channel's return loss is only about 10 dB from 50 to 300 MHz
(ngspice .ac of the channel alone). More sections gained about 1 dB, so the short ladder was kept. The T line
faces the receiver, so the first reflection from the pads sees exactly 50 ohm.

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
