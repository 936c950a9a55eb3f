* ---------------------------------------------------------------
* bias_release_tb.sp    input side through power-down and release
* ---------------------------------------------------------------
.option method=gear reltol=1e-4
.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp

* ---------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------
* Up with pd high, released at 2 us, asleep again from 10 us to 11 us
vvdd   vdd    0      pwl(0 0 0.5u {vdd})
vpd    pd     0      pwl(0 0 0.5u {vdd} 2u {vdd} 2.002u 0 10u 0 10.002u {vdd} 11u {vdd} 11.002u 0)
vpdb   pd_b   0      pwl(0 0 2u 0 2.002u {vdd} 10u {vdd} 10.002u 0 11u 0 11.002u {vdd})
vcmx   vcmx   0      pwl(0 0 0.5u 0.30)
rcm    vcmx   vcm    1k
vthx   vthx   0      pwl(0 0 0.5u 1.85)
rth    vthx   vthr   1k
ibi    0      ibias  pwl(0 0 0.5u 5u)
rbi    ibias  0      10meg
vbuf   ibb    0      pwl(0 0 0.5u {vdd-1})

* bus nodes held at the bank mid level
vb1    bus1   0      pwl(0 0 0.5u 2.1)
vb2    bus2   0      pwl(0 0 0.5u 2.1)
vb3    bus3   0      pwl(0 0 0.5u 2.1)
vb4    bus4   0      pwl(0 0 0.5u 2.1)

* ---------------------------------------------------------------
* Sense mirror model
* ---------------------------------------------------------------
iin    in     0      pwl(0 0 0.5u 30n)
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
save i(vvdd) v(vcas) v(xsplit.vcg) v(xsplit.c1) v(xsplit.c4) v(base) v(in)
+ v(vclamp) v(vlo) v(vf)
tran 2n 15u

* ---------------------------------------------------------------
* Power-down current and levels
* ---------------------------------------------------------------
* From vdd, for the three blocks together: after the first ramp and
* after a stretch of operation.
meas tran pd1 avg i(vvdd) from=1.5u to=2u
meas tran pd2 avg i(vvdd) from=10.5u to=11u
let pd_first_na = -1e9*pd1
let pd_again_na = -1e9*pd2
meas tran vcas_pd find v(vcas) at=10.9u
meas tran c1_pd find v(xsplit.c1) at=10.9u
meas tran base_pd find v(base) at=10.9u
let c1_reverse_pd_v = c1_pd - base_pd
echo "pd_first_na = $&pd_first_na"
echo "pd_again_na = $&pd_again_na"
echo "vcas_pd_v = $&vcas_pd"
echo "c1_reverse_pd_v = $&c1_reverse_pd_v"

* ---------------------------------------------------------------
* Levels after each release
* ---------------------------------------------------------------
* The first release starts with the zero capacitor discharged and needs
* about 7 us. The second must come back to the levels before it, and its
* settling time is taken where c1 last enters a 5 mV band around them.
foreach when 9.9u 14.9u
  meas tran vcas_at find v(vcas) at=$when
  meas tran vcg_at find v(xsplit.vcg) at=$when
  meas tran c1_at find v(xsplit.c1) at=$when
  meas tran base_at find v(base) at=$when
  meas tran in_at find v(in) at=$when
  echo "levels at $when: vcas_v = $&vcas_at, vcg_v = $&vcg_at, c1_v = $&c1_at, base_v = $&base_at, in_v = $&in_at"
end
meas tran c1_first find v(xsplit.c1) at=9.9u
let c1_err = abs(v(xsplit.c1) - c1_first)
meas tran c1_late when c1_err=5m fall=last from=11u to=14.9u
let c1_settle_us = (c1_late - 11u)*1e6
let c1_repeat_mv = 1000*abs(c1_at - c1_first)
echo "c1_settle_us = $&c1_settle_us"
echo "c1_repeat_mv = $&c1_repeat_mv"
.endc
.end
