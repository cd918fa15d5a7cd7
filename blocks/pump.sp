.subckt pump vdd vss up dn icp0 icp1 icp2 icp3 icp4 icp5 en vref vctrl
xpump vdd vss up dn icp0 icp1 icp2 icp3 icp4 icp5 en vref vctrl charge_pump
.ends
