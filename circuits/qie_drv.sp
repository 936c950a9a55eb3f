* ---------------------------------------------------------------
* qie_drv.sp    level shifters and switch drivers
* ---------------------------------------------------------------

.subckt qie_drv bank samp_a samp_b strobe pre rst_a rst_b sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 pda ia ia_b ib ib_b ra_b rb_b sa sa_b sb sb_b st pre_b m0 m0_b m1 m1_b m2 m2_b
+ m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b pd pd_b vdd vddd vss


* ---------------------------------------------------------------
* bank phases
* ---------------------------------------------------------------
* Level shifters use 2u pull-downs against 0.5u/1u latch PMOS, so they flip
* with vddd at 1.08 V on a slow, cold die and hold no static current.
* bk shifter
xbk_il          bank_l   bank     vddd     vss  sg13g2_inv_1
xbk_n1          bk_xb    bank     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xbk_n2          bk_x     bank_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xbk_p1          bk_xb    bk_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xbk_p2          bk_x     bk_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* phase inputs
xbk_c1_n        bk_h     bk_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xbk_c1_p        bk_h     bk_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xbk_c2_n        bk_hb    bk_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xbk_c2_p        bk_hb    bk_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* Each NOR waits for the other phase's final gate signal, so ia and ib
* never overlap. The gap is one NOR and two inverters, under 1 ns.
xnora_p1        nora_m   bk_h     vdd      vdd  sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xnora_p2        na       ib       nora_m   vdd  sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xnora_n1        na       bk_h     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnora_n2        na       ib       vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnorb_p1        norb_m   bk_hb    vdd      vdd  sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xnorb_p2        nb       ia       norb_m   vdd  sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xnorb_n1        nb       bk_hb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnorb_n2        nb       ia       vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* ia_b leads ia by one stage, so a bank's PMOS is off before its NMOS
* and ia, the later edge, is the one fed back.
xdra_1_n        ia_b     na       vss      vss  sg13_hv_nmos w=3u l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xdra_1_p        ia_b     na       vdd      vdd  sg13_hv_pmos w=6u l=0.4u as=2.88p ad=2.88p ps=13u pd=13u
xdra_2_n        ia       ia_b     vss      vss  sg13_hv_nmos w=3u l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xdra_2_p        ia       ia_b     vdd      vdd  sg13_hv_pmos w=6u l=0.4u as=2.88p ad=2.88p ps=13u pd=13u
xdrb_1_n        ib_b     nb       vss      vss  sg13_hv_nmos w=3u l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xdrb_1_p        ib_b     nb       vdd      vdd  sg13_hv_pmos w=6u l=0.4u as=2.88p ad=2.88p ps=13u pd=13u
xdrb_2_n        ib       ib_b     vss      vss  sg13_hv_nmos w=3u l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xdrb_2_p        ib       ib_b     vdd      vdd  sg13_hv_pmos w=6u l=0.4u as=2.88p ad=2.88p ps=13u pd=13u

