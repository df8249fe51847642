* Edge slicer
.subckt edge_slicer inp inn clock code5 code4 code3 code2 code1 code0 bias out vdd vss

Xslicer inp inn clock outp outn dacp dacn vdd vss slicer
Xdac code5 code4 code3 code2 code1 code0 clock dacp dacn bias vdd vss trim_dac
Xlatch outn outp out out_b vdd vss sr_latch

* wire estimate
* The edge slicers stay schematic, so they carry the estimates that the drawn slicer pair
* takes from its extraction: the slicer's, the trim DAC's and the latch's, summed on each net.
Cwire_inp inp vss 2f
Cwire_inn inn vss 2f
Cwire_clock clock vss 4f
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
Cwire_dacp dacp vss 2f
Cwire_dacn dacn vss 2f
Cwire_bias bias vss 2f
Cwire_code5 code5 vss 1f
Cwire_code4 code4 vss 1f
Cwire_code3 code3 vss 1f
Cwire_code2 code2 vss 1f
Cwire_code1 code1 vss 1f
Cwire_code0 code0 vss 1f
Cwire_out out vss 3f
Cwire_out_b out_b vss 1f

.ends edge_slicer
