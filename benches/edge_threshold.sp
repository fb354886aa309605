* edge_detect threshold, narrowest EDGE and current, fed by the delay line's trimmed IOS
.include $ROOT/circuits/delay_line.spice
.option method=gear reltol=1e-4

* Trim codes picked by the trim search at 1.2 V and 27 C: 16 at tt, 23 at ss_cold, 8 at ff_hot.
* Run the other corners with --at code=N.
.param code=16
.param line=1 carrier=0 tb=10e-6 wns=50 ten=0 tgl=1

* supplies, the edge detector on its own so that its current reads alone
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}

* delay line reference, 0.5 IREF as the bias block sinks it
iref vdd nref {0.5*iref}
xnr nref nref 0 0 sg13_lv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u
xnm ib nref 0 0 sg13_lv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u
cib ib 0 50f

* trim and test pins
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtest test 0 0
vtin tin 0 0

* delay line running at 2 MHz when line=1, its IOS through an ammeter and 20 fF of wire
vin insrc 0 pulse(0 {vdd*line} 100n 2n 2n 248n 500n)
rin insrc in 1k
xdly in test tin trim0 trim1 trim2 trim3 trim4 out tout ib iosl vdd 0 delay_line
cout out 0 20f
ctout tout 0 50f
vios iosl ios 0
cios ios 0 20f

* XOR inputs behind 1 kOhm with 2 ns edges
* A runs at 2 MHz when carrier=1, and B is one pulse of wns ns at tb, repeated every 500 ns
va na 0 pulse(0 {vdd*carrier} 100n 2n 2n 248n 500n)
ra na a 1k
vb nb 0 pulse(0 {vdd} {tb} 2n 2n {wns*1e-9-2e-9} 500n)
rb nb b 1k

* ENABLE (RST_N) behind 1 kOhm: released at ten with a 2 ns edge, and low for 1 ns at tgl
ven nen 0 pwl(0 0 {ten+0.1e-9} 0 {ten+2.1e-9} {vdd} {tgl} {vdd} {tgl+0.2e-9} 0 {tgl+1.2e-9} 0 {tgl+1.4e-9} {vdd})
ren nen en 1k

x1 a b ios en edge vdde 0 edge_detect
cl edge 0 20f

.save v(vdd) v(in) v(out) v(x1.xor) v(edge) i(vdde) i(vios)

.control
set num_threads=1

* delay line delay and idle current, XOR held low
alterparam line=1
alterparam carrier=0
alterparam tb=10e-6
reset
tran 0.2n 2.6u
let level = v(vdd)[0] / 2
set half = "$&level"
let level = 0.9 * v(vdd)[0]
set high = "$&level"
let level = 0.1 * v(vdd)[0]
set low = "$&level"
let delay_sum = 0
let delay_count = 0
foreach k 1100 1600
  let tk = $k * 1e-9 - 50e-9
  let tf = tk + 250e-9
  let dr = -1
  let df = -1
  meas tran dr trig v(in) val=$half rise=1 td=$&tk targ v(out) val=$half rise=1 td=$&tk > /dev/null
  meas tran df trig v(in) val=$half fall=1 td=$&tf targ v(out) val=$half fall=1 td=$&tf > /dev/null
  if dr gt 0
    let delay_sum = delay_sum + dr
    let delay_count = delay_count + 1
  end
  if df gt 0
    let delay_sum = delay_sum + df
    let delay_count = delay_count + 1
  end
end
meas tran idle_edge avg i(vdde) from=1.1u to=2.6u > /dev/null
meas tran idle_ios avg i(vios) from=1.1u to=2.6u > /dev/null
let ios_na = 1e9 * idle_ios
let idle_ua = 1e6 * (idle_ios - idle_edge)
echo "ios_na = $&ios_na"
echo "idle_ua = $&idle_ua"
set delay = 0
if delay_count eq 4
  let delay_ns = 1e9 * delay_sum / 4
  set delay = "$&delay_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "edge_threshold: the delay line's delay did not read"
end

* running carrier with a glitch of 8 ns at every edge (4 MHz of glitches)
alterparam line=0
alterparam carrier=1
alterparam tb=108e-9
alterparam wns=250
reset
tran 0.2n 2.6u
meas tran glitch_edge avg i(vdde) from=1.1u to=2.6u > /dev/null
meas tran glitch_ios avg i(vios) from=1.1u to=2.6u > /dev/null
meas tran glitch_peak max v(edge) from=0.2u to=2.6u > /dev/null
let glitch_ua = 1e6 * (glitch_ios - glitch_edge)
echo "glitch_ua = $&glitch_ua"
if glitch_peak gt $low
  echo "edge_threshold: an 8 ns glitch moved EDGE"
end

