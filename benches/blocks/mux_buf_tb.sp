mux and buffer settling into the ADC sampling cap
* ---------------------------------------------------------------
* mux_buf_tb.sp    mux and buffer into the 2 pF ADC
* ---------------------------------------------------------------
.include $ROOT/circuits/qie_mux.sp
.include $ROOT/circuits/qie_buf.sp
.option method=gear reltol=1e-4

* ---------------------------------------------------------------
* Bench drivers
* ---------------------------------------------------------------
* hv inverter pair giving a signal and its complement with real edges
.subckt drive in out out_b vdrv vss
xpa    out_b  in     vdrv   vdrv sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna    out_b  in     vss    vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb    out    out_b  vdrv   vdrv sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb    out    out_b  vss    vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drive

* ---------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------
vsup   vdd    0      {vdd}
vdrv   vdrv   0      {vdd}
vref   vrsts  0      2.45
rref   vrsts  vrst   200
cref   vrst   0      10p
* 5 uA bias sink, off under power-down as in the bias block
ibias  ib_buf 0      pulse(5u 0 4.1u 2n 2n 1u 10u)

* ---------------------------------------------------------------
* Sequence, one frame a selected held cap
* ---------------------------------------------------------------
* The gate closes half a state into state 3 and opens half a state into
* state 8, valid is high in states 4 to 7. The ADC short opens 5 ns before
* valid rises and closes 5 ns after it falls, so that out is never shorted
* through both switches.
.param gate  = 310.5n
.param track = 248n
.param dark  = 258n

vpre   pre_s  0      pulse({vdd} 0 185.5n 2n 2n 810.5n 1u)
vsel0  sel0_s 0      pulse(0 {vdd} 218.75n 2n 2n {gate} 10u)
vsel3  sel3_s 0      pulse(0 {vdd} 1218.75n 2n 2n {gate} 10u)
vsel4  sel4_s 0      pulse(0 {vdd} 2218.75n 2n 2n {gate} 10u)
vsel7  sel7_s 0      pulse(0 {vdd} 3218.75n 2n 2n {gate} 10u)
vval   val_s  0      pulse(0 {vdd} 250n  2n 2n {track} 1u)
vdis   dis_s  0      pulse({vdd} 0 245n  2n 2n {dark} 1u)
vpds   pd_s   0      pulse(0 {vdd} 4.1u  2n 2n 1u 10u)

xdpre  pre_s  pre    pre_b  vdrv 0 drive
xd0    sel0_s m0     m0_b   vdrv 0 drive
xd3    sel3_s m3     m3_b   vdrv 0 drive
xd4    sel4_s m4     m4_b   vdrv 0 drive
xd7    sel7_s m7     m7_b   vdrv 0 drive
xdval  val_s  val    val_b  vdrv 0 drive
xddis  dis_s  dis    dis_b  vdrv 0 drive
xdpd   pd_s   pd     pd_b   vdrv 0 drive

* unused gates held open
vm1    m1     0      0
vm1b   m1_b   0      {vdd}
vm2    m2     0      0
vm2b   m2_b   0      {vdd}
vm5    m5     0      0
vm5b   m5_b   0      {vdd}
vm6    m6     0      0
vm6b   m6_b   0      {vdd}

* ---------------------------------------------------------------
* Held banks
* ---------------------------------------------------------------
xh1a   h1a    0      cap_cmim w=32.93u l=32.93u
xh1b   h1b    0      cap_cmim w=32.93u l=32.93u
xh2a   h2a    0      cap_cmim w=32.93u l=32.93u
xh2b   h2b    0      cap_cmim w=32.93u l=32.93u
xh3a   h3a    0      cap_cmim w=32.93u l=32.93u
xh3b   h3b    0      cap_cmim w=32.93u l=32.93u
xh4a   h4a    0      cap_cmim w=32.93u l=32.93u
xh4b   h4b    0      cap_cmim w=32.93u l=32.93u

* Held levels are set through 10 GOhm, because a cap behind open gates
* has no DC path and the operating point fails. They move a few uV
* between the sample and the settled reference.
vlev1  lev1   0      1.50
vlev2  lev2   0      1.90
vlev3  lev3   0      2.40
vlev4  lev4   0      2.45
vlev0  lev0   0      2.00
rh1a   h1a    lev1   10g
rh2b   h2b    lev2   10g
rh3a   h3a    lev3   10g
rh4b   h4b    lev4   10g
rh1b   h1b    lev0   10g
rh2a   h2a    lev0   10g
rh3b   h3b    lev0   10g
rh4a   h4a    lev0   10g

* ---------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------
xmux   h1a h1b h2a h2b h3a h3b h4a h4b m0 m0_b m1 m1_b m2 m2_b m3 m3_b
+      m4 m4_b m5 m5_b m6 m6_b m7 m7_b pre_b vrst mbus vdd 0 qie_mux
xbuf   mbus   out    out    ib_buf pd pd_b vdd 0 qie_buf

