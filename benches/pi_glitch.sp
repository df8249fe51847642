* Phase interpolator code steps across the register edge

* solver settings as in the pi sweep
.option klu reltol=1e-3

* bench quadrature clocks, 50 ps 20-80% edges through 50 ohm
.param edge=83.3p
Vck0 ck0_source 0 PULSE(0 {vdd} 0 {edge} {edge} {500p-edge} 1n)
Vck90 ck90_source 0 PULSE(0 {vdd} 250p {edge} {edge} {500p-edge} 1n)
Vck180 ck180_source 0 PULSE({vdd} 0 0 {edge} {edge} {500p-edge} 1n)
Vck270 ck270_source 0 PULSE({vdd} 0 250p {edge} {edge} {500p-edge} 1n)
Rck0 ck0_source ck0 50
Rck90 ck90_source ck90 50
Rck180 ck180_source ck180 50
Rck270 ck270_source ck270 50

* Gray code steps
* The code counts up to 15, alternates across 15/16 until each direction has stepped once at every target
* skew against the register's predicted sampling instant, counts up one code a step to 31, and so on for 31/32,
* 47/48 and 63/0. The targets are dense around the instant, wide enough to hold it at every corner, and sparse
* over the rest of the period. Each code is held longer than two register edges can be apart after a load, so
* the register takes every step at its first sampling instant and a load never moves the edge that samples the
* next step. A code entered by a step among the dense targets is held 1170 ps, so that a step which follows a
* late load lies clear of the window around the instant, where the nearest output edge is still set by the
* older code. The first step of each direction in a sweep takes a target outside the dense window, because at ss
* the edges that 31 sets after the count-up from 30 lie 12 ps early against those it sets after 32. The logic
* steps at most once a 5 ns word, and the bench steps about once a period so that the sweep fits in one run.
* The lines between the markers below are generated. Edit scripts/pi_glitch_codes.py and run it to rewrite them.
* begin code sources, written by scripts/pi_glitch_codes.py
.tran 10p 419.6260n 0 25p
Vcode5 code5_source 0 PWL(
+ 0.00000n 0 113.10418n 0 113.18748n {vdd} 114.16526n {vdd} 114.24856n 0 115.24054n 0
+ 115.32384n {vdd} 116.30162n {vdd} 116.38492n 0 117.37691n 0 117.46021n {vdd} 118.43799n {vdd}
+ 118.52129n 0 119.51327n 0 119.59657n {vdd} 120.57435n {vdd} 120.65765n 0 121.75873n 0
+ 121.84202n {vdd} 122.93435n {vdd} 123.01765n 0 124.14963n 0 124.23293n {vdd} 125.21071n {vdd}
+ 125.29401n 0 126.28600n 0 126.36930n {vdd} 127.34708n {vdd} 127.43038n 0 128.42236n 0
+ 128.50566n {vdd} 129.48344n {vdd} 129.56674n 0 130.55873n 0 130.64202n {vdd} 131.73435n {vdd}
+ 131.81765n 0 132.91872n 0 133.00203n {vdd} 134.11980n {vdd} 134.20310n 0 135.19509n 0
+ 135.27839n {vdd} 136.25617n {vdd} 136.33947n 0 137.33145n 0 137.41475n {vdd} 138.39253n {vdd}
+ 138.47583n 0 139.46782n 0 139.55112n {vdd} 140.52890n {vdd} 140.61220n 0 141.59873n 0
+ 141.68202n {vdd} 142.77435n {vdd} 142.85765n 0 143.95873n 0 144.04202n {vdd} 145.59435n {vdd}
+ 145.67765n 0 146.77873n 0 146.86202n {vdd} 147.95435n {vdd} 148.03765n 0 149.57873n 0
+ 149.66202n {vdd} 150.75435n {vdd} 150.83765n 0 151.93873n 0 152.02202n {vdd} 153.61435n {vdd}
+ 153.69765n 0 154.79873n 0 154.88202n {vdd} 155.97435n {vdd} 156.05765n 0 157.61873n 0
+ 157.70202n {vdd} 158.79435n {vdd} 158.87765n 0 159.97872n 0 160.06203n {vdd} 161.63435n {vdd}
+ 161.71765n 0 162.81873n 0 162.90202n {vdd} 163.99435n {vdd} 164.07765n 0 165.63872n 0
+ 165.72203n {vdd} 166.81435n {vdd} 166.89765n 0 167.99873n 0 168.08202n {vdd} 169.65435n {vdd}
+ 169.73765n 0 170.83873n 0 170.92202n {vdd} 172.01435n {vdd} 172.09765n 0 173.65873n 0
+ 173.74202n {vdd} 174.83435n {vdd} 174.91765n 0 176.01873n 0 176.10202n {vdd} 177.67435n {vdd}
+ 177.75765n 0 178.85872n 0 178.94203n {vdd} 180.03435n {vdd} 180.11765n 0 181.67873n 0
+ 181.76202n {vdd} 182.85435n {vdd} 182.93765n 0 184.03872n 0 184.12203n {vdd} 185.69435n {vdd}
+ 185.77765n 0 186.87873n 0 186.96202n {vdd} 188.05435n {vdd} 188.13765n 0 189.69872n 0
+ 189.78203n {vdd} 190.87435n {vdd} 190.95765n 0 192.05873n 0 192.14202n {vdd} 193.71435n {vdd}
+ 193.79765n 0 194.89873n 0 194.98202n {vdd} 196.07435n {vdd} 196.15765n 0 197.71873n 0
+ 197.80202n {vdd} 198.89435n {vdd} 198.97765n 0 200.73873n 0 200.82202n {vdd} 201.91435n {vdd}
+ 201.99765n 0 203.08435n 0 203.16765n {vdd} 327.60418n {vdd} 327.68748n 0 328.66526n 0
+ 328.74856n {vdd} 329.74054n {vdd} 329.82384n 0 330.80162n 0 330.88492n {vdd} 331.87691n {vdd}
+ 331.96021n 0 332.93799n 0 333.02129n {vdd} 334.01327n {vdd} 334.09657n 0 335.07435n 0
+ 335.15765n {vdd} 336.25872n {vdd} 336.34203n 0 337.43435n 0 337.51765n {vdd} 338.64963n {vdd}
+ 338.73293n 0 339.71071n 0 339.79401n {vdd} 340.78600n {vdd} 340.86930n 0 341.84708n 0
+ 341.93038n {vdd} 342.92236n {vdd} 343.00566n 0 343.98344n 0 344.06674n {vdd} 345.05872n {vdd}
+ 345.14203n 0 346.23435n 0 346.31765n {vdd} 347.41872n {vdd} 347.50203n 0 348.61980n 0
+ 348.70310n {vdd} 349.69509n {vdd} 349.77839n 0 350.75617n 0 350.83947n {vdd} 351.83145n {vdd}
+ 351.91475n 0 352.89253n 0 352.97583n {vdd} 353.96782n {vdd} 354.05112n 0 355.02890n 0
+ 355.11220n {vdd} 356.09873n {vdd} 356.18203n 0 357.27435n 0 357.35765n {vdd} 358.45872n {vdd}
+ 358.54203n 0 360.09435n 0 360.17765n {vdd} 361.27872n {vdd} 361.36203n 0 362.45435n 0
+ 362.53765n {vdd} 364.07872n {vdd} 364.16203n 0 365.25435n 0 365.33765n {vdd} 366.43872n {vdd}
+ 366.52203n 0 368.11435n 0 368.19765n {vdd} 369.29872n {vdd} 369.38202n 0 370.47435n 0
+ 370.55765n {vdd} 372.11872n {vdd} 372.20203n 0 373.29435n 0 373.37765n {vdd} 374.47872n {vdd}
+ 374.56203n 0 376.13435n 0 376.21765n {vdd} 377.31872n {vdd} 377.40203n 0 378.49435n 0
+ 378.57765n {vdd} 380.13872n {vdd} 380.22203n 0 381.31435n 0 381.39765n {vdd} 382.49872n {vdd}
+ 382.58203n 0 384.15435n 0 384.23765n {vdd} 385.33872n {vdd} 385.42203n 0 386.51435n 0
+ 386.59765n {vdd} 388.15873n {vdd} 388.24203n 0 389.33435n 0 389.41765n {vdd} 390.51872n {vdd}
+ 390.60203n 0 392.17435n 0 392.25765n {vdd} 393.35872n {vdd} 393.44203n 0 394.53435n 0
+ 394.61765n {vdd} 396.17872n {vdd} 396.26203n 0 397.35435n 0 397.43765n {vdd} 398.53872n {vdd}
+ 398.62203n 0 400.19435n 0 400.27765n {vdd} 401.37872n {vdd} 401.46203n 0 402.55435n 0
+ 402.63765n {vdd} 404.19872n {vdd} 404.28203n 0 405.37435n 0 405.45765n {vdd} 406.55872n {vdd}
+ 406.64203n 0 408.21435n 0 408.29765n {vdd} 409.39872n {vdd} 409.48203n 0 410.57435n 0
+ 410.65765n {vdd} 412.21872n {vdd} 412.30203n 0 413.39435n 0 413.47765n {vdd} 415.23872n {vdd}
+ 415.32202n 0 416.41435n 0 416.49765n {vdd} 417.58435n {vdd} 417.66765n 0
+ )
Vcode4 code4_source 0 PWL(
+ 0.00000n 0 6.08145n 0 6.16475n {vdd} 7.14253n {vdd} 7.22583n 0 8.21782n 0
+ 8.30112n {vdd} 9.27890n {vdd} 9.36220n 0 10.34872n 0 10.43202n {vdd} 11.52435n {vdd}
+ 11.60765n 0 12.70873n 0 12.79202n {vdd} 13.91526n {vdd} 13.99856n 0 14.99054n 0
+ 15.07384n {vdd} 16.05162n {vdd} 16.13492n 0 17.12691n 0 17.21021n {vdd} 18.18799n {vdd}
+ 18.27129n 0 19.26327n 0 19.34657n {vdd} 20.32435n {vdd} 20.40765n 0 21.50872n 0
+ 21.59203n {vdd} 22.68435n {vdd} 22.76765n 0 23.89963n 0 23.98293n {vdd} 24.96071n {vdd}
+ 25.04401n 0 26.03600n 0 26.11930n {vdd} 27.09708n {vdd} 27.18038n 0 28.17236n 0
+ 28.25566n {vdd} 29.23344n {vdd} 29.31674n 0 30.30872n 0 30.39203n {vdd} 31.48435n {vdd}
+ 31.56765n 0 32.66873n 0 32.75203n {vdd} 33.86980n {vdd} 33.95310n 0 34.94509n 0
+ 35.02839n {vdd} 36.00617n {vdd} 36.08947n 0 37.32872n 0 37.41202n {vdd} 38.50435n {vdd}
+ 38.58765n 0 39.68872n 0 39.77202n {vdd} 41.34435n {vdd} 41.42765n 0 42.52873n 0
+ 42.61203n {vdd} 43.70435n {vdd} 43.78765n 0 45.36872n 0 45.45202n {vdd} 46.54435n {vdd}
+ 46.62765n 0 47.72872n 0 47.81202n {vdd} 49.36435n {vdd} 49.44765n 0 50.54872n 0
+ 50.63202n {vdd} 51.72435n {vdd} 51.80765n 0 53.38873n 0 53.47203n {vdd} 54.56435n {vdd}
+ 54.64765n 0 55.74873n 0 55.83203n {vdd} 57.38435n {vdd} 57.46765n 0 58.56873n 0
+ 58.65203n {vdd} 59.74435n {vdd} 59.82765n 0 61.40872n 0 61.49202n {vdd} 62.58435n {vdd}
+ 62.66765n 0 63.76872n 0 63.85203n {vdd} 65.40435n {vdd} 65.48765n 0 66.58873n 0
+ 66.67202n {vdd} 67.76435n {vdd} 67.84765n 0 69.42873n 0 69.51202n {vdd} 70.60435n {vdd}
+ 70.68765n 0 71.78872n 0 71.87202n {vdd} 73.42435n {vdd} 73.50765n 0 74.60873n 0
+ 74.69203n {vdd} 75.78435n {vdd} 75.86765n 0 77.44873n 0 77.53202n {vdd} 78.62435n {vdd}
+ 78.70765n 0 79.80873n 0 79.89202n {vdd} 81.44435n {vdd} 81.52765n 0 82.62873n 0
+ 82.71202n {vdd} 83.80435n {vdd} 83.88765n 0 85.46873n 0 85.55203n {vdd} 86.64435n {vdd}
+ 86.72765n 0 87.85418n 0 87.93748n {vdd} 89.46435n {vdd} 89.54765n 0 90.64872n 0
+ 90.73202n {vdd} 91.82435n {vdd} 91.90765n 0 93.48873n 0 93.57202n {vdd} 94.66435n {vdd}
+ 94.74765n 0 95.83435n 0 95.91765n {vdd} 220.35418n {vdd} 220.43748n 0 221.41526n 0
+ 221.49856n {vdd} 222.49054n {vdd} 222.57384n 0 223.55162n 0 223.63492n {vdd} 224.62691n {vdd}
+ 224.71021n 0 225.68799n 0 225.77129n {vdd} 226.76327n {vdd} 226.84657n 0 227.82435n 0
+ 227.90765n {vdd} 229.00872n {vdd} 229.09203n 0 230.18435n 0 230.26765n {vdd} 231.39963n {vdd}
+ 231.48293n 0 232.46071n 0 232.54401n {vdd} 233.53600n {vdd} 233.61930n 0 234.59708n 0
+ 234.68038n {vdd} 235.67236n {vdd} 235.75566n 0 236.73344n 0 236.81674n {vdd} 237.80873n {vdd}
+ 237.89202n 0 238.98435n 0 239.06765n {vdd} 240.16872n {vdd} 240.25203n 0 241.36980n 0
+ 241.45310n {vdd} 242.44509n {vdd} 242.52839n 0 243.50617n 0 243.58947n {vdd} 244.58145n {vdd}
+ 244.66475n 0 245.64253n 0 245.72583n {vdd} 246.71782n {vdd} 246.80112n 0 247.77890n 0
+ 247.86220n {vdd} 248.84873n {vdd} 248.93202n 0 250.02435n 0 250.10765n {vdd} 251.20873n {vdd}
+ 251.29202n 0 252.84435n 0 252.92765n {vdd} 254.02873n {vdd} 254.11202n 0 255.20435n 0
+ 255.28765n {vdd} 256.82873n {vdd} 256.91202n 0 258.00435n 0 258.08765n {vdd} 259.18873n {vdd}
+ 259.27202n 0 260.86435n 0 260.94765n {vdd} 262.04872n {vdd} 262.13202n 0 263.22435n 0
+ 263.30765n {vdd} 264.86872n {vdd} 264.95203n 0 266.04435n 0 266.12765n {vdd} 267.22872n {vdd}
+ 267.31203n 0 268.88435n 0 268.96765n {vdd} 270.06872n {vdd} 270.15203n 0 271.24435n 0
+ 271.32765n {vdd} 272.88872n {vdd} 272.97203n 0 274.06435n 0 274.14765n {vdd} 275.24872n {vdd}
+ 275.33203n 0 276.90435n 0 276.98765n {vdd} 278.08872n {vdd} 278.17203n 0 279.26435n 0
+ 279.34765n {vdd} 280.90873n {vdd} 280.99203n 0 282.08435n 0 282.16765n {vdd} 283.26872n {vdd}
+ 283.35203n 0 284.92435n 0 285.00765n {vdd} 286.10872n {vdd} 286.19203n 0 287.28435n 0
+ 287.36765n {vdd} 288.92872n {vdd} 289.01203n 0 290.10435n 0 290.18765n {vdd} 291.28872n {vdd}
+ 291.37203n 0 292.94435n 0 293.02765n {vdd} 294.12872n {vdd} 294.21203n 0 295.30435n 0
+ 295.38765n {vdd} 296.94872n {vdd} 297.03203n 0 298.12435n 0 298.20765n {vdd} 299.30872n {vdd}
+ 299.39203n 0 300.96435n 0 301.04765n {vdd} 302.14872n {vdd} 302.23203n 0 303.32435n 0
+ 303.40765n {vdd} 304.96872n {vdd} 305.05203n 0 306.14435n 0 306.22765n {vdd} 307.98872n {vdd}
+ 308.07202n 0 309.16435n 0 309.24765n {vdd} 310.33435n {vdd} 310.41765n 0
+ )
Vcode3 code3_source 0 PWL(
+ 0.00000n {vdd} 104.23435n {vdd} 104.31765n 0 211.48435n 0 211.56765n {vdd} 318.73435n {vdd}
+ 318.81765n 0
+ )
Vcode2 code2_source 0 PWL(
+ 0.00000n 0 100.03435n 0 100.11765n {vdd} 108.43435n {vdd} 108.51765n 0 207.28435n 0
+ 207.36765n {vdd} 215.68435n {vdd} 215.76765n 0 314.53435n 0 314.61765n {vdd} 322.93435n {vdd}
+ 323.01765n 0
+ )
Vcode1 code1_source 0 PWL(
+ 0.00000n {vdd} 3.95835n {vdd} 4.04165n 0 97.93435n 0 98.01765n {vdd} 102.13435n {vdd}
+ 102.21765n 0 106.33435n 0 106.41765n {vdd} 110.53435n {vdd} 110.61765n 0 205.18435n 0
+ 205.26765n {vdd} 209.38435n {vdd} 209.46765n 0 213.58435n 0 213.66765n {vdd} 217.78435n {vdd}
+ 217.86765n 0 312.43435n 0 312.51765n {vdd} 316.63435n {vdd} 316.71765n 0 320.83435n 0
+ 320.91765n {vdd} 325.03435n {vdd} 325.11765n 0
+ )
Vcode0 code0_source 0 PWL(
+ 0.00000n {vdd} 5.00835n {vdd} 5.09165n 0 96.88435n 0 96.96765n {vdd} 98.98435n {vdd}
+ 99.06765n 0 101.08435n 0 101.16765n {vdd} 103.18435n {vdd} 103.26765n 0 105.28435n 0
+ 105.36765n {vdd} 107.38435n {vdd} 107.46765n 0 109.48435n 0 109.56765n {vdd} 111.70435n {vdd}
+ 111.78765n 0 204.13435n 0 204.21765n {vdd} 206.23435n {vdd} 206.31765n 0 208.33435n 0
+ 208.41765n {vdd} 210.43435n {vdd} 210.51765n 0 212.53435n 0 212.61765n {vdd} 214.63435n {vdd}
+ 214.71765n 0 216.73435n 0 216.81765n {vdd} 218.95435n {vdd} 219.03765n 0 311.38435n 0
+ 311.46765n {vdd} 313.48435n {vdd} 313.56765n 0 315.58435n 0 315.66765n {vdd} 317.68435n {vdd}
+ 317.76765n 0 319.78435n 0 319.86765n {vdd} 321.88435n {vdd} 321.96765n 0 323.98435n 0
+ 324.06765n {vdd} 326.20435n {vdd} 326.28765n 0
+ )
* end code sources

