delay line edges in the macro: USB to USBD in normal mode against TIN to TOUT in test mode
.include $ROOT/circuits/demod.spice
.param code=16 test=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* the logic does not load CARRIER or EDGE here
.subckt demod_logic CARRIER EDGE RST_N BCLK DATA VDD VSS
rbclk BCLK VSS 1meg
rdata DATA VSS 1meg
.ends demod_logic

vsup vdd 0 {vdd}
iref vdd iref {iref}
ciref iref 0 1p
xdut vdd 0 inp inn iref trim0 trim1 trim2 trim3 trim4 test tin tout rst_n bclk data demod

* steady carrier at 50 mV peak through the coil's resistance, off in test mode
vac ns inn sin(0 {0.05*(1-test)} 2meg)
rsec ns inp 12.6

* pins behind 1 kOhm, 2 ns edges; TIN as in the trim procedure
vtest ntest 0 {vdd*test}
rtest ntest test 1k
vtin ntin 0 pulse(0 {vdd*test} 0.5u 2n 2n 498n 1u)
rtin ntin tin 1k
vrst nrst 0 0
rrst nrst rst_n 1k
vt0 nt0 0 {vdd*b0}
rt0 nt0 trim0 1k
vt1 nt1 0 {vdd*b1}
rt1 nt1 trim1 1k
vt2 nt2 0 {vdd*b2}
rt2 nt2 trim2 1k
vt3 nt3 0 {vdd*b3}
rt3 nt3 trim3 1k
vt4 nt4 0 {vdd*b4}
rt4 nt4 trim4 1k
ctout tout 0 50f
cbclk bclk 0 50f
cdata data 0 50f

.control
save v(vdd) v(xdut.xusb.usb) v(xdut.usbd) v(xdut.carrier) v(tin) v(tout) v(xdut.xusb.hpp) v(xdut.xusb.hpn) v(xdut.lpp) v(xdut.lpn)

* normal mode
tran 0.1n 7u
let half = v(vdd)[0] / 2
let hpd = v(xdut.xusb.hpp) - v(xdut.xusb.hpn)
let lpd = v(xdut.lpp) - v(xdut.lpn)

* Eight carrier periods from 2 us. Each edge starts at the high-pass zero crossing: the USB
* comparator's answer, the delay line, and the low-pass crossing 125 ns later with the
* LSB comparator's answer to it. The glitch is USBD's edge less CARRIER's.
let s_delay_rise = 0
let s_delay_fall = 0
let s_usb_rise = 0
let s_usb_fall = 0
let s_lsb_rise = 0
let s_lsb_fall = 0
let s_lag_rise = 0
let s_lag_fall = 0
let s_glitch_rise = 0
let s_glitch_fall = 0
let k = 0
while k < 8
  let start = 2u + k * 500n
  meas tran hr when hpd=0 rise=1 td=$&start
  meas tran ur when v(xdut.xusb.usb)=$&half rise=1 td=$&hr
  meas tran dr when v(xdut.usbd)=$&half rise=1 td=$&ur
  meas tran lr when lpd=0 rise=1 td=$&hr
  meas tran cr when v(xdut.carrier)=$&half rise=1 td=$&lr
  meas tran hf when hpd=0 fall=1 td=$&hr
  meas tran uf when v(xdut.xusb.usb)=$&half fall=1 td=$&hf
  meas tran df when v(xdut.usbd)=$&half fall=1 td=$&uf
  meas tran lf when lpd=0 fall=1 td=$&hf
  meas tran cf when v(xdut.carrier)=$&half fall=1 td=$&lf
  let s_delay_rise = s_delay_rise + dr - ur
  let s_delay_fall = s_delay_fall + df - uf
  let s_usb_rise = s_usb_rise + ur - hr
  let s_usb_fall = s_usb_fall + uf - hf
  let s_lsb_rise = s_lsb_rise + cr - lr
  let s_lsb_fall = s_lsb_fall + cf - lf
  let s_lag_rise = s_lag_rise + lr - hr
  let s_lag_fall = s_lag_fall + lf - hf
  let s_glitch_rise = s_glitch_rise + dr - cr
  let s_glitch_fall = s_glitch_fall + df - cf
  let k = k + 1
end
let normal_rise_ns = s_delay_rise / 8 * 1e9
let normal_fall_ns = s_delay_fall / 8 * 1e9
let normal_skew_ns = normal_rise_ns - normal_fall_ns
let usb_answer_rise_ns = s_usb_rise / 8 * 1e9
let usb_answer_fall_ns = s_usb_fall / 8 * 1e9
let lsb_answer_rise_ns = s_lsb_rise / 8 * 1e9
let lsb_answer_fall_ns = s_lsb_fall / 8 * 1e9
let lag_rise_ns = s_lag_rise / 8 * 1e9
let lag_fall_ns = s_lag_fall / 8 * 1e9
let glitch_rise_ns = s_glitch_rise / 8 * 1e9
let glitch_fall_ns = s_glitch_fall / 8 * 1e9
echo "normal_rise_ns = $&normal_rise_ns"
echo "normal_fall_ns = $&normal_fall_ns"
echo "normal_skew_ns = $&normal_skew_ns"
echo "usb_answer_rise_ns = $&usb_answer_rise_ns"
echo "usb_answer_fall_ns = $&usb_answer_fall_ns"
echo "lsb_answer_rise_ns = $&lsb_answer_rise_ns"
echo "lsb_answer_fall_ns = $&lsb_answer_fall_ns"
echo "lag_rise_ns = $&lag_rise_ns"
echo "lag_fall_ns = $&lag_fall_ns"
echo "glitch_rise_ns = $&glitch_rise_ns"
echo "glitch_fall_ns = $&glitch_fall_ns"

* test mode at the same code: TIN to TOUT as the trim reads it, and TIN to USBD
* At ss_cold the transient's own operating point failed after the reset, so one is found first.
alterparam test=1
reset
op
tran 0.1n 3.5u
let half = v(vdd)[0] / 2
let t_tout_rise = 0
let t_tout_fall = 0
let t_usbd_rise = 0
let t_usbd_fall = 0
let k = 0
while k < 2
  let start = 1.2u + k * 1u
  meas tran tr when v(tin)=$&half rise=1 td=$&start
  meas tran outr when v(tout)=$&half rise=1 td=$&tr
  meas tran dr when v(xdut.usbd)=$&half rise=1 td=$&tr
  meas tran tf when v(tin)=$&half fall=1 td=$&start
  meas tran outf when v(tout)=$&half fall=1 td=$&tf
  meas tran df when v(xdut.usbd)=$&half fall=1 td=$&tf
  let t_tout_rise = t_tout_rise + outr - tr
  let t_tout_fall = t_tout_fall + outf - tf
  let t_usbd_rise = t_usbd_rise + dr - tr
  let t_usbd_fall = t_usbd_fall + df - tf
  let k = k + 1
end
let test_rise_ns = t_tout_rise / 2 * 1e9
let test_fall_ns = t_tout_fall / 2 * 1e9
let test_skew_ns = test_rise_ns - test_fall_ns
let test_usbd_rise_ns = t_usbd_rise / 2 * 1e9
let test_usbd_fall_ns = t_usbd_fall / 2 * 1e9
echo "test_rise_ns = $&test_rise_ns"
echo "test_fall_ns = $&test_fall_ns"
echo "test_skew_ns = $&test_skew_ns"
echo "test_usbd_rise_ns = $&test_usbd_rise_ns"
echo "test_usbd_fall_ns = $&test_usbd_fall_ns"
.endc
.end
