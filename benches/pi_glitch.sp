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
* One Gray code a step, 1012.5 ps apart, from 13 up to 15, then 80 steps back and forth across
* 15/16, up one code a step to 31, 80 steps across 31/32, and so on for 47/48 and 63/0. Steps in the
* same direction fall 2025 ps apart, so against the bench clock they move 25 ps a time and cover a
* whole period in 40 steps up and 40 steps down at each boundary. The register edge itself moves one
* code with each load, so near its sampling instant the steps against it reach 45 ps (55 ps at ss).
* The logic steps at most once a 5 ns word, and the bench steps once a period so that the sweep fits
* in one run.
* begin code sources, written by scripts/pi_glitch_codes.py
.tran 10p 380.6250n 0 25p
Vcode5 code5_source 0 PWL(
+ 0.00000n 0 103.18335n 0 103.26665n {vdd} 104.19585n {vdd} 104.27915n 0 105.20835n 0
+ 105.29165n {vdd} 106.22085n {vdd} 106.30415n 0 107.23335n 0 107.31665n {vdd} 108.24585n {vdd}
+ 108.32915n 0 109.25835n 0 109.34165n {vdd} 110.27085n {vdd} 110.35415n 0 111.28335n 0
+ 111.36665n {vdd} 112.29585n {vdd} 112.37915n 0 113.30835n 0 113.39165n {vdd} 114.32085n {vdd}
+ 114.40415n 0 115.33335n 0 115.41665n {vdd} 116.34585n {vdd} 116.42915n 0 117.35835n 0
+ 117.44165n {vdd} 118.37085n {vdd} 118.45415n 0 119.38335n 0 119.46665n {vdd} 120.39585n {vdd}
+ 120.47915n 0 121.40835n 0 121.49165n {vdd} 122.42085n {vdd} 122.50415n 0 123.43335n 0
+ 123.51665n {vdd} 124.44585n {vdd} 124.52915n 0 125.45835n 0 125.54165n {vdd} 126.47085n {vdd}
+ 126.55415n 0 127.48335n 0 127.56665n {vdd} 128.49585n {vdd} 128.57915n 0 129.50835n 0
+ 129.59165n {vdd} 130.52085n {vdd} 130.60415n 0 131.53335n 0 131.61665n {vdd} 132.54585n {vdd}
+ 132.62915n 0 133.55835n 0 133.64165n {vdd} 134.57085n {vdd} 134.65415n 0 135.58335n 0
+ 135.66665n {vdd} 136.59585n {vdd} 136.67915n 0 137.60835n 0 137.69165n {vdd} 138.62085n {vdd}
+ 138.70415n 0 139.63335n 0 139.71665n {vdd} 140.64585n {vdd} 140.72915n 0 141.65835n 0
+ 141.74165n {vdd} 142.67085n {vdd} 142.75415n 0 143.68335n 0 143.76665n {vdd} 144.69585n {vdd}
+ 144.77915n 0 145.70835n 0 145.79165n {vdd} 146.72085n {vdd} 146.80415n 0 147.73335n 0
+ 147.81665n {vdd} 148.74585n {vdd} 148.82915n 0 149.75835n 0 149.84165n {vdd} 150.77085n {vdd}
+ 150.85415n 0 151.78335n 0 151.86665n {vdd} 152.79585n {vdd} 152.87915n 0 153.80835n 0
+ 153.89165n {vdd} 154.82085n {vdd} 154.90415n 0 155.83335n 0 155.91665n {vdd} 156.84585n {vdd}
+ 156.92915n 0 157.85835n 0 157.94165n {vdd} 158.87085n {vdd} 158.95415n 0 159.88335n 0
+ 159.96665n {vdd} 160.89585n {vdd} 160.97915n 0 161.90835n 0 161.99165n {vdd} 162.92085n {vdd}
+ 163.00415n 0 163.93335n 0 164.01665n {vdd} 164.94585n {vdd} 165.02915n 0 165.95835n 0
+ 166.04165n {vdd} 166.97085n {vdd} 167.05415n 0 167.98335n 0 168.06665n {vdd} 168.99585n {vdd}
+ 169.07915n 0 170.00835n 0 170.09165n {vdd} 171.02085n {vdd} 171.10415n 0 172.03335n 0
+ 172.11665n {vdd} 173.04585n {vdd} 173.12915n 0 174.05835n 0 174.14165n {vdd} 175.07085n {vdd}
+ 175.15415n 0 176.08335n 0 176.16665n {vdd} 177.09585n {vdd} 177.17915n 0 178.10835n 0
+ 178.19165n {vdd} 179.12085n {vdd} 179.20415n 0 180.13335n 0 180.21665n {vdd} 181.14585n {vdd}
+ 181.22915n 0 182.15835n 0 182.24165n {vdd} 183.17085n {vdd} 183.25415n 0 184.18335n 0
+ 184.26665n {vdd} 297.58335n {vdd} 297.66665n 0 298.59585n 0 298.67915n {vdd} 299.60835n {vdd}
+ 299.69165n 0 300.62085n 0 300.70415n {vdd} 301.63335n {vdd} 301.71665n 0 302.64585n 0
+ 302.72915n {vdd} 303.65835n {vdd} 303.74165n 0 304.67085n 0 304.75415n {vdd} 305.68335n {vdd}
+ 305.76665n 0 306.69585n 0 306.77915n {vdd} 307.70835n {vdd} 307.79165n 0 308.72085n 0
+ 308.80415n {vdd} 309.73335n {vdd} 309.81665n 0 310.74585n 0 310.82915n {vdd} 311.75835n {vdd}
+ 311.84165n 0 312.77085n 0 312.85415n {vdd} 313.78335n {vdd} 313.86665n 0 314.79585n 0
+ 314.87915n {vdd} 315.80835n {vdd} 315.89165n 0 316.82085n 0 316.90415n {vdd} 317.83335n {vdd}
+ 317.91665n 0 318.84585n 0 318.92915n {vdd} 319.85835n {vdd} 319.94165n 0 320.87085n 0
+ 320.95415n {vdd} 321.88335n {vdd} 321.96665n 0 322.89585n 0 322.97915n {vdd} 323.90835n {vdd}
+ 323.99165n 0 324.92085n 0 325.00415n {vdd} 325.93335n {vdd} 326.01665n 0 326.94585n 0
+ 327.02915n {vdd} 327.95835n {vdd} 328.04165n 0 328.97085n 0 329.05415n {vdd} 329.98335n {vdd}
+ 330.06665n 0 330.99585n 0 331.07915n {vdd} 332.00835n {vdd} 332.09165n 0 333.02085n 0
+ 333.10415n {vdd} 334.03335n {vdd} 334.11665n 0 335.04585n 0 335.12915n {vdd} 336.05835n {vdd}
+ 336.14165n 0 337.07085n 0 337.15415n {vdd} 338.08335n {vdd} 338.16665n 0 339.09585n 0
+ 339.17915n {vdd} 340.10835n {vdd} 340.19165n 0 341.12085n 0 341.20415n {vdd} 342.13335n {vdd}
+ 342.21665n 0 343.14585n 0 343.22915n {vdd} 344.15835n {vdd} 344.24165n 0 345.17085n 0
+ 345.25415n {vdd} 346.18335n {vdd} 346.26665n 0 347.19585n 0 347.27915n {vdd} 348.20835n {vdd}
+ 348.29165n 0 349.22085n 0 349.30415n {vdd} 350.23335n {vdd} 350.31665n 0 351.24585n 0
+ 351.32915n {vdd} 352.25835n {vdd} 352.34165n 0 353.27085n 0 353.35415n {vdd} 354.28335n {vdd}
+ 354.36665n 0 355.29585n 0 355.37915n {vdd} 356.30835n {vdd} 356.39165n 0 357.32085n 0
+ 357.40415n {vdd} 358.33335n {vdd} 358.41665n 0 359.34585n 0 359.42915n {vdd} 360.35835n {vdd}
+ 360.44165n 0 361.37085n 0 361.45415n {vdd} 362.38335n {vdd} 362.46665n 0 363.39585n 0
+ 363.47915n {vdd} 364.40835n {vdd} 364.49165n 0 365.42085n 0 365.50415n {vdd} 366.43335n {vdd}
+ 366.51665n 0 367.44585n 0 367.52915n {vdd} 368.45835n {vdd} 368.54165n 0 369.47085n 0
+ 369.55415n {vdd} 370.48335n {vdd} 370.56665n 0 371.49585n 0 371.57915n {vdd} 372.50835n {vdd}
+ 372.59165n 0 373.52085n 0 373.60415n {vdd} 374.53335n {vdd} 374.61665n 0 375.54585n 0
+ 375.62915n {vdd} 376.55835n {vdd} 376.64165n 0 377.57085n 0 377.65415n {vdd} 378.58335n {vdd}
+ 378.66665n 0
+ )
Vcode4 code4_source 0 PWL(
+ 0.00000n 0 5.98335n 0 6.06665n {vdd} 6.99585n {vdd} 7.07915n 0 8.00835n 0
+ 8.09165n {vdd} 9.02085n {vdd} 9.10415n 0 10.03335n 0 10.11665n {vdd} 11.04585n {vdd}
+ 11.12915n 0 12.05835n 0 12.14165n {vdd} 13.07085n {vdd} 13.15415n 0 14.08335n 0
+ 14.16665n {vdd} 15.09585n {vdd} 15.17915n 0 16.10835n 0 16.19165n {vdd} 17.12085n {vdd}
+ 17.20415n 0 18.13335n 0 18.21665n {vdd} 19.14585n {vdd} 19.22915n 0 20.15835n 0
+ 20.24165n {vdd} 21.17085n {vdd} 21.25415n 0 22.18335n 0 22.26665n {vdd} 23.19585n {vdd}
+ 23.27915n 0 24.20835n 0 24.29165n {vdd} 25.22085n {vdd} 25.30415n 0 26.23335n 0
+ 26.31665n {vdd} 27.24585n {vdd} 27.32915n 0 28.25835n 0 28.34165n {vdd} 29.27085n {vdd}
+ 29.35415n 0 30.28335n 0 30.36665n {vdd} 31.29585n {vdd} 31.37915n 0 32.30835n 0
+ 32.39165n {vdd} 33.32085n {vdd} 33.40415n 0 34.33335n 0 34.41665n {vdd} 35.34585n {vdd}
+ 35.42915n 0 36.35835n 0 36.44165n {vdd} 37.37085n {vdd} 37.45415n 0 38.38335n 0
+ 38.46665n {vdd} 39.39585n {vdd} 39.47915n 0 40.40835n 0 40.49165n {vdd} 41.42085n {vdd}
+ 41.50415n 0 42.43335n 0 42.51665n {vdd} 43.44585n {vdd} 43.52915n 0 44.45835n 0
+ 44.54165n {vdd} 45.47085n {vdd} 45.55415n 0 46.48335n 0 46.56665n {vdd} 47.49585n {vdd}
+ 47.57915n 0 48.50835n 0 48.59165n {vdd} 49.52085n {vdd} 49.60415n 0 50.53335n 0
+ 50.61665n {vdd} 51.54585n {vdd} 51.62915n 0 52.55835n 0 52.64165n {vdd} 53.57085n {vdd}
+ 53.65415n 0 54.58335n 0 54.66665n {vdd} 55.59585n {vdd} 55.67915n 0 56.60835n 0
+ 56.69165n {vdd} 57.62085n {vdd} 57.70415n 0 58.63335n 0 58.71665n {vdd} 59.64585n {vdd}
+ 59.72915n 0 60.65835n 0 60.74165n {vdd} 61.67085n {vdd} 61.75415n 0 62.68335n 0
+ 62.76665n {vdd} 63.69585n {vdd} 63.77915n 0 64.70835n 0 64.79165n {vdd} 65.72085n {vdd}
+ 65.80415n 0 66.73335n 0 66.81665n {vdd} 67.74585n {vdd} 67.82915n 0 68.75835n 0
+ 68.84165n {vdd} 69.77085n {vdd} 69.85415n 0 70.78335n 0 70.86665n {vdd} 71.79585n {vdd}
+ 71.87915n 0 72.80835n 0 72.89165n {vdd} 73.82085n {vdd} 73.90415n 0 74.83335n 0
+ 74.91665n {vdd} 75.84585n {vdd} 75.92915n 0 76.85835n 0 76.94165n {vdd} 77.87085n {vdd}
+ 77.95415n 0 78.88335n 0 78.96665n {vdd} 79.89585n {vdd} 79.97915n 0 80.90835n 0
+ 80.99165n {vdd} 81.92085n {vdd} 82.00415n 0 82.93335n 0 83.01665n {vdd} 83.94585n {vdd}
+ 84.02915n 0 84.95835n 0 85.04165n {vdd} 85.97085n {vdd} 86.05415n 0 86.98335n 0
+ 87.06665n {vdd} 200.38335n {vdd} 200.46665n 0 201.39585n 0 201.47915n {vdd} 202.40835n {vdd}
+ 202.49165n 0 203.42085n 0 203.50415n {vdd} 204.43335n {vdd} 204.51665n 0 205.44585n 0
+ 205.52915n {vdd} 206.45835n {vdd} 206.54165n 0 207.47085n 0 207.55415n {vdd} 208.48335n {vdd}
+ 208.56665n 0 209.49585n 0 209.57915n {vdd} 210.50835n {vdd} 210.59165n 0 211.52085n 0
+ 211.60415n {vdd} 212.53335n {vdd} 212.61665n 0 213.54585n 0 213.62915n {vdd} 214.55835n {vdd}
+ 214.64165n 0 215.57085n 0 215.65415n {vdd} 216.58335n {vdd} 216.66665n 0 217.59585n 0
+ 217.67915n {vdd} 218.60835n {vdd} 218.69165n 0 219.62085n 0 219.70415n {vdd} 220.63335n {vdd}
+ 220.71665n 0 221.64585n 0 221.72915n {vdd} 222.65835n {vdd} 222.74165n 0 223.67085n 0
+ 223.75415n {vdd} 224.68335n {vdd} 224.76665n 0 225.69585n 0 225.77915n {vdd} 226.70835n {vdd}
+ 226.79165n 0 227.72085n 0 227.80415n {vdd} 228.73335n {vdd} 228.81665n 0 229.74585n 0
+ 229.82915n {vdd} 230.75835n {vdd} 230.84165n 0 231.77085n 0 231.85415n {vdd} 232.78335n {vdd}
+ 232.86665n 0 233.79585n 0 233.87915n {vdd} 234.80835n {vdd} 234.89165n 0 235.82085n 0
+ 235.90415n {vdd} 236.83335n {vdd} 236.91665n 0 237.84585n 0 237.92915n {vdd} 238.85835n {vdd}
+ 238.94165n 0 239.87085n 0 239.95415n {vdd} 240.88335n {vdd} 240.96665n 0 241.89585n 0
+ 241.97915n {vdd} 242.90835n {vdd} 242.99165n 0 243.92085n 0 244.00415n {vdd} 244.93335n {vdd}
+ 245.01665n 0 245.94585n 0 246.02915n {vdd} 246.95835n {vdd} 247.04165n 0 247.97085n 0
+ 248.05415n {vdd} 248.98335n {vdd} 249.06665n 0 249.99585n 0 250.07915n {vdd} 251.00835n {vdd}
+ 251.09165n 0 252.02085n 0 252.10415n {vdd} 253.03335n {vdd} 253.11665n 0 254.04585n 0
+ 254.12915n {vdd} 255.05835n {vdd} 255.14165n 0 256.07085n 0 256.15415n {vdd} 257.08335n {vdd}
+ 257.16665n 0 258.09585n 0 258.17915n {vdd} 259.10835n {vdd} 259.19165n 0 260.12085n 0
+ 260.20415n {vdd} 261.13335n {vdd} 261.21665n 0 262.14585n 0 262.22915n {vdd} 263.15835n {vdd}
+ 263.24165n 0 264.17085n 0 264.25415n {vdd} 265.18335n {vdd} 265.26665n 0 266.19585n 0
+ 266.27915n {vdd} 267.20835n {vdd} 267.29165n 0 268.22085n 0 268.30415n {vdd} 269.23335n {vdd}
+ 269.31665n 0 270.24585n 0 270.32915n {vdd} 271.25835n {vdd} 271.34165n 0 272.27085n 0
+ 272.35415n {vdd} 273.28335n {vdd} 273.36665n 0 274.29585n 0 274.37915n {vdd} 275.30835n {vdd}
+ 275.39165n 0 276.32085n 0 276.40415n {vdd} 277.33335n {vdd} 277.41665n 0 278.34585n 0
+ 278.42915n {vdd} 279.35835n {vdd} 279.44165n 0 280.37085n 0 280.45415n {vdd} 281.38335n {vdd}
+ 281.46665n 0
+ )
Vcode3 code3_source 0 PWL(
+ 0.00000n {vdd} 95.08335n {vdd} 95.16665n 0 192.28335n 0 192.36665n {vdd} 289.48335n {vdd}
+ 289.56665n 0
+ )
Vcode2 code2_source 0 PWL(
+ 0.00000n 0 91.03335n 0 91.11665n {vdd} 99.13335n {vdd} 99.21665n 0 188.23335n 0
+ 188.31665n {vdd} 196.33335n {vdd} 196.41665n 0 285.43335n 0 285.51665n {vdd} 293.53335n {vdd}
+ 293.61665n 0
+ )
Vcode1 code1_source 0 PWL(
+ 0.00000n {vdd} 3.95835n {vdd} 4.04165n 0 89.00835n 0 89.09165n {vdd} 93.05835n {vdd}
+ 93.14165n 0 97.10835n 0 97.19165n {vdd} 101.15835n {vdd} 101.24165n 0 186.20835n 0
+ 186.29165n {vdd} 190.25835n {vdd} 190.34165n 0 194.30835n 0 194.39165n {vdd} 198.35835n {vdd}
+ 198.44165n 0 283.40835n 0 283.49165n {vdd} 287.45835n {vdd} 287.54165n 0 291.50835n 0
+ 291.59165n {vdd} 295.55835n {vdd} 295.64165n 0
+ )
Vcode0 code0_source 0 PWL(
+ 0.00000n {vdd} 4.97085n {vdd} 5.05415n 0 87.99585n 0 88.07915n {vdd} 90.02085n {vdd}
+ 90.10415n 0 92.04585n 0 92.12915n {vdd} 94.07085n {vdd} 94.15415n 0 96.09585n 0
+ 96.17915n {vdd} 98.12085n {vdd} 98.20415n 0 100.14585n 0 100.22915n {vdd} 102.17085n {vdd}
+ 102.25415n 0 185.19585n 0 185.27915n {vdd} 187.22085n {vdd} 187.30415n 0 189.24585n 0
+ 189.32915n {vdd} 191.27085n {vdd} 191.35415n 0 193.29585n 0 193.37915n {vdd} 195.32085n {vdd}
+ 195.40415n 0 197.34585n 0 197.42915n {vdd} 199.37085n {vdd} 199.45415n 0 282.39585n 0
+ 282.47915n {vdd} 284.42085n {vdd} 284.50415n 0 286.44585n 0 286.52915n {vdd} 288.47085n {vdd}
+ 288.55415n 0 290.49585n 0 290.57915n {vdd} 292.52085n {vdd} 292.60415n 0 294.54585n 0
+ 294.62915n {vdd} 296.57085n {vdd} 296.65415n 0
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
run
let reference = v(ck0)
let output = v(out)
let output_b = v(outb)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pi_glitch_waves.txt reference output output_b supply
.endc
.end
