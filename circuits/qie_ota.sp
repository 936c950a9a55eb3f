* ---------------------------------------------------------------
* qie_ota.sp    input OTA driving the splitter common base
* ---------------------------------------------------------------

.subckt qie_ota in vcm base vlo ib_ota pd pd_b vdd vss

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

* output switches close once nb has come up after a release
xmonp  on_b   pd_b   vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmonn  on_b   nb     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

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
xmca   xn     vcn    fa     vss sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmcb   y      vcn    fb     vss sg13_hv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmla   la     y      vdd    vdd sg13_hv_pmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmlb   lb     y      vdd    vdd sg13_hv_pmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmqa   xp     vcp    la     vdd sg13_hv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmqb   y      vcp    lb     vdd sg13_hv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* Both output branches reach x through PMOS switches, so that in
* power-down x and the zero capacitor float together and keep the
* loop's own level. The inner nodes are grounded meanwhile, which
* leaves every switch with its gate more than 1 V above x.
xmsn   xn     on_b   x      x   sg13_hv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmsp   xp     on_b   x      x   sg13_hv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xmgn   xn     pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmgp   xp     pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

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
xmf    vdd    x      base   vss sg13_hv_nmos w=10u  l=0.5u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmfs   base   nb     vss    vss sg13_hv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ---------------------------------------------------------------
* Lower clamp and recovery pull-down
* ---------------------------------------------------------------
* vlo sits one Vgs of the 1u/4u replica diode above the zero-input
* level of x. At 1/10 of that density the clamp carries about 4 nA
* at the zero-input level and reaches the 200 nA threshold about
* 150 mV lower, where the emitters are cut off.
xmcl   kd     vlo    x      vss sg13_hv_nmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkd   kd     kd     vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmkm   ks     kd     vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* Clamp current beyond the threshold reaches the pull-down at in,
* twice over. Below it ks stays grounded by the sink.
xmkt   ks     nb     vss    vss sg13_hv_nmos w=1u   l=16u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkn   ks     ks     vss    vss sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkoff ks     pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmkp   in     ks     vss    vss sg13_hv_nmos w=5u   l=2u   as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

.ends qie_ota