* logic drivers, about 500 ohm each
Rcode5 code5_source code5 500
Rcode4 code4_source code4 500
Rcode3 code3_source code3 500
Rcode2 code2_source code2 500
Rcode1 code1_source code1 500
Rcode0 code0_source code0 500

Vdd vdd 0 {vdd}
Xdata ck0 ck90 ck180 ck270 code5 code4 code3 code2 code1 code0 out outb vdd 0 interpolator

* next stages as in the lane and the pi bench, deserializer clock pins as capacitors
Vctlep ctlep 0 1.26
Vctlen ctlen 0 1.24
Xbias bias_ctle bias_dac vdd 0 bias

* theta, even slicer pair and deserializer
Xout_pair ctlep ctlen out 0 0 0 0 0 0 0 0 0 0 0 0 outb_pair_out 0 0 bias_dac out_pair_out vdd 0 slicer_pair
Cout_deserializer out 0 8.5f

* theta+180, odd slicer pair, divider and deserializer
Xoutb_pair ctlep ctlen outb 0 0 0 0 0 0 0 0 0 0 0 0 out_pair_out 0 0 bias_dac outb_pair_out vdd 0 slicer_pair
Xoutb_divider outb word_clock vdd 0 divider
Coutb_deserializer outb 0 3.0f

* clock branches to the deserializer and divider, beyond the interpolator's 10 fF port estimate
Cwire_out out 0 10f
Cwire_outb outb 0 10f

.control
set num_threads=1
save v(vdd) v(ck0) v(out) v(outb)
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdata.gray5) v(xdata.gray4) v(xdata.gray3) v(xdata.gray2) v(xdata.gray1) v(xdata.gray0)
run
let reference = v(ck0)
let output = v(out)
let output_b = v(outb)
let supply = v(vdd)
let port5 = v(code5)
let port4 = v(code4)
let port3 = v(code3)
let port2 = v(code2)
let port1 = v(code1)
let port0 = v(code0)
let register5 = v(xdata.gray5)
let register4 = v(xdata.gray4)
let register3 = v(xdata.gray3)
let register2 = v(xdata.gray2)
let register1 = v(xdata.gray1)
let register0 = v(xdata.gray0)
set wr_singlescale
set wr_vecnames
wrdata pi_glitch_waves.txt reference output output_b supply port5 port4 port3 port2 port1 port0 register5 register4 register3 register2 register1 register0
.endc
.end
