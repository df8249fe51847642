* Channel loss and pulse response

.include $ROOT/channel/channel.spice

* Driver, one UI pulse from the common mode
* These lines come from scripts/pwl.py (pulse, settle 1 ns). Lines written by
* its --prbs option replace them to send PRBS7 through the same driver.
Vdrivep sourcep 0 dc 0.9 ac 0.5 0 PWL(
+ 0n 0.9 0.9666666667n 0.9 1.033333333n 1.3 1.466666667n 1.3
+ 1.533333333n 0.9)
Vdriven sourcen 0 dc 0.9 ac 0.5 180 PWL(
+ 0n 0.9 0.9666666667n 0.9 1.033333333n 0.5 1.466666667n 0.5
+ 1.533333333n 0.9)
Rdrivep sourcep drvp 50
Rdriven sourcen drvn 50

* Coupling, channel and pads
xlink drvp drvn padp padn channel_link

* Matched load at the receiver common mode
Rloadp padp load_cm 50
Rloadn padn load_cm 50
Vload load_cm 0 1.2

* Channel alone between matched ports
* The loss figure excludes coupling and pads, so it is taken on this copy.
Vbarep bare_sourcep 0 dc 0 ac 0.5 0 PWL(
+ 0n 0 0.9666666667n 0 1.033333333n 0.4 1.466666667n 0.4
+ 1.533333333n 0)
Vbaren bare_sourcen 0 dc 0 ac 0.5 180 PWL(
+ 0n 0 0.9666666667n 0 1.033333333n -0.4 1.466666667n -0.4
+ 1.533333333n 0)
Rbare_sourcep bare_sourcep bare_inp 50
Rbare_sourcen bare_sourcen bare_inn 50
xbare bare_inp bare_inn bare_outp bare_outn channel
Rbare_loadp bare_outp 0 50
Rbare_loadn bare_outn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set noinit

* Transfer from open-circuit source to load, differential
* The grid is uniform from 5 MHz so that channel_pulse.py can invert it
* directly with a 200 ns period. bare_input is the channel's own input port,
* from which channel_pulse.py takes the return loss.
ac lin 4000 5meg 20g
let link = v(padp) - v(padn)
let bare = v(bare_outp) - v(bare_outn)
let bare_input = v(bare_inp) - v(bare_inn)
wrdata channel_ac.txt link bare bare_input

* Insertion loss at 1 GHz
ac lin 1 1g 1g
let loss = -db(2 * (v(bare_outp) - v(bare_outn)))
echo "loss_db = $&loss"

* Pulse response
tran 1p 100n 0 5p
let source_link = v(sourcep) - v(sourcen)
let link = v(padp) - v(padn)
let source_bare = v(bare_sourcep) - v(bare_sourcen)
let bare = v(bare_outp) - v(bare_outn)
wrdata channel_tran.txt source_link link source_bare bare
.endc

.end
