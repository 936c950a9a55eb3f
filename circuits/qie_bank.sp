* ---------------------------------------------------------------
* qie_bank.sp    two integrating banks of one range
* ---------------------------------------------------------------

.subckt qie_bank bus ha hb ia ia_b ib ib_b ra_b rb_b vrst vdd vss

* ---------------------------------------------------------------
* bank capacitors
* ---------------------------------------------------------------
* The held capacitance sets full scale, because the bus is never reset.
* 32.93 um square gives 1.632 pF at cap_typ, and the switch junctions and
* the comparator and mux gates on the held node make it 1.636 pF at tt
* (cint_tb on the extracted core). Every range has the same bank, with
* neither trim nor padding for its bus.
xca      ha     vss    cap_cmim w=32.93u l=32.93u
xcb      hb     vss    cap_cmim w=32.93u l=32.93u

* ---------------------------------------------------------------
* integrate switches
* ---------------------------------------------------------------
* The bus runs from 2.45 V down to 1.45 V, so both halves are needed. Small
* devices keep injection small against 1 pC and still settle the bus in 1 ns.
xia_n    bus    ia     ha     vss    sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xia_p    bus    ia_b   ha     vdd    sg13_hv_pmos w=2u l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u
xib_n    bus    ib     hb     vss    sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
xib_p    bus    ib_b   hb     vdd    sg13_hv_pmos w=2u l=0.4u  as=0.96p ad=0.96p ps=4.96u pd=4.96u

* ---------------------------------------------------------------
* reset to vrst
* ---------------------------------------------------------------
* 6u PMOS stays under 4.7 kOhm at 2.45 V on a slow, cold die
xra      ha     ra_b   vrst   vdd    sg13_hv_pmos w=6u l=0.4u  as=2.88p ad=2.88p ps=13u pd=13u
xrb      hb     rb_b   vrst   vdd    sg13_hv_pmos w=6u l=0.4u  as=2.88p ad=2.88p ps=13u pd=13u

.ends qie_bank
