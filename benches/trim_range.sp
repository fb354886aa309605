delay line trim range in test mode
.include $ROOT/circuits/delay_line.spice
.param code=16

* supply, reference and the macro's bias cell (the comparator lines tied to VDD)
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
iref vlogic iref {iref}
ciref iref 0 1p
xbias iref bip bin vcm ibl ibu ib vdd 0 bias
vibl vdd ibl 0
vibu vdd ibu 0
cib ib 0 50f

* trim and test pins
vt0 trim0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
rt0 trim0s trim0 1k
rt1 trim1s trim1 1k
rt2 trim2s trim2 1k
rt3 trim3s trim3 1k
rt4 trim4s trim4 1k
vtest tests 0 {vdd}
rtest tests test 1k
vin ins 0 0
rin ins in 1k

* tester drive at 1 MHz
vtin tins 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)
rtin tins tin 1k

xdut in test tin trim0 trim1 trim2 trim3 trim4 out tout ib ios vdd 0 delay_line

* loads
cout out 0 20f
xpl1 ol1 out vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnl1 ol1 out 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.08p ad=0.08p ps=1.3u pd=1.3u
xpl2 ol2 out vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnl2 ol2 out 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.08p ad=0.08p ps=1.3u pd=1.3u
ctout tout 0 50f
xnos ios ios 0 0 sg13_lv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

.save v(vdd) v(tin) v(tout)

.control
set num_threads=1
set missed = 0
foreach c 31 0
  alterparam code=$c
  reset
  tran 1n 6.2u
  let half = v(vdd)[0]/2
  let rise = 0
  let fall = 0
  foreach k 2100 3100 4100 5100
    let tk = $k*1e-9 - 50e-9
    let dr = 0
    meas tran dr TRIG v(tin) VAL=$&half RISE=1 TD=$&tk TARG v(tout) VAL=$&half RISE=1 TD=$&tk > /dev/null
    let rise = rise + dr/4
    if dr <= 0
      set missed = 1
    end
    let tk = tk + 500e-9
    let df = 0
    meas tran df TRIG v(tin) VAL=$&half FALL=1 TD=$&tk TARG v(tout) VAL=$&half FALL=1 TD=$&tk > /dev/null
    let fall = fall + df/4
    if df <= 0
      set missed = 1
    end
  end
  let slow = rise
  let fast = fall
  if fall > rise
    let slow = fall
    let fast = rise
  end
  let slow_ns = slow*1e9
  let fast_ns = fast*1e9
  if $c = 31
    set shortest = "$&slow_ns"
  else
    set longest = "$&fast_ns"
  end
end

* vectors live in each run's plot, so the results are carried in variables
* a missed edge prints nothing, so the rows report no value
if $missed = 0
  echo shortest_ns = $shortest
  echo longest_ns = $longest
end
.endc
.end
