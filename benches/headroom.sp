* headroom: cascode, Vbc and Vce margins of the input side, ranges clamped
* ------------------------------------------------------------------------------
* headroom.sp    input-side headroom with every range clamped
* ------------------------------------------------------------------------------

.include $ROOT/circuits/qie_bias.sp
.include $ROOT/circuits/qie_ota.sp
.include $ROOT/circuits/qie_split.sp
.option method=gear reltol=1e-4

* ==============================================================================
* Supplies and references
* ==============================================================================
* Supplies, references and bias ramp up from zero between 20 ns and 120 ns
* with pd high, and pd is released at 1 us.

vvdd   vdd      0 pwl(0 0 20n 0 120n {vdd})
vpd    pd       0 pwl(0 0 20n 0 120n {vdd} 1u {vdd} 1.002u 0)
vpdb   pd_b     0 pwl(0 0 1u 0 1.002u {vdd})
vvcm   vcm_src  0 pwl(0 0 20n 0 120n 0.30)
rvcm   vcm_src  vcm 1k
vvthr  vthr_src 0 pwl(0 0 20n 0 120n 1.85)
rvthr  vthr_src vthr 1k
vvrst  vrst     0 pwl(0 0 20n 0 120n 2.45)
ibias  0        ibias pwl(0 0 20n 0 120n 5u)
rbias  ibias    0 10Meg
vbuf   ibb      0 pwl(0 0 20n 0 120n {vdd-1})

* ==============================================================================
* Sense mirror
* ==============================================================================
* 30 nA up with the supplies, 36 uA from 9.1 us with a 5 ns edge, once the
* input loop has settled from its discharged zero capacitor

isense in       0 pwl(0 0 120n 30n 9.1u 30n 9.105u 36u)
rmirror in      0 10Meg
cmirror in      0 2p

* ==============================================================================
* Range buses
* ==============================================================================
* 10 MOhm to vrst holds each bus while the clamps are parked in power-down.
* After the release a 24 uA sink on every bus pulls it below the clamp floor,
* so every range is clamped at both input currents.

rhold1 bus1     vrst 10Meg
rhold2 bus2     vrst 10Meg
rhold3 bus3     vrst 10Meg
rhold4 bus4     vrst 10Meg
isink1 bus1     0 pwl(0 0 1.1u 0 1.3u 24u)
isink2 bus2     0 pwl(0 0 1.1u 0 1.3u 24u)
isink3 bus3     0 pwl(0 0 1.1u 0 1.3u 24u)
isink4 bus4     0 pwl(0 0 1.1u 0 1.3u 24u)

* ==============================================================================
* Input side
* ==============================================================================

xbias  ibias vcm vthr in vcas vclamp vlo vf ib_ota ibb pd pd_b start vdd 0 qie_bias
xota   in vcm base vlo vf vcas ib_ota ibias start pd pd_b vdd 0 qie_ota
xsplit in base vcas vclamp bus1 bus2 bus3 bus4 vdd 0 qie_split

* ==============================================================================
* Vdsat copies of the cascodes
* ==============================================================================
* The extracted core is renumbered and split into 1u/1u fingers, so its
* devices cannot be probed. One finger of the same size per range has its
* terminals follow the core's nodes through voltage-controlled sources, so
* it takes no current from the core, and gives the model's vdss there.

eg1    g1      0 xsplit.vcg 0 1
ed1    d1      0 bus1 0 1
es1    s1      0 xsplit.c1 0 1
xcopy1 d1 g1 s1 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

eg2    g2      0 xsplit.vcg 0 1
ed2    d2      0 bus2 0 1
es2    s2      0 xsplit.c2 0 1
xcopy2 d2 g2 s2 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

eg3    g3      0 xsplit.vcg 0 1
ed3    d3      0 bus3 0 1
es3    s3      0 xsplit.c3 0 1
xcopy3 d3 g3 s3 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

