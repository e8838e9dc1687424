# Bad row: garbled TOML
name = "mos_row_bad
device = "sg13_hv_pmos"
