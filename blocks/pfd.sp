.subckt pfd vdd vss ref fb up dn
xdetector vdd vss ref fb up dn phase_detector
.ends
