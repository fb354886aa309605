* one XSPICE bridge behind an RC
vin in 0 pulse(0 1.2 10n 1n 1n 50n 100n)
rin in node 1k
cnode node 0 10f
abridge [node] [digital] bridge
.model bridge adc_bridge(in_low=0.6 in_high=0.6)
.end
