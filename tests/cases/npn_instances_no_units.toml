# npn_instances_no_units parameters: a cell file without units
name = "npn_instances_no_units"
model = "npn13G2"
