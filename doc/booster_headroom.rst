Booster headroom at X
=====================

X sits between the converter's MA, which sinks the tail current, and the X load, four
long PMOS in series under a cascode, which sources about 90% of it. The servo device MS
sources the rest and at DC is a diode from VDD to X, so X settles one thick-oxide
source-gate voltage below VDD. Three windows must hold at the same time:

- MA keeps its drain-source voltage, so X stays above SA, which is Y less MA's VGS.
- MB keeps tail B out of triode, so X stays above SB plus MB's VGS.
- The load cascode MXLC stays saturated, so X stays below XL2 less about 0.1 V.

Conductance at X
----------------

With the retuned Cn the pins' net capacitance read +0.3 pF at tt, but each pin also
carried 657 to 725 pS of conductance, which kept |Zin| near 1.2 GOhm (signoff sim ac,
tt).

- Cause: X sat at 0.78 V and XL2 at 0.795 V, so the load cascode had 10 mV across it
  and the first load device 53 mV. X then saw the load's own output conductance, about
  300 pS, which reaches the pin about 2.2 times.
- Fix: X moved down to about 0.68 V. MS is 5/5 um so that X settles there, MA is
  0.2/10 um so that its larger VGS drops SA to 0.41 V, MB stays 2/2 um so that its small
  VGS keeps SB, and so tail B, at 0.47 V, the Y diode is 0.5/6 um (Y at 0.71 V) and the
  load cascode is 0.15/10 um, which puts XL2 at 0.83 V. The pin conductance fell to
  about 6 pS (signoff sim ac, tt, before the servo change below).

Servo damping
-------------

With the load cascode working, X had almost no conductance of its own, and the
non-contact output in ``tran`` carried low-frequency content of 70 mV at 20 and 40 Hz
(resid_nc_pct 100.6%, signoff sim tran, tt). The earlier 300 pS had been damping the
servo by accident.

- Fix: Cz, a small MIM from X to the servo node G, gives the integrator a proportional
  path, a flat conductance g = G0 Cz/(Cs + Cz) that tracks G0. Cs grew from 5 to 20 pF
  for a longer time constant. Cz of 30 fF gave 200 pS at the pin and |Zin| of
  3.27 GOhm. 15 fF gives about 100 pS at X, 180 pS at the pin and 3.6 GOhm (signoff sim
  ac, tt). The damping figure of the plan (zeta of 0.3 with the dry contact) is not
  reached with this g; the ``kick`` runs that would show it are not built.
- Two pseudo-resistor pairs in series for a longer time constant left the slow corner
  with no operating point (the extra inner node), so the servo keeps one pair.

X collapse after release
------------------------

In the first transients of the new booster both X nodes fell from 0.68 V to 0.15 V
within 30 ms of the release and the converter stopped (function_noncontact 31.9 dB,
signoff sim tran, tt).

- Cause: not the circuit. G rose at 0.65 mV/ms after the acquire switch opened, which is
  13 pA into 20 pF with nothing on G that conducts it. A deck of only 200 kit MIM units
  on a node held by 1.7 TOhm drifts the same way, and does not with the unit's 55 mOhm
  series resistor at 1 kOhm or dropped (note "Operating point with RST_N released").
- Fix: every bench now runs on a listing with that resistor dropped
  (``benches/flatten_caps.sh``). The non-contact gain then read 39.57 dB.

Load against tail over corners
-------------------------------

The load and tail replicas in ``bias`` were two devices in series, against four in the
booster, and the load came out at 98% of the tail at tt. Both replicas are now four
devices in series like the booster's, and the load is 0.42 um wide against the
replica's 0.5 um, which leaves MS about 2.7 nA at tt.

- At fast the load reached 99% of the tail, MS carried 0.4 nA, X sat at 1.0 V on VDD
  of 1.32 V and the load cascode was out of saturation, so the converter did not work
  (C_net +26 pF, signoff sim ac, fast). The load replica took its 20 nA from an NMOS
  mirror of IREF and the tail replica from a PMOS one, and the ratio of the two moved
  by tens of percent over the corners (load over tail 0.90 at tt, 0.64 at slow, 0.99 at
  fast, in an operating point of bias and one schematic booster).
