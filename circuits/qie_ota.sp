* ---------------------------------------------------------------
* qie_ota.sp    input OTA driving the splitter common base
* ---------------------------------------------------------------

.subckt qie_ota in vcm base vpre ib_ota pd pd_b vdd vss

* ---------------------------------------------------------------
* Bias
* ---------------------------------------------------------------
* 4u/2u PMOS and NMOS units give 5 uA copies of ib_ota
xmpb   ib_ota ib_ota vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmpoff ib_ota pd_b   vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpn   nb     ib_ota vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmnb   nb     nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmnoff nb     pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* cascode gates from weak diodes at 2.5 uA
xmpcn  vcn    ib_ota vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmncn  vcn    vcn    vss    vss sg13_hv_nmos w=1u   l=6u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmncp  vcp    nb     vss    vss sg13_hv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmpcp  vcp    vcp    vdd    vdd sg13_hv_pmos w=1u   l=6u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Input pair and folded cascode
* ---------------------------------------------------------------
* 8u/2u pair sets gm near 30 uS, so gm*Rz is about 3 for the
* 8 MHz crossover at 10 uA
xmt    tail   ib_ota vdd    vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmi1   fa     in     tail   vdd sg13_hv_pmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmi2   fb     vcm    tail   vdd sg13_hv_pmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfa   fa     nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmfb   fb     nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmca   x      vcn    fa     vss sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmcb   y      vcn    fb     vss sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmla   la     y      vdd    vdd sg13_hv_pmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmlb   lb     y      vdd    vdd sg13_hv_pmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmqa   x      vcp    la     vdd sg13_hv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmqb   y      vcp    lb     vdd sg13_hv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---------------------------------------------------------------
* Series R-C zero
* ---------------------------------------------------------------
* 130 kOhm and 2.5 pF put the zero near 500 kHz, below the 30 nA
* crossover at every corner
xrz    x      z      vss    rppd w=0.5u l=255u
xcz    z      vss    cap_cmim w=40.8u l=40.8u
* the zero capacitor waits at its zero-input level in power-down
xmzp   z      pd     vpre   vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------
* follower at 5 uA isolates the 0.25 pF base from the zero node
xmf    vdd    x      base   vss sg13_hv_nmos w=10u  l=0.5u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmfs   base   nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---------------------------------------------------------------
* Recovery from large steps
* ---------------------------------------------------------------
* Two comparators with a 1.05x mirror open a deadband of a few mV
* around vcm. Outside it they slew the zero capacitor at 5 uA,
* because the linear loop alone leaves a microsecond tail there
* after a full-scale step, and above vcm they also pull in down at
* up to 10 uA. Their offset must stay inside the deadband, or a
* comparator sinks current in steady state.
* in above vcm
xmdt   dt     ib_ota vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmd1   da     in     dt     vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmd2   dg     vcm    dt     vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmd3   da     da     vss    vss sg13_hv_nmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmd4   dg     da     vss    vss sg13_hv_nmos w=2.1u l=4u   as=0.71p ad=0.71p ps=4.88u  pd=4.88u
xmdoff dg     pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmds1  in     dg     ds1    vss sg13_hv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmdc1  ds1    nb     vss    vss sg13_hv_nmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmds2  z      dg     ds2    vss sg13_hv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmdc2  ds2    nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* in below vcm
xmut   ut     ib_ota vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmu1   ug     in     ut     vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmu2   ua     vcm    ut     vdd sg13_hv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmu3   ua     ua     vss    vss sg13_hv_nmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmu4   ug     ua     vss    vss sg13_hv_nmos w=2.1u l=4u   as=0.71p ad=0.71p ps=4.88u  pd=4.88u
xmuoff ug     pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmus   um     ug     uc     vss sg13_hv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmuc   uc     nb     vss    vss sg13_hv_nmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmum   um     um     vdd    vdd sg13_hv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmuz   z      um     vdd    vdd sg13_hv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends qie_ota
