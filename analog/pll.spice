* Fabric clock PLL top level
.subckt pll ref clk_outp clk_outn fb chk win winclr clip en bias_en gate_en gate_hold preset0 preset1
+ trim0 trim1 trim2 trim3 trim4 band0 band1 band2 band3 ratio0 ratio1 vcc vcc_out vdd vss

* references and currents
Xbias bias_en iref_pump iref_vco iref_div iref_c2c iref_out vref vlo vhi vcc vdd vss bias

* phase detector, pumps and filter
Xpfd ref fb winclr clip up upb dn dnb win vdd vss pfd
Xpump up upb dn dnb en trim0 trim1 trim2 trim3 trim4 vint vprop vref iref_pump vdd vss pump
Xfilter vint vprop vref vlo vhi preset0 preset1 vdd vss filter

* ring
Xvco vint vprop vref band0 band1 band2 band3 preset0 preset1 iref_vco tap_divp tap_divn tap_outp tap_outn vcc vdd vss vco

* feedback dividers
Xdiv4 tap_divp tap_divn div4p div4n iref_div vcc vss div4
Xc2c div4p div4n clk_div iref_c2c vcc vdd vss cml2cmos
Xdiv678 clk_div ratio0 ratio1 fb chk vdd vss div678

* fabric clock output
* The buffer has its own 1.5 V pin, so that the fabric driver's current stays off the ring's rail.
Xout tap_outp tap_outn gate_en gate_hold clk_outp clk_outn iref_out vcc_out vdd vss outbuf
.ends pll