- Fix: the load replica now draws its current through a copy of the booster tail
  (four 0.6/10 NMOS on VBNB under a 0.5/2 cascode on VBNBC), so load over tail is set by
  PMOS to PMOS and NMOS to NMOS ratios alone, and the cascode diode MB6 is 8/0.5 for a
  small VSG, which leaves that copy and the load cascode room. In the same operating
  point load over tail reads 0.85 at tt, 0.83 at slow and 0.85 at fast, MS carries 4.1,
  3.4 and 6.3 nA, X sits at 0.66, 0.45 and 0.88 V, and the load cascode keeps 0.23,
  0.28 and 0.18 V. In the channel at fast C_net is +1.7 pF and the gain 39.26 dB
  (signoff sim ac, fast).
- Still open: at fast |Zin| is 0.17 GOhm, set by 5.4 nS of real input conductance
  (signoff sim ac, fast). An ac run of the bias leaf and one schematic booster, with
  the servo opened by a 1e12 H inductor from G to X, puts 2.64 nS of real admittance on
  X at 100 Hz at fast against 0.074 nS at tt and 0.070 nS at slow. At fast the load
  cascode MXLC has 0.183 V across it against a saturation voltage of 0.230 V and the
  bottom load device 0.133 V against 0.173 V, so both are in triode: VDD less X leaves
  0.44 V for the stack and its cascode. A wider cascode (0.5/4 or 1/2) with the same
  gate bias puts the cascode deeper in triode, and a wider load replica (0.7 or 0.9 um)
  moves X down by 40 to 55 mV at fast but raises X's conductance at tt to 0.21 to
  0.29 nS, through the larger servo current, which would cost |Zin| at tt. X needs
  more headroom at fast, a lower X or a load with less saturation voltage. The load
  with less saturation voltage is built in section "Load in weak inversion".
  At slow the tail cascodes of the booster have under 10 mV across them, as before.

Load in weak inversion
----------------------

The X load was four 0.42/10 um PMOS in series under a 0.15/10 um cascode: a W/L of
0.01 at about 20 nA, in moderate to strong inversion, with saturation voltages of
0.17 V (stack) and 0.23 V (cascode) at fast, more than the 0.44 V that VDD less X
leaves there.

- Change: the four load devices are 4.5/10 um and the cascode 2.5/10 um, so that both
  run in weak inversion; the load replica in ``bias`` is four 5/10 um devices. The
  cascode is 17 times the W/L of the old one, so its VSG drops by about nUT ln 17 and
  the headroom moves from the stack to the cascode, which needed it.
- First cut with the load at 4.2 um (load over tail 0.84, as before), every leaf but
  bias, icmfb and test_inject extracted (signoff sim ac, three corners): |Zin| 3.34,
  3.47 and 2.21 GOhm at tt, slow and fast (was 3.41, 3.32 and 0.17), C_net +0.31,
  +0.36 and +0.39 pF (was +3.46 at fast), the lowest pin conductance 0.19, 0.10 and
  0.37 nS (was 5.4 nS at fast). The same run on the schematics gives C_net -0.45 pF
  at tt both before and after the change, so C_net did not move and Cn keeps its 80
  units.
- At fast the pin conductance that is left is mostly the servo's flat g, which is G0
  times Cz/(Cs + Cz), and G0 follows the servo device's current, 15% of the tail.
  The load is now 4.5 um, load over tail 0.9, so the servo device carries 10%:
  |Zin| 4.06, 3.78 and 2.77 GOhm, C_net +0.30, +0.35 and +0.40 pF, pin conductance
  0.10, 0.03 and 0.25 nS (signoff sim ac, three corners). Fast still misses 3 GOhm by
  0.23 GOhm. A higher ratio would eat the margin that keeps the servo device's current
  positive against the mismatch of the load and tail stacks (about 1% and 3% a sigma
  from their areas), so it was not taken.
