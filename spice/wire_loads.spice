* vilbiofront estimated wire loads between the blocks
* Every leaf that owns these nets is drawn, but the channel that joins them is not, so
* the loads stand for the wires between the leaves. X's load went with the booster's
* layout, because X runs only between the booster and cap_booster, which abut.

.subckt wire_loads INP INN INP_S INN_S OUTP OUTN XP XN VSS

* PINS
* The pin wires run from the pad to Cin, Cb and the test switches.
cw_inp INP VSS 30f
cw_inn INN VSS 30f

* SUMMING NODES
cw_inp_s INP_S VSS 10f
cw_inn_s INN_S VSS 10f

* OUTPUTS
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f


.ends
