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
8ddd5df (3711 s on 8 cores), which runs `signoff run signoff/vilbiofront.toml` with
the six drawn leaves (`ota`, `cmfb`, `booster`, `pseudo_res`, `cap_in`, `cap_booster`)
extracted and `bias`, `icmfb` and `test_inject` as schematics with estimated wire
loads, the input pads and their ESD included. The all-schematic runs of earlier
releases were not repeated on this design.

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

The tester applies a 100 Hz sine of 0.6 mV peak (1.2 mV peak to peak) around VDD/2 to
TIN, phase-locked to CLK (ten clocks a period), with RST_N high and no electrode on the
inputs. The test-mode ratio in the characteristics table comes from that tone (`testmode`
bench).

The tone's level matters because the booster-on states have a high gain. From TIN to
OUTP - OUTN at 100 Hz, the channel gives, in mV peak per mV of TIN:

| test state | tt | slow | fast |
|---|---|---|---|
| booster on, INP or INN | 79.7 | 82.4 | 67.8 |
| booster off, INP or INN | 8.0 | 8.1 | 7.8 |

These gains come from the released operating point of each test state, in a run of the
`stab` deck on commit 8ddd5df with one added measure. No row judges that run. INP and
INN agree within 0.1 %. At tt, 0.6 mV therefore gives about 48 mV peak with the booster
on. The fits of the CI run's own tt record read 52 mV for INP and 46 mV for INN, on fits
that leave 61 % residual (see below).

The largest differential output that any run shows is 0.58, 0.53 and 0.58 V peak at tt,
slow and fast. That comes from the output-swing section of `tran` (CI), which asks for
1 V peak. The booster-on states reach it at a tone of about 7.3, 6.4 and 8.5 mV peak.
A larger tone asks for more than the output gave in that run, and a clipped booster-on
amplitude reads a low ratio.

1. Shift the word 1010 into SDI, MSB first, one bit a rising CLK edge while SLD is
   high. The word is applied at the first rising edge that sees SLD low. The controller
   keeps the last four bits shifted in, so a tester must always send four.
2. BUSY rises on that edge, and four states of exactly 100 clocks follow: INP booster
   off, INP booster on, INN booster off, INN booster on. In each state the other input
   is held at VPIN with its booster off, and the injected input is clamped to VPIN for
   the first 10 clocks.
3. In each state, fit a sine to OUTP - OUTN over clocks 60 to 100 (four whole periods),
   with offset and drift.
4. The ratio of the booster-on amplitude to the booster-off amplitude of each input
   must be at least 5.

A word other than 1010 is ignored, and so is any word loaded while BUSY is high. After
the sequence the channel is back in normal mode.

The bench's tone puts each clamp release at 342 degrees of TIN, not at its zero
crossing (design review R24), and the sequence is not yet readable on silicon, because
the pin's noise current swamps a 0.6 mV tone (R32). A larger tone does not close R32.
The review gives a signal-to-noise ratio of 0.10 to 0.28 a window at 0.6 mV, so 10 a
window would need 21 to 60 mV. That is well past the 6.4 to 8.5 mV at which the
booster-on output reaches the largest swing that any run shows. Both findings are open.

## Characteristics

