* vilbiofront estimated wire loads between the blocks, and the input pads
* Every leaf that owns these nets is drawn, but the channel that joins them is not, so
* the loads stand for the wires between the leaves. X's load went with the booster's
* layout, because X runs only between the booster and cap_booster, which abut.

.subckt wire_loads INP INN INP_S INN_S OUTP OUTN XP XN VDD VSS

* PINS
* The pin wires run from the pad to Cin, Cb and the test switches.
cw_inp INP VSS 30f
cw_inn INN VSS 30f

* PADS
* The kit's bondpad model is an empty placeholder, so each pad is a capacitor. 25 fF is
* the kit's bondpad PCell at its defaults (80 um octagon, TopMetal2 only) extracted by
* Magic with the kit's tables. A pad stacked down to Metal3 would be 93 fF.
cpad_inp INP VSS 25f
cpad_inn INN VSS 25f

* ESD
* The kit's 2 kV pair on each electrode pin, about 52 fF at VPIN.
xesd_vdd_p VDD INP VSS diodevdd_2kv
xesd_vss_p VDD INP VSS diodevss_2kv
xesd_vdd_n VDD INN VSS diodevdd_2kv
xesd_vss_n VDD INN VSS diodevss_2kv

* SUMMING NODES
cw_inp_s INP_S VSS 10f
cw_inn_s INN_S VSS 10f

* OUTPUTS
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f


.ends
