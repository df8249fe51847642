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
* next step. The logic steps at most once a 5 ns word, and the bench steps about once a period so that the
* sweep fits in one run.
* begin code sources, written by scripts/pi_glitch_codes.py
.tran 10p 370.2660n 0 25p
Vcode5 code5_source 0 PWL(
+ 0.00000n 0 100.63873n 0 100.72202n {vdd} 101.69435n {vdd} 101.77765n 0 102.75873n 0
+ 102.84202n {vdd} 103.81435n {vdd} 103.89765n 0 104.87873n 0 104.96202n {vdd} 105.93435n {vdd}
+ 106.01765n 0 106.99873n 0 107.08202n {vdd} 108.05435n {vdd} 108.13765n 0 109.14963n 0
+ 109.23293n {vdd} 110.21071n {vdd} 110.29401n 0 111.28600n 0 111.36930n {vdd} 112.34708n {vdd}
+ 112.43038n 0 113.42236n 0 113.50566n {vdd} 114.48344n {vdd} 114.56674n 0 115.55873n 0
+ 115.64202n {vdd} 116.61435n {vdd} 116.69765n 0 117.67873n 0 117.76202n {vdd} 118.73435n {vdd}
+ 118.81765n 0 119.79873n 0 119.88202n {vdd} 120.85435n {vdd} 120.93765n 0 121.91873n 0
+ 122.00202n {vdd} 122.97435n {vdd} 123.05765n 0 124.03872n 0 124.12202n {vdd} 125.11980n {vdd}
+ 125.20310n 0 126.19509n 0 126.27839n {vdd} 127.25617n {vdd} 127.33947n 0 128.33145n 0
+ 128.41475n {vdd} 129.39253n {vdd} 129.47583n 0 130.46782n 0 130.55112n {vdd} 131.52890n {vdd}
+ 131.61220n 0 132.59873n 0 132.68202n {vdd} 133.65435n {vdd} 133.73765n 0 134.71873n 0
+ 134.80202n {vdd} 135.77435n {vdd} 135.85765n 0 136.83873n 0 136.92202n {vdd} 137.89435n {vdd}
+ 137.97765n 0 138.95873n 0 139.04202n {vdd} 140.01435n {vdd} 140.09765n 0 141.10418n 0
+ 141.18748n {vdd} 142.16526n {vdd} 142.24856n 0 143.24054n 0 143.32384n {vdd} 144.30162n {vdd}
+ 144.38492n 0 145.37691n 0 145.46021n {vdd} 146.43799n {vdd} 146.52129n 0 147.51327n 0
+ 147.59657n {vdd} 148.57435n {vdd} 148.65765n 0 149.65873n 0 149.74202n {vdd} 150.71435n {vdd}
+ 150.79765n 0 151.77873n 0 151.86202n {vdd} 152.83435n {vdd} 152.91765n 0 153.89873n 0
+ 153.98202n {vdd} 154.95435n {vdd} 155.03765n 0 156.01873n 0 156.10202n {vdd} 157.07435n {vdd}
+ 157.15765n 0 158.57873n 0 158.66202n {vdd} 159.63435n {vdd} 159.71765n 0 160.69872n 0
+ 160.78203n {vdd} 161.75435n {vdd} 161.83765n 0 162.81873n 0 162.90202n {vdd} 163.87435n {vdd}
+ 163.95765n 0 164.93873n 0 165.02202n {vdd} 165.99435n {vdd} 166.07765n 0 167.05873n 0
+ 167.14202n {vdd} 168.59435n {vdd} 168.67765n 0 169.73873n 0 169.82202n {vdd} 170.79435n {vdd}
+ 170.87765n 0 171.85872n 0 171.94203n {vdd} 172.91435n {vdd} 172.99765n 0 173.97872n 0
+ 174.06203n {vdd} 175.03435n {vdd} 175.11765n 0 176.61873n 0 176.70202n {vdd} 177.67435n {vdd}
+ 177.75765n 0 178.72435n 0 178.80765n {vdd} 290.13872n {vdd} 290.22203n 0 291.19435n 0
+ 291.27765n {vdd} 292.25872n {vdd} 292.34203n 0 293.31435n 0 293.39765n {vdd} 294.37872n {vdd}
+ 294.46203n 0 295.43435n 0 295.51765n {vdd} 296.49872n {vdd} 296.58203n 0 297.55435n 0
+ 297.63765n {vdd} 298.64963n {vdd} 298.73293n 0 299.71071n 0 299.79401n {vdd} 300.78600n {vdd}
+ 300.86930n 0 301.84708n 0 301.93038n {vdd} 302.92236n {vdd} 303.00566n 0 303.98344n 0
+ 304.06674n {vdd} 305.05872n {vdd} 305.14203n 0 306.11435n 0 306.19765n {vdd} 307.17872n {vdd}
+ 307.26203n 0 308.23435n 0 308.31765n {vdd} 309.29872n {vdd} 309.38202n 0 310.35435n 0
+ 310.43765n {vdd} 311.41872n {vdd} 311.50203n 0 312.47435n 0 312.55765n {vdd} 313.53872n {vdd}
+ 313.62203n 0 314.61980n 0 314.70310n {vdd} 315.69509n {vdd} 315.77839n 0 316.75617n 0
+ 316.83947n {vdd} 317.83145n {vdd} 317.91475n 0 318.89253n 0 318.97583n {vdd} 319.96782n {vdd}
+ 320.05112n 0 321.02890n 0 321.11220n {vdd} 322.09873n {vdd} 322.18203n 0 323.15435n 0
+ 323.23765n {vdd} 324.21872n {vdd} 324.30203n 0 325.27435n 0 325.35765n {vdd} 326.33872n {vdd}
+ 326.42203n 0 327.39435n 0 327.47765n {vdd} 328.45872n {vdd} 328.54203n 0 329.51435n 0
+ 329.59765n {vdd} 330.60418n {vdd} 330.68748n 0 331.66526n 0 331.74856n {vdd} 332.74054n {vdd}
+ 332.82384n 0 333.80162n 0 333.88492n {vdd} 334.87691n {vdd} 334.96021n 0 335.93799n 0
+ 336.02129n {vdd} 337.01327n {vdd} 337.09657n 0 338.07435n 0 338.15765n {vdd} 339.15873n {vdd}
+ 339.24203n 0 340.21435n 0 340.29765n {vdd} 341.27872n {vdd} 341.36203n 0 342.33435n 0
+ 342.41765n {vdd} 343.39872n {vdd} 343.48203n 0 344.45435n 0 344.53765n {vdd} 345.51872n {vdd}
+ 345.60203n 0 346.57435n 0 346.65765n {vdd} 348.07872n {vdd} 348.16203n 0 349.13435n 0
+ 349.21765n {vdd} 350.19872n {vdd} 350.28203n 0 351.25435n 0 351.33765n {vdd} 352.31872n {vdd}
+ 352.40203n 0 353.37435n 0 353.45765n {vdd} 354.43872n {vdd} 354.52203n 0 355.49435n 0
+ 355.57765n {vdd} 356.55872n {vdd} 356.64203n 0 358.09435n 0 358.17765n {vdd} 359.23872n {vdd}
+ 359.32202n 0 360.29435n 0 360.37765n {vdd} 361.35872n {vdd} 361.44203n 0 362.41435n 0
+ 362.49765n {vdd} 363.47872n {vdd} 363.56203n 0 364.53435n 0 364.61765n {vdd} 366.11872n {vdd}
+ 366.20203n 0 367.17435n 0 367.25765n {vdd} 368.22435n {vdd} 368.30765n 0
+ )
Vcode4 code4_source 0 PWL(
+ 0.00000n 0 6.08145n 0 6.16475n {vdd} 7.14253n {vdd} 7.22583n 0 8.21782n 0
+ 8.30112n {vdd} 9.27890n {vdd} 9.36220n 0 10.34872n 0 10.43202n {vdd} 11.40435n {vdd}
+ 11.48765n 0 12.46873n 0 12.55203n {vdd} 13.52435n {vdd} 13.60765n 0 14.58873n 0
+ 14.67202n {vdd} 15.64435n {vdd} 15.72765n 0 16.70872n 0 16.79203n {vdd} 17.76435n {vdd}
+ 17.84765n 0 18.85418n 0 18.93748n {vdd} 19.91526n {vdd} 19.99856n 0 20.99054n 0
+ 21.07384n {vdd} 22.05162n {vdd} 22.13492n 0 23.12691n 0 23.21021n {vdd} 24.18799n {vdd}
+ 24.27129n 0 25.26327n 0 25.34657n {vdd} 26.32435n {vdd} 26.40765n 0 27.38872n 0
+ 27.47203n {vdd} 28.44435n {vdd} 28.52765n 0 29.50872n 0 29.59203n {vdd} 30.56435n {vdd}
+ 30.64765n 0 31.62872n 0 31.71203n {vdd} 32.68435n {vdd} 32.76765n 0 33.74873n 0
+ 33.83203n {vdd} 34.80435n {vdd} 34.88765n 0 35.89963n 0 35.98293n {vdd} 36.96071n {vdd}
+ 37.04401n 0 38.03600n 0 38.11930n {vdd} 39.09708n {vdd} 39.18038n 0 40.17236n 0
+ 40.25566n {vdd} 41.23344n {vdd} 41.31674n 0 42.30872n 0 42.39203n {vdd} 43.36435n {vdd}
+ 43.44765n 0 44.42873n 0 44.51203n {vdd} 45.48435n {vdd} 45.56765n 0 46.54872n 0
+ 46.63202n {vdd} 47.60435n {vdd} 47.68765n 0 48.66873n 0 48.75203n {vdd} 49.72435n {vdd}
+ 49.80765n 0 50.78872n 0 50.87203n {vdd} 51.86980n {vdd} 51.95310n 0 52.94509n 0
+ 53.02839n {vdd} 54.00617n {vdd} 54.08947n 0 55.32872n 0 55.41202n {vdd} 56.38435n {vdd}
+ 56.46765n 0 57.44872n 0 57.53203n {vdd} 58.50435n {vdd} 58.58765n 0 59.56873n 0
+ 59.65203n {vdd} 60.62435n {vdd} 60.70765n 0 61.68872n 0 61.77202n {vdd} 62.74435n {vdd}
+ 62.82765n 0 63.80872n 0 63.89203n {vdd} 65.34435n {vdd} 65.42765n 0 66.40873n 0
+ 66.49202n {vdd} 67.46435n {vdd} 67.54765n 0 68.52873n 0 68.61202n {vdd} 69.58435n {vdd}
+ 69.66765n 0 70.64872n 0 70.73202n {vdd} 71.70435n {vdd} 71.78765n 0 72.76873n 0
+ 72.85202n {vdd} 73.82435n {vdd} 73.90765n 0 75.36873n 0 75.45202n {vdd} 76.42435n {vdd}
+ 76.50765n 0 77.48873n 0 77.57202n {vdd} 78.54435n {vdd} 78.62765n 0 79.60873n 0
+ 79.69203n {vdd} 80.66435n {vdd} 80.74765n 0 81.72873n 0 81.81202n {vdd} 82.78435n {vdd}
+ 82.86765n 0 83.83435n 0 83.91765n {vdd} 195.53600n {vdd} 195.61930n 0 196.59708n 0
+ 196.68038n {vdd} 197.67236n {vdd} 197.75566n 0 198.73344n 0 198.81674n {vdd} 199.80873n {vdd}
+ 199.89202n 0 200.86435n 0 200.94765n {vdd} 201.92873n {vdd} 202.01202n 0 202.98435n 0
+ 203.06765n {vdd} 204.04873n {vdd} 204.13202n 0 205.10435n 0 205.18765n {vdd} 206.16872n {vdd}
+ 206.25203n 0 207.22435n 0 207.30765n {vdd} 208.28872n {vdd} 208.37203n 0 209.36980n 0
+ 209.45310n {vdd} 210.44509n {vdd} 210.52839n 0 211.50617n 0 211.58947n {vdd} 212.58145n {vdd}
+ 212.66475n 0 213.64253n 0 213.72583n {vdd} 214.71782n {vdd} 214.80112n 0 215.77890n 0
+ 215.86220n {vdd} 216.84873n {vdd} 216.93202n 0 217.90435n 0 217.98765n {vdd} 218.96873n {vdd}
+ 219.05202n 0 220.02435n 0 220.10765n {vdd} 221.08873n {vdd} 221.17202n 0 222.14435n 0
+ 222.22765n {vdd} 223.20873n {vdd} 223.29202n 0 224.26435n 0 224.34765n {vdd} 225.35418n {vdd}
+ 225.43748n 0 226.41526n 0 226.49856n {vdd} 227.49054n {vdd} 227.57384n 0 228.55162n 0
+ 228.63492n {vdd} 229.62691n {vdd} 229.71021n 0 230.68799n 0 230.77129n {vdd} 231.76327n {vdd}
+ 231.84657n 0 232.82435n 0 232.90765n {vdd} 233.88872n {vdd} 233.97203n 0 234.94435n 0
+ 235.02765n {vdd} 236.00872n {vdd} 236.09203n 0 237.06435n 0 237.14765n {vdd} 238.12873n {vdd}
+ 238.21202n 0 239.18435n 0 239.26765n {vdd} 240.24873n {vdd} 240.33202n 0 241.30435n 0
+ 241.38765n {vdd} 242.39963n {vdd} 242.48293n 0 243.46071n 0 243.54401n {vdd} 244.82873n {vdd}
+ 244.91202n 0 245.88435n 0 245.96765n {vdd} 246.94872n {vdd} 247.03203n 0 248.00435n 0
+ 248.08765n {vdd} 249.06873n {vdd} 249.15202n 0 250.12435n 0 250.20765n {vdd} 251.18873n {vdd}
+ 251.27202n 0 252.24435n 0 252.32765n {vdd} 253.30873n {vdd} 253.39202n 0 254.84435n 0
+ 254.92765n {vdd} 255.90873n {vdd} 255.99202n 0 256.96435n 0 257.04765n {vdd} 258.02873n {vdd}
+ 258.11203n 0 259.08435n 0 259.16765n {vdd} 260.14873n {vdd} 260.23203n 0 261.20435n 0
+ 261.28765n {vdd} 262.26872n {vdd} 262.35203n 0 263.32435n 0 263.40765n {vdd} 264.86872n {vdd}
+ 264.95203n 0 265.92435n 0 266.00765n {vdd} 266.98872n {vdd} 267.07202n 0 268.04435n 0
+ 268.12765n {vdd} 269.10872n {vdd} 269.19203n 0 270.16435n 0 270.24765n {vdd} 271.22872n {vdd}
+ 271.31203n 0 272.28435n 0 272.36765n {vdd} 273.33435n {vdd} 273.41765n 0
+ )
Vcode3 code3_source 0 PWL(
+ 0.00000n {vdd} 92.23435n {vdd} 92.31765n 0 187.12435n 0 187.20765n {vdd} 281.73435n {vdd}
+ 281.81765n 0
+ )
Vcode2 code2_source 0 PWL(
+ 0.00000n 0 88.03435n 0 88.11765n {vdd} 96.43435n {vdd} 96.51765n 0 182.92435n 0
+ 183.00765n {vdd} 191.32435n {vdd} 191.40765n 0 277.53435n 0 277.61765n {vdd} 285.93435n {vdd}
+ 286.01765n 0
+ )
Vcode1 code1_source 0 PWL(
+ 0.00000n {vdd} 3.95835n {vdd} 4.04165n 0 85.93435n 0 86.01765n {vdd} 90.13435n {vdd}
+ 90.21765n 0 94.33435n 0 94.41765n {vdd} 98.53435n {vdd} 98.61765n 0 180.82435n 0
+ 180.90765n {vdd} 185.02435n {vdd} 185.10765n 0 189.22435n 0 189.30765n {vdd} 193.42435n {vdd}
+ 193.50765n 0 275.43435n 0 275.51765n {vdd} 279.63435n {vdd} 279.71765n 0 283.83435n 0
+ 283.91765n {vdd} 288.03435n {vdd} 288.11765n 0
+ )
Vcode0 code0_source 0 PWL(
+ 0.00000n {vdd} 5.00835n {vdd} 5.09165n 0 84.88435n 0 84.96765n {vdd} 86.98435n {vdd}
+ 87.06765n 0 89.08435n 0 89.16765n {vdd} 91.18435n {vdd} 91.26765n 0 93.28435n 0
+ 93.36765n {vdd} 95.38435n {vdd} 95.46765n 0 97.48435n 0 97.56765n {vdd} 99.58435n {vdd}
+ 99.66765n 0 179.77435n 0 179.85765n {vdd} 181.87435n {vdd} 181.95765n 0 183.97435n 0
+ 184.05765n {vdd} 186.07435n {vdd} 186.15765n 0 188.17435n 0 188.25765n {vdd} 190.27435n {vdd}
+ 190.35765n 0 192.37435n 0 192.45765n {vdd} 194.47435n {vdd} 194.55765n 0 274.38435n 0
+ 274.46765n {vdd} 276.48435n {vdd} 276.56765n 0 278.58435n 0 278.66765n {vdd} 280.68435n {vdd}
+ 280.76765n 0 282.78435n 0 282.86765n {vdd} 284.88435n {vdd} 284.96765n 0 286.98435n 0
+ 287.06765n {vdd} 289.08435n {vdd} 289.16765n 0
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

* next stages as in the lane and the pi bench
Vctlep ctlep 0 1.26
Vctlen ctlen 0 1.24

* theta, even slicer pair and deserializer
Xout_plus ctlep ctlen out out_plus_outp out_plus_outn out_plus_dacp out_plus_dacn vdd 0 slicer
Xout_minus ctlep ctlen out out_minus_outp out_minus_outn out_minus_dacp out_minus_dacn vdd 0 slicer
Xout_select 0 vdd 0 out 0 0 out_select_out vdd 0 select_mux
Cout_plus_dac out 0 9.3f
Cout_minus_dac out 0 9.3f
Cout_deserializer out 0 8.5f

* theta+180, odd slicer pair, divider and deserializer
Xoutb_plus ctlep ctlen outb outb_plus_outp outb_plus_outn outb_plus_dacp outb_plus_dacn vdd 0 slicer
Xoutb_minus ctlep ctlen outb outb_minus_outp outb_minus_outn outb_minus_dacp outb_minus_dacn vdd 0 slicer
Xoutb_select 0 vdd 0 outb 0 0 outb_select_out vdd 0 select_mux
Xoutb_divider outb word_clock vdd 0 divider
Coutb_plus_dac outb 0 9.3f
Coutb_minus_dac outb 0 9.3f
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
