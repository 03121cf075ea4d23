Booster current-source noise through the dry contact
====================================================

The first ``.noise`` run of the channel reads 13.0 uVrms at tt and 18.9 uVrms at fast
from 1 Hz to 10 kHz through the dry-contact electrode (signoff sim noise), against
7 uVrms. The budget gives the booster 1.1 uVrms at fast.

.. list-table:: Largest output-noise shares at tt, 1 Hz to 10 kHz (signoff sim noise, tt)
   :header-rows: 1

   * - device, each of the two boosters or input pairs
     - output noise
     - mostly
   * - booster X load, upper device (MXL2)
     - 0.49 mVrms
     - flicker
   * - booster tail, upper device (MTA2)
     - 0.39 mVrms
     - flicker
   * - OTA NMOS input device (MN1, MN2)
     - 0.30 mVrms
     - flicker
   * - booster X load, lower device (MXL1)
     - 0.28 mVrms
     - flicker

The total output noise is 1.23 mVrms, so the booster's load and tail devices carry
about 60% of the noise power and the OTA's input pair about 12%.

- Cause: the X load and the tails are 0.27/10 and 0.3/10 devices, two in series, in
  strong inversion at 20 nA. Their gate area is about 3 um2 a device, so their flicker
  current flows into X and, through Cb, into the pin, where the dry contact's 1 MOhm
  turns it into a voltage at the input. The budget assumed the white current noise of
  strong inversion and no flicker.
- Fix: not made yet. The current sources need one to two orders more gate area at
  the same current (for example 2/40 devices) or degeneration, with the change of the
  X capacitance carried into the C_net table. The ``noise`` bench writes every device's
  share to ``noise_devices.txt`` in its run folder for this.
