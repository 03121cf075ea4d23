Real-number model
=================

``model/vilbiofront_model.sv`` is a clocked real-number model of one channel
driven from its two electrodes. It takes the electrode source voltages and
BST_EN, and gives the pin voltages, the differential output and the effective
input capacitance under the three drives. It runs in Icarus with a fixed step
of 10 us, and Verilator lints it clean (``make model-lint``). Its real-valued
state is outside the synthesisable subset, so Yosys is not run on it.

Equations
---------

The model is written as the equations of the small-signal channel at the tone
frequency (100 Hz), so that each term of the input capacitance table has a
name.

- OTA: A(jw) = A0 / (1 + jw/w_ota), with the PMOS gates coupled from the
  summing nodes through Cc, so A0 = A_n + k A_p with k = Cc / (Cc + C_gate,p).
- Differentially the summing node sees Cp + Ccm + Cf (1 + A), and Cin in series
  with it reaches the pin (C_ser, G_ser).
- In common mode the outputs stay at VCM and M moves by -h times the summing
  nodes, with h(jw) = K_TN H_icm / (1 + jw/w_icm), so the node sees
  Cp + Cf + Ccm (1 + h).
- C_net = C_ser + C_pin + C_booster under each drive, and the single-ended
  value is the mean of the differential and common-mode ones.
- Midband gain (Cin/Cf) L / (1 + L) with L = A0 Cf / C_sum, upper pole
  f_ota (1 + L), lower pole 1 / (2 pi Rf Cf).
- Input noise density e_n^2 = e_w^2 (1 + f_c / f), the OTA's alone.
- The pins' differential short-circuit current noise, booster on,
  i_n^2 = i_w^2 (1 + f_ci / f), flows through the electrode, so the input noise
  through an electrode of r in parallel with c is e_n^2 + i_n^2 |Z|^2 with
  |Z|^2 = r^2 / (1 + (f/f_el)^2) and f_el = 1 / (2 pi r c). Its integral over a band
  is closed-form, with an arctangent for the white part and a logarithm for the
  flicker part.
- Each electrode and its pin form a first-order section
  (C_el + C_net) dp/dt + (1/R_el + G_pin) p = C_el ds/dt + s/R_el, per drive,
  followed by the highpass and lowpass of the amplifier. Every section is
  updated by the trapezoidal rule once a clock.

Parameters
----------

Every parameter comes from a block run at the same corner, made by the
``model`` command bench (``model/extract.py``) on the netlists signoff gives it,
the drawn leaves extracted. No level is typed from another run: each block
deck takes its bias from the ``bias`` leaf.

.. list-table::
   :header-rows: 1

   * - deck
     - block
     - parameters
   * - ``caps.sp``
     - cap_in, cap_booster
     - Cin, Cf, Cf to the same-side output, Cc, Ccm, the summing node's and the
       pin's array parasitics, Cb, Cn
   * - ``ota.sp``
     - bias, ota, cmfb
     - A_n(f), A_p(f), the NMOS and PMOS gate capacitances, the Miller coupling
       to the opposite output, K_TN, the output noise
   * - ``icmfb.sp``
     - bias, icmfb, two pseudo_res, cap_in as M's load
     - H_icm and f_icm from M over TN at 100 Hz
   * - ``pin.sp``
     - bias, test_inject, pseudo_res, wire loads
     - the pin's other loads, Rf at zero bias
   * - ``booster.sp``
     - bias, two boosters with their servo pseudo_res, cap_booster
     - C and G at the pins, on and off, in antiphase and in phase; r at X
   * - ``pin_noise.sp``
     - bias, two boosters on with their servo pseudo_res, cap_booster, the pin
       pseudo_res, wire loads with the pads and ESD
     - i_w and f_ci, from a ``.noise`` of the difference of the two pins'
       short-circuit currents, fitted through 10 Hz and 100 Hz

The OTA's input current in open loop falls from 38.8 pF at 1 Hz to 1.6 pF
above 10 kHz. It follows the open-loop gain, so it is a coupling from each
summing node to the opposite output (4.9 fF at tt), which acts as more Cf in the
channel. We fit it as c_n = C_gate + C_miller (1 + Re A_n) and add it to Cf.
Left out, it would put the model's gain 0.41 dB high (20 log of 105.5 fF over
100.6 fF at tt, a calculation, not a run).

Block runs
----------

- The boosters share one bias leaf, as in the channel, so each drive has its own
  ``.ac``. With the X drive on during the pin run, the booster-on pin read
  -9.815 pF instead of -9.820 pF at tt.
