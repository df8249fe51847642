* rx_lane
.subckt rx_lane padp padn ck0 ck90 ck180 ck270
+ dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ecode5 ecode4 ecode3 ecode2 ecode1 ecode0
+ epcode5 epcode4 epcode3 epcode2 epcode1 epcode0 emcode5 emcode4 emcode3 emcode2 emcode1 emcode0
+ opcode5 opcode4 opcode3 opcode2 opcode1 opcode0 omcode5 omcode4 omcode3 omcode2 omcode1 omcode0
+ eecode5 eecode4 eecode3 eecode2 eecode1 eecode0 oecode5 oecode4 oecode3 oecode2 oecode1 oecode0
+ mute precharge force_select force_value
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 word_clock vdd vss

* front end
Xtermination padp padn mute precharge vdd vss termination
Xbias bias_ctle bias_dac vdd vss bias
Xctle padp padn ctlep ctlen bias_ctle vdd vss ctle

* clocks
Xdata_pi ck0 ck90 ck180 ck270 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 theta thetab vdd vss interpolator
Xedge_pi ck0 ck90 ck180 ck270 ecode5 ecode4 ecode3 ecode2 ecode1 ecode0 etheta ethetab vdd vss interpolator

* data slicers, each mux selects on the other phase
Xeven ctlep ctlen theta epcode5 epcode4 epcode3 epcode2 epcode1 epcode0
+ emcode5 emcode4 emcode3 emcode2 emcode1 emcode0 odd_data force_select force_value bias_dac even_data vdd vss slicer_pair
Xodd ctlep ctlen thetab opcode5 opcode4 opcode3 opcode2 opcode1 opcode0
+ omcode5 omcode4 omcode3 omcode2 omcode1 omcode0 even_data force_select force_value bias_dac odd_data vdd vss slicer_pair

* edge slicers
Xeven_edge ctlep ctlen etheta eecode5 eecode4 eecode3 eecode2 eecode1 eecode0 bias_dac even_edge vdd vss edge_slicer
Xodd_edge ctlep ctlen ethetab oecode5 oecode4 oecode3 oecode2 oecode1 oecode0 bias_dac odd_edge vdd vss edge_slicer

* word clock and deserializer
Xdivider thetab word_clock vdd vss divider
Xdeserializer even_data odd_data even_edge odd_edge theta thetab word_clock
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ edge9 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 vdd vss deserializer
.ends rx_lane