* ---------------------------------------------------------------
* comparator sampling and strobe
* ---------------------------------------------------------------
* sa shifter
xsa_il          samp_a_l samp_a   vddd     vss  sg13g2_inv_1
xsa_n1          sa_xb    samp_a   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsa_n2          sa_x     samp_a_l vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsa_p1          sa_xb    sa_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsa_p2          sa_x     sa_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* sa drivers
xsa_a1_n        sa_y     sa_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsa_a1_p        sa_y     sa_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsa_a2_n        sa       sa_y     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsa_a2_p        sa       sa_y     vdd      vdd  sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xsa_b1_n        sa_yb    sa_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsa_b1_p        sa_yb    sa_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsa_b2_n        sa_b     sa_yb    vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsa_b2_p        sa_b     sa_yb    vdd      vdd  sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* sb shifter
xsb_il          samp_b_l samp_b   vddd     vss  sg13g2_inv_1
xsb_n1          sb_xb    samp_b   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsb_n2          sb_x     samp_b_l vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsb_p1          sb_xb    sb_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsb_p2          sb_x     sb_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* sb drivers
xsb_a1_n        sb_y     sb_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsb_a1_p        sb_y     sb_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsb_a2_n        sb       sb_y     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsb_a2_p        sb       sb_y     vdd      vdd  sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xsb_b1_n        sb_yb    sb_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsb_b1_p        sb_yb    sb_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsb_b2_n        sb_b     sb_yb    vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsb_b2_p        sb_b     sb_yb    vdd      vdd  sg13_hv_pmos w=4u l=0.4u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* st shifter
xst_il          strobe_l strobe   vddd     vss  sg13g2_inv_1
xst_n1          st_xb    strobe   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xst_n2          st_x     strobe_l vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xst_p1          st_xb    st_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xst_p2          st_x     st_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* The strobe shares its clock edge with the end of sampling. Two slow
* stages hold st back about 3 ns so the sampling gates are open before
* the latch kicks its inputs.
xst_d1_n        st_d1    st_x     vss      vss  sg13_hv_nmos w=0.5u l=2.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xst_d1_p        st_d1    st_x     vdd      vdd  sg13_hv_pmos w=0.5u l=4.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xst_d2_n        st_d2    st_d1    vss      vss  sg13_hv_nmos w=0.5u l=2.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xst_d2_p        st_d2    st_d1    vdd      vdd  sg13_hv_pmos w=0.5u l=2.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* st driver
xst_a1_n        st_y     st_d2    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xst_a1_p        st_y     st_d2    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xst_a2_n        st       st_y     vss      vss  sg13_hv_nmos w=3u l=0.45u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xst_a2_p        st       st_y     vdd      vdd  sg13_hv_pmos w=6u l=0.4u as=2.88p ad=2.88p ps=13u pd=13u

