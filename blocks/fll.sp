.subckt fll vdd vss ref fb en rst fll_div_rst strobe trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vbias vmid vctrl fll_sign

* divide by two and phases
xdivref vdd vss ref fll_div_rst qref qbref div2
xdivfb vdd vss fb fll_div_rst qfb qbfb div2
xphref vdd vss qref ph1ref ph1bref ph2ref ph2bref nonoverlap
xphfb vdd vss qselect ph1fb ph1bfb ph2fb ph2bfb nonoverlap

* converters, with the trim capacitors shared between them
xconvref vdd vss ph1ref ph1bref ph2ref ph2bref vbias iref gref capref f2i
xconvfb vdd vss ph1fb ph1bfb ph2fb ph2bfb vbias ifb gfb capfb f2i
xtrim vdd vss trim_en qref qfb qselect capref capfb trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 fll_trim

* comparator and sign
xcmp vdd vss iref ifb en rst vmid vctrl out fll_comparator
xsign vdd vss strobe out rst fll_sign sign_latch

* wire loads between cells
Cqref qref 0 {1f*wire_scale}
Cqbref qbref 0 {1f*wire_scale}
Cqfb qfb 0 {1f*wire_scale}
Cqbfb qbfb 0 {1f*wire_scale}
Cqselect qselect 0 {1f*wire_scale}
Cph1ref ph1ref 0 {1f*wire_scale}
Cph1bref ph1bref 0 {1f*wire_scale}
Cph2ref ph2ref 0 {1f*wire_scale}
Cph2bref ph2bref 0 {1f*wire_scale}
Cph1fb ph1fb 0 {1f*wire_scale}
Cph1bfb ph1bfb 0 {1f*wire_scale}
Cph2fb ph2fb 0 {1f*wire_scale}
Cph2bfb ph2bfb 0 {1f*wire_scale}
Ccapref capref 0 {1f*wire_scale}
Ccapfb capfb 0 {1f*wire_scale}
Ciref iref 0 {1f*wire_scale}
Cifb ifb 0 {1f*wire_scale}
Cgref gref 0 {1f*wire_scale}
Cgfb gfb 0 {1f*wire_scale}
Cout out 0 {1f*wire_scale}
.ends
