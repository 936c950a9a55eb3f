* loop.sp    phase margin of the input loop
.option method=gear reltol=1e-4
* Sparse: with KLU the operating point of the planted shorted zero resistor
* failed at the slow corner
.option sparse
.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
vvdd   vdd    0      {vdd}
vpd    pd     0      0
vpdb   pd_b   0      {vdd}
vcmx   vcmx   0      0.30
rcm    vcmx   vcm    1k
vthx   vthx   0      1.85
rth    vthx   vthr   1k
ibi    0      ibias  5u
rbi    ibias  0      10meg
vbuf   ibb    0      {vdd-1}

* bus nodes held at the bank mid level
vb1    bus1   0      2.1
vb2    bus2   0      2.1
vb3    bus3   0      2.1
vb4    bus4   0      2.1

* ---------------------------------------------------------------
* Sense mirror model
* ---------------------------------------------------------------
iin    in     0      30n
rin    in     0      10meg
cin    in     0      2p

* ---------------------------------------------------------------
* Blocks and loop break at the base
* ---------------------------------------------------------------
* The OTA output drives the base through a 1 GH choke that closes
* the loop at DC and opens it for the .ac probe.
xbias  ibias vcm vthr in vcas vclamp vlo vf ib_ota ibb pd pd_b start vdd 0 qie_bias
xota   in vcm bo vlo vf vcas ib_ota ibias start pd pd_b vdd 0 qie_ota
xsplit in bs vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split
lbrk   bo     bs     1g
cbrk   bs     vac    1
vac    vac    0      dc 0 ac 1

.control
set num_threads=1
* ---------------------------------------------------------------
* Three input levels
* ---------------------------------------------------------------
foreach level 30n 10u 36u
  alter iin dc=$level
  op
  ac dec 20 1 1g
  let t = -v(bo)/v(bs)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let pm = 180 + phu
  if $level eq 30n
    set pm_30n = $&pm
    set ugf_30n = $&ugf
  end
  if $level eq 10u
    set ugf_10u = $&ugf
  end
  if $level eq 36u
    set pm_36u = $&pm
    set ugf_36u = $&ugf
  end
end

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let pm_deg = $pm_30n
if $pm_36u < $pm_30n
  let pm_deg = $pm_36u
end
let ugf_30n_mhz = $ugf_30n/1e6
let ugf_10u_mhz = $ugf_10u/1e6
let ugf_36u_mhz = $ugf_36u/1e6
echo "pm_30n_deg = $pm_30n"
echo "pm_36u_deg = $pm_36u"
echo "ugf_30n_mhz = $&ugf_30n_mhz"
echo "ugf_10u_mhz = $&ugf_10u_mhz"
echo "ugf_36u_mhz = $&ugf_36u_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
