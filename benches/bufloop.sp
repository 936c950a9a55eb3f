buffer loop gain with a Tian probe
* ---------------------------------------------------------------
* bufloop.sp    loop gain of the mantissa buffer
* ---------------------------------------------------------------
.include $ROOT/circuits/qie_buf.sp
.option method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supplies, bias and input
* ---------------------------------------------------------------
vsup   vdd    0      {vdd}
vpd    pd     0      0
vpdb   pd_b   0      {vdd}
ibias  ib_buf 0      5u

* held cap behind the mux bus
vin    src    0      1.95
rsrc   src    inp    1meg
xch    inp    0      cap_cmim w=33.4u l=33.4u

* ---------------------------------------------------------------
* Buffer with the loop opened at the inverting gate
* ---------------------------------------------------------------
xbuf   inp    fb     out    ib_buf pd pd_b vdd 0 qie_buf
xcadc  out    0      cap_cmim w=36.5u l=36.5u

* Tian probe, series voltage and shunt current injection
vinj   fb     out    dc 0 ac 1
iinj   0      out    dc 0 ac 0

.control
set num_threads=1
let pm_min  = 1000
let ugf_min = 1e12
foreach level 1.45 1.95 2.45
  alter vin dc = $level
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 50 1k 1g
  let tv = -v(out)/v(fb)
  set vplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 1k 1g
  let ix = -i(vinj)
  let ti = (1 - ix)/ix
  let tv2 = {$vplot}.tv
  let tloop = (tv2*ti - 1)/(tv2 + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac ugf_lvl when tdb=0
  meas ac ph_lvl find tph when tdb=0
  let pm_lvl = 180 + ph_lvl
  let a0_lvl = tdb[0]
  echo "level $level pm $&pm_lvl ugf $&ugf_lvl a0_db $&a0_lvl"
  if pm_lvl < pm_min
    let pm_min = pm_lvl
  end
  if ugf_lvl < ugf_min
    let ugf_min = ugf_lvl
  end
end
echo "pm_deg = $&pm_min"
echo "ugf_hz = $&ugf_min"
.endc
.end
