* pulldown_tb.sp    recovery pull-down at rest, for mismatch runs
.option method=gear reltol=1e-4
.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
vvdd   vdd    0      pwl(0 0 0.5u {vdd})
vpd    pd     0      pwl(0 0 0.5u {vdd} 1u {vdd} 1.005u 0)
vpdb   pd_b   0      pwl(0 0 1u 0 1.005u {vdd})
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
* zero input, then 30 nA from 9 us and 1 uA from 11 us
iin    in     0      pwl(0 0 9u 0 9.005u 30n 11u 30n 11.005u 1u)
rin    in     0      10meg
cin    in     0      2p

* ---------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------
xbias  ibias vcm vthr in vcas vclamp vlo vf ib_ota ibb pd pd_b start vdd 0 qie_bias
xota   in vcm base vlo vf vcas ib_ota ibias start pd pd_b vdd 0 qie_ota
xsplit in base vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split

.control
set num_threads=1
save v(in) v(xota.ks) @n.xota.xmks.nsg13_hv_nmos[ids] @n.xota.xmcl.nsg13_hv_nmos[ids]
tran 2n 13u 0 4n

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let ipd = @n.xota.xmks.nsg13_hv_nmos[ids]
let icl = @n.xota.xmcl.nsg13_hv_nmos[ids]
meas tran ipd_max   max ipd   from=8u to=13u
meas tran icl_max   max icl   from=8u to=13u
meas tran ks_max    max v(xota.ks) from=8u to=13u
meas tran ein       avg v(in) from=12u to=13u
let ipd_max_pa   = 1e12*ipd_max
let icl_max_na   = 1e9*icl_max
let ks_max_mv    = 1000*ks_max
let ein_mv       = 1000*(ein - 0.3)
echo "pulldown_max_pa = $&ipd_max_pa"
echo "clamp_max_na = $&icl_max_na"
echo "ks_max_mv = $&ks_max_mv"
echo "in_offset_mv = $&ein_mv"
.endc
.end