- Other rows with the 4.5 um load: the non-contact gain at fast is 39.08 dB (was
  37.27), the dry 39.27 dB, residuals 0.06% and 0.01% (signoff sim tran, fast); the
  input noise is 7.66, 6.68 and 9.50 uVrms at tt, slow and fast (was 8.52, 7.30 and
  6.42), because the booster now works at fast and adds its own noise there (signoff
  sim noise, three corners).
- The booster layout is redrawn by its script with the new sizes, DRC and LVS clean,
  33,404 um2 (signoff run signoff/booster.toml).

Servo resistor
--------------

The servo's integrator resistor was a plain pair of thin-oxide PMOS (MR1, MR2, 0.15/10)
in a well of its own. In a single-device run at +/-10 mV it is 1.65 TOhm at tt, 25 to
120 TOhm at slow and 19 GOhm at fast, so the servo's time constant with Cs moved from
0.4 s at fast to minutes at slow, against the servo budget of the architecture (section
"Blocks").

- Change: the resistor is now a pseudo_res cell in the channel, from G to X, biased
  from IREF like the other pseudo-resistors (about 14 TOhm at tt and 2.5 TOhm at
  fast), and its settle switch is the servo's acquire. The booster leaf lost MR1, MR2
  and its own acquire switch, and G became a port.
- Result, all leaves but bias, icmfb and test_inject extracted (signoff sim ac and
  noise): at tt |Zin| 3.41 GOhm (3.23 before), C_net +0.30 pF (+0.27), the lowest pin
  conductance 0.18 nS (0.22) and the input noise 8.52 uVrms (9.54). At slow the
  released operating point now converges (note "Released operating point at 0 C"):
  gain 39.52 dB, |Zin| 3.32 GOhm, C_net +0.36 pF. At fast nothing changed (|Zin| 0.17
  GOhm, above).

Damping pair
------------

Cz gave the servo a flat conductance g = G0 Cz/(Cs + Cz), so g followed the servo
device's current. With ten times the stack area that current rose, and at fast the pin
conductance reached 0.41 nS and |Zin| 2.10 GOhm (note "Booster current noise",
attempt 2).

- Change: Cz is gone. A thick-oxide pair MG1, MG2 (1/1 um) compares X with the servo
  node G, a thick-oxide mirror MG3, MG4 (1/1 um) folds it back, and X sees
  -gm (X - G). Its tail is a 3/10 um pair on VPR, ten times the width of the
  pseudo_res cell's sink, so it carries about 3 pA and g follows the reference. At DC
  X equals G, so the pair carries no current into X and the integrator alone sets X.
- In the released operating point MG1's transconductance is 34, 29 and 39 pS at tt,
  slow and fast, within the 40 pS that the pin budget gives g. The servo device
  carries 2.3, 1.2 and 4.8 nA with a G0 of 57, 34 and 103 nS (schematic booster,
  signoff sim noise, three corners).
- ``ac`` prints zeta from X's resonance below 10 Hz with the pins on a low-impedance
  source (the dry contact's case, zeta_dry_p and zeta_dry_n) and behind the non-contact
  electrode (zeta_nc_p, zeta_nc_n). On the drawn booster the dry case gives 0.467 at
  fast, and every other case at every corner has no peak, which reads 0.707 (signoff
  sim ac, three corners). The pin conductance is 0.03, -0.07 and 0.14 nS and |Zin|
  6.77, 6.39 and 3.98 GOhm at tt, slow and fast.
- Not done: the servo device is not degenerated to a G0 near 2 nS. At its nanoampere
  current a weak-inversion device has a G0 of tens of nS whatever its size, and a
  degeneration to 2 nS needs about 0.5 GOhm in its source, which no kit resistor or
  triode device gives in a reasonable area. Tau stays that of Cs and the servo's
  pseudo_res cell (about 280 s at tt and 50 s at fast).
- The load carries 81%, 88% and 68% of tail A at tt, slow and fast, not the 95% of the
  geometry, because its diode-connected replica sits at a larger source-drain voltage
  than the load under its cascode. The servo device makes up the rest.
