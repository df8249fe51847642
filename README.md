# hornbill-rx

hornbill-rx is a 2 Gb/s NRZ receiver lane for SKY130 at 1.8 V. It takes a serial line at the pads and hands
10 data bits and 10 edge bits at 200 MHz to the link logic, for a storage host link that must leave idle and carry
data again within microseconds. The lane is half rate, with a one-tap loop-unrolled DFE and a bang-bang CDR that
steers two CMOS phase interpolators over 1 GHz quadrature clocks from the bench.

Three choices shape it:

- Half-rate clocking gives each StrongARM slicer a whole 1 ns period, 500 ps to evaluate and 500 ps to reset.
- The h1 tap is unrolled, because a slicer plus a feedback summer cannot close inside one 500 ps UI. Two slicers
  per phase decide at +h1 and -h1, and a mux picks one with the previous bit from the other phase.
- The quadrature clocks come from the bench, where a PLL would be in a product.

## Block diagram

```
 bench driver --10 nF--channel (RLGC ladder + T line)--+ padp/padn (200 fF pad and ESD)
                                                       |
    termination (2 x 50 ohm res_high_po, CM, mute) ----+
                                                       |
                                 ctle (degenerated NMOS pair)
                                                       |  ctle outputs, where the eye is measured
      +---------------+---------------+----------------+---------------+
  even +h1/-h1    odd +h1/-h1     even edge        odd edge
  slicer_pair     slicer_pair     edge_slicer      edge_slicer
  (2 slicers, 2 trim DACs, 2 SR latches, select mux with select latch)
      |   each mux selects on the other phase's bit     |
      +---------------+--------- deserializer (4 x 1:5) + divider --> data[9:0] edge[9:0] word_clock
 ck0/90/180/270 (bench, 1 GHz) --> data interpolator --> theta, theta+180 (data slicers)
                               --> edge interpolator --> theta+90, theta+270 (edge slicers), 16 codes later
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), not from
an extracted layout and not from the model. The run that made each figure is named beside it.

The figures come from the sign-off run that `make check` makes (`signoff run signoff/rx.toml`), except where a
row names `signoff sim`.

| figure | tt | ss | ff | limit | run |
| --- | --- | --- | --- | --- | --- |
| PRBS7 bit errors, transistor lane | 0 | 0 | 0 | 0 | lane |
| bits compared after settling | 140 | 140 | 140 | at least 127 | lane |
| edge samples between equal bits that differ from them | 0 | 0 | 0 | 0 | lane |
| DFE-corrected vertical eye at the CTLE output (mV) | 370 | 427 | 300 | at least 80 at ss | lane |
| energy per bit, clock buffers included (pJ) | 8.58 | 6.91 | 10.83 | at most 25 at tt | lane |
| CTLE pulse main cursor / h1 (mV) | 215 / 5 | 261 / 15 | 177 / 4 | | lane |
| 20 mV resolved into the selected output (ps) | | 509 | 296 | at most 750 at ss | slicer_path |
| mux-to-mux select delay (ps) | | 302 | 174 | at most 350 at ss | slicer_path |
| hold margin of the selected output (ps) | | 224 | 121 | at least 0 at ff | slicer_path |
| data interpolator INL (degrees) | 3.00 | 3.27 | 4.25 | at most 15 | pi |
| edge interpolator INL (degrees) | 3.43 | 3.08 | 4.18 | at most 15 | pi |
| smallest phase step, data / edge (degrees) | 4.42 / 4.27 | 4.50 / 4.10 | 3.83 / 3.09 | at least 0 | pi |
| interpolator output runts and extra edges in code steps | 0 | 0 | 0 | | `signoff sim ... pi_glitch` |

| figure | value | run |
| --- | --- | --- |
| channel insertion loss at 1 GHz | 14.71 dB (limit at least 14 dB) | channel, tt |
| channel pulse response against the inverse FFT of its S21 | 0.063% of the peak | channel, tt |
| CTLE peaking at 1 GHz over DC | 9.44 dB | `signoff sim signoff/rx.toml frontend_ac --corner tt` |
| termination, differential | 99.96 ohm | same |
| input common mode settled from discharged coupling capacitors | 4.5 us at ss | `signoff sim signoff/rx.toml termination_precharge --corner ss` |

The sign-off run ends in SIGNOFF OPEN, and the CI run that made these figures took 1220 s on 8 cores. The
corrected eye is judged on the schematic, while the specification binds it with extracted slicers, so the
slicer-pair layout stays in the pending list. No model, logic or flow figure exists yet.

![Eye at the CTLE output](doc/figures/eye_tt.png)

![Channel loss](doc/figures/channel_loss.png)

A short transistor run proves no low error rate: the lane figure counts the bits that were simulated. The
lane's codes come from a first-cut calculation in the lane bench (pulse response, interpolator tables and slicer
trip points measured at the same corner), because the training logic and the model do not exist yet.

## Getting started

You need ngspice 45, Python 3 with pip, GNU make, and `signoff`, the project's sign-off command, which must be
on your PATH. Only a run whose last line reads SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN,
because the rows and parts listed in signoff/pending are not met or not built yet.

Two commands do all the set-up on a fresh machine and run the work:

```
make lane            # the transistor lane at the typical corner (CORNER=ss or ff for the others)
make check           # the tests, the whole sign-off run, and the list of open items
```

`make lane` installs the Python packages it needs, measures the blocks at the corner, computes the codes, runs
the whole transistor lane with one PRBS7 period after settling, and prints the errors, the bits compared, the
edge errors, the eye at the CTLE output, the energy per bit and the codes. `make figures` redraws the channel
loss plot and the eye plot from the last typical-corner lane run.

## Repository

| folder | contents |
| --- | --- |
| circuits/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| channel/ | the channel model (host trace and 1 m cable) and the link with coupling capacitors and pads |
| benches/ | ngspice decks and the lane bench script |
| scripts/ | Python measurement code (PRBS, bit comparison, eye, energy, pulse against FFT, phase tables) |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | design review table, design notes and figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

The design review and its coverage are in doc/design_review.rst, and every design failure met so far, with its
cause and fix, is in doc/design-notes.md.