Corners: tt is 1.2 V, 27 C, typical devices, resistors and capacitors; slow is ss,
1.08 V, 0 C, wcs; fast is ff, 1.32 V, 70 C, bcs. Rows marked "miss" do not meet the
specification's limit and stand in `signoff/pending`. The |Zin| and C_net rows are
also run at the supply and temperature crossings (next table); the other rows are
run at these three corners only.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| gain at 100 Hz (`ac`) | 39 to 41 dB | 39.42 | 39.51 | 39.23 |
| upper -3 dB corner | at least 7 kHz | 10.16 kHz | 9.17 kHz | 10.73 kHz |
| lower -3 dB corner | reported | 0.068 Hz | 0.065 Hz | 0.445 Hz |
| lowest \|Zin\| at 100 Hz, three drives, two pins | at least 3 GOhm | 8.04 GOhm | 7.42 GOhm | 4.20 GOhm |
| lowest C_net at 100 Hz | above 0 pF | +0.153 pF | +0.129 pF | +0.284 pF |
| servo damping zeta, pins on a low-impedance source | printed | no peak (above 0.7) | no peak | 0.49 |
| servo damping zeta, non-contact electrode | printed | no peak | no peak | no peak |
| input noise, 1 Hz to 10 kHz, dry contact | at most 7 uVrms | 5.20 | 4.96 | 6.13 |
| power, test mode off | at most 7 uW at tt | 4.75 uW | not judged | not judged |
| OTA loop phase margin | at least 55 deg | 93.3 | 92.7 | 94.4 |
| CMFB loop phase margin | at least 55 deg | 85.4 | 87.1 | 82.6 |
| input common-mode loop phase margin | printed | 92.1 | 92.1 | 92.3 |
| sine-fit residual, dry contact | at most 2 % | 0.035 % | 0.040 % | 0.084 % |
| sine-fit residual, non-contact | at most 2 % | 0.013 % | 0.020 % | 0.018 % |
| gain through the dry contact (`tran`) | 39 to 41 dB | 39.42 | 39.51 | 39.23 |
| gain through the non-contact electrode (`tran`) | 39 to 41 dB | 39.33 | 39.44 | 39.10 |
| output common mode at 0.4 V differential, against VCM (`tran`) | printed | -3.6 mV | -18.0 mV | +4.3 mV |
| largest output common-mode error over +/-0.58 V differential (`tran`) | printed | 14.1 mV | 30.4 mV | 6.4 mV |
| start-up deviation after a supply ramp | at most 50 mV | 1.39 mV | 11.7 mV | 5.69 mV |
| ring 5 ms after a 10 mV TIN step, booster-on test states (`tin_step`) | at most 10 % (project) | 0.39 % | 0.016 % | 0.10 % |
| test-mode ratio, booster on over off | at least 5 | 10.16 (fit residual 61 %) | stops at 0.437 s, after the sequence | stops at 0.430 s, after the sequence |
| mismatch yield at 1.08 V, 0 C (`mc`) | 27 of 30 | 8 of 30 give a value, all pass | 3 of 30 give a value, all pass | 24 of 30 give a value, all pass |
| model against transistors, non-contact, 100 Hz | at most 0.5 dB | 0.083 dB | 0.077 dB | 0.098 dB |

## Input impedance over supply and temperature

Lowest |Zin| and C_net at 100 Hz, worst of the three drives and the two pins, at the
crossings of the supply and temperature ranges, each column with its corner's
devices, resistors and capacitors (project rows `zin_crossings` and
`cnet_crossings`, CI). The 1.08 V, 0 C entry of slow and the 1.32 V, 70 C entry of
fast are those corners themselves. Every entry meets the specification's limits.

| supply, temperature | tt devices | ss devices | ff devices |
|---|---|---|---|
| 1.08 V, 0 C | 6.67 GOhm, +0.170 pF | 7.42 GOhm, +0.129 pF | 3.27 GOhm, +0.296 pF |
| 1.08 V, 70 C | 6.61 GOhm, +0.201 pF | 3.79 GOhm, +0.070 pF | 4.38 GOhm, +0.301 pF |
| 1.32 V, 0 C | 6.29 GOhm, +0.127 pF | 14.9 GOhm, +0.040 pF | 3.20 GOhm, +0.225 pF |
| 1.32 V, 70 C | 7.25 GOhm, +0.208 pF | 4.65 GOhm, +0.130 pF | 4.20 GOhm, +0.284 pF |

C_net moves by about 0.1 pF over supply and temperature at each corner. The process
corners carry their capacitor corners, and the booster cancels about 1 pF of
parasitics that do not scale with the MIM, so C_net sits about 0.1 pF lower with ss
devices and wcs capacitors and 0.1 pF higher with ff and bcs. With ff devices the pin
also carries up to +0.26 nS of conductance when cold, which sets the lowest |Zin|.
Capacitor corners crossed with the other process corners are not run.

## Input capacitance under three drives

The net capacitance at 100 Hz of INP under each drive (INN agrees within 0.003 pF),
from the `ac` bench (CI), and the real-number model's figures from its block runs
(`model` bench, CI).

| drive | tt | slow | fast |
|---|---|---|---|
| differential | +0.189 pF (model +0.176) | +0.177 pF (model +0.173) | +0.284 pF (model +0.277) |
| common mode | +0.153 pF (model +0.074) | +0.129 pF (model +0.063) | +0.294 pF (model +0.229) |
| single-ended | +0.171 pF (model +0.125) | +0.153 pF (model +0.118) | +0.289 pF (model +0.253) |

The booster cancels the capacitance that the pin sees besides its electrode: Cin in
series with the amplifier's summing node (C_ser, about 10.0 pF at tt from the model's
terms), the pin wiring (30 fF), the bond pad (25 fF), the ESD pair (52 fF at VPIN),
the test switches and pin pseudo-resistor, and the MIM arrays' parasitics on the pin
and on X, which reach the pin about 2.4 times. Cn (71 units) and Cb (198) are
centred on the extracted channel with all of these, at the three corners and their
supply and temperature crossings. The converter's follower MB sits in a p-well of its
own on its source, so it has no body effect and SB follows X within about 1% over the
supply and temperature ranges. The booster's effective capacitance at the pin is
-10.05 pF at tt, -11.04 pF at slow and -8.93 pF at fast, and its converter's series
resistance r is 6.25, 7.28 and 5.62 MOhm, 5.0, 5.8 and 4.2 times R_amp (`model`
bench, CI), inside the window of 1.7 to 7.5 that keeps a floating pin stable and
|Zin| above 3 GOhm.

