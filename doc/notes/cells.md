# Cell netlists

`cells/netlist.py` netlists every leaf cell with xschem and adds the estimated parasitics. Each
device gets source and drain junctions of 27 nm by 34 nm a fin (the fin pitch by the diffusion
between gates), with their perimeters, and every net inside a cell that is not a port gets
0.15 fF times `wire_scale` to ground.

## Design failures

**Passives dropped without a word.** The first resistor and capacitor symbols escaped the braces
of their `res_scale` and `cap_scale` expressions twice. xschem could not read the format and left
both elements out of the netlist, with an exit code of 0. The symbols now escape once, and the
script compares the instances drawn in each schematic with the elements netlisted and fails on any
difference.
