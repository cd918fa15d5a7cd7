.subckt vco vdd vss vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast outp outn
xdac vdd vss vctrl band0 band1 band2 band3 band_range0 band_range1 band_range2 band_fast vbp vbn vtp vtn band_dac

* the crossing at stage 1 closes the loop with an odd number of inversions
xstage1 vdd vss vbp vbn vtp vtn outn outp p1 n1 top_common bottom_common ring_stage
xstage2 vdd vss vbp vbn vtp vtn p1 n1 p2 n2 top_common bottom_common ring_stage
xstage3 vdd vss vbp vbn vtp vtn p2 n2 p3 n3 top_common bottom_common ring_stage
xstage4 vdd vss vbp vbn vtp vtn p3 n3 outp outn top_common bottom_common ring_stage

Ctop_common top_common 0 {1f*wire_scale}
Cbottom_common bottom_common 0 {1f*wire_scale}
Cvbp vbp 0 {1f*wire_scale}
Cvbn vbn 0 {1f*wire_scale}
Cvtp vtp 0 {1f*wire_scale}
Cvtn vtn 0 {1f*wire_scale}
Cp1 p1 0 {1f*wire_scale}
Cn1 n1 0 {1f*wire_scale}
Cp2 p2 0 {1f*wire_scale}
Cn2 n2 0 {1f*wire_scale}
Cp3 p3 0 {1f*wire_scale}
Cn3 n3 0 {1f*wire_scale}
.ends