## Noise

| figure | tt | slow | fast |
|---|---|---|---|
| input noise, 1 Hz to 10 kHz, dry contact (1 MOhm in parallel with 10 nF) | 5.20 uVrms | 4.96 uVrms | 6.13 uVrms |
| input noise, 1 Hz to 10 kHz, non-contact (1 GOhm in parallel with 20 pF) | 0.97 mVrms | 0.90 mVrms | 1.23 mVrms |
| the same, booster off | 0.67 mVrms | 0.61 mVrms | 0.90 mVrms |
| pin current noise at 10 Hz, booster on | 258 fA/sqrt(Hz) | 238 fA/sqrt(Hz) | 305 fA/sqrt(Hz) |
| pin current noise at 100 Hz, booster on | 191 fA/sqrt(Hz) | 177 fA/sqrt(Hz) | 213 fA/sqrt(Hz) (project limit 200) |
| pin current noise at 100 Hz, booster off | 125 fA/sqrt(Hz) | 115 fA/sqrt(Hz) | 139 fA/sqrt(Hz) |
| one pin's current at 100 Hz, electrode shorted | 282 fA/sqrt(Hz) | 233 fA/sqrt(Hz) | 412 fA/sqrt(Hz) |
| model, pin current at 100 Hz / non-contact noise | 191 fA / 1.04 mVrms | 177 fA / 0.95 mVrms | 213 fA / 1.25 mVrms |

Both electrode resistors are noiseless, so the figures are the channel's own. The pin
current noise is the input density through the non-contact electrode over one
electrode's |Z|, the differential measure (`noise` bench, CI). A shorted pin's current
also carries the booster bias noise that both pins share, which cancels in the
differential measure while the electrodes match. Through the non-contact electrode the
booster's current noise still dominates, against the electrode's own kT/C of 14 uVrms
(note "Booster current noise").

The OTA's own share, from the model's block run, is about 25 nV/sqrt(Hz) white with a
flicker corner near 2.8 kHz at tt (`model` bench).

## Stability and lead-off

The OTA and CMFB loops have 83 to 94 degrees of phase margin (table above), and the
channel shows no oscillation through either electrode model. In each of the four
test states the `stab` bench finds no resonance with zeta below 0.65 from TIN to the
output. With its pin floating on Cinj, the lowest Re{Y_pin} is -58, -55 and -64 nS at
tt, slow and fast in the INP booster-on state and -58, -55 and -63 nS in the INN one;
in the booster-off states it is within 3 pS of zero (`stab`, CI). A 10 mV step on TIN
into the floating pin in each booster-on state leaves a ring of at most 0.39 % of its
peak 5 ms later (`tin_step`, CI). Between the release and the step the output moves by
up to 0.31 V at tt and 0.37 V at fast (a reading of the CI run's records), because X
is not yet held within a test state (design review R37). The stability of a pin with its electrode lifted in normal
mode and the recovery after lead-off are not measured: the `leadoff` run is not built
(`signoff/pending`).

## Area

Areas of the drawn leaves as signoff reports them in each leaf's own configuration
(CI), with the MIM arrays included.

| block | instances | area each | area |
|---|---|---|---|
| ota | 1 | 23,542 um2 | 23,542 um2 |
| cmfb | 1 | 9,026 um2 | 9,026 um2 |
| booster | 2 | 49,014 um2 | 98,028 um2 |
| pseudo_res | 10 | 968 um2 | 9,677 um2 |
| cap_in | 1 | 51,232 um2 | 51,232 um2 |
| cap_booster | 1 | 86,266 um2 | 86,266 um2 |
| drawn leaves | | | 277,771 um2 (0.278 mm2) |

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
  on the circuits of 8ddd5df, by `make plots`).
- `zin.png`: |Zin| of each pin against frequency, booster on and off, tt, extracted
  (signoff sim ac, tt, with `--at bst_on=0` for booster off, on the circuits of 8ddd5df).
- `noise_density.png`: input-referred noise density through the dry contact, tt,
  extracted (signoff sim noise, tt, on the circuits of 8ddd5df).
- `mc_spread.png`: |Zin| and gain of the 90 mismatch samples at 1.08 V and 0 C (CI run of 8ddd5df).
- `ota.png`, `cmfb.png`, `booster.png`, `pseudo_res.png`, `cap_in.png`,
  `cap_booster.png`: the drawn leaves. `booster.png` shows the n-well and nBuLay too,
  around MB at the right end of the converter row.
