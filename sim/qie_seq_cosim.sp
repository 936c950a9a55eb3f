* ------------------------------------------------------------------------------
* qie_seq_cosim.sp    sequencer RTL in d_cosim behind kit inverters
* ------------------------------------------------------------------------------
* Same ports as the synthesised netlist build/seq/qie_seq.sp. The bridges
* put out each port inverted and a kit inverter on vddl turns it back, so
* the analog side sees real cell edges and every output falls with the
* rail. Inputs go straight to their bridges, because a kit buffer only
* added a cell's delay and devices to every run.

.subckt qie_seq clk pd rst_n cmp1 cmp2 cmp3 cmp4 code0 code1 valid bank
+ samp_a samp_b strobe pre rst_a rst_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ pda vddl vss

* bridges and the RTL
.model to_logic adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model to_volts dac_bridge (out_low={vddd} out_high=0 out_undef={0.5*vddd} t_rise=50p t_fall=50p)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/qie_seq_cosim.vvp"]

ain [clk pd rst_n cmp1 cmp2 cmp3 cmp4] [dclk dpd drst dc1 dc2 dc3 dc4] to_logic
artl [dclk dpd drst dc1 dc2 dc3 dc4]
+ [dcode0 dcode1 dvalid dbank dsa dsb dst dpre dra drb ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 dpda]
+ sequencer_rtl
aout [dcode0 dcode1 dvalid dbank dsa dsb dst dpre dra drb ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 dpda]
+ [ocode0 ocode1 ovalid obank osa osb ost opre ora orb os0 os1 os2 os3 os4 os5 os6 os7 opda] to_volts

* output inverters
xbo0  code0  ocode0 vddl vss sg13g2_inv_1
xbo1  code1  ocode1 vddl vss sg13g2_inv_1
xbo2  valid  ovalid vddl vss sg13g2_inv_1
xbo3  bank   obank  vddl vss sg13g2_inv_1
xbo4  samp_a osa    vddl vss sg13g2_inv_1
xbo5  samp_b osb    vddl vss sg13g2_inv_1
xbo6  strobe ost    vddl vss sg13g2_inv_1
xbo7  pre    opre   vddl vss sg13g2_inv_1
xbo8  rst_a  ora    vddl vss sg13g2_inv_1
xbo9  rst_b  orb    vddl vss sg13g2_inv_1
xbo10 sel0   os0    vddl vss sg13g2_inv_1
xbo11 sel1   os1    vddl vss sg13g2_inv_1
xbo12 sel2   os2    vddl vss sg13g2_inv_1
xbo13 sel3   os3    vddl vss sg13g2_inv_1
xbo14 sel4   os4    vddl vss sg13g2_inv_1
xbo15 sel5   os5    vddl vss sg13g2_inv_1
xbo16 sel6   os6    vddl vss sg13g2_inv_1
xbo17 sel7   os7    vddl vss sg13g2_inv_1
xbo18 pda    opda   vddl vss sg13g2_inv_1
.ends qie_seq
