comparator delay, supply current and input capacitance

.include $ROOT/circuits/comparator.spice
.option method=gear reltol=1e-4

* supplies and bias sink
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref vdd biasn {0.5*iref}
xmd biasn biasn 0 0 sg13_lv_nmos w=2u l=8u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmm ib biasn 0 0 sg13_lv_nmos w=2u l=8u as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
cib ib 0 20f

* differential input around 0.3 V
* 1 to 18.5 us: slow ramp for the trip points, 0.003 mV/ns
* 19 us: ramp up at 0.44 mV/ns, 19.6 us: ramp down, 20.2 us: step up, 20.6 us: step down
vinp inps 0 pwl(0 0.284 1u 0.284 1.5u 0.294 9.5u 0.306 10u 0.306 18u 0.294 18.5u 0.284 19u 0.284
+ 19.145455u 0.316 19.6u 0.316 19.745455u 0.284 20.2u 0.284 20.2001u 0.315 20.6u 0.315 20.6001u 0.285 21u 0.285) ac 1
vinn inns 0 pwl(0 0.316 1u 0.316 1.5u 0.306 9.5u 0.294 10u 0.294 18u 0.306 18.5u 0.316 19u 0.316
+ 19.145455u 0.284 19.6u 0.284 19.745455u 0.316 20.2u 0.316 20.2001u 0.285 20.6u 0.285 20.6001u 0.315 21u 0.315)
rinp inps inp 10k
rinn inns inn 10k

xdut inp inn out ib vddc 0 comparator

* next-stage load
cout out 0 30f
xlp outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xln outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

.control
set num_threads=1

* input capacitance at the idle operating point, OUT low
op
ac lin 1 1meg 1meg
let cin = imag((v(inps) - v(inp)) / 10k / v(inp)) / (2 * pi * 1meg)
let cin_ff = cin * 1e15
set cin_value = "$&cin_ff"

save v(inp) v(inn) v(out) v(vdd) i(vddc)
tran 0.05n 21u 0 0.5n
let diff = v(inp) - v(inn)
let half = v(vdd) / 2
let idd = -i(vddc)

* trip points from the slow ramp
let t_up = -1
let t_down = -1
meas tran t_up when v(out)=half rise=1 from=1u to=10u
meas tran t_down when v(out)=half fall=1 from=10u to=18.5u
if t_up < 0 | t_down < 0
  echo "speed bench: OUT did not trip on the slow ramp"
  quit
end
meas tran v_up find diff at=t_up
meas tran v_down find diff at=t_down
let hysteresis = 500 * (v_up - v_down)

* delay from the input crossing a trip point to OUT at VDD/2
let t_in_rr = -1
let t_out_rr = -1
let t_in_rf = -1
let t_out_rf = -1
let t_in_sr = -1
let t_out_sr = -1
let t_in_sf = -1
let t_out_sf = -1
meas tran t_in_rr when diff=$&v_up rise=1 from=19u to=19.6u
meas tran t_out_rr when v(out)=half rise=1 from=19u to=19.6u
meas tran t_in_rf when diff=$&v_down fall=1 from=19.6u to=20.2u
meas tran t_out_rf when v(out)=half fall=1 from=19.6u to=20.2u
meas tran t_in_sr when diff=$&v_up rise=1 from=20.2u to=20.6u
meas tran t_out_sr when v(out)=half rise=1 from=20.2u to=20.6u
meas tran t_in_sf when diff=$&v_down fall=1 from=20.6u to=21u
meas tran t_out_sf when v(out)=half fall=1 from=20.6u to=21u
let ramp_rise = 1e9 * (t_out_rr - t_in_rr)
let ramp_fall = 1e9 * (t_out_rf - t_in_rf)
let step_rise = 1e9 * (t_out_sr - t_in_sr)
let step_fall = 1e9 * (t_out_sf - t_in_sf)

* static supply current in both states, reference included
meas tran idd_low avg idd from=0.5u to=1u
meas tran idd_high avg idd from=9.5u to=10u
let idd_low_ua = idd_low * 1e6
let idd_high_ua = idd_high * 1e6

if t_in_rr > 0 & t_out_rr > t_in_rr & t_in_rf > 0 & t_out_rf > t_in_rf
  echo "ramp_delay_rise_ns = $&ramp_rise"
  echo "ramp_delay_fall_ns = $&ramp_fall"
end
if t_in_sr > 0 & t_out_sr > t_in_sr & t_in_sf > 0 & t_out_sf > t_in_sf
  echo "step_delay_rise_ns = $&step_rise"
  echo "step_delay_fall_ns = $&step_fall"
end
echo "hysteresis_mv = $&hysteresis"
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"
echo "cin_ff = $cin_value"
.endc
.end
