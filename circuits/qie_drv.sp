* ---------------------------------------------------------------
* qie_drv.sp    level shifters and switch drivers
* ---------------------------------------------------------------

.subckt qie_drv bank samp_a samp_b strobe pre rst_a rst_b sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 ia ia_b ib ib_b ra_b rb_b sa sa_b sb sb_b st pre_b m0 m0_b m1 m1_b m2 m2_b
+ m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b pdh vdd vddd vss

* Every shifter is a cross-coupled pair whose x side follows its input.
* The x side is pulled low through the input itself by an NMOS with its
* gate on the rail, so no lv inverter is needed. pdh pulls one side low
* while asleep, because the inputs collapse with the rail. 2u pull-downs
* against 0.5u/1u PMOS flip with the rail at 1.08 V on a slow, cold die.

* ---------------------------------------------------------------
* bank phases
* ---------------------------------------------------------------
xbk_n1   bk_xb    bank     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xbk_n2   bk_x     vddd     bank     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xbk_n3   bk_x     pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xbk_p1   bk_xb    bk_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xbk_p2   bk_x     bk_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

* Each NOR waits for the other phase's final gate signal, so ia and ib
* never overlap. The gap is one NOR and two inverters, under 1 ns.
xna_p1   na_m     bk_x     vdd      vdd  sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xna_p2   na       ib       na_m     vdd  sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xna_n1   na       bk_x     vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xna_n2   na       ib       vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnb_p1   nb_m     bk_xb    vdd      vdd  sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xnb_p2   nb       ia       nb_m     vdd  sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xnb_n1   nb       bk_xb    vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnb_n2   nb       ia       vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* ia_b leads ia by one stage, so a bank's PMOS is off before its NMOS
* and ia, the later edge, is the one fed back.
xia1_n   ia_b     na       vss      vss  sg13_hv_nmos w=3u   l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xia1_p   ia_b     na       vdd      vdd  sg13_hv_pmos w=6u   l=0.4u  as=2.88p ad=2.88p ps=13u pd=13u
xia2_n   ia       ia_b     vss      vss  sg13_hv_nmos w=3u   l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xia2_p   ia       ia_b     vdd      vdd  sg13_hv_pmos w=6u   l=0.4u  as=2.88p ad=2.88p ps=13u pd=13u
xib1_n   ib_b     nb       vss      vss  sg13_hv_nmos w=3u   l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xib1_p   ib_b     nb       vdd      vdd  sg13_hv_pmos w=6u   l=0.4u  as=2.88p ad=2.88p ps=13u pd=13u
xib2_n   ib       ib_b     vss      vss  sg13_hv_nmos w=3u   l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xib2_p   ib       ib_b     vdd      vdd  sg13_hv_pmos w=6u   l=0.4u  as=2.88p ad=2.88p ps=13u pd=13u

* ---------------------------------------------------------------
* comparator sampling
* ---------------------------------------------------------------
* sa follows sa_b, so the end of sampling runs on the shifter's fast
* edge and the PMOS half of each gate opens first.
xsa_n1   sa_xb    samp_a   vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsa_n2   sa_x     vddd     samp_a   vss  sg13_hv_nmos w=4u   l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xsa_n3   sa_x     pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsa_p1   sa_xb    sa_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsa_p2   sa_x     sa_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsa_bn   sa_b     sa_x     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsa_bp   sa_b     sa_x     vdd      vdd  sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xsa_an   sa       sa_b     vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsa_ap   sa       sa_b     vdd      vdd  sg13_hv_pmos w=2u   l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u

xsb_n1   sb_xb    samp_b   vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsb_n2   sb_x     vddd     samp_b   vss  sg13_hv_nmos w=4u   l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xsb_n3   sb_x     pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsb_p1   sb_xb    sb_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsb_p2   sb_x     sb_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsb_bn   sb_b     sb_x     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsb_bp   sb_b     sb_x     vdd      vdd  sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xsb_an   sb       sb_b     vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsb_ap   sb       sb_b     vdd      vdd  sg13_hv_pmos w=2u   l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u

