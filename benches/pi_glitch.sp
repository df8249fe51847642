* Phase interpolator code steps with skewed bits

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

* code steps
* One step a period, each at most two codes, through 15/16, 31/32, 47/48 and the wrap, up and down:
* 13 14 15 16 17 15 16 14 16, up by two to 30, 31 32 33 31 33 32 30 32 31, up by two to 45,
* 46 47 48 49 47 48 46 48, up by two to 62, 63 0 1 63 1 0 62 0 63 0.
* The bits of a step change up to 200 ps apart (bit 5 last on odd steps, bit 4 last on even steps),
* inside a window that starts 200, 400 or 550 ps after the expected register edge in turn.
Vcode5 code5_source 0 PWL(
+ 0.0000n 0 20.4671n 0 20.5504n {vdd} 22.3483n {vdd} 22.4317n 0 23.7140n 0
+ 23.7973n {vdd} 25.5640n {vdd} 25.6473n 0 26.4983n 0 26.5816n {vdd} 27.3171n {vdd}
+ 27.4004n 0 28.3483n 0 28.4317n {vdd} 51.8171n {vdd} 51.9004n 0 54.1983n 0
+ 54.2816n {vdd} 54.6640n {vdd} 54.7473n 0 57.0140n 0 57.0973n {vdd} 57.8483n {vdd}
+ 57.9317n 0 58.8171n 0 58.9004n {vdd} 60.1983n {vdd} 60.2816n 0
+ )
Vcode4 code4_source 0 PWL(
+ 0.0000n 0 6.0671n 0 6.1504n {vdd} 8.4483n {vdd} 8.5316n 0 8.9740n 0
+ 9.0573n {vdd} 10.2827n {vdd} 10.3660n 0 11.3084n 0 11.3917n {vdd} 20.6671n {vdd}
+ 20.7504n 0 22.5483n 0 22.6317n {vdd} 23.5740n {vdd} 23.6573n 0 25.4240n 0
+ 25.5073n {vdd} 26.6983n {vdd} 26.7817n 0 27.1771n 0 27.2604n {vdd} 28.5483n {vdd}
+ 28.6317n 0 37.6271n 0 37.7104n {vdd} 39.4583n {vdd} 39.5417n 0 40.8140n 0
+ 40.8973n {vdd} 41.7927n {vdd} 41.8760n 0 42.5983n 0 42.6817n {vdd} 51.6771n {vdd}
+ 51.7604n 0 54.0583n 0 54.1416n {vdd} 54.8640n {vdd} 54.9473n 0 57.2140n 0
+ 57.2973n {vdd} 57.7083n {vdd} 57.7917n 0 59.0171n 0 59.1004n {vdd} 60.0583n {vdd}
+ 60.1416n 0
+ )
Vcode3 code3_source 0 PWL(
+ 0.0000n {vdd} 5.9071n {vdd} 5.9904n 0 8.2884n 0 8.3716n {vdd} 9.0640n {vdd}
+ 9.1473n 0 10.1227n 0 10.2060n {vdd} 11.3984n {vdd} 11.4817n 0 15.1109n 0
+ 15.1942n {vdd} 20.5071n {vdd} 20.5904n 0 22.3883n 0 22.4717n {vdd} 23.6640n {vdd}
+ 23.7473n 0 25.5140n 0 25.5973n {vdd} 26.5383n {vdd} 26.6217n 0 27.2671n 0
+ 27.3504n {vdd} 28.3883n {vdd} 28.4717n 0 32.6165n 0 32.6998n {vdd} 37.7171n {vdd}
+ 37.8004n 0 39.5483n 0 39.6317n {vdd} 40.6540n {vdd} 40.7373n 0 41.8827n 0
+ 41.9660n {vdd} 42.4383n {vdd} 42.5217n 0 46.7008n 0 46.7842n {vdd} 51.7671n {vdd}
+ 51.8504n 0 54.1484n 0 54.2317n {vdd} 54.7040n {vdd} 54.7873n 0 57.0540n 0
+ 57.1373n {vdd} 57.7983n {vdd} 57.8817n 0 58.8571n 0 58.9404n {vdd} 60.1484n {vdd}
+ 60.2317n 0
+ )
Vcode2 code2_source 0 PWL(
+ 0.0000n {vdd} 6.0471n {vdd} 6.1304n 0 8.4284n 0 8.5116n {vdd} 8.9140n {vdd}
+ 8.9973n 0 10.2627n 0 10.3460n {vdd} 11.2484n {vdd} 11.3316n 0 13.0983n 0
+ 13.1816n {vdd} 14.9609n {vdd} 15.0442n 0 17.3733n 0 17.4566n {vdd} 20.6471n {vdd}
+ 20.7304n 0 22.5283n 0 22.6117n {vdd} 23.5140n {vdd} 23.5973n 0 25.3640n 0
+ 25.4473n {vdd} 26.6783n {vdd} 26.7617n 0 27.1171n 0 27.2004n {vdd} 28.5283n {vdd}
+ 28.6117n 0 30.3440n 0 30.4273n {vdd} 32.7565n {vdd} 32.8398n 0 34.6690n 0
+ 34.7523n {vdd} 37.5671n {vdd} 37.6504n 0 39.3984n 0 39.4817n {vdd} 40.7940n {vdd}
+ 40.8773n 0 41.7327n 0 41.8160n {vdd} 42.5784n {vdd} 42.6617n 0 44.9284n 0
+ 45.0117n {vdd} 46.8408n {vdd} 46.9242n 0 48.7034n 0 48.7867n {vdd} 51.6171n {vdd}
+ 51.7004n 0 53.9984n 0 54.0817n {vdd} 54.8440n {vdd} 54.9273n 0 57.1940n 0
+ 57.2773n {vdd} 57.6484n {vdd} 57.7317n 0 58.9971n 0 59.0804n {vdd} 59.9984n {vdd}
+ 60.0817n 0
+ )
Vcode1 code1_source 0 PWL(
+ 0.0000n 0 4.1415n 0 4.2248n {vdd} 5.9571n {vdd} 6.0404n 0 8.3384n 0
+ 8.4216n {vdd} 9.0140n {vdd} 9.0973n 0 10.1727n 0 10.2560n {vdd} 11.3483n {vdd}
+ 11.4316n 0 11.9571n 0 12.0404n {vdd} 13.1983n {vdd} 13.2816n 0 14.3696n 0
+ 14.4529n {vdd} 15.0609n {vdd} 15.1441n 0 16.2821n 0 16.3654n {vdd} 17.4733n {vdd}
+ 17.5567n 0 18.1446n 0 18.2279n {vdd} 20.5571n {vdd} 20.6404n 0 22.4383n 0
+ 22.5217n {vdd} 23.6140n {vdd} 23.6973n 0 25.4640n 0 25.5473n {vdd} 26.5883n {vdd}
+ 26.6717n 0 27.2171n 0 27.3004n {vdd} 28.4383n {vdd} 28.5217n 0 29.5827n 0
+ 29.6660n {vdd} 30.2540n {vdd} 30.3373n 0 31.4952n 0 31.5785n {vdd} 32.6665n {vdd}
+ 32.7498n 0 33.3577n 0 33.4410n {vdd} 34.5790n {vdd} 34.6623n 0 35.7702n 0
+ 35.8535n {vdd} 37.6671n {vdd} 37.7504n 0 39.4984n 0 39.5817n {vdd} 40.7040n {vdd}
+ 40.7873n 0 41.8327n 0 41.9160n {vdd} 42.4883n {vdd} 42.5716n 0 43.6671n 0
+ 43.7504n {vdd} 44.8383n {vdd} 44.9216n 0 45.5296n 0 45.6129n {vdd} 46.7508n {vdd}
+ 46.8342n 0 47.9421n 0 48.0254n {vdd} 48.6133n {vdd} 48.6966n 0 49.8546n 0
+ 49.9379n {vdd} 51.7171n {vdd} 51.8004n 0 54.0983n 0 54.1817n {vdd} 54.7540n {vdd}
+ 54.8373n 0 57.1040n 0 57.1873n {vdd} 57.7484n {vdd} 57.8317n 0 58.9071n 0
+ 58.9904n {vdd} 60.0983n {vdd} 60.1817n 0
+ )
Vcode0 code0_source 0 PWL(
+ 0.0000n {vdd} 4.1915n {vdd} 4.2748n 0 5.2315n 0 5.3148n {vdd} 6.0071n {vdd}
+ 6.0904n 0 7.1127n 0 7.1960n {vdd} 8.9440n {vdd} 9.0273n 0 19.3158n 0
+ 19.3992n {vdd} 20.6071n {vdd} 20.6904n 0 21.1627n 0 21.2460n {vdd} 24.2727n {vdd}
+ 24.3560n 0 27.1471n 0 27.2304n {vdd} 35.7002n {vdd} 35.7835n 0 36.4915n 0
+ 36.5748n {vdd} 37.5971n {vdd} 37.6804n 0 38.8727n 0 38.9560n {vdd} 40.7540n {vdd}
+ 40.8373n 0 51.0758n 0 51.1592n {vdd} 51.6471n {vdd} 51.7304n 0 52.9727n 0
+ 53.0560n {vdd} 55.8627n {vdd} 55.9460n 0 58.9571n 0 59.0404n {vdd} 60.0283n {vdd}
+ 60.1117n 0
+ )

* logic drivers, about 500 ohm each
Rcode5 code5_source code5 500
Rcode4 code4_source code4 500
Rcode3 code3_source code3 500
Rcode2 code2_source code2 500
Rcode1 code1_source code1 500
Rcode0 code0_source code0 500

Vdd vdd 0 {vdd}
Xdata ck0 ck90 ck180 ck270 code5 code4 code3 code2 code1 code0 out outb vdd 0 interpolator

* slicer pair clock loads
Cout out 0 40f
Coutb outb 0 40f

.control
set num_threads=1
save v(vdd) v(ck0) v(out) v(outb)
tran 10p 63n 0 25p
let reference = v(ck0)
let output = v(out)
let output_b = v(outb)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pi_glitch_waves.txt reference output output_b supply
.endc
.end
