Booster X leaves its reference after reset
==========================================

During reset the servo device is diode-connected and X settles near 0.76 V. Within
about 80 ms of release X runs to a rail (0.26 V at tt), with the Cn switch open as well
as closed, so the converter itself is not the cause. The servo filter (1.7e12 Ohm with
5 pF, about 8.5 s) is far too slow to hold X on that time scale, and X then has no DC
path but two current sources.

- Effect: the booster does not cancel, so the non-contact gain reads 35.4 dB at tt
  (the unboosted amplifier would read about 36 dB) and its fit residual is 6.8 %.
- Fix: not found yet. A damping path at X that acts near 10 Hz and is gone by 100 Hz,
  as the architecture asks, is the next step.
