# vilbiofront datasheet

vilbiofront is one channel of a fully differential, capacitively coupled biopotential
amplifier on IHP SG13G2, for dry and non-contact EEG and ECG electrodes. Each electrode
pin drives Cin = 10 pF into a summing node of a current-reuse OTA, and Cf = 100 fF with
a pseudo-resistor closes the loop for a midband gain of 40 dB. A cascoded cross-coupled
negative-capacitance converter on each pin cancels the amplifier's input capacitance
and the pin parasitics, which lifts |Zin| at 100 Hz from 0.15 GOhm to several GOhm. An
input common-mode loop holds the summing nodes at virtual ground for common mode too, so
a pin sees the same net capacitance whether the pins are driven in antiphase, together,
or one at a time. A test controller, loaded serially by the tester, injects a tone
through an on-chip 1 pF capacitor into one input at a time with the booster off and on,
so that the boosting can be confirmed from an amplitude ratio without a gigaohm meter.

Every figure below names its run. "CI" is the clean-clone run of `.ci/run` on commit
afe47c0 (1636 s on 8 cores), which runs `signoff run signoff/vilbiofront.toml` with
the six drawn leaves (`ota`, `cmfb`, `booster`, `pseudo_res`, `cap_in`, `cap_booster`)
extracted and `bias`, `icmfb` and `test_inject` as schematics with estimated wire
loads.
"Schematic" is `signoff sim signoff/vilbiofront.toml ... --schematic` over the three
corners on the same circuits: the tree of commit 4585f24, whose `noise` bench did not
yet print its non-contact figures, and `model` on afe47c0.

## Pins

| pin | type | use |
|---|---|---|
| INP, INN | analog in | electrode inputs, biased to VPIN through their own pseudo-resistors |
| OUTP, OUTN | analog out | differential output around VCM, for 2 pF each |
| TIN | analog in | test tone, reaches one input through 1 pF in test mode only |
| IREF | current in | reference current, 100 nA into the bias block |
| CLK | digital in | 1 kHz bench clock of the test controller |
| RST_N | digital in | reset, low for 20 ms after VDD is valid; also settles every pseudo-resistor node |
| SDI, SLD | digital in | serial data and load strobe of the test word |
| BUSY | digital out | high while a test sequence runs |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Normal operation

After VDD is valid, RST_N must stay low for 20 ms. While it is low, settle switches
short every pseudo-resistor, so the summing nodes take the output common mode, the
PMOS gates VBP, the pins VPIN, and each booster servo acquires its X node. The booster
is on after reset, injection is off and both holds are open. The electrodes connect
straight to INP and INN. A pin takes its DC from VPIN through its own pseudo-resistor,
or from the electrode's source where the electrode conducts at DC.

## Test mode

The tester applies a 100 Hz sine to TIN, phase-locked to CLK (ten clocks a period),
with RST_N high and no electrode on the inputs.

1. Shift the word 1010 into SDI, MSB first, one bit a rising CLK edge while SLD is
   high. The word is applied at the first rising edge that sees SLD low. The controller
   keeps the last four bits shifted in, so a tester must always send four.
2. BUSY rises on that edge, and four states of exactly 100 clocks follow: INP booster
   off, INP booster on, INN booster off, INN booster on. In each state the other input
   is held at VPIN, and the injected input is clamped to VPIN for the first 10 clocks.
3. In each state, fit a sine to OUTP - OUTN over clocks 60 to 100 (four whole periods),
   with offset and drift.
4. The ratio of the booster-on amplitude to the booster-off amplitude of each input
   must be at least 5.

A word other than 1010 is ignored, and so is any word loaded while BUSY is high. After
the sequence the channel is back in normal mode.

The bench's tone puts each clamp release at 342 degrees of TIN, not at its zero
crossing (design review R24), and the sequence is not yet readable on silicon, because
the pin's noise current swamps a 0.6 mV tone (R32). Both are open.

## Characteristics

Corners: tt is 1.2 V, 27 C, typical devices, resistors and capacitors; slow is ss,
1.08 V, 0 C, wcs; fast is ff, 1.32 V, 70 C, bcs. Rows marked "miss" do not meet the
specification's limit and stand in `signoff/pending`.

