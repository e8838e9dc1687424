rhigh_strip ratio bench, each divider part driven from a to b

* sources: both a ends at the drive, both b ends and the substrate at ground
.param drive=0.1
vupper upper_a 0 dc {drive}
vlower lower_a 0 dc {drive}

* device under test
xdut upper_a 0 lower_a 0 0 rhigh_strip

.control
set num_threads=1
set numdgt=10
op

* part values in kohm and the ratio VREF takes from VZ
let upper_kohm = v(upper_a) / -i(vupper) / 1000
let lower_kohm = v(lower_a) / -i(vlower) / 1000
let div = lower_kohm / (upper_kohm + lower_kohm)
print upper_kohm lower_kohm div
.endc

.end
