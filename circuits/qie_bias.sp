* ---------------------------------------------------------------
* qie_bias.sp    bias currents and reference levels of the input
* ---------------------------------------------------------------

.subckt qie_bias ibias vcm vthr in vcas vclamp vlo vf ib_ota ib_buf pd pd_b start vdd vss

* ---------------------------------------------------------------
* Master mirror
* ---------------------------------------------------------------
* The ibias diode stays on in power-down because the chip's
* reference keeps driving it. The 8u-long device grounds ng slowly
* enough for the OTA output switches to open first.
xmb0   ibias  ibias  vss    vss sg13_hv_nmos w=10u  l=4u  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xmsw0  ibias  pd_b   ng     vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p  ps=2.68u  pd=2.68u
xmsw1  ng     pd     vss    vss sg13_hv_nmos w=1u   l=8u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Current sinks
* ---------------------------------------------------------------
* 5 uA for the OTA and the buffer
xmota  ib_ota ng     vss    vss sg13_hv_nmos w=10u  l=4u  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xmbuf  ib_buf ng     vss    vss sg13_hv_nmos w=10u  l=4u  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
* 60 nA at in, narrow and long for the 1:83 ratio
xmin   in     ng     vss    vss sg13_hv_nmos w=0.3u l=10u as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

* ---------------------------------------------------------------
* PMOS reference
* ---------------------------------------------------------------
* 2 uA for the level generators
xmpr   pb     ng     vss    vss sg13_hv_nmos w=4u   l=4u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmpd   pb     pb     vdd    vdd sg13_hv_pmos w=2u   l=4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmpu   pb     pd_b   vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Clamp level
* ---------------------------------------------------------------
* vclamp = vthr - I*R + Vgs of a clamp replica at the same density.
* The follower and the diode cancel their Vgs to within 50 mV of
* body effect. The rppd drop is sized for clamp leakage under 1 nA
* at the fast corner, which puts the floor near 1.38 V at tt and
* 1.34 V at slow.
* follower and diode matched at 2 uA
xmk1   vdd    vthr   ks     vss sg13_hv_nmos w=2u   l=1u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xrk    ks     kt     vss    rppd w=0.5u l=410u
xmk2   ku     ku     kt     vss sg13_hv_nmos w=2u   l=1u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* replica of the 20u/0.5u clamp at 2 of its 24.3 uA
xmk3   vclamp vclamp ku     vss sg13_hv_nmos w=1.65u l=0.5u as=0.56p ad=0.56p ps=4.0u   pd=4.0u
xmkp   vclamp pb     vdd    vdd sg13_hv_pmos w=2u   l=4u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmkn   kt     ng     vss    vss sg13_hv_nmos w=8u   l=4u  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* ---------------------------------------------------------------
* Cascode level
* ---------------------------------------------------------------
* Same scheme with a shorter drop. vcas feeds the cascode gate divider
* in qie_split, which takes about 0.7 uA of the 3 uA here, and the
* collectors then sit near 1.06 V at full scale and 1.12 V at zero input.
xmc1   vdd    vthr   cs     vss sg13_hv_nmos w=2u   l=1u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xrc    cs     ct     vss    rppd w=0.5u l=590u
xmc2   cu     cu     ct     vss sg13_hv_nmos w=2u   l=1u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* replica of the 1u/1u cascode unit at 0.9 uA
xmc3   vcas   vcas   cu     vss sg13_hv_nmos w=2.2u l=1u  as=0.75p  ad=0.75p  ps=4.88u  pd=4.88u
xmcp   vcas   pb     vdd    vdd sg13_hv_pmos w=3u   l=4u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xmcn   ct     ng     vss    vss sg13_hv_nmos w=8u   l=4u  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* Levels in power-down. vcas is held at the ibias diode level, not at
* ground: with the cascodes off the collectors floated at zero bias,
* and ngspice stopped with a time step too small once the sequencer
* left reset after a release. The divider then takes about 0.4 uA of
* the chip's bias current.
xmkoff vclamp pd     vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p  ps=2.68u  pd=2.68u
xmcoff vcas   pd     ibias  vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Clamp reference
* ---------------------------------------------------------------
* vf copies the zero-input level of the OTA output x, which is the
* base voltage of a unit plus the follower's Vgs. vlo adds one Vgs
* of a 1u/4u diode for the lower clamp in the OTA. The replica runs
* from the ibias diode through power-down, about 0.15 uA, because
* from zero its 36 nA branches took 5 us to settle after a release
* and the clamp's rest current on x followed them.
xmvr   pv     ibias  vss    vss sg13_hv_nmos w=0.3u l=16.7u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmvd   pv     pv     vdd    vdd sg13_hv_pmos w=0.5u l=4u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* vcm copy at e0 from two matched PMOS at 36 nA each
xmva   vs     pv     vdd    vdd sg13_hv_pmos w=0.5u l=4u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmvb   vs     pv     vdd    vdd sg13_hv_pmos w=0.5u l=4u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmv1   vss    vcm    vs     vdd sg13_hv_pmos w=2u   l=2u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmv2   e0     e0     vs     vdd sg13_hv_pmos w=2u   l=2u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmve   e0     ibias  vss    vss sg13_hv_nmos w=0.3u l=8.3u as=0.10p ad=0.10p  ps=1.28u  pd=1.28u