Each cell gives the CI figure, with the drawn leaves extracted, and then the schematic
figure. The CI run labels its figures "schematic" as well, because `bias`, `icmfb` and
`test_inject` are schematics in it.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| gain at 100 Hz (`ac`) | 39 to 41 dB | 39.44 / 39.49 | 39.52 / 39.57 | 39.26 / 39.32 |
| upper -3 dB corner | at least 7 kHz | 11.06 / 11.79 kHz | 9.98 / 10.55 kHz | 11.62 / 12.41 kHz |
| lower -3 dB corner | reported | 0.070 / 0.070 Hz | 0.065 / 0.066 Hz | 0.446 / 0.478 Hz |
| lowest \|Zin\| at 100 Hz, three drives, two pins | at least 3 GOhm | 4.06 / 3.40 GOhm | 3.78 / 4.04 GOhm | 2.77 (miss) / 2.96 GOhm |
| lowest C_net at 100 Hz | above 0 pF | +0.305 / -0.442 pF | +0.354 / -0.391 pF | +0.401 / -0.349 pF |
| input noise, 1 Hz to 10 kHz, dry contact | at most 7 uVrms | 7.66 (miss) / 7.61 | 6.68 / 6.62 | 9.50 (miss) / 9.50 |
| power, test mode off | at most 7 uW at tt | 5.04 / 5.04 uW | not judged / 3.98 uW | not judged / 6.39 uW |
| OTA loop phase margin | at least 55 deg | 93.1 / 93.0 | 92.6 / 92.5 | 94.2 / 94.1 |
| CMFB loop phase margin | at least 55 deg | 83.1 / 83.8 | 82.8 / 83.5 | 82.8 / 83.4 |
| input common-mode loop phase margin | printed | 89.0 / 88.7 | 89.0 / 88.7 | 89.0 / 88.7 |
| sine-fit residual, dry contact | at most 2 % | 0.018 / 0.021 % | 0.036 / 0.041 % | 0.062 / 0.067 % |
| sine-fit residual, non-contact | at most 2 % | 0.011 / 0.008 % | 0.016 / 0.019 % | 0.015 / 0.012 % |
| gain through the dry contact (`tran`) | 39 to 41 dB | 39.44 / 39.49 | 39.52 / 39.57 | 39.27 / 39.32 |
| gain through the non-contact electrode (`tran`) | 39 to 41 dB | 39.28 / 39.65 | 39.34 / 39.71 | 39.07 / 39.45 |
| start-up deviation after a supply ramp | at most 50 mV | 21.3 / 21.4 mV | 10.9 mV / stops at 6.9 us | 27.3 / 27.4 mV |
| test-mode ratio, booster on over off | at least 5 | stops at 0.330 s / stops at 22 ms | stops at 0.230 s / stops at 23 ms | 7.80 / stops at 22 ms |
| mismatch yield at 1.08 V, 0 C (`mc`, CI only) | 27 of 30 | 1 of 30 gives a value, and passes | none gives a value | 28 of 30 give a value, all pass |
| model against transistors, non-contact, 100 Hz | at most 0.5 dB | 0.085 / 0.043 dB | 0.084 / 0.044 dB | 0.105 / 0.064 dB |

On the schematic the boosters over-cancel every pin by 0.35 to 0.44 pF, because Cn is
centred on the extracted netlist, whose pin and X parasitics the schematic lacks. The
schematic test mode stops in reset at about 22 ms, before the sequence starts, and the
schematic start-up stops 6.9 us into the ramp at slow. These runs are recorded here and
gate nothing, since the rows are held on the CI run.

## Input capacitance under three drives

The net capacitance at 100 Hz of INP under each drive (INN agrees within 0.001 pF),
from the `ac` bench (CI), and the real-number model's figures from its block runs
(`model` bench, CI).

| drive | tt | slow | fast |
|---|---|---|---|
| differential | +0.350 pF (model +0.336) | +0.412 pF (model +0.396) | +0.408 pF (model +0.393) |
| common mode | +0.305 pF (model +0.222) | +0.354 pF (model +0.263) | +0.401 pF (model +0.327) |
| single-ended | +0.328 pF (model +0.279) | +0.383 pF (model +0.330) | +0.404 pF (model +0.360) |

The booster cancels Cin in series with the amplifier's summing node (C_ser, about
10.0 pF at tt from the model's terms), the array and wiring parasitics of the pin and
the test switches. Its effective capacitance at the pin is -9.82 pF at tt, -10.74 pF at
slow and -8.75 pF at fast, and its converter's series resistance r is 2.63, 3.41 and
2.10 MOhm (`model` bench, CI). The input pads and their ESD are in no bench yet (design
review R28).

## Noise

| figure | tt | slow | fast |
|---|---|---|---|
| input noise, 1 Hz to 10 kHz, dry contact (1 MOhm in parallel with 10 nF) | 7.66 uVrms | 6.68 uVrms | 9.50 uVrms |
| input noise, 1 Hz to 10 kHz, non-contact (1 GOhm in parallel with 20 pF) | 4.91 mVrms | 3.95 mVrms | 6.35 mVrms |
| pin current noise at 10 Hz, booster on | 1.13 pA/sqrt(Hz) | 0.91 pA/sqrt(Hz) | 1.42 pA/sqrt(Hz) |
| pin current noise at 100 Hz, booster on | 438 fA/sqrt(Hz) | 360 fA/sqrt(Hz) | 533 fA/sqrt(Hz) |

