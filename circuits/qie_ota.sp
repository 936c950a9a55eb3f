* ---------------------------------------------------------------
* qie_ota.sp    input OTA driving the splitter common base
* ---------------------------------------------------------------

.subckt qie_ota in vcm base vlo vf vcas ib_ota ibias start pd pd_b vdd vss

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
* on_b rises with pd at once. After a release it falls on 26 fF at
* about 0.3 uA once the OTA bias and the cascode level are up, so
* the OTA reaches x about 0.5 us after the release. With 54 fF in
* was let go about 0.2 us later, and at 125 C the window of frame 4
* read 0.25% to 0.35% further from settled.
xmonp  on_b   pd_b   vdd    vdd sg13_hv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmonn  on_b   nb     onc    vss sg13_hv_nmos w=2u   l=16u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmonc  onc    vcas   vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcon   on_b   vss    cap_cmim w=4.2u l=4.2u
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
* power-down x follows the held zero capacitor. The switches are
* small to keep their gate charge on x low, and their well is x,
* since with the well at vdd the body effect opened the NMOS branch
* at the fast corner.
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
* power-down, so no emitter current flows. in is held at vcm until
* the OTA has taken over x from the zero capacitor trim.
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
* the output switches close, and cannot charge x while z is held.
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
* kn = not (ks or pre): the transmission gate also closes in power-down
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
* Zero capacitor hold in power-down
* ---------------------------------------------------------------
* In every power-down z is held on the follower of vf, so its level
* at the release does not depend on how long the macro slept.
* Floating, it rose toward 1.97 V at 125 C, some 6 mV a millisecond.
xmwb   pre_b  pd     vdd    vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmwe   pre_b  pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmwf   pre    pre_b  vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmwg   pre    pre_b  vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* follower tail in power-down: 5 uA while start is high, which slews
* the 2.5 pF at 2 V/us, and 0.5 uA after it. With 0.2 uA z lay 59 mV
* high 1.5 us after power-up at tt, against 46 mV with 0.5 uA.
xmzw   zs     pre    zw     vss sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmzh   zw     ibias  vss    vss sg13_hv_nmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmzk   zk     ibias  vss    vss sg13_hv_nmos w=10u  l=4u   as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmzv   zw     start  zk     vss sg13_hv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---------------------------------------------------------------
* Zero capacitor trim after a release
* ---------------------------------------------------------------
* The held level lies up to some 40 mV from the loop's own level at
* the ends of supply, process and temperature, mostly through the Vgs
* of the long follower replica in qie_bias. So from the release until
* in is let go, z is driven instead until the base sits one Vbe
* replica above vcm, and the real follower sets x.
* window: released and in still held
xmen1  en_b   pd_b   vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmen2  en_b   hold   vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmen3  en_b   pd_b   enm    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmen4  enm    hold   vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmen5  en     en_b   vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmen6  en     en_b   vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* Vbe replica at the units' zero-input density, four 4x units at 36 nA
* as in qie_bias. Its emitters sit on vcm at all times, so it is settled
* at every release, and its 36 nA is the only current that vcm carries
* while the loop runs. Switched onto in, the emitters put channel charge
* into the frame. Switched onto vcm in power-down alone, they let vbt
* rise to vdd while the loop ran, and the charge that it gave up at the
* next power-down stopped ngspice at -40 C.
xmur   tr     ibias  vss    vss sg13_hv_nmos w=0.3u l=16.7u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmud   tr     tr     vdd    vdd sg13_hv_pmos w=0.5u l=4u   as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmum   vbt    tr     vdd    vdd sg13_hv_pmos w=0.5u l=4u   as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xqu1   vbt    vbt    et1    vss npn13G2 Nx=4 selft=0
xqu2   vbt    vbt    et2    vss npn13G2 Nx=4 selft=0
xqu3   vbt    vbt    et3    vss npn13G2 Nx=4 selft=0
xqu4   vbt    vbt    et4    vss npn13G2 Nx=4 selft=0
xru1   et1    vcm    vss    rhigh w=4u l=169u
xru2   et2    vcm    vss    rhigh w=4u l=169u
xru3   et3    vcm    vss    rhigh w=4u l=169u
xru4   et4    vcm    vss    rhigh w=4u l=169u

* Symmetrical OTA at 5 uA, on only in the window. The base side is
* mirrored up to source the output, so a low base raises z. It holds
* z through the output switches' kick as the OTA connects, until in
* is let go. Its tail mirrors a diode of its own at 1.25 uA, since a
* tail gate switched on ib_ota kicked the OTA's bias as in was let go.
xmun   tgd    nb     vss    vss sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmuv   tgd    tgd    vdd    vdd sg13_hv_pmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmus   tg     en_b   tgd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmuq   tg     en     vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmut   ts     tg     vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* The pair's well is at vdd: on a well at its grounded tail, the gate
* accumulated and loaded the base with its whole oxide, some 40 fF, and
* the frame 2.5 us after a full-scale fall read 0.08% further off at ff,
* 3.6 V, 125 C with slow passives.
xmua   ta     base   ts     vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmub   tb     vbt    ts     vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmuda  ta     ta     vss    vss sg13_hv_nmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmudb  tb     tb     vss    vss sg13_hv_nmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmuc   tc     ta     vss    vss sg13_hv_nmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmup   tc     tc     vdd    vdd sg13_hv_pmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmuo   to     tc     vdd    vdd sg13_hv_pmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmuk   to     tb     vss    vss sg13_hv_nmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmugn  z      en     to     vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmugp  z      en_b   to     vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* While the trim is off its tail gate sits at vdd and its tail and
* output are grounded, so that no node of it floats. With the tail on
* and only a switch at its source, the loop bench found no operating
* point at some crossed corners.
xmuy   ts     en_b   vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmuw   to     en_b   vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends qie_ota
