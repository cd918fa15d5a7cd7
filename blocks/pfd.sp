.subckt pfd vdd vss ref fb rst up dn early late
xdetector vdd vss ref fb rst up dn phase_detector
xsampler vdd vss ref fb up dn early late lock_sampler
.ends
