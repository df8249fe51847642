# hornbill-rx

hornbill-rx is a 2 Gb/s NRZ receiver lane for SKY130 at 1.8 V. It takes a serial line at the pads and hands a
20-bit word at 100 MHz to a storage host link that must leave idle and carry data again within microseconds.
The lane is half rate, with a one-tap loop-unrolled DFE and a bang-bang CDR that steers two CMOS phase
interpolators over 1 GHz quadrature clocks from the bench. Its 100 MHz logic calibrates the six slicers, finds
the DFE threshold, runs the CDR loop filter and sequences reset, training, idle and wake.

Three choices shape it:

- Half-rate clocking gives each StrongARM slicer a whole 1 ns period, 500 ps to evaluate and 500 ps to reset.
- The h1 tap is unrolled, because a slicer plus a feedback summer cannot close inside one 500 ps UI. Two slicers
  per phase decide at +h1 and -h1, and a mux picks one with the previous bit from the other phase.
- The quadrature clocks come from the bench, where a PLL would be in a product.

## Block diagram

```
 bench driver --10 nF--channel (RLGC ladder + T line)--+ padp/padn (200 fF pad and ESD)
                                                       |
    termination (2 x 50 ohm res_high_po, centre-tap precharge, mute) 
                                                       |
                                 ctle (degenerated NMOS pair)
                                                       |  ctle outputs, where the eye is measured
      +---------------+---------------+----------------+---------------+
  even +h1/-h1    odd +h1/-h1     even edge        odd edge
  slicer_pair     slicer_pair     edge_slicer      edge_slicer
  (2 buffered StrongARMs, 2 trim DACs, 2 SR latches, select mux with select latch)
      |   each mux selects on the other phase's bit     |
      +---------------+--------- deserializer (4 x 1:5) + divider --> word_data[9:0] word_edge[9:0] word_clock
 ck0/90/180/270 (bench, 1 GHz) --> data interpolator --> theta, theta+180 (data slicers)
                               --> edge interpolator --> theta+90, theta+270 (edge slicers), 16 codes later
                                          ^ dcode, ecode (Gray)      | 200 MHz words
 rx_logic (SystemVerilog, 100 MHz): word_step, cdr_filter, offset_calibration, h1_search, prbs7,
   sequencer, registers  --> six trim codes, mute, precharge, force_select, force_value, 20-bit word at 100 MHz
```

## Results

Figures marked schematic come from transistors with junction areas and estimated wire loads, not from an
extracted layout. Figures marked model come from the real-number model with the logic closed around it. The
run that made each figure is named beside it. `signoff sim` runs are `signoff sim signoff/rx.toml BENCH
--corner X`.

### Transistor lane and blocks