* single XOR pulses, 30 to 90 ns in 5 ns steps and then 40 to 56 ns in 0.5 ns steps
alterparam carrier=0
alterparam tb=20e-9
set faults = 0
set widest_miss = 0
set narrowest_pass = 1
set narrowest_edge = 1
set rise_sum = 0
set rise_count = 0
set coarse = 1
set w = 30
set running = 1
while $running eq 1
  alterparam wns=$w
  reset
  let tstop = ($w + 150) * 1e-9
  tran 0.1n $&tstop
  let er = -1
  let ew = -1
  let er2 = -1
  meas tran xw trig v(x1.xor) val=$half rise=1 targ v(x1.xor) val=$half fall=1 > /dev/null
  meas tran xr when v(x1.xor)=$half rise=1 > /dev/null
  meas tran emax max v(edge) > /dev/null
  meas tran er when v(edge)=$half rise=1 > /dev/null
  meas tran ew trig v(edge) val=$half rise=1 targ v(edge) val=$half fall=1 > /dev/null
  meas tran er2 when v(edge)=$half rise=2 > /dev/null
  let eend = v(edge)[length(v(edge)) - 1]
  if emax lt $low
    if xw gt $widest_miss
      set widest_miss = "$&xw"
    end
  else
    if emax lt $high
      echo "edge_threshold: partial EDGE for $w ns"
      set faults = 1
    end
    if ew le 0
      echo "edge_threshold: EDGE for $w ns did not fall"
      set faults = 1
    end
    if er2 gt 0
      echo "edge_threshold: EDGE rose twice for $w ns"
      set faults = 1
    end
    if eend gt $low
      echo "edge_threshold: EDGE stuck high after $w ns"
      set faults = 1
    end
    if xw lt $narrowest_pass
      set narrowest_pass = "$&xw"
    end
    if ew gt 0
      if ew lt $narrowest_edge
        set narrowest_edge = "$&ew"
      end
    end
    if $coarse eq 1
      let sum = $rise_sum + er - xr
      set rise_sum = "$&sum"
      let count = $rise_count + 1
      set rise_count = "$&count"
    end
  end
  if $coarse eq 1
    let next = $w + 5
    if next gt 90
      set coarse = 0
      let next = 40
    end
  else
    let next = $w + 0.5
    if next gt 56.25
      set running = 0
    end
  end
  set w = "$&next"
end

* threshold between the widest pulse that gave no EDGE and the narrowest that did
let miss = $widest_miss
let pass = $narrowest_pass
let gap = pass - miss
if miss eq 0
  echo "edge_threshold: a 30 ns pulse already gave EDGE"
  set faults = 1
end
if pass eq 1
  echo "edge_threshold: no pulse up to 90 ns gave EDGE"
  set faults = 1
end
if $faults eq 0
  if gap le 0
    echo "edge_threshold: a narrower pulse passed than one that was stopped"
  else
    if gap gt 1e-9
      echo "edge_threshold: the threshold lies outside the 40 to 56 ns fine steps"
    else
      let threshold_ns = 1e9 * (miss + pass) / 2
      let edge_delay_ns = 1e9 * $rise_sum / $rise_count
      let narrowest_edge_ns = 1e9 * $narrowest_edge
      echo "threshold_ns = $&threshold_ns"
      echo "edge_delay_ns = $&edge_delay_ns"
      echo "narrowest_edge_ns = $&narrowest_edge_ns"
      if $delay gt 0
        let threshold_share_pct = 100 * threshold_ns / $delay
        echo "threshold_share_pct = $&threshold_share_pct"
      end
    end
  end
end

* ENABLE released at 0 to 140 ns into a 100 ns XOR pulse at 20 ns, or (case -1) glitched low
* for 1 ns 70 ns into it: EDGE is a whole pulse or none, and rises once
alterparam wns=100
alterparam tb=20e-9
set runts = 0
set release_narrowest = 1
foreach case 0 25 40 55 60 70 80 100 115 118 121 125 130 140 -1
  if $case lt 0
    alterparam ten=0
    alterparam tgl=90e-9
  else
    let tr = $case * 1e-9
    alterparam ten=$&tr
    alterparam tgl=1
  end
  reset
  tran 0.05n 300n
  let ew = -1
  let er2 = -1
  meas tran emax max v(edge) > /dev/null
  meas tran ew trig v(edge) val=$half rise=1 targ v(edge) val=$half fall=1 > /dev/null
  meas tran er2 when v(edge)=$half rise=2 > /dev/null
  if emax gt $low
    if emax lt $high
      echo "edge_threshold: partial EDGE with ENABLE case $case"
      let runts = $runts + 1
      set runts = "$&runts"
    else
      if er2 gt 0
        echo "edge_threshold: EDGE rose twice with ENABLE case $case"
        let runts = $runts + 1
        set runts = "$&runts"
      end
      if ew gt 0
        if ew lt $release_narrowest
          set release_narrowest = "$&ew"
        end
      end
    end
  end
end
alterparam tgl=1
echo "release_runts = $runts"
let release_narrowest_edge_ns = 1e9 * $release_narrowest
echo "release_narrowest_edge_ns = $&release_narrowest_edge_ns"
.endc
.end