eg4    g4      0 xsplit.vcg 0 1
ed4    d4      0 bus4 0 1
es4    s4      0 xsplit.c4 0 1
xcopy4 d4 g4 s4 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ==============================================================================
* Margins at 30 nA (9.0 us) and 36 uA (10.5 us)
* ==============================================================================
* Vds is taken from each bus to its collector node and Vdsat from the copy of
* its cascode. Vbc is taken from the shared base to each range's collector,
* and Vce from each collector to the emitters of its range.

.control
set num_threads=1
save v(base) v(in) v(vcas) v(vclamp) v(bus1) v(bus2) v(bus3) v(bus4)
+ v(xsplit.c1) v(xsplit.c2) v(xsplit.c3) v(xsplit.c4) v(xsplit.vcg)
+ v(xsplit.e1) v(xsplit.e27) v(xsplit.e28) v(xsplit.e36) v(xsplit.e37)
+ v(xsplit.e39) v(xsplit.e40)
+ @n.xcopy1.nsg13_hv_nmos[vdss] @n.xcopy2.nsg13_hv_nmos[vdss]
+ @n.xcopy3.nsg13_hv_nmos[vdss] @n.xcopy4.nsg13_hv_nmos[vdss]
tran 2n 10.5u

* The emitters of a range differ only by their resistor mismatch, so the
* first and last unit of each range stand for it.
foreach range 1 2 3 4
  let vbc$range = v(base) - v(xsplit.c$range)
  let vds$range = v(bus$range) - v(xsplit.c$range)
end
let vce_1 = v(xsplit.c1) - v(xsplit.e1)
let vce_27 = v(xsplit.c1) - v(xsplit.e27)
let vce_28 = v(xsplit.c2) - v(xsplit.e28)
let vce_36 = v(xsplit.c2) - v(xsplit.e36)
let vce_37 = v(xsplit.c3) - v(xsplit.e37)
let vce_39 = v(xsplit.c3) - v(xsplit.e39)
let vce_40 = v(xsplit.c4) - v(xsplit.e40)
let cascode_margin_mv = 1e6
let vbc_max_mv = -1e6
let vce_max_v = -1e6
let floor_min_v = 1e6
let margin_lo = 1e6
let margin_hi = 1e6
foreach when 9.0u 10.5u
  foreach range 1 2 3 4
    meas tran vds find vds$range at=$when
    meas tran vdss find @n.xcopy{$range}.nsg13_hv_nmos[vdss] at=$when
    if 1000*(vds - vdss) < cascode_margin_mv
      let cascode_margin_mv = 1000*(vds - vdss)
    end
    if $when = 9.0u
      if 1000*(vds - vdss) < margin_lo
        let margin_lo = 1000*(vds - vdss)
      end
    else
      if 1000*(vds - vdss) < margin_hi
        let margin_hi = 1000*(vds - vdss)
      end
    end
    meas tran vbc find vbc$range at=$when
    if 1000*vbc > vbc_max_mv
      let vbc_max_mv = 1000*vbc
    end
    meas tran vbus find v(bus$range) at=$when
    if vbus < floor_min_v
      let floor_min_v = vbus
    end
  end
  foreach unit 1 27 28 36 37 39 40
    meas tran vce find vce_$unit at=$when
    if vce > vce_max_v
      let vce_max_v = vce
    end
  end
end
meas tran base_lo find v(base) at=9.0u
meas tran base_hi find v(base) at=10.5u
meas tran in_lo find v(in) at=9.0u
meas tran in_hi find v(in) at=10.5u
meas tran vcg_lo find v(xsplit.vcg) at=9.0u
meas tran vcg_hi find v(xsplit.vcg) at=10.5u
echo
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "cascode_margin_30n_mv = $&margin_lo"
echo "cascode_margin_36u_mv = $&margin_hi"
echo "vbc_max_mv = $&vbc_max_mv"
echo "vce_max_v = $&vce_max_v"
echo "floor_min_v = $&floor_min_v"
echo "base_30n_v = $&base_lo"
echo "base_36u_v = $&base_hi"
echo "vcg_30n_v = $&vcg_lo"
echo "vcg_36u_v = $&vcg_hi"
.endc
.end
