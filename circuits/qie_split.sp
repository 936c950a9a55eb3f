* ---------------------------------------------------------------
* qie_split.sp    common-base current splitter with cascodes
* ---------------------------------------------------------------

.subckt qie_split in base vcas vclamp bus1 bus2 bus3 bus4 vdd vss

* ---------------------------------------------------------------
* Unit transistors and emitter resistors
* ---------------------------------------------------------------
* 250 kOhm keeps I*R/Vt near 5 at full scale, and the 1 um width
* cuts the rhigh mismatch of a 0.5 um unit by about 30%. Self-heating
* is off: at a microwatt a unit it is negligible, and the model's
* thermal node gave NaN at zero current and stalled the solver.
* range 1
xq1   c1 base e1   vss npn13G2 Nx=1 selft=0
xr1   e1   in vss rhigh w=1u l=169u
xq2   c1 base e2   vss npn13G2 Nx=1 selft=0
xr2   e2   in vss rhigh w=1u l=169u
xq3   c1 base e3   vss npn13G2 Nx=1 selft=0
xr3   e3   in vss rhigh w=1u l=169u
xq4   c1 base e4   vss npn13G2 Nx=1 selft=0
xr4   e4   in vss rhigh w=1u l=169u
xq5   c1 base e5   vss npn13G2 Nx=1 selft=0
xr5   e5   in vss rhigh w=1u l=169u
xq6   c1 base e6   vss npn13G2 Nx=1 selft=0
xr6   e6   in vss rhigh w=1u l=169u
xq7   c1 base e7   vss npn13G2 Nx=1 selft=0
xr7   e7   in vss rhigh w=1u l=169u
xq8   c1 base e8   vss npn13G2 Nx=1 selft=0
xr8   e8   in vss rhigh w=1u l=169u
xq9   c1 base e9   vss npn13G2 Nx=1 selft=0
xr9   e9   in vss rhigh w=1u l=169u
xq10  c1 base e10  vss npn13G2 Nx=1 selft=0
xr10  e10  in vss rhigh w=1u l=169u
xq11  c1 base e11  vss npn13G2 Nx=1 selft=0
xr11  e11  in vss rhigh w=1u l=169u
xq12  c1 base e12  vss npn13G2 Nx=1 selft=0
xr12  e12  in vss rhigh w=1u l=169u
xq13  c1 base e13  vss npn13G2 Nx=1 selft=0
xr13  e13  in vss rhigh w=1u l=169u
xq14  c1 base e14  vss npn13G2 Nx=1 selft=0
xr14  e14  in vss rhigh w=1u l=169u
xq15  c1 base e15  vss npn13G2 Nx=1 selft=0
xr15  e15  in vss rhigh w=1u l=169u
xq16  c1 base e16  vss npn13G2 Nx=1 selft=0
xr16  e16  in vss rhigh w=1u l=169u
xq17  c1 base e17  vss npn13G2 Nx=1 selft=0
xr17  e17  in vss rhigh w=1u l=169u
xq18  c1 base e18  vss npn13G2 Nx=1 selft=0
xr18  e18  in vss rhigh w=1u l=169u
xq19  c1 base e19  vss npn13G2 Nx=1 selft=0
xr19  e19  in vss rhigh w=1u l=169u
xq20  c1 base e20  vss npn13G2 Nx=1 selft=0
xr20  e20  in vss rhigh w=1u l=169u
xq21  c1 base e21  vss npn13G2 Nx=1 selft=0
xr21  e21  in vss rhigh w=1u l=169u
xq22  c1 base e22  vss npn13G2 Nx=1 selft=0
xr22  e22  in vss rhigh w=1u l=169u
xq23  c1 base e23  vss npn13G2 Nx=1 selft=0
xr23  e23  in vss rhigh w=1u l=169u
xq24  c1 base e24  vss npn13G2 Nx=1 selft=0
xr24  e24  in vss rhigh w=1u l=169u
xq25  c1 base e25  vss npn13G2 Nx=1 selft=0
xr25  e25  in vss rhigh w=1u l=169u
xq26  c1 base e26  vss npn13G2 Nx=1 selft=0
xr26  e26  in vss rhigh w=1u l=169u
xq27  c1 base e27  vss npn13G2 Nx=1 selft=0
xr27  e27  in vss rhigh w=1u l=169u
* range 2
xq28  c2 base e28  vss npn13G2 Nx=1 selft=0
xr28  e28  in vss rhigh w=1u l=169u
xq29  c2 base e29  vss npn13G2 Nx=1 selft=0
xr29  e29  in vss rhigh w=1u l=169u
xq30  c2 base e30  vss npn13G2 Nx=1 selft=0
xr30  e30  in vss rhigh w=1u l=169u
xq31  c2 base e31  vss npn13G2 Nx=1 selft=0
xr31  e31  in vss rhigh w=1u l=169u
xq32  c2 base e32  vss npn13G2 Nx=1 selft=0
xr32  e32  in vss rhigh w=1u l=169u
xq33  c2 base e33  vss npn13G2 Nx=1 selft=0
xr33  e33  in vss rhigh w=1u l=169u
xq34  c2 base e34  vss npn13G2 Nx=1 selft=0
xr34  e34  in vss rhigh w=1u l=169u
xq35  c2 base e35  vss npn13G2 Nx=1 selft=0
xr35  e35  in vss rhigh w=1u l=169u
xq36  c2 base e36  vss npn13G2 Nx=1 selft=0
xr36  e36  in vss rhigh w=1u l=169u
* range 3
xq37  c3 base e37  vss npn13G2 Nx=1 selft=0
xr37  e37  in vss rhigh w=1u l=169u
xq38  c3 base e38  vss npn13G2 Nx=1 selft=0
xr38  e38  in vss rhigh w=1u l=169u
xq39  c3 base e39  vss npn13G2 Nx=1 selft=0
xr39  e39  in vss rhigh w=1u l=169u
* range 4
xq40  c4 base e40  vss npn13G2 Nx=1 selft=0
xr40  e40  in vss rhigh w=1u l=169u

