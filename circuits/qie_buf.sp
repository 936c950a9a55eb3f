* ---------------------------------------------------------------
* qie_buf.sp    mantissa buffer driving the ADC sampling cap
* ---------------------------------------------------------------

.subckt qie_buf inp inn out ib_buf pd pd_b vdd vss

* ---------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------
* 5 uA reference from the bias block, long L for mirror accuracy
xmpb   ib_buf ib_buf vdd    vdd  sg13_hv_pmos w=4u  l=2u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpm   nbias  ib_buf vdd    vdd  sg13_hv_pmos w=4u  l=2u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS diode, tail (2 units) and output sink (12 units)
xmnb   nbias  nbias  vss    vss  sg13_hv_nmos w=4u  l=2u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnt   tail   nbias  vss    vss  sg13_hv_nmos w=8u  l=2u   ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmns   out    nbias  vss    vss  sg13_hv_nmos w=48u l=2u   ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u

* ---------------------------------------------------------------
* First stage
* ---------------------------------------------------------------
* NMOS pair, wide for gm at 5 uA a side. The top level ties inn to out, so
* the loop bench can open the follower outside the block.
xm1    load   inn    tail   vss  sg13_hv_nmos w=10u l=1u   ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
xm2    x      inp    tail   vss  sg13_hv_nmos w=10u l=1u   ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u

* mirror load, one unit of the output device
xm3    load   load   vdd    vdd  sg13_hv_pmos w=5u  l=0.5u ng=1  as=1.7p  ad=1.7p  ps=10.7u pd=10.7u
xm4    x      load   vdd    vdd  sg13_hv_pmos w=5u  l=0.5u ng=1  as=1.7p  ad=1.7p  ps=10.7u pd=10.7u

* ---------------------------------------------------------------
* Output stage and compensation
* ---------------------------------------------------------------
* 12 load units at 60 uA, so that x sits at the load diode voltage
xm5    out    x      vdd    vdd  sg13_hv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* Miller cap 1 pF and nulling resistor
xcc    x      zero   cap_cmim w=25.8u l=25.8u
xrz    zero   out    vss     rppd w=1u l=8u b=0

* ---------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------
* small switches, they carry no current; out is left floating
xmpdb  ib_buf pd_b   vdd    vdd  sg13_hv_pmos w=1u  l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdx  x      pd_b   vdd    vdd  sg13_hv_pmos w=1u  l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndn  nbias  pd     vss    vss  sg13_hv_nmos w=1u  l=0.5u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends qie_buf
