* supply current with data running, logic on the kit's transistor-level cells
.include $ROOT/build/logic/demod_logic_cells.spice
.include $ROOT/circuits/demod.spice

* Half the sign-off's reltol: with the resized filters the run stopped with "timestep too small"
* at 4 to 11 us on IBL, IREF or the LSB comparator at 1e-4 (doc/failures.rst).
.option reltol=5e-5

* IREF is fed from the same supply, so i(vsup) is VDD plus IREF; 1 pF of pin and wire on IREF
vsup vdd 0 {vdd}
iref vdd iref {iref}
ciref iref 0 1p
xdut vdd 0 inp inn iref trim0 trim1 trim2 trim3 trim4 test tin tout rst_n bclk data demod

* BPSK at 50 mV peak on the pins (link bench's coil pair and source), bits 0010110011101
vsign sign 0 pwl(0 1 1.9995u 1 2.0005u -1 3.9995u -1 4.0005u 1 4.9995u 1 5.0005u -1 7.9995u -1 8.0005u 1 8.9995u 1 9.0005u -1 9.9995u -1 10.0005u 1 11.9995u 1 12.0005u -1 13u -1)
btx tx 0 v = 0.811956 * sin(2*pi*2e6*time) * v(sign)
rsource tx p1 1k
rl1 p1 p2 12.566
l1 p2 0 10u
l2 s1 inn 10u
k12 l1 l2 0.5
rl2 s1 inp 12.566

* pins behind 1 kOhm; code 16, the untrimmed middle
vtest ntest 0 0
rtest ntest test 1k
vtin ntin 0 0
rtin ntin tin 1k
vrst nrst 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrst nrst rst_n 1k
vt4 nt4 0 {vdd}
rt4 nt4 trim4 1k
vt3 nt3 0 0
rt3 nt3 trim3 1k
vt2 nt2 0 0
rt2 nt2 trim2 1k
vt1 nt1 0 0
rt1 nt1 trim1 1k
vt0 nt0 0 0
rt0 nt0 trim0 1k
ctout tout 0 50f
cbclk bclk 0 50f
cdata data 0 50f

.control
save i(vsup) v(bclk)
tran 1n 13u
meas tran isup avg i(vsup) from=5u to=13u
* a dead logic never clocks, and idd then uses a failed measure, which voids the run
meas tran bclk_rise when v(bclk)=0.6 rise=3 from=5u
let idd = -isup*1e6 + 0*bclk_rise
echo "idd_ua = $&idd"
.endc
.end
