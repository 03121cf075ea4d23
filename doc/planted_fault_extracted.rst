Planted Cf fault and the extracted channel
==========================================

The CI run before this change failed its faults check: ``cf_two_units`` did not move
``function_dry_tt``.

- Cause: the patch doubled Cf in the ``cap_in`` schematic only. The channel benches
  simulate ``cap_in`` extracted from its layout, so the run saw the drawn single Cf, and
  LVS of ``cap_in`` is not part of the channel configuration's checks.
- Fix: the patch now changes the layout script too (two Cf units, one dummy fewer), as
  a slip in the plan's unit count would, and the fault builds ``make netlists layout``.
  ``tran`` at tt with the patch reads 33.7 dB against 39 to 41 dB (signoff sim tran),
  and the faults check passes (CI run of 005fd1c).
