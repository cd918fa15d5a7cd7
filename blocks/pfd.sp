.subckt pfd vdd vss ref fb rst up dn
xdetector vdd vss ref fb rst up dn phase_detector
.ends
