comparator offset left under the closed offset loop

.include $ROOT/circuits/comparator.spice

* supply, reference and the macro's bias cell
vdd vdd 0 {vdd}
iref vdd iref {iref}
ciref iref 0 1p
xbias iref bip bin vcm ib ibu ibd vdd 0 bias
vibu vdd ibu 0
vibd vdd ibd 0
cib ib 0 20f

* 2 MHz at 32 mV peak around 0.3 V, the weaker path's amplitude
vinp inps 0 sin(0.3 16m 2meg)
vinn inns 0 sin(0.3 -16m 2meg)
rinp inps inp 10k
rinn inns inn 10k

xdut inp inn out ib hold ref vdd 0 comparator


* next-stage load
cout out 0 30f
xlp outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xln outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd)
tran 0.5n 12u 0 1n
let diff = v(inp) - v(inn)

* offset left, from the duty over the last two periods
meas tran vdd_mean avg v(vdd) from=11u to=12u
meas tran out_mean avg v(out) from=11u to=12u
meas tran diff_max max diff from=11u to=12u
meas tran diff_min min diff from=11u to=12u
let duty = out_mean / vdd_mean
let residual = 500 * (diff_max - diff_min) * sin(pi * (duty - 0.5))
echo "loop_residual_mv = $&residual"
.endc
.end
