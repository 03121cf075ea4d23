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
     - MPE, MS, MPQ, MR1 and MR2
     - MR1 and MR2 are one diffusion, X MR1 R1 MR2 G, in a well and ring of their own
       on R1. The middle strip is tied to the ring by a via.
   * - converter
     - MNE, MNQ, MB, MA, MYS
     - MNQ lies under MPQ, MB and MA under the X strips of MS and MPQ, MNE under MPE.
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

X is kept within one column of the core. Its devices (MXLC, MS, MPQ, MR1, MA, MB and
MNQ) have their X strips and gates within 19 um of each other, X runs in the two
channels around the servo row only, and a short Metal4 strap joins the two. G has its
own strap to the right of X, from those two channels up to the G bus of the array.
The G and X tracks keep an extra pitch between them. The switching nets stay clear
of G:

- the Cn switch MNE/MPE sits at the left end, so that EN, EN_B, SB and SBN end
  before the first G stub,
- the gates of MPQ and MNQ leave on the side away from their G strips, so that SET and
  SET_B have tracks of one stub each and share no channel run with G,
- the G bus runs between the array and the load row, whose nets (VBPB, VBPBC, VDD)
  are quiet.

Cz (3.1 x 3.1 um) sits over the load cascode, whose well is on VDD, with a Metal5 tab
from its bottom plate to the X strap and a TopMetal1 tab from its top plate to the G
strap. The array's bottom plates and its VDD bus are on VDD, and its top plates on G,
so G faces VDD plates and the dummies rather than the substrate.

Some devices needed generator settings of their own. The narrow long devices (MXLC,
MR1/MR2, MA) and the acquire switches get a gate contact and gate via of half the gate
length, because the full-length ones come within 0.18 um of their widened strip
contacts (M1.b). The acquire switches also get the poly contact 0.1 um further out.
The 0.13 um Cn switches get no gate via from the generator, and a Metal1 riser takes
each gate to a via 0.45 um out. Strips of devices narrower than 0.5 um get a Metal1
patch (M1.d), and unwired inner strips a Metal2 patch (M2.d).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer and place
   * - X, SA
     - Metal4, top of their straps in the core
   * - VDD
     - Metal4 bus below the array, left end
   * - VSS, VBNB
     - Metal4 spines, left edge
   * - SB, EN, EN_B, SET, SET_B, VBNBC, VBPB, VBPBC, VBNY
     - Metal3, left end of their tracks

Results
-------

``signoff run signoff/booster.toml`` passes: DRC in the kit's KLayout deck, LVS, and
the row on the extracted block. The block measures 119.3 x 277.6 um (33,118 um2), of
which the array takes 220 um of the height, and signoff gives 688 fF of extracted
wiring capacitance in all.

The bench ``benches/booster.sp`` holds the bias nets at the levels of the bias leaf at
each corner, read from the reset operating point of ``signoff sim
signoff/vilbiofront.toml ac`` at tt, slow and fast, with a copy of the bias diode MR0
at 100 nA for VBNY. Cn is an ideal 6.76 pF. The operating point is taken with the
acquire switch closed, as during reset. With it open, ngspice's gmin and source
stepping both fail on the teraohm nodes and it settles on a collapsed state (X at
0.05 V).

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
     - 101.0 nA
     - 174.4 nA
   * - X
     - 0.672 V
     - 0.422 V
     - 1.006 V
   * - SA
     - 0.406 V
     - 0.211 V
     - 0.614 V
   * - SB
     - 0.470 V
     - 0.197 V
     - 0.822 V

The schematic gives the same figures to within 0.1 mV (``signoff sim
signoff/booster.toml servo --schematic`` at each corner), as the extraction adds
capacitance only. They also equal the reset operating point of the channel at each
corner.

Note that X sits at 1.006 V at fast, where the schematic's note asks for X below about
0.7 V to keep the load cascode out of triode. The row does not judge X, and the layout
does not move it.

Wiring capacitance
------------------

.. list-table:: Extracted capacitance per net (signoff extract signoff/booster.toml)
   :header-rows: 1

   * - net
     - total
     - largest parts
   * - X
     - 15.2 fF
     - VSS 6.9, G 3.1, R1 2.7, VDD 2.0
   * - G
     - 309.8 fF
     - VDD 195.9, VSS 107.0, X 3.1, R1 2.8
   * - SA
     - 3.6 fF
     - VSS 2.1, TA2 0.6, VBNB 0.4
   * - SB
     - 4.2 fF
     - SBN 3.2, VSS 0.7, VDD 0.3

The figures leave out the MIM units themselves. Magic counts each gate as poly over
its well, so the 2.7 fF from X and 2.8 fF from G to R1 are the gates of MR1 and MR2
over the R1 well. The 3.1 fF between X and G come on top of Cz (15 fF). Most of G's
capacitance is the array's top-plate wiring over the VDD plates and the grounded
dummies, beside the 20 pF of CS. SB couples to nothing but SBN, the other side of
its own switch.
