Layout of the booster
=====================

The booster leaf is drawn by ``layout/booster.tcl``: rows of the kit's Magic device
generators wired by ``layout/mos_row.tcl``, and above them the servo's filter capacitor
CS as one MIM array drawn by ``layout/mim_array.tcl``. ``make layout`` writes
``build/layout/booster.mag`` and ``.gds``, and ``make layout-png`` draws
``doc/booster.png`` (actives, poly, Metal1 to Metal5).

.. image:: booster.png

Placement
---------

The transistor core has five rows, from the top:

.. list-table::
   :header-rows: 1

   * - row
     - devices
     - arrangement
   * - load
     - MYD[1:0], MXLC, MXL[21:0]
     - The 22 load devices are one diffusion of 22 fingers from XL2 to VDD, with the
       inner strips left unwired. MXLC sits beside the XL2 end, and MYD is one
       two-finger diffusion in the same way.
   * - servo
     - MPE, MS, MG3 and MG4
     - MS beside the Cn switch's PMOS, then the damping mirror as one two-finger
       diffusion GD, VDD, X
   * - converter
     - MNE, MA, MYS[1:0], MG1 and MG2, MGTA and MGTB, MB[3:0]
     - MA under the X strip of MS, MNE under MPE, then MYS, the damping pair (X, GT,
       GD) and its tail pair (GT to VSS), and MB as one four-finger diffusion in a
       p-well of its own at the right end
   * - tail upper
     - MTAC, MTA (seven fingers), MTB (two fingers), MTBC
     - A left and B right, with the cascodes at the outer ends
   * - tail lower
     - MTB (two fingers), MTA (six fingers)
     - B left and A right
   * - filter
     - CS[199:0]
     - 25 columns of eight units with a ring of grounded dummies above the core, as
       wide as the load row

Tail A is 13 fingers of 1.9 um and tail B four of 0.6 um, so the two no longer share
a centroid. They need not match, because Cn blocks the DC between SA and SB. The
upper and lower parts of each tail are joined through TA1B and TB1B in the channel
between the tail rows.

The servo's pseudo-resistor and its settle switch (the acquire) are not in this
cell: they are a pseudo_res cell in the channel, from G to X, so G is a port (note
"Booster headroom at X", section "Servo resistor").

MB sits in an isolated p-well: nBuLay under it and a ring of n-well with its tap on
VDD, 0.45 um outside MB's own guard ring, which is strapped to SBN. So MB has no body
effect, and SB follows X by 0.99 at every supply and temperature. The ring and its
nBuLay keep 1.5 um from the damping tail.

X's drain and servo devices (MXLC, MS and MA) have their X strips within 19 um of each
other. The damping pair, the mirror and MB's four gates reach X through the tracks of
the converter and servo rows. G has its own strap to
the right of X, from those channels up to the G bus of the array, and GD a spine of
its own beside the mirror. The switching nets stay clear of G:

- the Cn switch MNE/MPE sits at the left end, so that EN, EN_B, SB and SBN end
  before the first G stub,
- the G bus runs between the array and the load row, whose nets (VBPB, VBPBC, VDD)
  are quiet.

The array's bottom plates and its VDD bus are on VDD, and its top plates on G, so G
faces VDD plates and the dummies rather than the substrate.

Some devices needed generator settings of their own. The narrow long devices (MXLC,
MA) get a gate contact and gate via of half the gate length, because the full-length
ones come within 0.18 um of their widened strip contacts (M1.b).
The 0.13 um Cn switches get no gate via from the generator, and a Metal1 riser takes
each gate to a via 0.45 um out. Strips of devices narrower than 0.5 um get a Metal1
patch (M1.d), and unwired inner strips a Metal2 patch (M2.d).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer and place
   * - X, SA, G
     - Metal4, top of their straps in the core (G's strap reaches up to the G bus)
   * - VDD
     - Metal4 bus below the array, left end
   * - VSS, VBNB
     - Metal4 spines, left edge
   * - SB, EN, EN_B, VBNBC, VBPB, VBPBC, VBNY, VPR
     - Metal3, left end of their tracks

Results
-------

``signoff run signoff/booster.toml`` passes: DRC in the kit's KLayout deck, LVS, and
the row on the extracted block. The block measures 274.7 x 178.5 um (49,014 um2), of
which the array takes about 100 um of the height.

The bench ``benches/booster.sp`` holds the bias nets at the levels of the bias leaf at
each corner, read from the channel's released operating point (signoff sim noise,
schematic booster and bias, three corners), with a copy of the bias diode MR0 at
100 nA for VBNY. Cn is an ideal 7.17 pF. G is tied to X by a 0 V source, as the servo
pseudo-resistor's settle switch ties them during reset. With them apart, ngspice's
gmin and source stepping fail on the teraohm nodes and it settles on a collapsed
state.

The row asks for at most 350 nA a booster, half of the 0.7 uA that the budget gives
both boosters at tt.

.. list-table:: booster on the extracted block (signoff run signoff/booster.toml)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - supply current
     - 51.6 nA
     - 43.1 nA
     - 63.5 nA
   * - X
     - 0.677 V
     - 0.483 V
     - 0.890 V
   * - SA
     - 0.483 V
     - 0.278 V
     - 0.707 V
   * - SB
     - 0.416 V
     - 0.178 V
     - 0.675 V

Wiring capacitance
------------------

.. list-table:: Extracted capacitance per net (signoff run signoff/booster.toml)
   :header-rows: 1

   * - net
     - total
     - largest parts
   * - X
     - 43.0 fF
     - SBN 13.7, VSS 12.8, VDD 6.1, GD 3.7
   * - G
     - 357.1 fF
     - VDD 206.1, VSS 145.0, VBPB 3.6, X 1.7
   * - SA
     - 4.4 fF
     - VSS 2.3, TA2 0.6, X 0.4, SBN 0.3
   * - SB
     - 5.7 fF
     - SBN 4.4, VSS 0.9, VDD 0.3

The figures leave out the MIM units themselves; they are summed from the capacitors
of the extracted netlist that ``signoff run signoff/booster.toml`` writes, by net
pair. Most of G's capacitance is the array's top-plate wiring over the VDD plates and
the grounded dummies, beside the 20 pF of CS. X reaches the pin about 2.4 times, and
Cn is centred on the channel with this layout. X's coupling to SBN is along MB's
gate track; SBN follows X, so it adds almost nothing. SB couples to nothing but SBN,
the other side of its own switch.