| figure | tt | ss | ff | limit | source and run |
| --- | --- | --- | --- | --- | --- |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | schematic, lane with the logic's codes (CI run of 3e3960d) |
| bits compared after settling | 140 | 140 | 140 | at least 127 | same |
| edge errors (equal bits, transition sign, clock placement) | 0 | 0 | 0 | 0 | same |
| DFE-corrected eye at the CTLE output, applied thresholds (mV) | 247.3 | 248.7 | 242.8 | at least 80 at ss | same |
| the model's eye at the same codes (mV) | 258.6 | 251.9 | 253.7 | | model, same run |
| model eye against the transistor eye (%) | 4.6 | 1.3 | 4.5 | at most 20 | same |
| the same samples against the offset threshold alone (mV) | 188.6 | 188.2 | 216.5 | at tt 20% below the eye | same |
| CTLE pulse main cursor / h1 (mV) | 155.6 / 38.0 | 166.9 / 46.6 | 156.7 / 29.0 | | schematic, lane pulse run (CI run of 3e3960d) |
| h1 search in the model's cold training: first errors below, upper mark, middle taken (mV) | -96.4 / 165.0, 28.5 | -94.4 / 187.5, 39.0 | -112.1 / 174.0, 16.1 | | model, `signoff sim` model on the tripled output stage (design notes, Trim DAC reach on the lane's clock) |
| energy per bit, clock buffers included (pJ) | 9.46 | 7.58 | 11.85 | at most 25 at tt | schematic, lane (CI run of 3e3960d) |
| CPU s a bit / peak memory of the lane deck (MB) | 6.86 / 3592 | 6.63 / 3592 | 8.14 / 3593 | | same, on a machine loaded by the whole sign-off run |
| time points / Newton iterations of the lane deck | 7256 / 33925 | 7029 / 31740 | 7650 / 39121 | | same |
| lane with first-cut codes: errors, eye / eye without DFE (mV), energy (pJ) | 0, 263.4 / 187.9, 9.49 | 0, 277.4 / 189.8, 7.68 | 0, 263.8 / 219.3, 11.79 | | schematic, `signoff sim` lane before the handover of the logic's codes |
| worst residual offset of six slicers after trim (mV), all 30 samples | 10.53 (sample 10) | 11.18 (sample 1) | 10.21 (sample 10) | at most 12 | schematic, offset bench (CI run of 3e3960d) |
| slicer decision memory band (mV) | 1.21 | 1.64 | 0.82 | plan at most 2 | schematic, `signoff sim` slicer_memory on 8a61125 |
| 20 mV resolved into the selected output (ps) | | 560.8 | 311.3 | at most 750 at ss | schematic, `signoff sim` slicer_path on 8a61125 |
| mux-to-mux select delay (ps) | | 301.4 | 174.5 | at most 350 at ss | same |
| hold margin of the selected output (ps) | | 224.2 | 120.8 | at least 0 at ff | same |
| data / edge interpolator INL (degrees) | 3.57 / 3.68 | 2.70 / 2.86 | 4.21 / 4.27 | at most 15 | schematic, `signoff sim` pi on the tripled output stage |
| smallest phase step, data / edge (degrees) | 3.68 / 3.95 | 3.76 / 3.77 | 3.63 / 2.70 | at least 0 | same |
| interpolator runts in one-code Gray steps | 0 | 0 | 0 | | schematic, pi_glitch (45 minute limit) |
| largest code step within 100 ps of the interpolator register's sampling instant (ps) | 20.0 | 20.0 | 20.1 | at most 25 (the bench fails above) | schematic, `signoff sim` pi_glitch |
| the same against the nearest output edge (ps) | 21.7 | 20.7 | 22.0 | at most 25 (the bench fails above) | same |
| pad capacitance of termination and CTLE (fF) | 83.1 | 84.7 | 81.8 | plan at most 100 | schematic, `signoff sim` frontend_ac |
| differential return loss at 1 GHz (dB) | -27.0 | -20.7 | -20.7 | | same |
| CTLE peaking at 1 GHz over DC (dB) | 5.96 | 5.69 | 6.60 | | same |
| input common mode settled from discharged coupling capacitors, within the precharge step (us) | 4.43 | 4.72 | 4.11 | sequencer waits 6 | schematic, `signoff sim` termination_precharge |
| supply current while precharging / with mute alone through calibration (mA) | 61.8 / 0.114 | 47.8 / 0.089 | 80.8 / 0.146 | | same |

The lane's codes come from the logic trained on the model at 0 ppm, with the model's parameters measured by the
lane bench's own block runs at the same corner. A short transistor run proves no low error rate, so the lane
figures give the bits simulated.

| figure | value | run |
| --- | --- | --- |
| channel insertion loss at 1 GHz | 15.01 dB (limit at least 14 dB) | channel, tt |
| channel return loss between matched ports, worst from 0.1 to 2 GHz | 31.3 dB | channel, tt |
| channel pulse response against the inverse FFT of its S21 | 0.070% of the peak | channel, tt |
| termination, differential | 99.96 ohm at tt, 117.05 at ss, 84.69 at ff | frontend_ac |

### Logic on the model

