comparator offset loop, start-up with the supply ramp

.include $ROOT/circuits/comparator.spice

* supply from 0 V over 10 us, with the reference and the carrier present throughout
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref {iref}
ciref iref 0 1p
xbias iref bip bin vcm ib ibu ibd vdd 0 bias
vibu vdd ibu 0
vibd vdd ibd 0
cib ib 0 20f

* 2 MHz behind the low-pass filter's impedance, 32 mV peak, -10.1 mV of series offset
vinp inps 0 sin(0.3 22.9m 2meg)
vinn inns 0 sin(0.3 -22.9m 2meg)
voffset inps inpo 10.1m
rinp inpo inp 149k
rinn inns inn 149k
cinp inp 0 0.5p
cinn inn 0 0.5p

xdut inp inn out ib hold ref vdd 0 comparator

* hold capacitors discharged, as the supply is
.ic v(hold)=0 v(ref)=0


* next-stage load
cout out 0 30f
xlp outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xln outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) v(hold) v(ref)
tran 0.5n 30u 0 1n
let diff = v(inp) - v(inn)
meas tran vdd_mean avg v(vdd) from=29u to=30u
meas tran hold_start find v(hold) at=0

* offset left in each carrier period once the supply is up
let n = 40
let residual = vector(n)
let correction = vector(n)
let k = 0
while k < n
  let t0 = 10u + k * 0.5u
  let t1 = t0 + 0.5u
  meas tran out_mean avg v(out) from=$&t0 to=$&t1
  meas tran diff_max max diff from=$&t0 to=$&t1
  meas tran diff_min min diff from=$&t0 to=$&t1
  meas tran hold_mean avg v(hold) from=$&t0 to=$&t1
  meas tran ref_mean avg v(ref) from=$&t0 to=$&t1
  let residual[k] = 500 * (diff_max - diff_min) * sin(pi * (out_mean / vdd_mean - 0.5))
  let correction[k] = 1000 * (hold_mean - ref_mean)
  let r = residual[k]
  let c = correction[k]
  echo window $&k $&r $&c
  let k = k + 1
end

* time from the supply reaching its value to the last period more than 1 mV off
let final = (residual[38] + residual[39]) / 2
let last = -1
let k = 0
while k < n
  if abs(residual[k] - final) > 1
    let last = k
  end
  let k = k + 1
end
let startup_us = (last + 1) * 0.5
let hold_final = (correction[38] + correction[39]) / 2
echo "startup_us = $&startup_us"
echo "startup_residual_mv = $&final"
echo "startup_hold_mv = $&hold_final"
.endc
.end
