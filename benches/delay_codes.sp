delay line across trim codes
.include $ROOT/circuits/delay_line.spice
.option method=gear reltol=1e-4
.param code=16

* supply and reference sink
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
iref vlogic nref {0.5*iref}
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

* comparator output at 2 MHz
vin insrc 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
rin insrc in 1k

xdut in test tin trim0 trim1 trim2 trim3 trim4 out tout ib ios vdd 0 delay_line

* loads
cout out 0 20f
xpl1 ol1 out vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnl1 ol1 out 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.08p ad=0.08p ps=1.3u pd=1.3u
xpl2 ol2 out vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnl2 ol2 out 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.08p ad=0.08p ps=1.3u pd=1.3u
ctout tout 0 50f
vios ios iosd 0
xnos iosd iosd 0 0 sg13_lv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

.save v(vdd) v(in) v(out) i(vdd) i(vios)

.control
set num_threads=1
set missed = 0
foreach c 0 8 16 24 31
  alterparam code=$c
  reset
  tran 1n 3.4u
  let half = v(vdd)[0]/2
  let rise = 0
  let fall = 0
  foreach k 1100 1600 2100 2600
    let tk = $k*1e-9 - 50e-9
    let dr = 0
    meas tran dr TRIG v(in) VAL=$&half RISE=1 TD=$&tk TARG v(out) VAL=$&half RISE=1 TD=$&tk > /dev/null
    let rise = rise + dr/4
    if dr <= 0
      set missed = 1
    end
  end
  foreach k 1350 1850 2350 2850
    let tk = $k*1e-9 - 50e-9
    let df = 0
    meas tran df TRIG v(in) VAL=$&half FALL=1 TD=$&tk TARG v(out) VAL=$&half FALL=1 TD=$&tk > /dev/null
    let fall = fall + df/4
    if df <= 0
      set missed = 1
    end
  end
  let rise_ns = rise*1e9
  let fall_ns = fall*1e9
  if $missed = 0
    echo rise_ns_$c = $&rise_ns
    echo fall_ns_$c = $&fall_ns
  end
  if $c = 16
    meas tran iavg AVG i(vdd) FROM=1.1u TO=3.1u > /dev/null
    meas tran iosavg AVG i(vios) FROM=1.1u TO=3.1u > /dev/null
    let idd_ua = -iavg*1e6
    let ios_na = iosavg*1e9
    echo idd_ua = $&idd_ua
    echo ios_na = $&ios_na
  end
end
.endc
.end
