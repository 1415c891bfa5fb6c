* top of a flattened test netlist
.include flatten_leaf.spice
.include "flatten_mid.spice"
Xtop a b mid
