* ---------------------------------------------------------------
* qie_mux.sp    8:1 held-bank multiplexer with bus precharge
* ---------------------------------------------------------------

.subckt qie_mux h1a h1b h2a h2b h3a h3b h4a h4b m0 m0_b m1 m1_b m2 m2_b m3 m3_b
+ m4 m4_b m5 m5_b m6 m6_b m7 m7_b pre_b vrst mbus vdd vss

* ---------------------------------------------------------------
* Transmission gates
* ---------------------------------------------------------------
* Minimum equal N and P gates, so that their channel charges
* cancel to first order on the 1.67 pF held cap.
xmn0   h1a    m0     mbus   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0   h1a    m0_b   mbus   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1   h1b    m1     mbus   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1   h1b    m1_b   mbus   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2   h2a    m2     mbus   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2   h2a    m2_b   mbus   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3   h2b    m3     mbus   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3   h2b    m3_b   mbus   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn4   h3a    m4     mbus   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp4   h3a    m4_b   mbus   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn5   h3b    m5     mbus   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp5   h3b    m5_b   mbus   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn6   h4a    m6     mbus   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp6   h4a    m6_b   mbus   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn7   h4b    m7     mbus   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp7   h4b    m7_b   mbus   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------
* Bus precharge
* ---------------------------------------------------------------
* PMOS alone is enough because the bus sits at vrst (2.45 V)
xmpre  mbus   pre_b  vrst   vdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire load of the bus running past all eight banks
cwire  mbus   vss    50f

.ends qie_mux
