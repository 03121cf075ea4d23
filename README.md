# vilbiofront

vilbiofront is one channel of a fully differential, capacitively coupled biopotential
amplifier on IHP SG13G2, for dry and non-contact EEG and ECG electrodes. Each electrode
pin drives Cin = 10 pF into the OTA's summing node, and Cf = 100 fF with a pseudo-resistor
closes the loop for a midband gain of 40 dB. A negative-capacitance booster on each pin
cancels the amplifier's input capacitance so that |Zin| at 100 Hz reaches several GOhm,
and a serially loaded test controller injects a tone through 1 pF with the booster off and
on, so a tester can confirm the boosting from an amplitude ratio.

```
        Cinj 1p                    Rf (pseudo-R)
 TIN ──||──[sw]─┐            ┌────/\/\────┐
                │   Cin 10p  │   Cf 100f  │
 INP ───────────┼────||──────┼─────||─────┤
   │  Rpin      │            │   ┌─────┐  ├── OUTP (2 pF)
   ├─/\/\─ VPIN │            └───┤ OTA ├──┤
   │            │   Cb           │ FD  │  ├── OUTN (2 pF)
   └──||────────┼─ X ┌───────┐   └──┬──┘
                     │booster│ Cn    │ VCMFB
                     └───────┘  ┌────┴───┐
 (INN is the mirror image)      │  CMFB  │
 IREF ─ bias ─ all blocks       └────────┘
 CLK RST_N SDI SLD ─ ctrl ─ INJ_P INJ_N HOLD_P HOLD_N BST_EN
```

The core is drawn: `ota`, `cmfb`, `booster`, `pseudo_res`, `cap_in` and `cap_booster`
each have a Magic Tcl script in `layout/`, are DRC and LVS clean in their own sign-off
configurations, and run extracted in every channel bench. `bias`, `icmfb` and
`test_inject` stay schematic with estimated wire loads between the leaves. An input
common-mode loop (`icmfb`) makes the summing nodes a virtual ground for common mode too,
so the pins' net capacitance is the same under differential, common-mode and
single-ended drive. Each booster servo's integrator resistor is a current-biased
pseudo-resistor in the channel, and the booster's load reference is drawn through a
copy of its tail, so that load over tail holds over the corners.

The channel meets its gain, bandwidth, C_net, stability, function and start-up rows at
every corner, and power. Since the booster's X load runs in weak inversion, the booster
also works at fast, but |Zin| there is 2.77 GOhm against 3. Noise misses at tt and
fast. The test mode reads a ratio of 7.8 at fast and stops at tt and slow, and most
mismatch samples at 0 C have no operating point. The design notes in `doc/` give the
causes and each attempt.

## Results

Figures are from the CI run (`.ci/run`) on a clean clone of commit dea013c, which ran
`signoff run signoff/vilbiofront.toml` over the three corners with all six drawn leaves
extracted and ended SIGNOFF OPEN with the planted fault caught. `signoff/pending` lists
every row that is not met or not measured, with its reason.

That CI run took 1940 s (32 minutes) against the specification's aim of 30 minutes.
The mismatch run took 12 of them, the transients after it 14 (the test mode, run in
parallel with the others, is the longest), and the planted fault's run 5. A mismatch
sample whose operating point fails now ends at its released operating point instead of
retrying it in every analysis (note "Released operating point at 0 C"); the CI run
before that change took 74 minutes.

