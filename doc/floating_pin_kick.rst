Floating pin under a large step
===============================

The ``kick`` bench puts the channel in the INP test state (INP on Cinj alone, INN
held, booster on) and steps TIN by 10 mV at 30 ms. At tt INP moves by 4.7 mV, the
outputs reach the rail within 0.1 ms, INP keeps rising for another 2.2 mV over
0.3 ms, and the run stops with "timestep too small" 0.52 ms after the step, every
node at NaN (signoff sim kick, tt, on 7f63ef5 and again on dea013c; a hand run of the
listing to 30.6 ms for the waveforms). The booster-off half of the same bench runs to
its end.

- Cause, as far as these runs go: with the OTA saturated the summing nodes leave
  virtual ground, Cin no longer loads the pin to ground, and the booster's negative
  capacitance is left larger than what remains on the pin. The pin's capacitance then
  crosses zero and the run cannot step on. In small signal the pin is stable: the ac
  run of the released circuit gives a positive capacitance at every frequency (design
  review R3).
- ``testmode`` stops in the same way right after a state change at tt (0.330 s) and
  slow (0.230 s). At fast it completes, but the output's DC moves by up to 240 mV over
  the sequence (CI run of dea013c).
- Fix: not built. A booster that cannot over-cancel a pin whose amplifier is
  saturated, or a clamp that also closes the injected side's settle switches
  (design review R17), are the candidates; neither was tried.
