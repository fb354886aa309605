comparator offset loop, acquisition and a step of the input offset

.include $ROOT/circuits/comparator.spice

* supply, reference and the macro's bias cell
vdd vdd 0 {vdd}
iref vdd iref {iref}
ciref iref 0 1p
xbias iref bip bin vcm ib ibu ibd vdd 0 bias
vibu vdd ibu 0
vibd vdd ibd 0
cib ib 0 20f

* 2 MHz behind the low-pass filter's own impedance, 32 mV peak at the comparator
vinp inps 0 sin(0.3 22.9m 2meg)
vinn inns 0 sin(0.3 -22.9m 2meg)
rinp inpo inp 149k
rinn inns inn 149k
cinp inp 0 0.5p
cinn inn 0 0.5p

* series input offset, -10.1 mV and then +10.1 mV (3 sigma of the pair's difference)
voffset inps inpo pwl(0 10.1m 12u 10.1m 12.01u -10.1m)

* both hold nodes start at one level, so the correction starts at zero
xdut inp inn out ib hold ref vdd 0 comparator

.ic v(hold)=0.6 v(ref)=0.6

* next-stage load
cout out 0 30f
xlp outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xln outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) v(hold) v(ref)
tran 0.5n 24u 0 1n
let diff = v(inp) - v(inn)
meas tran vdd_mean avg v(vdd) from=0 to=1u

* offset left in each carrier period, from the duty of OUT
let n = 48
let residual = vector(n)
let correction = vector(n)
let k = 0
while k < n
  let t0 = k * 0.5u
  let t1 = t0 + 0.5u
  meas tran out_mean avg v(out) from=$&t0 to=$&t1
  meas tran diff_max max diff from=$&t0 to=$&t1
  meas tran diff_min min diff from=$&t0 to=$&t1
  meas tran hold_mean avg v(hold) from=$&t0 to=$&t1
  meas tran ref_mean avg v(ref) from=$&t0 to=$&t1
  let residual[k] = 500 * (diff_max - diff_min) * sin(pi * (out_mean / vdd_mean - 0.5))
  let correction[k] = 1000 * (hold_mean - ref_mean)
  let k = k + 1
end

* settling after the start and after the step, to within 1 mV of the settled value
let before = (residual[22] + residual[23]) / 2
let after = (residual[46] + residual[47]) / 2
let last = 0
let k = 1
while k < 24
  if abs(residual[k] - before) > 1
    let last = k
  end
  let k = k + 1
end
let acquire_us = (last + 1) * 0.5
let last = 24
let overshoot = 0
let k = 25
while k < n
  if abs(residual[k] - after) > 1
    let last = k
  end
  if after - residual[k] > overshoot
    let overshoot = after - residual[k]
  end
  let k = k + 1
end
let settle_us = (last + 1) * 0.5 - 12
let wander = abs(before - after)
echo "acquire_us = $&acquire_us"
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot"
echo "residual_minus_mv = $&before"
echo "residual_plus_mv = $&after"
echo "residual_shift_mv = $&wander"
.endc
.end