- A version with a bias leaf of its own for each group of cells found another
  operating point at tt: X at 0.651 V instead of 0.669 V, SA at 0.440 V, the pin at
  +6.5 pF with the booster on and r of -0.45 MOhm. The cause was not looked into, and
  the deck keeps one bias leaf. In the channel's ``ac`` bench the boosters cancel
  (C_net of +0.30 pF at tt), so its released operating point is not this state.

- ``pin_noise.sp`` holds both pins at VPIN through zero-volt sources. The bias
  leaf's noise reaches both pins alike, so the difference of the two currents is the
  figure the channel's differential input sees. At tt the single pin reads 566 fA at
  100 Hz and the difference 438 fA. The test switches are left out of this deck. A run
  with them in, off, moved the figures at tt by under 0.01%.

Agreement
---------

The bench runs the model with a 100 Hz, 1 mV tone through the non-contact
electrode (1 GOhm in parallel with 20 pF), fits a sine over the last ten
periods of 0.3 s, and compares the gain with an ``.ac`` of the transistor
channel at 100 Hz through the same electrode, on its released operating point.

.. list-table::
   :header-rows: 1

   * - corner
     - model
     - transistors
     - err_db
   * - tt
     - 39.367 dB
     - 39.282 dB
     - 0.085
   * - slow
     - 39.426 dB
     - 39.342 dB
     - 0.084
   * - fast
     - 39.177 dB
     - 39.072 dB
     - 0.105

Figures from the CI run of afe47c0, extracted leaves. On the schematic the errors are
0.043, 0.044 and 0.064 dB (``signoff sim ... model --schematic``, afe47c0). The model
reads 0.04 to 0.11 dB high at every corner. Its feedback factor takes Cin to ground,
while through the non-contact electrode Cin's pin side sees the electrode and the
booster, and the wire loads of the summing nodes are not in the model.

The model's differential C_net agrees with the channel's ``ac`` bench within 0.02 pF
at every corner (0.413 against 0.427 pF at tt with the pads and ESD, 0.336 against
0.350 pF without). The common-mode figure does not: the model gives 0.299 pF and the
channel 0.382 pF at tt with the pads, and the model's common-mode pin
conductance is 0.263 nS against the channel's 0.099 nS. The boosters' in-phase block
run gives 0.22 nS of the model's figure against 0.08 nS in antiphase, which the
channel does not show. The common-mode figures are printed and judged by no row.

With the pads and ESD in the wire loads (design note "Input pads and ESD"),
``signoff sim signoff/vilbiofront.toml model`` gives errors of 0.085, 0.083 and
0.106 dB at tt, slow and fast on 4140f93.

Noise through the electrodes
----------------------------

The model prints its input noise through the non-contact electrode (its R_EL and
C_EL) and through the dry contact (1 MOhm in parallel with 10 nF, as in the ``noise``
bench), beside the transistor figures of the ``noise`` bench. No row judges the
model's figures.

.. list-table::
   :header-rows: 1

   * - corner
     - in_100hz_model_fa
     - in_100hz_fa
     - vn_nc_model_uvrms
     - vn_nc_uvrms
     - vn_dry_model_uvrms
     - vn_uvrms
   * - tt
     - 438.1
     - 438.1
     - 5079
     - 4909
     - 7.63
     - 7.66
   * - slow
     - 359.6
     - 359.6
     - 4073
     - 3950
     - 6.64
     - 6.68
   * - fast
     - 533.5
     - 533.5
     - 6435
     - 6349
     - 9.12
     - 9.50

Figures from ``signoff sim signoff/vilbiofront.toml model`` and ``noise`` at each
corner, on 4140f93 with the pads and ESD, extracted leaves. The model's
``en_nc_100hz_uv`` (the density through the non-contact electrode at 100 Hz) reads
34.8, 28.5 and 42.3 uV/sqrt(Hz). The fit through 10 Hz and 100 Hz puts the density
18% high at 1 Hz at tt (3.47 against 2.93 pA/sqrt(Hz)), where the non-contact
electrode's |Z| is largest, so the model's non-contact integral reads 1.4 to 3.5% high
(the 1 Hz figures are a calculation on the block run's spectrum). Through the dry
contact the model reads 0.3 to 4% low. The pseudo-resistors at the summing nodes and
the OTA gates are not in the model, which may account for it; this was not traced.

The planted fault ``cb_wrong_pin`` wires the INN booster's Cb to INP in the
channel netlist. No block run sees it, and the transistor gain moves to 41.50, 42.08
and 40.72 dB at tt, slow and fast, errors of 2.13, 2.65 and 1.54 dB (CI run of
afe47c0).
