# Bad strip: garbled TOML
name = "strip_bad
material = "rppd"
