* ------------------------------------------------------------------------------
* qie_channel.sp    top level of the current digitizer channel
* ------------------------------------------------------------------------------
* Connects the blocks only. The sequencer view (RTL under d_cosim, or the
* synthesised cell netlist) is included by each bench. Every lv cell of
* the macro runs from vddl, the rail that qie_sleep gates.

.subckt qie_channel iin ibias vcm vthr vrst out code0 code1 valid clk pd
+ vdd vddd vss

* ==============================================================================
* Input side
* ==============================================================================

xbias  ibias vcm vthr iin vcas vclamp vlo vf ib_ota ib_buf pdh pdh_b start vdd
+      vss qie_bias
xota   iin vcm base vlo vf vcas ib_ota ibias start pdh pdh_b vdd vss qie_ota
xsplit iin base vcas vclamp bus1 bus2 bus3 bus4 vdd vss qie_split

* ==============================================================================
* Banks and comparators
* ==============================================================================

xbank1 bus1 h1a h1b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xbank2 bus2 h2a h2b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xbank3 bus3 h3a h3b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank
xbank4 bus4 h4a h4b ia ia_b ib ib_b ra_b rb_b vrst vdd vss qie_bank

xcmp1 h1a h1b vthr sa sa_b sb sb_b st cmp1 vdd vddl vss qie_cmp
xcmp2 h2a h2b vthr sa sa_b sb sb_b st cmp2 vdd vddl vss qie_cmp
xcmp3 h3a h3b vthr sa sa_b sb sb_b st cmp3 vdd vddl vss qie_cmp
xcmp4 h4a h4b vthr sa sa_b sb sb_b st cmp4 vdd vddl vss qie_cmp

* ==============================================================================
* Read-out
* ==============================================================================

xmux h1a h1b h2a h2b h3a h3b h4a h4b
+    m0 m0_b m1 m1_b m2 m2_b m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b
+    pre_b vrst mbus vdd vss qie_mux
xbuf mbus out out ib_buf pdh pdh_b vdd vss qie_buf

* ==============================================================================
* Logic and drivers
* ==============================================================================

xseq clk pd rst_n cmp1 cmp2 cmp3 cmp4 code0 code1 valid bank samp_a
+    samp_b strobe pre rst_a rst_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pda
+    vddl vss qie_seq

xsleep pd pda rst_n pdh pdh_b vddl vdd vddd vss qie_sleep

xdrv bank samp_a samp_b strobe pre rst_a rst_b sel0 sel1 sel2 sel3 sel4 sel5
+    sel6 sel7 ia ia_b ib ib_b ra_b rb_b sa sa_b sb sb_b st pre_b
+    m0 m0_b m1 m1_b m2 m2_b m3 m3_b m4 m4_b m5 m5_b m6 m6_b m7 m7_b
+    pdh vdd vddl vss qie_drv

* ==============================================================================
* Reference decoupling and wire loads
* ==============================================================================
* vrst gives the held bank 1 pC at every reset through 200 Ohm from the chip.

xdecap vrst vss cap_cmim w=70u l=70u

* Estimated wire loads. Control lines run past all four ranges. The nets of
* the drawn core (buses, base, in) carry their extracted wiring instead.
cw_ia   ia    vss 25f
cw_iab  ia_b  vss 25f
cw_ib   ib    vss 25f
cw_ibb  ib_b  vss 25f
cw_ra   ra_b  vss 20f
cw_rb   rb_b  vss 20f
cw_sa   sa    vss 20f
cw_sab  sa_b  vss 20f
cw_sb   sb    vss 20f
cw_sbb  sb_b  vss 20f
cw_st   st    vss 20f
cw_out  out   vss 10f

.ends qie_channel
