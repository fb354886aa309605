filters at the carrier in the macro: gain, phase split and time constant of both paths, each loaded by its comparator
.include $ROOT/circuits/demod.spice

* the logic does not load the filters
.subckt demod_logic CARRIER EDGE RST_N BCLK DATA VDD VSS
rbclk BCLK VSS 1meg
rdata DATA VSS 1meg
.ends demod_logic

vsup vdd 0 {vdd}
iref vdd iref {iref}
ciref iref 0 1p
xdut vdd 0 inp inn iref trim0 trim1 trim2 trim3 trim4 test tin tout rst_n bclk data demod

* 50 mV peak at the carrier across the pins, through the coil's resistance
vac ns inn dc 0 ac 1 sin(0 50m 2meg)
rsec ns inp 12.6

* pins behind 1 kOhm, code 16
vtest ntest 0 0
rtest ntest test 1k
vtin ntin 0 0
rtin ntin tin 1k
vrst nrst 0 0
rrst nrst rst_n 1k
vt4 nt4 0 {vdd}
rt4 nt4 trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
ctout tout 0 50f
cbclk bclk 0 50f
cdata data 0 50f

.control
let w = 2 * pi * 2e6

* small signal at the operating point
op
let vcm_mv = v(xdut.vcm) * 1000
echo "vcm_mv = $&vcm_mv"
ac lin 1 2meg 2meg
let lp = (v(xdut.lpp) - v(xdut.lpn)) / (v(inp) - v(inn))
let hp = (v(xdut.xusb.hpp) - v(xdut.xusb.hpn)) / (v(inp) - v(inn))
let lowpass_gain_db = db(lp)
let highpass_gain_db = db(hp)
let phase_split_deg = (cph(hp) - cph(lp)) * 180 / pi
let lp_wt = -imag(lp) / real(lp)
let hp_wt = real(hp) / imag(hp)
let lp_tau_ns = lp_wt / w * 1e9
let hp_tau_ns = hp_wt / w * 1e9
let tau_mismatch_pct = (hp_tau_ns - lp_tau_ns) / lp_tau_ns * 100
let hp_passband = mag(hp) * sqrt(1 + hp_wt^2) / hp_wt
let lp_passband = mag(lp) * sqrt(1 + lp_wt^2)
echo "lowpass_gain_db = $&lowpass_gain_db"
echo "highpass_gain_db = $&highpass_gain_db"
echo "phase_split_deg = $&phase_split_deg"
echo "lp_tau_ns = $&lp_tau_ns"
echo "hp_tau_ns = $&hp_tau_ns"
echo "tau_mismatch_pct = $&tau_mismatch_pct"
echo "lp_passband = $&lp_passband"
echo "hp_passband = $&hp_passband"

* The same over a carrier swing, where both comparators switch every half period and their
* Miller neutralisation sees large signals: fundamentals over 4 us after 4 us of settling.
tran 1n 8u 0 1n
let pins = v(inp) - v(inn)
let lpd = v(xdut.lpp) - v(xdut.lpn)
let hpd = v(xdut.xusb.hpp) - v(xdut.xusb.hpn)
let c = cos(w * time)
let s = sin(w * time)
let pc = pins * c
let ps = pins * s
let lc = lpd * c
let ls = lpd * s
let hc = hpd * c
let hs = hpd * s
meas tran pin_c integ pc from=4u to=8u
meas tran pin_s integ ps from=4u to=8u
meas tran lp_c integ lc from=4u to=8u
meas tran lp_s integ ls from=4u to=8u
meas tran hp_c integ hc from=4u to=8u
meas tran hp_s integ hs from=4u to=8u

* phasors as a + jb with v = a sin + b cos, so each gain is a ratio of complex numbers
let den = pin_s^2 + pin_c^2
let lre = (lp_s * pin_s + lp_c * pin_c) / den
let lim = (lp_c * pin_s - lp_s * pin_c) / den
let hre = (hp_s * pin_s + hp_c * pin_c) / den
let him = (hp_c * pin_s - hp_s * pin_c) / den
let swing_lp_gain_db = 10 * log10(lre^2 + lim^2)
let swing_hp_gain_db = 10 * log10(hre^2 + him^2)
let swing_split_deg = (atan(him / hre) - atan(lim / lre)) * 180 / pi
let swing_lp_tau_ns = -lim / lre / w * 1e9
let swing_hp_tau_ns = hre / him / w * 1e9
let swing_tau_mismatch_pct = (swing_hp_tau_ns - swing_lp_tau_ns) / swing_lp_tau_ns * 100
let swing_wt = swing_hp_tau_ns * w * 1e-9
let swing_hp_passband = sqrt(hre^2 + him^2) * sqrt(1 + swing_wt^2) / swing_wt
let pin_peak_mv = sqrt(den) / 4u * 2 * 1000
echo "pin_peak_mv = $&pin_peak_mv"
echo "swing_lp_gain_db = $&swing_lp_gain_db"
echo "swing_hp_gain_db = $&swing_hp_gain_db"
echo "swing_split_deg = $&swing_split_deg"
echo "swing_lp_tau_ns = $&swing_lp_tau_ns"
echo "swing_hp_tau_ns = $&swing_hp_tau_ns"
echo "swing_tau_mismatch_pct = $&swing_tau_mismatch_pct"
echo "swing_hp_passband = $&swing_hp_passband"
.endc
.end
