* ------------------------------------------------------------------------------
* fixture.sp    supplies, references, sources and ADC load of the channel
* ------------------------------------------------------------------------------
* Each deck adds the input current (isrc isense 0 ...), the pd waveform
* (vpd pd_src 0 ...) and the sequencer view.

* ==============================================================================
* Power-up hold
* ==============================================================================
* The macro powers up asleep, and pd stays high for t_pu after the supplies
* are up at 120 ns, as the datasheet asks of the chip. The first release
* comes at the first instant after that where the reset hold (19 ns fast to
* 59 ns slow) ends between the same two clock edges at every corner, and the
* sequencer starts its first frame 132.5 ns after the release.

.param t_pu    = 2.5u
.param release = {0.4925u + 62.5n*ceil((120n + t_pu - 0.4925u)/62.5n)}
.param frame0  = {release + 132.5n}
.param up      = 0

* ==============================================================================
* Supplies and references
* ==============================================================================
* The analog supply, references and bias ramp up from zero between 20 ns and
* 120 ns, so the run starts from a simple operating point instead of one that
* must be trusted. A deck that starts asleep with everything up sets up = 1
* after this file. The logic supply is up from the start, so that pd holds
* the sequencer idle until its release. References come from the chip
* through 1 kOhm, vrst through 200 Ohm.

vdd   vdd   0 pwl(0 {vdd*up} 20n {vdd*up} 120n {vdd})
vddd  vddd  0 {vddd}

vvcm  vcm_src  0 pwl(0 {0.30*up} 20n {0.30*up} 120n 0.30)
rvcm  vcm_src  vcm  1k
vvthr vthr_src 0 pwl(0 {1.85*up} 20n {1.85*up} 120n 1.85)
rvthr vthr_src vthr 1k
vvrst vrst_src 0 pwl(0 {2.45*up} 20n {2.45*up} 120n 2.45)
rvrst vrst_src vrst 200

* master bias: 5 uA into the pin from a source of 10 MOhm
ibias 0 ibias pwl(0 {5u*up} 20n {5u*up} 120n 5u)
rbias ibias 0 10Meg

* ==============================================================================
* Sense mirror
* ==============================================================================
* Ideal sink with its output resistance and capacitance; vsense reads the
* current that the sink pulls.

vsense  iin isense 0
rmirror iin 0 10Meg
cmirror iin 0 2p

* ==============================================================================
* Clock and power-down
* ==============================================================================
* The clock comes through 100 Ohm with 1 ns edges, pd through a kit buffer
* that has a supply of its own, kept out of the macro's power. The clock
* starts 0.3 ns late: with no delay, ngspice met two of its breakpoints a
* rounding error apart at 1.9375 us and stopped the cell netlist there with a
* time step too small.

vbench vbench  0 {vddd}
vclk   clk_src 0 pulse(0 {vddd} 0.3n 1n 1n 30.25n 62.5n)
rclk   clk_src clk 100
xpd    pd  pd_src  vbench 0 sg13g2_buf_1

* ==============================================================================
* ADC sampling load
* ==============================================================================
* 2 pF on out through kit switches while valid is high, discharged to vss at
* every other time. The gate drive is the bench's own level shift of valid,
* with 1 ns edges: with the ideal edge of a level shift of the inverter that
* drives valid, ngspice stopped with a time step too small at the first valid
* edge after the cold wait at the fast corner.

vadc     vadc    0 pwl(0 {vdd*up} 20n {vdd*up} 120n {vdd})
eadc_on  adc_on_s  0 valid 0 {vdd/vddd}
radc_on  adc_on_s  adc_on  5k
cadc_on  adc_on    0 200f
eadc_off adc_off_s 0 vadc adc_on 1
radc_off adc_off_s adc_off 5k
cadc_off adc_off   0 200f
xadc_n   out adc_on  adc_top 0   sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xadc_p   out adc_off adc_top vadc sg13_hv_pmos w=8u l=0.45u as=3.84p ad=3.84p ps=16.96u pd=16.96u
xadc_d   adc_top adc_off 0 0     sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xadc_c   adc_top 0 cap_cmim w=36.5u l=36.5u

* ==============================================================================
* Channel
* ==============================================================================

xchan iin ibias vcm vthr vrst out code0 code1 valid clk pd vdd vddd 0 qie_channel
