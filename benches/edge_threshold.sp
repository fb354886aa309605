* edge_detect threshold: XOR pulses of 30 to 70 ns against a fixed one-shot current
vdd vdd 0 {vdd}
* 188 nA, the delay line's one-shot current at code 16, tt
iios vdd ios 188n
cios ios 0 20f
va na 0 0
ra na a 1k
vb nb 0 pwl(0 0 1u 0 1.002u {vdd} 1.032u {vdd} 1.034u 0 2u 0 2.002u {vdd} 2.042u {vdd} 2.044u 0 3u 0 3.002u {vdd} 3.052u {vdd} 3.054u 0 4u 0 4.002u {vdd} 4.062u {vdd} 4.064u 0 5u 0 5.002u {vdd} 5.072u {vdd} 5.074u 0)
rb nb b 1k
x1 a b ios edge vdd 0 edge_detect
cl edge 0 20f

.control
tran 0.2n 6u
* the 30 and 40 ns pulses must give no EDGE, so the first EDGE belongs to the 50 ns pulse
meas tran start50 when v(edge)=0.6 rise=1
meas tran width50 trig v(edge) val=0.6 rise=1 targ v(edge) val=0.6 fall=1
meas tran width60 trig v(edge) val=0.6 rise=2 targ v(edge) val=0.6 fall=2
meas tran width70 trig v(edge) val=0.6 rise=3 targ v(edge) val=0.6 fall=3
let threshold = 1e9 * ((50e-9 - width50) + (60e-9 - width60) + (70e-9 - width70)) / 3
if start50 > 3u
  echo "threshold_ns = $&threshold"
else
  echo "edge_threshold: a pulse of 40 ns or less passed"
end
.endc
.end
