* ---------------------------------------------------------------
* qie_sleep.sp    sleep latch, logic rail header and reset
* ---------------------------------------------------------------

.subckt qie_sleep pd pda rst_n pdh pdh_b vddl vdd vddd vss

* ---------------------------------------------------------------
* pd and pda shifters
* ---------------------------------------------------------------
* Each low side is pulled through its own input by an NMOS whose gate
* sits at the input's rail, so no lv inverter is needed.
xpd_n1   pd_hb    pd       vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpd_n2   pd_h     vddd     pd       vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpd_p1   pd_hb    pd_h     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpd_p2   pd_h     pd_hb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

xpa_n1   pa_hb    pda      vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpa_n2   pa_h     vddl     pda      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xpa_p1   pa_hb    pa_h     vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpa_p2   pa_h     pa_hb    vdd      vdd  sg13_hv_pmos w=0.5u l=1.0u  as=0.24p ad=0.24p ps=1.96u pd=1.96u

* ---------------------------------------------------------------
* sleep latch
* ---------------------------------------------------------------
* pdh_b = not (pd and (pdh or pda)), so a low pd clears the latch
* whatever pda does. With the rail up through the header before vdd
* ramps, the sequencer sits in reset with pda high, and the latch
* comes up set.
xlt_n1   pdh_b    pd_h     lt_m     vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xlt_n2   lt_m     pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xlt_n3   lt_m     pa_h     vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xlt_p1   pdh_b    pd_h     vdd      vdd  sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xlt_p2   lt_q     pdh      vdd      vdd  sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xlt_p3   pdh_b    pa_h     lt_q     vdd  sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u

* pdh_b is the latch node itself. An inverter from pdh rose with vdd
* ahead of the loaded pdh and woke the analog blocks during the ramp.
xsl_n    pdh      pdh_b    vss      vss  sg13_hv_nmos w=2u   l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsl_p    pdh      pdh_b    vdd      vdd  sg13_hv_pmos w=6u   l=0.4u  as=2.88p ad=2.88p ps=13u pd=13u

* ---------------------------------------------------------------
* logic rail
* ---------------------------------------------------------------
* The header is wide, because every clock edge of the sequencer draws
* its charge through it with only 1.08 V of gate drive at -40 C.
xhd      vddl     pdh      vddd     vddd sg13_hv_pmos w=40u  l=0.45u as=19.2p ad=19.2p ps=81u pd=81u
xdecap   vddl     vss      cap_cmim w=30u l=30u
* The cells leak too little at 27 C to bring the rail down, so it is
* clamped to vss while asleep and every lv node is at a known level.
xclamp   vddl     pdh      vss      vss  sg13_hv_nmos w=1u   l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* ---------------------------------------------------------------
* reset hold
* ---------------------------------------------------------------
* rst_n follows pdh through about 30 ns of RC, so the sequencer leaves
* reset once the rail has settled. The RC sits on the vdd side because
* every node on the rail is at zero when the release comes. The hv
* inverter on the rail takes the 0..vdd swing, and with vdd still at
* zero it holds the sequencer in reset.
xrh_r    pdh      hold     vss      rhigh w=0.5u l=27u
xrh_c    hold     vss      cap_cmim w=18u l=18u
xrh_n1   hold_b   hold     vss      vss   sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xrh_p1   hold_b   hold     vdd      vdd   sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrh_n2   rst_h    hold_b   vss      vss   sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xrh_p2   rst_h    hold_b   vddl     vddl  sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrh_i    rst_n    rst_h    vddl     vss   sg13g2_inv_1
* While the rail rises, the hv PMOS is below threshold and rst_h lags the
* rail, so rst_n is also pulled down directly. Its gate must switch with
* hold_b: gated by the slow hold node itself, it held rst_n half-way for
* 20 ns and stopped ngspice with the cell netlist.
xrh_n3   hold_c   hold_b   vss      vss   sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xrh_p3   hold_c   hold_b   vdd      vdd   sg13_hv_pmos w=1u   l=0.4u  as=0.48p ad=0.48p ps=2.96u pd=2.96u
xrh_n4   rst_n    hold_c   vss      vss   sg13_hv_nmos w=0.5u l=0.45u as=0.24p ad=0.24p ps=1.96u pd=1.96u

.ends qie_sleep
