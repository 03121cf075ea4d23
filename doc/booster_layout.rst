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
     - MYD, MXLC, MXL1 to MXL4
     - The four load devices are one diffusion of four fingers, VDD MXL1 MXL3 MXL4 MXL2
       XL2, with the inner strips left unwired. MXLC sits beside the XL2 end.
   * - servo
     - MPE, MS
     - MS beside the Cn switch's PMOS
   * - converter
     - MNE, MB, MA, MYS
     - MB and MA under the X strip of MS, MNE under MPE
   * - tail upper
     - MTAC, MTA2 and MTA4 (A), MTB4 and MTB2 (B), MTBC
     - two-finger stacks, A left and B right, with the cascodes at the outer ends
   * - tail lower
     - MTB3 and MTB1 (B), MTA1 and MTA3 (A)
     - one diffusion TB1B MTB3 TB1 MTB1 VSS MTA1 TA1 MTA3 TA1B, B left and A right
   * - filter
     - CS[199:0]
     - ten columns of twenty units with a ring of grounded dummies above the core

Each tail is split into an upper and a lower pair of fingers, and the two pairs of
A and of B sit on the diagonals of the two tail rows, so both tails share one centroid
in x and y. The load has no partner to match, so its four devices share one diffusion.

The servo's pseudo-resistor and its settle switch (the acquire) are no longer in this
cell: they are a pseudo_res cell in the channel, from G to X, so G is a port (note
"Booster headroom at X", section "Servo resistor"). MR1, MR2, MPQ and MNQ and the R1
well were taken out of the rows, and the rows closed up.

X is kept within one column of the core. Its devices (MXLC, MS, MA and MB) have their
X strips and gates within 19 um of each other, X runs in the two
channels around the servo row only, and a short Metal4 strap joins the two. G has its
own strap to the right of X, from those two channels up to the G bus of the array.
The G and X tracks keep an extra pitch between them. The switching nets stay clear
of G:

- the Cn switch MNE/MPE sits at the left end, so that EN, EN_B, SB and SBN end
  before the first G stub,
- the G bus runs between the array and the load row, whose nets (VBPB, VBPBC, VDD)
  are quiet.

Cz (3.1 x 3.1 um) sits over the load cascode, whose well is on VDD, with a Metal5 tab
from its bottom plate to the X strap and a TopMetal1 tab from its top plate to the G
strap. The array's bottom plates and its VDD bus are on VDD, and its top plates on G,
so G faces VDD plates and the dummies rather than the substrate.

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
   * - SB, EN, EN_B, VBNBC, VBPB, VBPBC, VBNY
     - Metal3, left end of their tracks

Results
-------

``signoff run signoff/booster.toml`` passes: DRC in the kit's KLayout deck, LVS, and
the row on the extracted block. The block measures 119.3 x 280.0 um (33,404 um2), of
which the array takes 220 um of the height.

The bench ``benches/booster.sp`` holds the bias nets at the levels of the bias leaf at
each corner, read from the channel's reset operating point in the CI run of dea013c,
after the load moved to weak inversion (note "Booster headroom at X"), with a copy of the bias diode MR0 at 100 nA for VBNY. Cn is an ideal 6.76 pF.
G is tied to X by a 0 V source, as the servo pseudo-resistor's settle switch ties them
during reset. With them apart, ngspice's gmin and source stepping fail on the teraohm
nodes and it settles on a collapsed state.

The row asks for at most 350 nA a booster, half of the 0.7 uA that the budget gives
both boosters at tt.

.. list-table:: booster on the extracted block (signoff sim signoff/booster.toml servo, and the supply row in signoff run signoff/booster.toml)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - supply current
     - 132.8 nA
     - 101.1 nA
     - 174.4 nA
   * - X
     - 0.671 V
     - 0.474 V
     - 0.896 V
   * - SA
     - 0.406 V
     - 0.212 V
     - 0.613 V
   * - SB
     - 0.469 V
     - 0.242 V
     - 0.730 V

Since the load runs in weak inversion, its stack and cascode saturate at fast with X
at 0.896 V (note "Booster headroom at X", section "Load in weak inversion"). The row
does not judge X, and the layout does not move it.

Wiring capacitance
------------------

.. list-table:: Extracted capacitance per net (signoff extract signoff/booster.toml)
   :header-rows: 1

   * - net
     - total
     - largest parts
   * - X
     - 8.5 fF
     - VSS 5.1, VDD 1.8, G 1.1
   * - G
     - 300.1 fF
     - VDD 195.7, VSS 102.5, X 1.1, VBPB 0.5
   * - SA
     - 3.5 fF
     - VSS 2.0, TA2 0.6, VBNB 0.4
   * - SB
     - 4.2 fF
     - SBN 3.2, VSS 0.7, VDD 0.3

The figures leave out the MIM units themselves; they are summed from the capacitors
of ``build/extracted/booster.spice`` by net pair. The 1.1 fF between X and G come on
top of Cz (15 fF). Most of G's capacitance is the array's top-plate wiring over the VDD
plates and the grounded dummies, beside the 20 pF of CS. SB couples to nothing but SBN,
the other side of its own switch.
