cmim_tile capacitance bench, each plate driven in turn by 1 V ac at 1 MHz with the other held at ground

* models and cells
.lib cornerCAP.lib cap_typ
.include ../cells/cmim_tile.spice

* sources: plus driven first, minus held at ground through vminus
vplus plus 0 dc 0 ac 1
vminus minus 0 dc 0 ac 0

* area capacitance of the corner's cap section, read back as a voltage
vcarea carea_probe 0 dc {cap_carea}

* device under test
xdut plus minus cmim_tile

.control
set num_threads=1
set numdgt=10

* design value in pF, and the typical section's area capacitance in F/um^2
let design_pf = 2
let carea_typ = 1.5e-15

* read the corner's area capacitance
op
let carea = v(carea_probe)
set run = $curplot
setplot const
let carea_ratio = {$run}.carea / carea_typ

* Take the imaginary parts only. The 55 milliohm series resistor of each unit gives a real part
* of about 2e-7 of the current at 1 MHz.
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let drive_ua = 1e6 * imag(-i(vplus))
let held_ua = 1e6 * imag(i(vminus))
set run = $curplot
setplot const
let omega = {$run}.omega
let i_plus_drive_ua = {$run}.drive_ua
let i_minus_held_ua = {$run}.held_ua

* drive minus, hold plus
alter @vplus[acmag] = 0
alter @vminus[acmag] = 1
ac lin 1 1meg 1meg
let drive_ua = 1e6 * imag(-i(vminus))
let held_ua = 1e6 * imag(i(vplus))
set run = $curplot
setplot const
let i_minus_drive_ua = {$run}.drive_ua
let i_plus_held_ua = {$run}.held_ua

* capacitance between the plates, and each plate's extra capacitance to ground
let c_pf = 1e6 * (i_minus_held_ua + i_plus_held_ua) / (2 * omega)
let c_plus_ff = 1e9 * (i_plus_drive_ua - i_minus_held_ua) / omega
let c_minus_ff = 1e9 * (i_minus_drive_ua - i_plus_held_ua) / omega
let c_plate_diff_ff = c_minus_ff - c_plus_ff
let c_corner_err_pct = 100 * (c_pf / (design_pf * carea_ratio) - 1)
print i_plus_drive_ua i_minus_held_ua i_minus_drive_ua i_plus_held_ua
print c_pf c_plus_ff c_minus_ff c_plate_diff_ff carea_ratio c_corner_err_pct
.endc

.end
