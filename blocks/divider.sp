.subckt divider vdd vss clk n0 n1 n2 n3 n4 rst fb
xctrl vdd vss clk rst n4 mo1 mob1 mo3 clk0 rs rsb mb2 fb div_ctrl
x0 vdd vss clk0 n0 mo1 rs fo0 mo0 mob0 div23
x1 vdd vss fo0 n1 mo2 rs fo1 mo1 mob1 div23
x2 vdd vss fo1 n2 mb2 rs rsb fo2 mo2 mob2 div23_clear
x3 vdd vss fo2 n3 vss rs rsb fo3 mo3 mob3 div23_clear

* wire loads between cells
Cclk0 clk0 0 {1f*wire_scale}
Crs rs 0 {1f*wire_scale}
Crsb rsb 0 {1f*wire_scale}
Cfo0 fo0 0 {1f*wire_scale}
Cfo1 fo1 0 {1f*wire_scale}
Cfo2 fo2 0 {1f*wire_scale}
Cmo1 mo1 0 {1f*wire_scale}
Cmob1 mob1 0 {1f*wire_scale}
Cmo2 mo2 0 {1f*wire_scale}
Cmo3 mo3 0 {1f*wire_scale}
Cmb2 mb2 0 {1f*wire_scale}
.ends
