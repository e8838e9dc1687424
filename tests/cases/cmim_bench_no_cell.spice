* A netlist without the cell cmim_tile, which the bench instantiates
.subckt cmim_unit plus minus
XC1 plus minus cap_cmim w=18.2u l=18.2u
.ends cmim_unit