* ---------------------------------------------------------------
* strobe
* ---------------------------------------------------------------
* The strobe shares its clock edge with the end of sampling. The long
* NMOS of st_d holds st back about 3 ns, so the sampling gates are open
* before the latch kicks its inputs.
xst_n1   st_xb    strobe   vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xst_n2   st_x     vddd     strobe   vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xst_n3   st_x     pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xst_p1   st_xb    st_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xst_p2   st_x     st_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xst_dn   st_d     st_x     vss      vss  sg13_hv_nmos w=0.5u l=10u   as=0.24p ad=0.24p ps=1.96u pd=1.96u
xst_dp   st_d     st_x     vdd      vdd  sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xst_an   st       st_d     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xst_ap   st       st_d     vdd      vdd  sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u

* ---------------------------------------------------------------
* precharge and reset
* ---------------------------------------------------------------
xpr_n1   pr_xb    pre      vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpr_n2   pr_x     vddd     pre      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpr_n3   pr_x     pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpr_p1   pr_xb    pr_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpr_p2   pr_x     pr_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpr_an   pre_b    pr_x     vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpr_ap   pre_b    pr_x     vdd      vdd  sg13_hv_pmos w=2u   l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u

* The reset shifters must fall to their input-high state instead, so
* their low-side gate stays on the rail and pdh pulls the other side.
xra_n1   ra_xb    rst_a    vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xra_n2   ra_x     vddd     rst_a    vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xra_n3   ra_xb    pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xra_p1   ra_xb    ra_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xra_p2   ra_x     ra_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xra_an   ra_b     ra_x     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xra_ap   ra_b     ra_x     vdd      vdd  sg13_hv_pmos w=3u   l=0.4u  as=1.44p ad=1.44p ps=6.96u pd=6.96u

xrb_n1   rb_xb    rst_b    vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrb_n2   rb_x     vddd     rst_b    vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrb_n3   rb_xb    pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrb_p1   rb_xb    rb_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xrb_p2   rb_x     rb_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xrb_an   rb_b     rb_x     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrb_ap   rb_b     rb_x     vdd      vdd  sg13_hv_pmos w=3u   l=0.4u  as=1.44p ad=1.44p ps=6.96u pd=6.96u

* ---------------------------------------------------------------
* mux gates
* ---------------------------------------------------------------
* Each line drives one small transmission gate half a state after the
* precharge ends, so the shifter's own nodes drive it.
xm0_n1   m0_b     sel0     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm0_n2   m0       vddd     sel0     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm0_n3   m0       pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm0_p1   m0_b     m0       vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_p2   m0       m0_b     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

xm1_n1   m1_b     sel1     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm1_n2   m1       vddd     sel1     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm1_n3   m1       pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm1_p1   m1_b     m1       vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_p2   m1       m1_b     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

xm2_n1   m2_b     sel2     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm2_n2   m2       vddd     sel2     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm2_n3   m2       pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm2_p1   m2_b     m2       vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_p2   m2       m2_b     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

xm3_n1   m3_b     sel3     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm3_n2   m3       vddd     sel3     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm3_n3   m3       pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm3_p1   m3_b     m3       vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_p2   m3       m3_b     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

xm4_n1   m4_b     sel4     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm4_n2   m4       vddd     sel4     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm4_n3   m4       pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm4_p1   m4_b     m4       vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_p2   m4       m4_b     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

xm5_n1   m5_b     sel5     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm5_n2   m5       vddd     sel5     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm5_n3   m5       pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm5_p1   m5_b     m5       vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm5_p2   m5       m5_b     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

xm6_n1   m6_b     sel6     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm6_n2   m6       vddd     sel6     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm6_n3   m6       pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm6_p1   m6_b     m6       vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm6_p2   m6       m6_b     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

xm7_n1   m7_b     sel7     vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm7_n2   m7       vddd     sel7     vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm7_n3   m7       pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm7_p1   m7_b     m7       vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm7_p2   m7       m7_b     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

.ends qie_drv
