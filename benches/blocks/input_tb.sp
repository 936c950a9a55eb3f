* input_tb.sp    input node recovery after full-scale steps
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
* 30 nA, up to 36 uA at 10 us, back to 30 nA at 12 us
iin    in     0      pwl(0 30n 10u 30n 10.005u 36u 12u 36u 12.005u 30n)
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
save v(in) v(vcm) v(base) i(vvdd)
tran 1n 14u 0 2n

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let err = v(in) - v(vcm)
meas tran m_wake        find err at=9.9u
meas tran m_rise_hi     max err from=10.305u to=11.5u
meas tran m_rise_lo     min err from=10.305u to=11.5u
meas tran m_fall_hi     max err from=12.305u to=13.5u
meas tran m_fall_lo     min err from=12.305u to=13.5u
meas tran err_rise_pk   min err from=10u to=10.3u
meas tran err_fall_pk   max err from=12u to=12.3u
meas tran base_lo       avg v(base) from=9.8u to=9.95u
meas tran base_hi       avg v(base) from=11.8u to=11.95u
meas tran idd_off       avg i(vvdd) from=0.6u to=0.95u
meas tran idd_lo        avg i(vvdd) from=9.5u to=9.95u
meas tran idd_hi        avg i(vvdd) from=11.5u to=11.95u
let err_wake_mv = 1000*m_wake
let err_rise_mv = 1000*max(abs(m_rise_hi), abs(m_rise_lo))
let err_fall_mv = 1000*max(abs(m_fall_hi), abs(m_fall_lo))
let err_rise_pk_mv = 1000*err_rise_pk
let err_fall_pk_mv = 1000*err_fall_pk
let base_swing_mv = 1000*(base_hi - base_lo)
let idd_pd_ua = -1e6*idd_off
let idd_30n_ua = -1e6*idd_lo
let idd_36u_ua = -1e6*idd_hi
echo "err_wake_mv = $&err_wake_mv"
echo "err_rise_mv = $&err_rise_mv"
echo "err_fall_mv = $&err_fall_mv"
echo "err_rise_peak_mv = $&err_rise_pk_mv"
echo "err_fall_peak_mv = $&err_fall_pk_mv"
echo "base_swing_mv = $&base_swing_mv"
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_30n_ua = $&idd_30n_ua"
echo "idd_36u_ua = $&idd_36u_ua"
.endc
.end