| row | tt | slow | fast | limit |
|---|---|---|---|---|
| function_dry | 39.44 dB | 39.52 dB | 39.27 dB | 39 to 41 dB |
| function_noncontact | 39.28 dB | 39.34 dB | 39.07 dB | 39 to 41 dB |
| no_osc_dry | 0.018 % | 0.036 % | 0.062 % | at most 2 % |
| no_osc_noncontact | 0.011 % | 0.016 % | 0.015 % | at most 2 % |
| gain (100 Hz, .ac) | 39.44 dB | 39.52 dB | 39.26 dB | 39 to 41 dB |
| bandwidth | 11.1 kHz | 10.0 kHz | 11.6 kHz | at least 7 kHz |
| lower -3 dB corner (printed) | 0.070 Hz | 0.065 Hz | 0.45 Hz | |
| zin (worst of three drives and two pins) | 4.06 GOhm | 3.78 GOhm | 2.77 GOhm (miss) | at least 3 GOhm |
| cnet (worst of three drives and two pins) | +0.30 pF | +0.35 pF | +0.40 pF | above 0 pF |
| lowest Re{Y_pin}, 0.1 Hz to 10 MHz (printed) | -75.8 nS | -69.7 nS | -79.3 nS | |
| noise | 7.66 uVrms (miss) | 6.68 uVrms | 9.50 uVrms (miss) | at most 7 uVrms |
| pm_ota | 93.1 deg | 92.6 deg | 94.2 deg | at least 55 deg |
| pm_cmfb | 83.1 deg | 82.8 deg | 82.8 deg | at least 55 deg |
| input common-mode loop phase margin (printed) | 89.0 deg | 89.0 deg | 89.0 deg | |
| power | 5.04 uW | | | at most 7 uW (tt) |
| startup | 21.3 mV | 10.9 mV | 27.3 mV | at most 50 mV |
| test_ratio | stops at 0.330 s | stops at 0.230 s | 7.80 | at least 5 |
| mc_yield (1.08 V, 0 C) | 1 of 30 gives a value, and passes | none gives a value | 28 of 30 give a value, all pass | 27 of 30 |

## Building and testing

The project needs `signoff`, the sign-off tool of this machine, and only its verdict
`SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE `d_cosim` and the Icarus
`ivlng` bridge, xschem, Icarus Verilog, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT`.

On a fresh machine:

- `make` builds the leaf netlists from their xschem schematics and the controller from its
  RTL, then runs every channel bench at tt and prints its figures.
- `make test` runs the unit tests of the measurement code and `signoff run` on every
  configuration in `signoff/`, then prints `signoff/pending`. CI runs this command.
- `make review` runs the design review's own runs at tt, which no row judges: the
  differential output with 1 mV in series with one input gate, and the `kick` bench.

## Departures and simulation measures

- The specification names sg13_lv devices. The OTA's input pairs, the booster's servo
  device and every switch on a pseudo-resistor node are thick-oxide sg13_hv devices,
  because the kit's sg13_lv gate current (about 2.6 pA/um2 at 0.55 V, tt, 27 C) would move
  those teraohm nodes by volts and its shot noise alone would exceed the noise limit.
- Every bench runs on a listing written by the deck itself in which the 55 mOhm series
  resistor inside each of the kit's `cap_cmim` units is dropped (`benches/flatten_caps.sh`).
  At 55 mOhm each unit stamps 18 S on its node, which hides a pseudo-resistor's
  conductance below double precision, so a teraohm node landed tens of millivolts off in
  `.op` and drifted by about 0.1 pA a unit in `.tran`. The resistor is 55 mOhm against a
  unit's 160 kOhm reactance at 10 MHz.
- The operating-point benches take the reset solution from a first solve at 27 C
  (`benches/warm_start.sh`). The released operating point is Newton's from the reset
  solution at the default tolerances; a transient operating point is refused, and a
  deck whose released Newton fails ends there.

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | leaf schematics, edited in xschem, with the reason for each size beside the device, and the project's symbols |
| `spice/` | the hand-written channel subcircuit and the estimated wire loads between the leaves |
| `layout/` | one Magic Tcl script per drawn leaf, the shared MIM-array and transistor-row procedures, and the plot command |
| `benches/` | ngspice decks, the controller's d_cosim harness, the sine fit, the operating-point release (`release_op.sh`, `opfigures.py`) and the review runs |
| `rtl/` | the test controller |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review table and the design-failure notes |
| `tests/` | unit tests, and planted faults in `faults/` |

The schematics `xschem/*.sch` are the source. Capacitor arrays are vector instances
(`CIP[99:0]`), which xschem netlists as separate units with separate mismatch draws.
