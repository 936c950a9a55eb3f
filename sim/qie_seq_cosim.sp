* ------------------------------------------------------------------------------
* qie_seq_cosim.sp    sequencer RTL in d_cosim behind kit buffers
* ------------------------------------------------------------------------------
* Same ports as the synthesised netlist build/seq/qie_seq.sp. Every port but
* the clock passes a kit buffer, so the analog side sees real cell edges and
* input loads. The clock goes straight to its bridge, because cell edges on
* it doubled the time steps of a run while driving nothing analog.

.subckt qie_seq clk pd cmp1 cmp2 cmp3 cmp4 code0 code1 valid bank samp_a samp_b
+ strobe pre rst_a rst_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pda vddd vss

* input buffers
xbi1 pd_b  pd   vddd vss sg13g2_buf_1
xbi2 c1_b  cmp1 vddd vss sg13g2_buf_1
xbi3 c2_b  cmp2 vddd vss sg13g2_buf_1
xbi4 c3_b  cmp3 vddd vss sg13g2_buf_1
xbi5 c4_b  cmp4 vddd vss sg13g2_buf_1

* bridges and the RTL
.model to_logic adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model to_volts dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/qie_seq_cosim.vvp"]

ain [clk pd_b c1_b c2_b c3_b c4_b] [dclk dpd dc1 dc2 dc3 dc4] to_logic
artl [dclk dpd dc1 dc2 dc3 dc4]
+ [dcode0 dcode1 dvalid dbank dsa dsb dst dpre dra drb ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 dpda] sequencer_rtl
aout [dcode0 dcode1 dvalid dbank dsa dsb dst dpre dra drb ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 dpda]
+ [ocode0 ocode1 ovalid obank osa osb ost opre ora orb os0 os1 os2 os3 os4 os5 os6 os7 opda] to_volts

* output buffers
xbo0  code0  ocode0 vddd vss sg13g2_buf_1
xbo1  code1  ocode1 vddd vss sg13g2_buf_1
xbo2  valid  ovalid vddd vss sg13g2_buf_1
xbo3  bank   obank  vddd vss sg13g2_buf_1
xbo4  samp_a osa    vddd vss sg13g2_buf_1
xbo5  samp_b osb    vddd vss sg13g2_buf_1
xbo6  strobe ost    vddd vss sg13g2_buf_1
xbo7  pre    opre   vddd vss sg13g2_buf_1
xbo8  rst_a  ora    vddd vss sg13g2_buf_1
xbo9  rst_b  orb    vddd vss sg13g2_buf_1
xbo10 sel0   os0    vddd vss sg13g2_buf_1
xbo11 sel1   os1    vddd vss sg13g2_buf_1
xbo12 sel2   os2    vddd vss sg13g2_buf_1
xbo13 sel3   os3    vddd vss sg13g2_buf_1
xbo14 sel4   os4    vddd vss sg13g2_buf_1
xbo15 sel5   os5    vddd vss sg13g2_buf_1
xbo16 sel6   os6    vddd vss sg13g2_buf_1
xbo17 sel7   os7    vddd vss sg13g2_buf_1
xbo18 pda    opda   vddd vss sg13g2_buf_1
.ends qie_seq