* four-fold units at 9 nA each, the unit density at zero input
* self-heating off, as in the splitter units. The resistors are wide for
* their flicker noise, which reaches the loop through vlo, although
* their load on e0 slows it after the start-up.
xqv1   vb0    vb0    ev1    vss npn13G2 Nx=4 selft=0
xqv2   vb0    vb0    ev2    vss npn13G2 Nx=4 selft=0
xqv3   vb0    vb0    ev3    vss npn13G2 Nx=4 selft=0
xqv4   vb0    vb0    ev4    vss npn13G2 Nx=4 selft=0
xrv1   ev1    e0     vss    rhigh w=4u l=169u
xrv2   ev2    e0     vss    rhigh w=4u l=169u
xrv3   ev3    e0     vss    rhigh w=4u l=169u
xrv4   ev4    e0     vss    rhigh w=4u l=169u

* follower replica at the density of the OTA follower, then the
* clamp diode
xmvf   vf     vf     vb0    vss sg13_hv_nmos w=0.5u l=3.5u as=0.17p ad=0.17p  ps=1.68u  pd=1.68u
xmvg   vlo    vlo    vf     vss sg13_hv_nmos w=1u   l=4u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmvp   vlo    pv     vdd    vdd sg13_hv_pmos w=0.5u l=4u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---------------------------------------------------------------
* Start-up after power-up
* ---------------------------------------------------------------
* A ramp on 0.22 pF, charged at 0.5 uA from ibias, times the start-up
* once per power-up. start holds e0 at vcm and sets the zero capacitor
* preset in qie_ota to 5 uA until the ramp passes about 2.4 V (1.3 us
* at tt). boost adds 0.5 uA to the replica stack until it passes about
* 0.8 V (0.5 us). start then pulls the ramp to vdd, so nothing draws
* current once it has ended. The cap must start discharged, which
* needs vdd off for longer than its junction leakage takes.
xmtn   ramp_n ibias  ramp_s vss sg13_hv_nmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmtw   ramp_s start  vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmtd   ramp_n ramp_n vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmtm   ramp   ramp_n vdd    vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xcramp ramp   vss    cap_cmim w=12u l=12u
xmtl   ramp   start  vdd    vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* boost ends first: a weak PMOS puts the trip near 0.8 V
xmbi1  boost  ramp   vdd    vdd sg13_hv_pmos w=0.5u l=4u   as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmbi2  boost  ramp   vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmbi3  boost_b boost vdd    vdd sg13_hv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmbi4  boost_b boost vss    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* start ends last: a weak NMOS puts the trip near 2.4 V
xmsi1  start  ramp   vdd    vdd sg13_hv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmsi2  start  ramp   vss    vss sg13_hv_nmos w=0.5u l=4u   as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* replica stack charged at 0.5 uA with e0 held at vcm. Charged from its
* own 36 nA branches, vf took about 3.5 us (tt) to 8 us (slow) to come up.
xmsb   boost_s ramp_n vdd   vdd sg13_hv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmsw   vlo    boost_b boost_s vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmse   e0     start  vcm    vss sg13_hv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends qie_bias
