* cells/cmim_tile.spice with its plates swapped: the model's PLUS on port minus
.subckt cmim_tile plus minus
XC1 minus plus cap_cmim w=18.2u l=18.2u
XC2 minus plus cap_cmim w=18.2u l=18.2u
XC3 minus plus cap_cmim w=18.2u l=18.2u
XC4 minus plus cap_cmim w=18.2u l=18.2u
.ends cmim_tile
