hvp_mirror feed-mirror bench, the input diode fed by the replica current and the output held near z

* options
* Tighten reltol to 1e-6. The default 1e-3 left the swept output current up to 0.1 % off near
* the knee, which is as large as the errors this bench measures.
.option reltol=1e-6

* sources: the input pulled out of mi, the output held by vout
vsupply vdd 0 dc {vdd}
iin mi 0 dc 1.025u
vout mo 0 dc 2.07

* device under test
xdut mi vdd mo hvp_mirror

.control
set num_threads=1
set numdgt=10
set width=200
set height=1000

* replica currents at tt/27, ss_cold/-40 and ff_hot/125, as the sizing gives them
compose currents values 1.025e-6 0.7224e-6 1.508e-6

* output voltages about VZ, and the headroom sweep
compose holds values 2.02 2.07 2.12
let units = 14
let span = 1.3
let step = 0.005
let coarse_step = 0.05
let limit_pct = 1

* Keep every result in the const plot. Each analysis opens a plot of its own, and a
* vector made there is lost to the next one, so results are copied over by name.
let errors = vector(3)
let routs = vector(3)
let headrooms = vector(3)
let iouts = vector(3)
let stride = floor(coarse_step / step + 0.5)
let coarse_points = floor(span / coarse_step + 0.5) + 1
let index = 0

* read the supply of this corner
op
let supply = v(vdd)
set run = $curplot
setplot const
let vdd_v = {$run}.supply
let lowest = vdd_v - span

foreach label typ low high
  alter iin dc = currents[index]
  let iin_ua_$label = 1e6 * currents[index]

  * output current at the three voltages
  let hold = 0
  while hold lt 3
    alter vout dc = holds[hold]
    op
    let iout = 1e6 * i(vout)
    set run = $curplot
    setplot const
    let iouts[hold] = {$run}.iout
    let hold = hold + 1
  end
  let iout_2v02_ua_$label = iouts[0]
  let iout_2v07_ua_$label = iouts[1]
  let iout_2v12_ua_$label = iouts[2]
  let k_$label = iouts[1] / iin_ua_$label
  let err_pct_$label = 100 * (k_$label / units - 1)
  let rout_mohm_$label = (holds[2] - holds[0]) / (iouts[0] - iouts[2])
  let errors[index] = err_pct_$label
  let routs[index] = rout_mohm_$label

  * sweep mo up to vdd, so VSD falls from 1.3 V to 0
  dc vout $&lowest $&vdd_v $&step
  let vsd = vdd_v - v(mo)
  let error = 100 * (i(vout) / (units * currents[index]) - 1)
  let points = length(vsd)
  let failing = abs(error) gt limit_pct
  let first_fail = vecmin(failing * vector(points) + (1 - failing) * points)
  let vsd_fail = vsd[first_fail]
  let err_fail = error[first_fail]
  let err_above = vecmax(abs(error) * (vector(points) lt first_fail))

  * error at every 50 mV of VSD
  let coarse = vector(coarse_points)
  let coarse_vsd = vector(coarse_points)
  let point = 0
  while point lt coarse_points
    let coarse[point] = error[point * stride]
    let coarse_vsd[point] = vsd[point * stride]
    let point = point + 1
  end

  set run = $curplot
  setplot const
  let vsd_fail_v_$label = {$run}.vsd_fail
  let err_fail_pct_$label = {$run}.err_fail
  let err_above_pct_$label = {$run}.err_above
  let headroom_v_$label = vsd_fail_v_$label + step
  let sweep_pct_$label = {$run}.coarse
  let sweep_vsd_v = {$run}.coarse_vsd
  let headrooms[index] = headroom_v_$label
  let index = index + 1
end

* per-current results
print iin_ua_typ iout_2v02_ua_typ iout_2v07_ua_typ iout_2v12_ua_typ k_typ err_pct_typ rout_mohm_typ
print vsd_fail_v_typ err_fail_pct_typ err_above_pct_typ headroom_v_typ
print iin_ua_low iout_2v02_ua_low iout_2v07_ua_low iout_2v12_ua_low k_low err_pct_low rout_mohm_low
print vsd_fail_v_low err_fail_pct_low err_above_pct_low headroom_v_low
print iin_ua_high iout_2v02_ua_high iout_2v07_ua_high iout_2v12_ua_high k_high err_pct_high rout_mohm_high
print vsd_fail_v_high err_fail_pct_high err_above_pct_high headroom_v_high
print sweep_vsd_v sweep_pct_typ sweep_pct_low sweep_pct_high

* figures the rows judge, k at the typical current and the worst of the three for the rest
let k_ratio = k_typ
let ratio_err_pct = vecmax(errors)
if -vecmin(errors) gt vecmax(errors)
  let ratio_err_pct = vecmin(errors)
end
let rout_mohm = vecmin(routs)
let headroom_v = vecmax(headrooms)
print k_ratio ratio_err_pct rout_mohm headroom_v
.endc

.end
