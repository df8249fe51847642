* Edge slicer
.subckt edge_slicer inp inn clock code5 code4 code3 code2 code1 code0 bias out vdd vss

Xslicer inp inn clock outp outn dacp dacn vdd vss slicer
Xdac code5 code4 code3 code2 code1 code0 clock dacp dacn bias vdd vss trim_dac
Xlatch outn outp out out_b vdd vss sr_latch

.ends edge_slicer