| figure | value | limit | source and run |
| --- | --- | --- | --- |
| failed checks of the logic bench | 0 | 0 | model, typical set and its case variants, `signoff sim` logic |
| bits checked by the logic bench | 139636 | | same |
| calibration fault flagged (slicer beyond the DAC's reach) | 1 | at least 1 | same |
| unknown outputs after reset | 0 | 0 | Icarus, `signoff sim` reset |
| cold training at +-1000 ppm (worse sign), far end idle for the first 12 us | 56.59 us | at most 100 us | model, typical set, `scripts/model_run.py` |
| wake from the worst of eight phases, far end back 10 us after the command | 0.142 us | at most 2 us (stretch 0.5) | same |
| the same wake with 10 mV rms of noise on every slicer | 0.177 us | | model, tests/cases/model_noise_10mv.txt, `scripts/model_run.py` |
| errors in 1e6 bits at 1000 ppm, narrow gear | 0 | 0 | same, an estimate with 2 ps rms jitter and 1 mV rms slicer noise |

The figures above come from the model's hand-written typical parameter set (tests/cases/model_typical.txt).
The model rows of the specification run in the model bench on each corner's block runs (`signoff sim` model at
tt, ss and ff on the tripled interpolator output stage, design notes, Trim DAC reach on the lane's clock).

| model bench | tt | ss | ff | limit |
| --- | --- | --- | --- | --- |
| cold training at +-1000 ppm, worse sign, far end idle for the first 12 us (us) | 53.84 | 57.95 | 52.45 | at most 100 |
| sides of the h1 search that end on errors, fewer of the two trainings | 2 | 2 | 2 | at least 2 |
| trim DAC's code +31 / -31 in the model's table, on the lane's clock (mV) | 223.4 / -247.5 | 220.9 / -204.3 | 271.6 / -230.1 | |
| wake, worst of eight phases and both far-end returns (us) | 0.097 | 0.067 | 0.082 | at most 2 (stretch 0.5) |
| errors in 1e6 bits at 1000 ppm, an estimate with 2 ps rms jitter | 0 | 0 | 0 | 0 |
| slicer noise from the block runs (mV rms) | 0.521 | 0.566 | 0.514 | |

### Drawn slicer pair

The even-phase slicer pair (two StrongARM slicers with their buffers, two trim DACs, two SR latches and the
select mux) is drawn by layout/slicer_pair.py. The odd pair is the same cell. Its extraction does not yet meet
the slicer path at ss, so the sign-off runs of the lane still use the pair's schematic, and the rows below that
name the extraction stand in signoff/pending.

| figure | schematic | extracted | limit | run |
| --- | --- | --- | --- | --- |
| 20 mV resolved into the selected output at ss (ps) | 560.8 | 856.3 | at most 750 | schematic: CI run of 421b333; extracted: `signoff run signoff/slicer_pair.toml` on 36d43bc |
| mux-to-mux select delay at ss (ps) | 301.4 | 1005.6 | at most 350 | schematic: CI run of 421b333; extracted: `signoff run signoff/slicer_pair.toml` on 36d43bc |
| the same resolve at tt (ps) | 362.6 | 565.9 | | `signoff sim` slicer_path at tt on 6b2e8fc (schematic without the pair's wire estimates) and on 3f1e0b9 |
| DFE-corrected eye at ss (mV) | 240.6 | not run | at least 80 | schematic: CI run of 421b333 |
| lane at tt: errors in 140 bits, eye (mV), energy (pJ/bit) | 0, 239.4, 9.50 | 0, 230.2, 10.08 (first drawn pair, layout of 82ecba4) | 0, at least 80 at ss, at most 25 | schematic: CI run of 421b333; extracted: `signoff sim` lane at tt with `-D pair_layout` |
| area (um2) | | 7593.8 | | `signoff run signoff/slicer_pair.toml` on 36d43bc |
| extracted wiring capacitance (fF) | | 1006.4 | | same |
| DRC errors (KLayout deck, Magic full rules) / LVS | | 0 / matched, 298 devices | 0 / match | same |

A hand-placed drawing of the pair, with a redesigned select latch and a resized slicer, was built and checked
(DRC clean and LVS matched, 531.9 fF of extracted wiring, and 774.38 ps to resolve 20 mV at ss at best on its
extraction, `signoff sim signoff/slicer_pair.toml slicer_path` on acb3b57) but is not in the tree, because the new
latch moved the offset bench's mismatch draws and the offset row then failed at ff (design notes, Slicer pair,
second drawing). The pair's schematic keeps its wire estimates for the lane's schematic runs. LVS reads copies of its cells
without the estimate capacitors, which `make slicer-gds` writes into build/lvs/.

![Slicer pair layout](doc/figures/slicer_pair_layout.png)

![Eye at the CTLE output](doc/figures/eye_tt.png)

![Channel loss](doc/figures/channel_loss.png)

## Getting started

You need ngspice 45, Python 3 with pip, GNU make, Verilator 5, Icarus Verilog 13, Magic, Netgen, KLayout's
Python module (`$PYTHON_EXE`, or pip's klayout), and `signoff`, the project's
sign-off command, which must be on your PATH. Only a run whose last line reads SIGNOFF PASS is signed off.
Today both runs end in SIGNOFF OPEN, because the rows and parts listed in signoff/pending are not met or not
built yet.

Two commands do all the set-up on a fresh machine and run the work:

```
make lane            # the transistor lane at the typical corner (CORNER=ss or ff for the others)
make check           # the tests, the whole sign-off run, and the list of open items
```

`make lane` installs the Python packages it needs, measures the blocks at the corner, computes the codes, runs
the whole transistor lane with one PRBS7 period after settling, and prints the errors, the bits compared, the
edge errors, the eye at the CTLE output against the applied thresholds, the energy per bit, the codes and the
lane deck's CPU time and memory. `make model-build` builds the model bench's Verilator binary once into
build/model/, under a key made from its sources and compile command, and the lane and model benches use it when
their own sources give the same key, or build their own otherwise. `make figures` redraws the channel loss plot and the eye plot from the last
typical-corner lane run. `make slicer-gds` draws the slicer pair into build/layout/slicer_pair.gds, and `make layout-plot` redraws
doc/figures/slicer_pair_layout.png from it with KLayout. `make slicer-layout` draws the pair, runs DRC, LVS and
extraction, runs the transistor lane at tt with the extracted pair (`-D pair_layout=build/layout/slicer_pair.gds`)
and prints the pair's area, its wiring capacitance and the lane's rows. `make crossed` runs the block benches and the model bench at the crossed corners of
process, supply, temperature and passives that the specification's ranges allow, outside CI. It takes most of a
working day, and its results are in the design notes under Crossed corners.

### Run cost

The sign-off run is the longest part of CI. The figures below are CPU seconds of each deck from its own
rusage line in the CI run of 3e3960d (clean clone, empty HOME, CI=true, 8 cores), where the rows name no
other run. That run kept the machine at a load of 8 to 12 for most of an hour, where a deck takes up to 1.5
to 2 times the CPU seconds that it takes alone, so a quieter machine gives lower figures.

| bench | runs in a sign-off | CPU s a run (decks) | peak memory |
| --- | --- | --- | --- |
| lane | 3 | 3050 to 3660: lane deck 1255 to 1541, interpolator tables 595 to 804, four trip decks 269 to 328 each, pulse, aperture, integration and noise about 60, handover 2 | 3.6 GB |
| model | 3 | 1400 to 1770: interpolator tables 558 to 800, three trip decks 243 to 294 each, pulse, aperture, integration and noise about 50, train, wake and ber 21 to 25 on the prebuilt Verilator binary | 2.3 GB |
| model circuit fault (the model bench on a copy whose trim DAC has its sign swapped) | 3 | 2200 to 2600: the model bench's decks, and each trip deck again with its range mirrored, because every trip lies beyond the side of its range that faces zero | 2.3 GB |
| offset | 30 samples | 249 to 359 | 0.7 GB |
| pi | 3 | 681 to 997 (one interpolator sweep, `signoff sim` at tt, ss and ff on a loaded machine, as the deck prints no rusage line) | 2.3 GB |
| pi_glitch, frontend_ac, termination_precharge, slicer_memory | 0: the sign-off runs only the benches that a row reads, and none reads these, so they run by `signoff sim` alone | pi_glitch 1482 to 1777 a corner (one interpolator, 419.6 ns of code steps, `signoff sim` at tt, ss and ff on fee06d7; design notes, Code steps against the moving register edge) | not measured |
| slicer_path | 2, and 1 for the circuit fault | 229 at ss and 248 at ff (2 ps maximum step, `signoff sim` on a loaded machine) | 0.7 GB |
| logic (Verilator build and twenty-three cases) | 1, and 1 for the logic fault | 247, and 232 in the fault's copy, with twenty-one cases (the bench's own line for its children); 80.9 with twenty-three on a quiet machine (`signoff sim` logic) | 1.0 GB |
| reset, channel | 1 each | under a minute of wall time | |
| slicer pair configuration (DRC, LVS, extraction, slicer_path at ss on the extraction, layout fault), beside the lane configuration | 1 | spec 544 s wall | 0.7 GB |
| model build (`make model-build`, once before the sign-off run) | 1 | about 70 | 0.4 GB |

The CI run of 3e3960d took 6276 s of wall time and 34390 CPU s, the user and system time of all its children as
.ci/run prints it. The lane configuration's spec group took 3690 s and its faults 2473 s, most of it the model
circuit fault, which reruns the model bench at three corners on a patched copy (tt and ss at once, then ff). The slicer pair's configuration ran beside it. The CI run of 2fc0054 took 5803 s and 34841 CPU s,
and the landing CI run of 6281082 5559 s. The CI runs of 10c7e78, where the lane and model benches still copied
each other's block runs, cost about 22000 CPU s from the benches' own rusage lines.

The lane and model benches each make their own block runs, because benches share no results, so the
interpolator sweep runs twelve times a sign-off (with the pi bench and the model fault) and the trip decks 39
times. Neither found a cut that kept its figures in three recorded attempts each (design notes, Cost of the
code sweep, Trip decks on KLU and Trip decks, third attempt), nor did the lane deck (beyond its earlier B-source
driver) and slicer_path with device bypass (Device bypass in the lane and slicer path decks), and the offset sample costs about three times the 90
CPU s it was aimed at (design notes, Cost of a sample). Only the Verilator builds gave a cut with the same
output (Verilator optimisation). The whole run therefore stays near three times the 12000 CPU s that CI aims at,
and run-cost stands in signoff/pending. A machine with two cores would need four to five hours for it (an estimate from this CPU time), far beyond
the landing limit of 120 minutes.

A sign-off run can hold three lane decks (3.6 GB each) beside the pi and interpolator table runs (2.2 to 2.3 GB
each). The lane and model benches now start a lane deck or an interpolator sweep only when the machine has its
memory and 2 GB more free (design notes, Memory and time-outs of the loaded run). Sampled every 30 s, the CI run
of 3e3960d used at most 21.9 GB of the machine's 24.1 GB, and two interpolator sweeps waited 65 and 155 s for
memory; the CI run of 2fc0054, without the hold, reached 23.5 GB, and in the CI run of ef09119, with other
simulations sharing the machine, the kernel killed the ff lane deck for memory. Run nothing else beside a
sign-off run.

## Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, with the top rx_logic. Signals named
`word_*` run on the 200 MHz word clock and `logic_*` on the 100 MHz logic clock, which the logic divides from the
word clock. Each domain has its own reset, asserted asynchronously and released synchronously.

| port | direction | width | domain |
| --- | --- | --- | --- |
| reset_n | in | 1 | asynchronous, active low |
| word_clock | in | 1 | word (200 MHz) |
| word_data, word_edge | in | 10 each | word, read at the falling edge and registered on the logic clock as a pair, bit 0 earliest |
| dcode, ecode | out | 6 each | word, Gray code, one step at each falling edge towards the target taken at the falling edge where logic_clock is low, ecode 16 codes after dcode |
| epcode, emcode, opcode, omcode, eecode, oecode | out | 6 each | logic, sign (bit 5, 1 raises the threshold) and magnitude |
| mute, precharge, force_select, force_value | out | 1 each | logic |
| logic_clock | out | 1 | word_clock divided by two |
| logic_word | out | 20 | logic, bit 0 earliest |
| logic_trained | out | 1 | logic |
| logic_address, logic_write, logic_write_data | in | 5, 1, 16 | logic |
| logic_read_data | out | 16 | logic, combinational |

The sequencer holds mute and precharge for the precharge time, drops precharge, and calibrates the six slicers
with mute alone by successive approximation (the edge slicers first, then the +h1 and the -h1 pairs with the
select forced, one slicer parked 8 codes off as the activity watch). The last step of each search votes once
more at the code above its result and keeps the code whose share of ones lies nearer one half. A cold start needs
the far end idle (no transitions) until calibration has ended, 12 us after reset in the model runs, because the
mute does not hold off an active far end. A far end that sends during calibration ends it in fault 2. The
sequencer then waits for activity, with the edge slicers parked at the +h1 threshold beside the +h1 slicers so that the
far end is seen at two instants half a UI apart, acquires in the wide gear, shifts to the narrow gear with the
64-cycle mean frequency, searches h1 outward from code 0 to the first errors on each side, confirms and tracks.
A side of the h1 search that ends on the DAC's reach instead of errors (a slicer's trim, or the h1 code itself,
would leave -31 to +31 one code further out) is marked at its last code within reach and flagged in status, and
a search in which neither side saw errors ends in a fault. Idle is told
by amplitude: a word read through the +h1 slicers alone holds no more than three ones (slicer noise) while the
far end is idle, and still alternates, five ones a word, on D10.2 data. The filter holds its votes after 16 such
words running and restarts its Kp steps at every idle word and at the first word after a hold, so a wake ends
only once the far end is back. After any hold in track, trained stays low until the filter has settled and
locked again, as at the end of a wake, with no time-out.

