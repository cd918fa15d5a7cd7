.subckt monitor vdd vss ref c1 vlo vmid vhi win0 win1 win2
xmonitor vdd vss ref c1 vlo vmid vhi win0 win1 win2 vctrl_monitor
Cvlo vlo 0 {1f*wire_scale}
Cvmid vmid 0 {1f*wire_scale}
Cvhi vhi 0 {1f*wire_scale}
Cwin0 win0 0 {1f*wire_scale}
Cwin1 win1 0 {1f*wire_scale}
Cwin2 win2 0 {1f*wire_scale}
.ends
