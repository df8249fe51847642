* Speculative slicer pair
.subckt slicer_pair inp inn clock pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 mcode5 mcode4 mcode3 mcode2 mcode1 mcode0 select force_select force_value bias out vdd vss

* plus slicer, threshold +h1
Xplus_slicer inp inn clock plus_outp plus_outn plus_dacp plus_dacn vdd vss slicer
Xplus_dac pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 clock plus_dacp plus_dacn bias vdd vss trim_dac
Xplus_latch plus_outn plus_outp plus_decision plus_decision_b vdd vss sr_latch

* minus slicer, threshold -h1
Xminus_slicer inp inn clock minus_outp minus_outn minus_dacp minus_dacn vdd vss slicer
Xminus_dac mcode5 mcode4 mcode3 mcode2 mcode1 mcode0 clock minus_dacp minus_dacn bias vdd vss trim_dac
Xminus_latch minus_outn minus_outp minus_decision minus_decision_b vdd vss sr_latch

* select on the other phase's bit
Xselect plus_decision minus_decision select clock force_select force_value out vdd vss select_mux

.ends slicer_pair
