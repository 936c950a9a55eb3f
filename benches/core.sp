* core: range currents of the splitter core against the 27:9:3:1 weights
* ------------------------------------------------------------------------------
* core.sp    splitter core shares over the input range
* ------------------------------------------------------------------------------

.include $ROOT/circuits/qie_bias.sp
.option reltol=1e-4

* ==============================================================================
* Supplies and references
* ==============================================================================

vvdd   vdd      0 {vdd}
vpd    pd       0 0
vpdb   pd_b     0 {vdd}
vvcm   vcm_src  0 0.30
rvcm   vcm_src  vcm 1k
vvthr  vthr_src 0 1.85
rvthr  vthr_src vthr 1k
ibias  0        ibias 5u
rbias  ibias    0 10Meg
vota   ibo      0 {vdd-1}
vbuf   ibb      0 {vdd-1}

* ==============================================================================
* Cascode and clamp levels
* ==============================================================================
* qie_bias sets vcas and vclamp at every corner, as in the channel, because
* vcas moves from 2.05 V (fast) to 2.44 V (slow) and no one level suits
* all three. Its own 60 nA sink goes to a node of its own, so that it is not
* counted as emitter current.

vsink  insink   0 0.30
xbias  ibias vcm vthr insink vcas vclamp vlo vf ibo ibb pd pd_b start vdd 0 qie_bias

* ==============================================================================
* Core
* ==============================================================================
* Emitters held at vcm and buses at the bank mid level, each through a
* source that reads its current. The base is swept.

vin    in       0 0.30
vbase  base     0 0.8
vb1    bus1     0 2.1
vb2    bus2     0 2.1
vb3    bus3     0 2.1
vb4    bus4     0 2.1

xsplit in base vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split

.control
set num_threads=1

* ==============================================================================
* Base sweep
* ==============================================================================
* 30 nA lies at 0.56 V at the fast corner and 36 uA at 1.39 V at the slow
* one. The 1 mV step moves the current by at most 5% a point (slow, -40 C).

set wr_singlescale
set wr_vecnames
save i(vin) i(vb1) i(vb2) i(vb3) i(vb4)
dc vbase 0.4 1.6 1m
wrdata core.dat i(vin) i(vb1) i(vb2) i(vb3) i(vb4)
.endc
.end