* ---------------------------------------------------------------
* Cascodes
* ---------------------------------------------------------------
* One finger array a range with 1u/1u fingers, the density of the vcas
* replica. A cascode's mismatch moves only its collector voltage, worth
* about 0.02% of current through the Early effect, so the ranges need no
* unit cascodes. Junctions follow the kit's finger formula for odd ng.
xmc1   bus1 vcg  c1  vss sg13_hv_nmos w=27u   l=1u ng=27 as=5.28p ad=5.28p ps=38.56u pd=38.56u
xmc2   bus2 vcg  c2  vss sg13_hv_nmos w=9u    l=1u ng=9  as=1.86p ad=1.86p ps=13.72u pd=13.72u
xmc3   bus3 vcg  c3  vss sg13_hv_nmos w=3u    l=1u ng=3  as=0.72p ad=0.72p ps=5.44u  pd=5.44u
xmc4   bus4 vcg  c4  vss sg13_hv_nmos w=1u    l=1u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Cascode gate
* ---------------------------------------------------------------
* vcg sits 70% of the way from base to vcas, so the collectors follow
* the base down at low current and the cascodes keep their Vds with
* the range clamped. About 2 MOhm in all, so the divider passes
* 0.7 uA into the base, which the OTA follower gives up.
xrg1   vcas vcg  vss rhigh w=0.5u l=203u
xrg2   vcg  base vss rhigh w=0.5u l=473u

* ---------------------------------------------------------------
* Floor clamps
* ---------------------------------------------------------------
* 20u/0.5u leaks 0.4 nA at 1.85 V at the fast corner with the floor
* that qie_bias sets. All four are alike.
xmk1   vdd vclamp bus1 vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmk2   vdd vclamp bus2 vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmk3   vdd vclamp bus3 vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmk4   vdd vclamp bus4 vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.ends qie_split
