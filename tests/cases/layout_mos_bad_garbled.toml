# cell file that is not TOML
name = "garbled
device = sg13_hv_nmos
