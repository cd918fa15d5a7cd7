.subckt filter vdd vss vctrl vmid hold fll_en
xfilter vdd vss vctrl vmid hold fll_en loop_filter
.ends
