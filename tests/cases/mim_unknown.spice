* An instance of a cell that no netlist defines
.subckt top a b
Xc a b cap_cmim w=2u l=3u
Xq a b missing_cell
.ends top