| address | field | bits | reset | access |
| --- | --- | --- | --- | --- |
| 0x00 | auto_start | 0 | 1 | RW |
| 0x00 | start, idle and wake commands | 1, 2, 3 | 0 | write 1 for a one-cycle pulse |
| 0x00 | pattern_out (logic_word carries the PRBS7 generator) | 4 | 0 | RW |
| 0x00 | clear_errors | 5 | 0 | write 1 for a one-cycle pulse |
| 0x01 | wide_kp_shift, wide_ki_shift | 2:0, 6:3 | 0, 7 | RW |
| 0x01 | narrow_kp_shift, narrow_ki_shift | 9:7, 13:10 | 3, 9 | RW |
| 0x02 | precharge_us, calibration_timeout_us | 7:0, 15:8 | 6, 20 | RW |
| 0x03 | activity_timeout_us | 15:0 | 1000 | RW |
| 0x04 | acquire_us, h1_timeout_us | 7:0, 15:8 | 3, 100 | RW |
| 0x05 | wake_timeout_us | 15:0 | 200 | RW |
| 0x06 | vote_cycles, dwell_cycles (the h1 search's dwell at a clean code; a code ends on its first word in error) | 7:0, 15:8 | 16, 100 | RW |
| 0x07 | h1_initial (signed) | 5:0 | 6 | RW |
| 0x10 | state, fault_code | 3:0, 7:4 | 0 | RO |
| 0x10 | trained, locked, hold, narrow, calibration fault | 8 to 12 | 0 | RO |
| 0x10 | h1 search's upper side, lower side ended on the DAC's reach | 13, 14 | 0 | RO |
| 0x11 | slicer faults (even +h1, even -h1, odd +h1, odd -h1, even edge, odd edge) | 5:0 | 0 | RO |
| 0x11 | steps repeated | 15:8 | 0 | RO |
| 0x12 | data code (binary), h1 code (signed) | 5:0, 13:8 | 0 | RO |
| 0x13 | epcode, emcode | 5:0, 13:8 | 0 | RO |
| 0x14 | opcode, omcode | 5:0, 13:8 | 0 | RO |
| 0x15 | eecode, oecode | 5:0, 13:8 | 0 | RO |
| 0x16 | h1 search's upper and lower marks (signed): the first code with errors, or the last code within reach where the side's reach flag is set | 5:0, 13:8 | 0 | RO |
| 0x17 | phase register | 15:0 | 0 | RO |
| 0x18 | frequency register bits 17:2 (2^-12 codes a cycle) | 15:0 | 0 | RO |
| 0x19 | PRBS error count (saturating) | 15:0 | 0 | RO |

Every register is in the logic clock domain. States: 0 stop, 1 precharge, 2 calibrate, 3 wait for activity,
4 acquire, 5 shift, 6 h1 search, 7 confirm, 8 track, 9 idle, 10 wake, 15 fault. Fault codes: 1 calibration out
of reach, 2 calibration time-out, 3 no activity, 4 shift time-out, 5 no clean h1 code, 6 h1 time-out, 7 errors
while confirming, 8 wake time-out, 9 no errors on either side of the h1 search.

## Model

The model in model/ is SystemVerilog with real numbers and the digital ports of rx_lane. The CTLE output at each
sampling instant is the sum of the sent symbols times the pulse response at that instant less their launch
times. Each slicer decides against its trip point plus the DAC step of its code plus seeded Gaussian noise, each
interpolator is its measured phase table with 2 ps rms of seeded jitter, and the muxes, latches, divider and
deserializer follow the netlists bit for bit. The far end (model/far_end.sv) sends PRBS7, D10.2 or idle at a
frequency offset. scripts/model_params.py reads and writes the parameter file, and scripts/model_run.py builds
the model bench with Verilator and runs its scenarios.

benches/lane.py serves two benches. As the model bench (`--model`) it runs the block runs below at its corner
through the sign-off header and netlist, writes the parameter file into its own run folder, and runs train,
wake and ber. As the lane bench it runs the same block runs, trains the logic on the model at 0 ppm with the
transistor deck's own launch time, clock phase and channel delay, and hands the rounded phase register and the
six trims to the corner's whole transistor lane. The two benches share no files.

| parameter | block run (benches/model_blocks.py) |
| --- | --- |
| pulse_mv | one bit through channel, termination and CTLE, with the six slicers as loads |
| data_table_ps, edge_table_ps | the pi bench's code sweep, plus the slicer aperture from a stepped-input run |
| trip_mv | the six slicers on one bias block at code 0, each trip found by successive approximation after a decision at zero input that tells its side |
| dac_mv | mean trips at the bit weights +-1 to +-16 and at +-15, +-24 and +-31, linear between the measured codes of each sign, in the direction the circuit gives; 15, 16, 24 and 31, the h1 search's range, on data slicers only |
| noise_mv | .noise of the slicer biased as in its integration, from 1/(0.7 ms) to 1/(2 T_int) |

The trip runs clock the slicers as rx_lane does. A clock run drives both interpolators from the bench clocks, with
the slicer pairs, the edge slicers, the divider and the deserializer as loads, and records one period of each
interpolator's first output inverter; each trip deck replays those waveforms into the interpolators' real output
stages (circuits/interpolator_output.spice), which drive the slicers, the divider and the deserializer, and waits
30 periods for the DAC bias line before its first search. A trim code's shift depends on the top of the slicer's
clock edge, so trips on the bench's own pulse sources would not be the lane's.

A model bench run in which the logic does not train (a calibration fault, or no training within 200 us) prints
train_us as that 200 us limit, so the train row fails on its value, and prints no wake or ber figures. Any
other failed scenario fails the bench run.

`make train` trains the logic from cold on the model at +1000 ppm with the parameter file of the last model
bench run at tt, prints the sequence with its times and draws doc/figures/training_tt.png. `make wake` runs
the wake scenarios on the same file and prints the wake time.

## Repository

| folder | contents |
| --- | --- |
| circuits/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| channel/ | the channel model (host trace and 1 m cable) and the link with coupling capacitors and pads |
| benches/ | ngspice decks and the lane, offset, logic and reset bench scripts |
| rtl/ | the logic, synthesisable SystemVerilog |
| model/ | the real-number model of the lane and the far end |
| tb/ | the logic bench, the model bench and the reset test |
| scripts/ | Python measurement, model and build code |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes and figures |
| layout/ | the slicer pair's layout script |
| signoff/ | the sign-off configurations (rx.toml and slicer_pair.toml), the locked limits and the pending list |

The design review and its coverage are in doc/design_review.rst, and every design failure met so far, with its
cause and fix, is in doc/design-notes.md.
