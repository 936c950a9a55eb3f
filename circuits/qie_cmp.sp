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

* Gate-oxide caps hold the sampled nodes against the drain kick of the
* input pair, which reverses a bare 8 fF node's decision. With the input
* gates they make about 35 fF a node.
xcs_p    vss    sp     vss    vss    sg13_hv_nmos w=4u   l=1.3u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xcs_n    vss    sn     vss    vss    sg13_hv_nmos w=4u   l=1.3u  as=1.92p ad=1.92p ps=8.96u pd=8.96u

* ---------------------------------------------------------------
* StrongARM latch
* ---------------------------------------------------------------
* tail
xtail    tl     st     vss    vss    sg13_hv_nmos w=4u   l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u

* input pair, 4 um2 each: the kit's 7 mV um Vth mismatch gives 5 mV sigma
* for the pair. At 2u/0.6u the offset had a sigma of 13 mV in 20 samples.
xin_p    dp     sp     tl     vss    sg13_hv_nmos w=4u   l=1u    as=1.92p ad=1.92p ps=8.96u pd=8.96u
xin_n    dn     sn     tl     vss    sg13_hv_nmos w=4u   l=1u    as=1.92p ad=1.92p ps=8.96u pd=8.96u

* cross-coupled pair, NMOS enlarged for matching
xln_a    oa     ob     dp     vss    sg13_hv_nmos w=2u   l=0.6u  as=0.96p ad=0.96p ps=4.96u pd=4.96u
xln_b    ob     oa     dn     vss    sg13_hv_nmos w=2u   l=0.6u  as=0.96p ad=0.96p ps=4.96u pd=4.96u
xlp_a    oa     ob     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xlp_b    ob     oa     vdd    vdd    sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u

* Precharge while st is low. Narrow, long devices lift the low output
* slowly, so it still holds 2 ns after strobe falls at ff and 3.6 V,
* where st trails strobe by only 1.5 ns. At 1u/0.4u it fell after 1.8 ns.
xpc_oa   oa     st     vdd    vdd    sg13_hv_pmos w=0.3u l=6u    as=0.14p ad=0.14p ps=1.56u pd=1.56u
xpc_ob   ob     st     vdd    vdd    sg13_hv_pmos w=0.3u l=6u    as=0.14p ad=0.14p ps=1.56u pd=1.56u
xpc_dp   dp     st     vdd    vdd    sg13_hv_pmos w=0.3u l=6u    as=0.14p ad=0.14p ps=1.56u pd=1.56u
xpc_dn   dn     st     vdd    vdd    sg13_hv_pmos w=0.3u l=6u    as=0.14p ad=0.14p ps=1.56u pd=1.56u

* ---------------------------------------------------------------
* output to the logic supply
* ---------------------------------------------------------------
* No latch: out follows ob while st is high and falls once the slow
* precharge lifts ob, which is after the sequencer's capturing edge.
* hv inverters from vddd take the 0..vdd swing on their gates and put
* out 0..vddd, and the PMOS, with only vddd of drive, is made wide. oa
* carries an identical inverter so that both outputs of the StrongARM
* see the same load.
xob_n    out    ob     vss    vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xob_p    out    ob     vddd   vddd   sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u
xoa_n    oad    oa     vss    vss    sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xoa_p    oad    oa     vddd   vddd   sg13_hv_pmos w=4u   l=0.4u  as=1.92p ad=1.92p ps=8.96u pd=8.96u

.ends qie_cmp
