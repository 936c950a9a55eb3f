* ---------------------------------------------------------------
* qie_ota.sp    input OTA driving the splitter common base
* ---------------------------------------------------------------

.subckt qie_ota in vcm base vlo vf vcas ib_ota ibias start cold pd pd_b vdd vss

* ---------------------------------------------------------------
* Bias
* ---------------------------------------------------------------
* 4u/2u PMOS and NMOS units give 5 uA copies of ib_ota. The 8u-long
* power-down devices let the bias collapse over tens of ns, after the
* output switches have opened.
xmpb   ib_ota ib_ota vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmpoff ib_ota pd_b   vdd    vdd sg13_hv_pmos w=1u   l=8u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpn   nb     ib_ota vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmnb   nb     nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmnoff nb     pd     vss    vss sg13_hv_nmos w=1u   l=8u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* cascode gates from weak diodes at 2.5 uA
xmpcn  vcn    ib_ota vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmncn  vcn    vcn    vss    vss sg13_hv_nmos w=1u   l=6u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmncp  vcp    nb     vss    vss sg13_hv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmpcp  vcp    vcp    vdd    vdd sg13_hv_pmos w=1u   l=6u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Ready after a release
* ---------------------------------------------------------------
* on_b rises with pd at once. After a release it falls on 54 fF at
* about 0.3 uA once the OTA bias and the cascode level are up, so
* the OTA reaches x only when it has settled, about 0.4 us later.
xmonp  on_b   pd_b   vdd    vdd sg13_hv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmonn  on_b   nb     onc    vss sg13_hv_nmos w=2u   l=16u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmonc  onc    vcas   vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcon   on_b   vss    cap_cmim w=6u l=6u
xmrp   rdy    on_b   vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmrn   rdy    on_b   vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmwp   sw_b   rdy    vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmwn   sw_b   rdy    vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* in is let go about 0.15 us after the OTA reaches x, from a
* skewed inverter that trips near 0.8 V
xmtp   hr     on_b   vdd    vdd sg13_hv_pmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmtn   hr     on_b   vss    vss sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmgp2  hold   hr     vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmgn2  hold   hr     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Input pair and folded cascode
* ---------------------------------------------------------------
* 8u/2u pair sets gm near 30 uS, so gm*Rz is about 3 for the
* 8 MHz crossover at 10 uA. The folded sinks carry 5.5 uA.
xmt    tail   ib_ota vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmi1   fa     in     tail   vdd sg13_hv_pmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmi2   fb     vcm    tail   vdd sg13_hv_pmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfa   fa     nb     vss    vss sg13_hv_nmos w=4.4u l=2u   as=1.5p  ad=1.5p  ps=9.48u  pd=9.48u
xmfb   fb     nb     vss    vss sg13_hv_nmos w=4.4u l=2u   as=1.5p  ad=1.5p  ps=9.48u  pd=9.48u
xmca   xn     vcn    fa     vss sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmcb   y      vcn    fb     vss sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmla   la     y      vdd    vdd sg13_hv_pmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmlb   lb     y      vdd    vdd sg13_hv_pmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmqa   xp     vcp    la     vdd sg13_hv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmqb   y      vcp    lb     vdd sg13_hv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* Both output branches reach x through PMOS switches, so that in
* power-down x and the zero capacitor float together and keep the
* loop's own level. The switches are small to keep their gate
* charge on x low, and their well is x, since with the well at vdd
* the body effect opened the NMOS branch at the fast corner.
xmsn   xn     sw_b   x      x   sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmsp   xp     sw_b   x      x   sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmgp   xp     sw_b   vss    vss sg13_hv_nmos w=1u   l=8u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Series R-C zero
* ---------------------------------------------------------------
* 130 kOhm and 2.5 pF put the zero near 500 kHz, below the 30 nA
* crossover at every corner
xrz    x      z      vss    rppd w=0.5u l=255u
xcz    z      vss    cap_cmim w=40.8u l=40.8u

