* ---------------------------------------------------------------
* qie_cmp.sp    sampled StrongARM range comparator
* ---------------------------------------------------------------

.subckt qie_cmp ha hb vthr sa sa_b sb sb_b st out vdd vddd vss

* ---------------------------------------------------------------
* sampling gates
* ---------------------------------------------------------------
* The vthr side copies the bank side gate for gate and
* clock for clock, so injection and kickback cancel near the threshold.
xsa_n    ha     sa     sp     vss    sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsa_p    ha     sa_b   sp     vdd    sg13_hv_pmos w=0.5u l=0.4u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsb_n    hb     sb     sp     vss    sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xsb_p    hb     sb_b   sp     vdd    sg13_hv_pmos w=0.5u l=0.4u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xta_n    vthr   sa     sn     vss    sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xta_p    vthr   sa_b   sn     vdd    sg13_hv_pmos w=0.5u l=0.4u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xtb_n    vthr   sb     sn     vss    sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xtb_p    vthr   sb_b   sn     vdd    sg13_hv_pmos w=0.5u l=0.4u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

* Gate-oxide caps (about 35 fF) hold the sampled nodes against the drain
* kick of the input pair, which reverses a bare 8 fF node's decision.
xcs_p    vss    sp     vss    vss    sg13_hv_nmos w=4u   l=2u    as=1.92p ad=1.92p ps=8.96u pd=8.96u
xcs_n    vss    sn     vss    vss    sg13_hv_nmos w=4u   l=2u    as=1.92p ad=1.92p ps=8.96u pd=8.96u

* ---------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------
* tail
xtail    tl     st     vss    vss    sg13_hv_nmos w=4u   l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* input pair, 0.6 um long for matching
xin_p    dp     sp     tl     vss    sg13_hv_nmos w=2u   l=0.6u  as=0.96p ad=0.96p ps=4.96u pd=4.96u
xin_n    dn     sn     tl     vss    sg13_hv_nmos w=2u   l=0.6u  as=0.96p ad=0.96p ps=4.96u pd=4.96u

* cross-coupled pair
xln_a    oa     ob     dp     vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xln_b    ob     oa     dn     vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xlp_a    oa     ob     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xlp_b    ob     oa     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u

* precharge while st is low
xpc_oa   oa     st     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpc_ob   ob     st     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpc_dp   dp     st     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpc_dn   dn     st     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u

* ---------------------------------------------------------------
* decision latch
* ---------------------------------------------------------------
* Inverters isolate oa and ob from the latch, whose gate loads depend on
* the last decision and would bias the next one towards it.
xra_n    ra     oa     vss    vss    sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xra_p    ra     oa     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrb_n    rb     ob     vss    vss    sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xrb_p    rb     ob     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u

* NOR set-reset pair; ob low (bank below vthr) gives qb low
xqa_p1   qam    ra     vdd    vdd    sg13_hv_pmos w=2u   l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u
xqa_p2   q      qb     qam    vdd    sg13_hv_pmos w=2u   l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u
xqa_n1   q      ra     vss    vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xqa_n2   q      qb     vss    vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xqb_p1   qbm    rb     vdd    vdd    sg13_hv_pmos w=2u   l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u
xqb_p2   qb     q      qbm    vdd    sg13_hv_pmos w=2u   l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u
xqb_n1   qb     rb     vss    vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xqb_n2   qb     q      vss    vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* ---------------------------------------------------------------
* output to the logic supply
* ---------------------------------------------------------------
* An hv inverter from vddd takes the 0..vdd swing on its gates and puts
* out 0..vddd. Its PMOS has only vddd of drive, so it is made wide.
xdn_n    ol     qb     vss    vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xdn_p    ol     qb     vddd   vddd   sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xob      out    ol     vddd   vss    sg13g2_buf_1

.ends qie_cmp
