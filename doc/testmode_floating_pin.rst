Test mode with the pin floating
===============================

In ``testmode`` at tt the differential output runs between the rails in every state,
booster off as well as on, so the ratio reads 0.02 and the fit residuals exceed 700 %.

- Cause, as far as it was traced: the booster switches and the hold switches step the
  injected pin and X at each state change. The pin is clamped for the first 10 clocks,
  but X and the summing nodes are not, and they recover only with the Rf Cf time
  constant (about 0.34 s) or the servo's (about 8.5 s). A step of 10 mV at the pin
  is 1 V at the output. The floating-pin stability of the second review round (cases 1
  and 6) bears on the booster-on states as well.
- Fix: not found yet. The candidates are a servo that settles X within the wait
  window and a settle pulse on Rf at each state change, both of which need the
  review's damping analysis first.
- Later figures: 0.00017 at tt and 0.32 at fast, with fit residuals up to 1400 % and
  26000 % (signoff run). The review of the first cut traced the main cause to the
  missing input common-mode loop: a pin driven alone sees about Cin/2 + Cp, so the
  converter leaves its capacitance negative and the floating pin has a right-half-plane
  pole. The ``kick`` bench, a 10 mV step into the floating INP in test mode, stops with
  "timestep too small" 16 us after the test state is entered at tt (make review).
