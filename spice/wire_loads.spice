* vilbiofront estimated wire loads of the undrawn blocks
* Each load goes when the block that owns the net is drawn and extracted.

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

* BOOSTER X
cw_xp XP VSS 10f
cw_xn XN VSS 10f

.ends