* ---------------------------------------------------------------
* ADC sampling model
* ---------------------------------------------------------------
xsn    out    val    adc    0    sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp    out    val_b  adc    vdd  sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xsd    adc    dis    0      0    sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcadc  adc    0      cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save v(out) v(adc) v(mbus) v(h1a) v(h2b) v(h3a) v(h4b) i(vsup) i(vref)

* ---------------------------------------------------------------
* Read-out as sequenced
* ---------------------------------------------------------------
tran 0.2n 4.6u
set sequenced = $curplot

* ---------------------------------------------------------------
* Settled reference
* ---------------------------------------------------------------
* The same frames with valid and the gate held to the end of state 13,
* as the first build sequenced them. The ADC level 374 ns after the
* sample instant is the settled level, and its change over the last
* 200 ns shows how far it is from settled itself.
alterparam gate  = 685.5n
alterparam track = 623n
alterparam dark  = 633n
reset
tran 0.2n 4.6u
let final = vector(4)
let drift = vector(4)
foreach frame 0 1 2 3
  let tf = $frame*1u + 872n
  let tg = tf - 200n
  meas tran af find v(adc) at=$&tf
  meas tran ag find v(adc) at=$&tg
  let final[$frame] = af
  let drift[$frame] = af - ag
end
set reference = $curplot
setplot $sequenced

* ---------------------------------------------------------------
* Samples
* ---------------------------------------------------------------
* Each sample is read 2 ns before valid starts to fall, as the channel's
* measurements read out.
let vh    = vector(4)
let vbus  = vector(4)
let vadc  = vector(4)
let tset  = vector(4)
let vhe   = vector(4)
let bpre  = vector(4)
let final = {$reference}.final
let drift = {$reference}.drift
foreach frame 0 1 2 3
  if $frame = 0
    set hnode = h1a
  end
  if $frame = 1
    set hnode = h2b
  end
  if $frame = 2
    set hnode = h3a
  end
  if $frame = 3
    set hnode = h4b
  end
  let t0 = $frame*1u
  let tb = t0 + 200n
  let te = t0 + 498n
  let tv = t0 + 250n
  let ts = t0 + 216n
  meas tran hb find v($hnode) at=$&tb
  meas tran he find v($hnode) at=$&te
  meas tran bs find v(mbus) at=$&ts
  meas tran be find v(mbus) at=$&te
  meas tran ae find v(adc) at=$&te
  let lo = final[$frame] - 0.3m
  let hi = final[$frame] + 0.3m
  let tlo = tv
  let thi = tv
  meas tran tlo when v(adc)=$&lo cross=last from=$&tv to=$&te
  meas tran thi when v(adc)=$&hi cross=last from=$&tv to=$&te
  if thi > tlo
    let tup = thi
  else
    let tup = tlo
  end
  let vh[$frame]    = hb
  let vbus[$frame]  = be
  let vadc[$frame]  = ae
  let tset[$frame]  = tup - tv
  let vhe[$frame]   = he
  let bpre[$frame]  = bs
end

* Share gain from the 1.5 and 2.4 V frames; what the gate adds beyond
* sharing with the bus (precharge kick included) is its injection.
let share  = (vhe[2] - vhe[0])/(vh[2] - vh[0])
let inj    = vhe - share*vh - (1 - share)*bpre

* linearity over 1.5, 1.9 and 2.4 V
let gain   = (vadc[2] - vadc[0])/(vh[2] - vh[0])
let line1  = vadc[0] + gain*(vh[1] - vh[0])
let resid_pct = 100*abs(vadc[1] - line1)/0.6

* The reference's own change over its last 200 ns is added, so that the
* figure bounds the settling error from above.
let settle_pct    = 100*vecmax(abs(vadc - final) + abs(drift))/0.6
let drift_pct     = 100*vecmax(abs(drift))/0.6
let settle_ns     = 1e9*vecmax(tset)
let buf_err_mv    = 1e3*vecmax(abs(vadc - vbus))
let inj_mv        = 1e3*vecmax(abs(inj))
let inj_pct       = 100*vecmax(abs(inj))/0.6

meas tran idd_avg avg i(vsup) from=0.1u to=4.0u
meas tran idd_pd  avg i(vsup) from=4.52u to=4.6u
let idd_ua = -1e6*idd_avg
let ipd_na = -1e9*idd_pd

echo "settle_pct = $&settle_pct"
echo "drift_pct = $&drift_pct"
echo "settle_ns = $&settle_ns"
echo "buf_err_mv = $&buf_err_mv"
echo "inj_mv = $&inj_mv"
echo "inj_pct = $&inj_pct"
echo "share_gain = $&share"
echo "gain = $&gain"
echo "resid_pct = $&resid_pct"
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
foreach frame 0 1 2 3
  let held    = vh[$frame]
  let before  = bpre[$frame]
  let sample  = vadc[$frame]
  let settled = final[$frame]
  let error   = 1e3*(vadc[$frame] - final[$frame])
  let tsample = 1e9*tset[$frame]
  let charge  = 1e3*inj[$frame]
  echo "frame $frame held $&held bus $&before adc $&sample settled $&settled error_mv $&error settle_ns $&tsample inj_mv $&charge"
end
.endc
.end
