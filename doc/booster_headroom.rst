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

- Still open: at fast the load reaches 99% of the tail, MS carries 0.4 nA, X sits at
  1.0 V on VDD of 1.32 V and the load cascode is out of saturation, so the converter does
  not work (C_net +26 pF, signoff sim ac, fast). X follows VDD less a thick-oxide VGS,
  while the load window follows VDD less a thin-oxide VGS, and the two move apart at
  fast. The load and tail replicas are fed from different mirrors of IREF, whose ratio
  also moves by several percent. A fix needs the load's reference current taken from
  the tail replica and a servo level that tracks the load; it is not built.
