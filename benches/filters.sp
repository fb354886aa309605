filters at the carrier: gain and phase split of the two paths, loaded by their comparators
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/lowpass.spice
.include $ROOT/circuits/highpass.spice
.include $ROOT/circuits/comparator.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
ciref iref 0 1p
xbias iref inp inn vcm ibl ibu ibd vdd 0 bias
vibd vdd ibd 0

* differential drive through the coil's resistance
vin src 0 dc 0 ac 1
ein1 sp vcm src 0 0.5
ein2 sn vcm src 0 -0.5
rsp sp inp 12.6
rsn sn inn 12.6

xlp inp inn lpp lpn vcm 0 lowpass
xhp inp inn hpp hpn vcm 0 highpass
xcl lpp lpn carrier ibl holdl refl vdd 0 comparator
vopenl holdl refl 0
xch hpp hpn usb ibu holdu refu vdd 0 comparator
vopenu holdu refu 0
cwl1 lpp 0 5f
cwl2 lpn 0 5f
cwh1 hpp 0 5f
cwh2 hpn 0 5f

.control
set num_threads=1
op
let vcm_mv = v(vcm) * 1000
echo "vcm_mv = $&vcm_mv"
ac lin 1 2meg 2meg
let lp = (v(lpp) - v(lpn)) / (v(inp) - v(inn))
let hp = (v(hpp) - v(hpn)) / (v(inp) - v(inn))
let lp_db = db(lp)
let hp_db = db(hp)
let split = (cph(hp) - cph(lp)) * 180 / pi
echo "lowpass_gain_db = $&lp_db"
echo "highpass_gain_db = $&hp_db"
echo "phase_split_deg = $&split"
.endc
.end