* ---------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------
* follower at 5 uA isolates the 0.25 pF base from the zero node
xmf    fd     x      base   vss sg13_hv_nmos w=10u  l=0.5u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmfd   fd     pd     vdd    vdd sg13_hv_pmos w=10u  l=0.5u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmfs   base   nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---------------------------------------------------------------
* Power-down state of the input
* ---------------------------------------------------------------
* The follower's drain opens and the base is grounded in
* power-down, so no emitter current flows. Until the bias is ready in is held at vcm,
* so the loop restarts from its own level and x from the zero
* capacitor.
xmbo   base   pd     vss    vss sg13_hv_nmos w=1u   l=8u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmho   in     hold   vcm    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Lower clamp and recovery pull-down
* ---------------------------------------------------------------
* vlo sits one Vgs of a matched 1u/4u diode at 36 nA above the
* zero-input level of x, so the clamp carries some tens of nA there.
* It passes the 150 nA threshold below only some 50 mV lower (tt),
* where the emitters are cut off.
xmcl   kc2    vlo    x      vss sg13_hv_nmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* vlo stays up in power-down, so the clamp is cut at its drain until
* the output switches close, and cannot charge the floating island.
* Enabled by pd_b instead, it read the first clean frame after a
* short power-down 1.2% low at the typical corner.
xmcw   kd     rdy    kc2    vss sg13_hv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmkd   kd     kd     vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmkm   ks     kd     vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* A copy of the clamp current is compared with a 150 nA sink at ks.
* Beyond it ks rises and switches a 1.25 uA sink onto in. The sink is
* kept small so that z is preset before in is back at vcm.
xmkt   ks     nb     vss    vss sg13_hv_nmos w=1u   l=16u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkoff ks     pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmks   in     ks     kc     vss sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkc   kc     nb     vss    vss sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* ks is grounded once the input pair is back near balance, just above
* vcm, so the pull-down stops at once instead of waiting for ks to
* discharge through its 150 nA sink. The folded
* branches carry 0.5 uA more than the tail, so y never collapses and
* answers within tens of ns.
xmyk   yk     y      vdd    vdd sg13_hv_pmos w=3u   l=4u   as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xmyt   yk     nb     vss    vss sg13_hv_nmos w=1.71u l=2u  as=0.58p ad=0.58p ps=4.1u   pd=4.1u
xmkr   ks     yk     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Zero capacitor preset during recovery
* ---------------------------------------------------------------
* While ks is high the emitters are cut off, and z is switched onto
* a follower of vf, the zero-input level of x. The loop then resumes
* within about 15 mV of its settled level instead of 40 to 50 mV
* above it. The follower runs all the time and only its output is
* switched, because a tail switched with ks drew channel charge from
* vf, which carries only 36 nA, and moved the preset by up to 100 mV.
* kn = not (ks or pre): the transmission gate also closes for the cold
* preset
xmki   kn     ks     kq     vdd sg13_hv_pmos w=0.3u l=1u   as=0.10p ad=0.10p ps=1.28u  pd=1.28u
xmkq   kq     pre    vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkj   kn     ks     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkg   kn     pre    vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* follower at 5 uA
xmzt   zs     nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmza   zd     vf     zs     vss sg13_hv_nmos w=10u  l=1u   as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmzb   zo     zo     zs     vss sg13_hv_nmos w=10u  l=1u   as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmzp   zd     zd     vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmzq   zo     zd     vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* transmission gate, since z sits near 1.2 V at the fast corner,
* where the PMOS alone barely conducts
xmkp   kp     kn     vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkn   kp     kn     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmzs   z      kn     zo     vdd sg13_hv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmzn   z      kp     zo     vss sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---------------------------------------------------------------
* Cold preset of the zero capacitor
* ---------------------------------------------------------------
* From power-up until the warm latch first sets, z is held on the
* follower of vf through power-down, so that the first release starts
* near the loop's level. Later power-downs leave the island floating,
* because the replica lies some 10 mV from the loop's own level.
xmwa   pre_b  cold   vdd    vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmwb   pre_b  pd     vdd    vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmwc   pre_b  cold   pc     vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmwe   pc     pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmwf   pre    pre_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmwg   pre    pre_b  vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* follower tail in power-down: 5 uA while start is high, which slews
* the 2.5 pF at 2 V/us, and 0.5 uA after it, which is drawn through
* every cold power-down. With 0.2 uA z lay 59 mV high 1.5 us after
* power-up at tt, against 46 mV with 0.5 uA.
xmzw   zs     pre    zw     vss sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmzh   zw     ibias  vss    vss sg13_hv_nmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmzk   zk     ibias  vss    vss sg13_hv_nmos w=10u  l=4u   as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmzv   zw     start  zk     vss sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

.ends qie_ota
