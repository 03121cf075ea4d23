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
