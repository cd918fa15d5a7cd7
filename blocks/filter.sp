.subckt filter vdd vss vctrl c1 vmid hold fll_en
xfilter vdd vss vctrl c1 vmid hold fll_en loop_filter
Cc1 c1 0 {1f*wire_scale}
.ends