* ---------------------------------------------------------------
* precharge and reset
* ---------------------------------------------------------------
* pr shifter
xpr_il          pre_l    pre      vddd     vss  sg13g2_inv_1
xpr_n1          pr_xb    pre      vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpr_n2          pr_x     pre_l    vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpr_p1          pr_xb    pr_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpr_p2          pr_x     pr_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* pre_b driver
xpr_a1_n        pr_y     pr_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpr_a1_p        pr_y     pr_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpr_a2_n        pre_b    pr_y     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpr_a2_p        pre_b    pr_y     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* ra shifter
xra_il          rst_a_l  rst_a    vddd     vss  sg13g2_inv_1
xra_n1          ra_xb    rst_a    vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xra_n2          ra_x     rst_a_l  vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xra_p1          ra_xb    ra_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xra_p2          ra_x     ra_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* ra_b driver
xra_a1_n        ra_y     ra_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xra_a1_p        ra_y     ra_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xra_a2_n        ra_b     ra_y     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xra_a2_p        ra_b     ra_y     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* rb shifter
xrb_il          rst_b_l  rst_b    vddd     vss  sg13g2_inv_1
xrb_n1          rb_xb    rst_b    vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrb_n2          rb_x     rst_b_l  vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrb_p1          rb_xb    rb_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xrb_p2          rb_x     rb_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* rb_b driver
xrb_a1_n        rb_y     rb_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrb_a1_p        rb_y     rb_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xrb_a2_n        rb_b     rb_y     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrb_a2_p        rb_b     rb_y     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* ---------------------------------------------------------------
* mux gates
* ---------------------------------------------------------------
* Each gate drives one small transmission gate, so a single inverter on
* each side of the shifter is enough. m_k comes from the shifter's low
* side, m_k_b from its high side.
* m0 shifter
xm0_il          sel0_l   sel0     vddd     vss  sg13g2_inv_1
xm0_n1          m0_xb    sel0     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm0_n2          m0_x     sel0_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm0_p1          m0_xb    m0_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm0_p2          m0_x     m0_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* m0 drivers
xm0_a_n        m0       m0_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm0_a_p        m0       m0_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm0_b_n        m0_b     m0_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm0_b_p        m0_b     m0_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* m1 shifter
xm1_il          sel1_l   sel1     vddd     vss  sg13g2_inv_1
xm1_n1          m1_xb    sel1     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm1_n2          m1_x     sel1_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm1_p1          m1_xb    m1_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm1_p2          m1_x     m1_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* m1 drivers
xm1_a_n        m1       m1_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm1_a_p        m1       m1_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm1_b_n        m1_b     m1_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm1_b_p        m1_b     m1_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* m2 shifter
xm2_il          sel2_l   sel2     vddd     vss  sg13g2_inv_1
xm2_n1          m2_xb    sel2     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm2_n2          m2_x     sel2_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm2_p1          m2_xb    m2_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm2_p2          m2_x     m2_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* m2 drivers
xm2_a_n        m2       m2_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm2_a_p        m2       m2_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm2_b_n        m2_b     m2_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm2_b_p        m2_b     m2_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* m3 shifter
xm3_il          sel3_l   sel3     vddd     vss  sg13g2_inv_1
xm3_n1          m3_xb    sel3     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm3_n2          m3_x     sel3_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm3_p1          m3_xb    m3_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm3_p2          m3_x     m3_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* m3 drivers
xm3_a_n        m3       m3_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm3_a_p        m3       m3_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm3_b_n        m3_b     m3_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm3_b_p        m3_b     m3_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* m4 shifter
xm4_il          sel4_l   sel4     vddd     vss  sg13g2_inv_1
xm4_n1          m4_xb    sel4     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm4_n2          m4_x     sel4_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm4_p1          m4_xb    m4_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4_p2          m4_x     m4_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* m4 drivers
xm4_a_n        m4       m4_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm4_a_p        m4       m4_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm4_b_n        m4_b     m4_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm4_b_p        m4_b     m4_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* m5 shifter
xm5_il          sel5_l   sel5     vddd     vss  sg13g2_inv_1
xm5_n1          m5_xb    sel5     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm5_n2          m5_x     sel5_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm5_p1          m5_xb    m5_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm5_p2          m5_x     m5_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* m5 drivers
xm5_a_n        m5       m5_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm5_a_p        m5       m5_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm5_b_n        m5_b     m5_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm5_b_p        m5_b     m5_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* m6 shifter
xm6_il          sel6_l   sel6     vddd     vss  sg13g2_inv_1
xm6_n1          m6_xb    sel6     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm6_n2          m6_x     sel6_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm6_p1          m6_xb    m6_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm6_p2          m6_x     m6_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* m6 drivers
xm6_a_n        m6       m6_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm6_a_p        m6       m6_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm6_b_n        m6_b     m6_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm6_b_p        m6_b     m6_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* m7 shifter
xm7_il          sel7_l   sel7     vddd     vss  sg13g2_inv_1
xm7_n1          m7_xb    sel7     vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm7_n2          m7_x     sel7_l   vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm7_p1          m7_xb    m7_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm7_p2          m7_x     m7_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* m7 drivers
xm7_a_n        m7       m7_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm7_a_p        m7       m7_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm7_b_n        m7_b     m7_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xm7_b_p        m7_b     m7_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* ---------------------------------------------------------------
* power-down
* ---------------------------------------------------------------
* pd shifter
xpd_il          pda_l    pda      vddd     vss  sg13g2_inv_1
xpd_n1          pd_xb    pda      vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpd_n2          pd_x     pda_l    vss      vss  sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpd_p1          pd_xb    pd_x     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpd_p2          pd_x     pd_xb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* pd drivers
xpd_a1_n        pd_y     pd_x     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpd_a1_p        pd_y     pd_x     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpd_a2_n        pd       pd_y     vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpd_a2_p        pd       pd_y     vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpd_b1_n        pd_yb    pd_xb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpd_b1_p        pd_yb    pd_xb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpd_b2_n        pd_b     pd_yb    vss      vss  sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpd_b2_p        pd_b     pd_yb    vdd      vdd  sg13_hv_pmos w=2u l=0.4u as=0.96p ad=0.96p ps=4.96u pd=4.96u

.ends qie_drv