Both electrode resistors are noiseless, so the figures are the channel's own. The pin
current noise is the input density through the non-contact electrode over one
electrode's |Z| (`noise` bench, CI). Through the non-contact electrode the booster's
current noise dominates by far, and the electrode's own kT/C is 14 uVrms. This is the
open finding R31 of the design review.

Input-referred density through the dry contact at tt (`noise_density.png`):
3.5 uV/sqrt(Hz) at 1 Hz, 1.06 uV/sqrt(Hz) at 10 Hz, 146 nV/sqrt(Hz) at 100 Hz,
47 nV/sqrt(Hz) at 1 kHz and 32 nV/sqrt(Hz) at 10 kHz (signoff sim noise, tt, on
afe47c0). The OTA's own share, from
the model's block run, is 25 nV/sqrt(Hz) white with a flicker corner of 2.8 kHz,
4.8 uVrms over the band.

## Stability and lead-off

The OTA and CMFB loops have 83 to 94 degrees of phase margin (table above), and the
channel shows no oscillation through either electrode model. The stability of a pin
with its electrode lifted and the recovery after lead-off are not measured: the `kick`
bench stops 0.52 ms after a 10 mV step into the floating pin (design review R3), and
the `leadoff` run is not built. Both are listed in `signoff/pending`.

## Area

Areas of the drawn leaves as signoff reports them in each leaf's own configuration
(CI), with the MIM arrays included.

| block | instances | area each | area |
|---|---|---|---|
| ota | 1 | 23,542 um2 | 23,542 um2 |
| cmfb | 1 | 651 um2 | 651 um2 |
| booster | 2 | 33,404 um2 | 66,808 um2 |
| pseudo_res | 10 | 968 um2 | 9,677 um2 |
| cap_in | 1 | 51,232 um2 | 51,232 um2 |
| cap_booster | 1 | 86,266 um2 | 86,266 um2 |
| drawn leaves | | | 238,176 um2 (0.238 mm2) |

`bias`, `icmfb` and `test_inject` are not drawn. Their MIM capacitors (Cs of 4 pF in
`icmfb`, Cinj of 1 pF) take about 3,300 um2 of unit area. The channel itself is not
drawn, so its area is the sum above plus these blocks and the routing between the
leaves, which is not known yet.

## Test controller

`ctrl` is synthesised with Yosys and placed and routed by the kit's stock OpenROAD flow
(`make flow`), and its self-checking testbench and reset test run in Icarus
(`make logic`).

| figure | value | limit | run |
|---|---|---|---|
| testbench failures | 0 | 0 | CI |
| unknown output bits after reset | 0 | 0 | CI |
| routing violations | 0 | 0 | CI |
| worst slack at slow (1.08 V, 125 C Liberty), 5% derate | +0.441 ns (hold) | at least 0 | CI |
| worst slack at fast (1.32 V, -40 C Liberty), 5% derate | +0.154 ns (hold) | at least 0 | CI |

The flow constrains CLK at 20 ns, against the 1 kHz bench clock. The worst setup slack
is 12.5 ns at slow and 13.3 ns at fast. The flow takes 54 s on two threads, and the
routed design has 116 standard cells after timing repair, 20 of them flip-flops, with
1,929 um2 of cell area (the flow's final report, CI).

## Departures from the specification

- The specification names sg13_lv devices. The OTA's input pairs, the booster's servo
  device, the booster's damping pair with its mirror and tail (gates on X and on the
  servo node G, a picoampere tail) and every switch on a pseudo-resistor node are
  thick-oxide sg13_hv devices,
  because the kit's sg13_lv gate current (about 2.6 pA/um2 at 0.55 V, tt, 27 C) would
  move those teraohm nodes by volts through their pseudo-resistors, and its shot noise
  behind Cin alone would exceed the noise limit.
- Every bench drops the 55 mOhm series resistor inside each `cap_cmim` unit, because at
  that value each unit's stamp hides a pseudo-resistor's conductance below double
  precision. It is 55 mOhm against a unit's 160 kOhm reactance at 10 MHz.

## Curves

- `gain.png`: differential gain against frequency, tt, extracted (signoff sim ac, tt,
  on afe47c0).
- `zin.png`: |Zin| of each pin against frequency, booster on and off, tt, extracted
  (signoff sim ac, tt, with `--at bst_on=0` for booster off, on afe47c0).
- `noise_density.png`: input-referred noise density through the dry contact, tt,
  extracted (signoff sim noise, tt, on afe47c0).
- `mc_spread.png`: |Zin| and gain of the 90 mismatch samples at 1.08 V and 0 C (CI).
- `ota.png`, `cmfb.png`, `booster.png`, `pseudo_res.png`, `cap_in.png`,
  `cap_booster.png`: the drawn leaves.
