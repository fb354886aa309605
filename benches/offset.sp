comparator offset and hysteresis, slow differential ramp

.include $ROOT/circuits/comparator.spice

* supply, reference and the macro's bias cell (its input resistors idle on their own VCM)
vdd vdd 0 {vdd}
iref vdd iref {iref}
ciref iref 0 1p
xbias iref bip bin vcm ib ibu ibd vdd 0 bias
vibu vdd ibu 0
vibd vdd ibd 0
cib ib 0 20f

* differential ramp around 0.3 V, +-25 mV at 0.0067 mV/ns
* The span leaves room for a 4 sigma offset plus the hysteresis of a badly matched sample.
vinp inps 0 pwl(0 0.2875 2u 0.2875 9.5u 0.3125 10.5u 0.3125 18u 0.2875 19u 0.2875)
vinn inns 0 pwl(0 0.3125 2u 0.3125 9.5u 0.2875 10.5u 0.2875 18u 0.3125 19u 0.3125)
rinp inps inp 10k
rinn inns inn 10k

xdut inp inn out ib vdd 0 comparator

* next-stage load
cout out 0 30f
xlp outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xln outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd)
tran 2n 19u
let diff = v(inp) - v(inn)
let half = v(vdd) / 2
let t_up = -1
let t_down = -1
meas tran t_up when v(out)=half rise=1
meas tran t_down when v(out)=half fall=1
if t_up > 2u & t_down > t_up
  meas tran v_up find diff at=t_up
  meas tran v_down find diff at=t_down
  let offset = 500 * (v_up + v_down)
  let hysteresis = 500 * (v_up - v_down)
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
else
  echo "offset bench: OUT did not trip both ways"
end
.endc
.end
