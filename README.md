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
`test_inject` stay schematic with estimated wire loads between the leaves, and each
electrode pin carries the kit's ESD pair and a 25 fF pad in every bench. Each
booster's follower sits in a p-well of its own on its source, so the cancellation
holds over the supply and temperature ranges. An input
common-mode loop (`icmfb`) makes the summing nodes a virtual ground for common mode too,
so the pins' net capacitance is the same under differential, common-mode and
single-ended drive. Each booster servo's integrator resistor is a current-biased
pseudo-resistor in the channel, its damping comes from a thick-oxide pair on a
picoampere tail, and its tail and load stacks are large for low current noise. In test
mode only the injected pin's booster follows BST_EN.

A real-number model of the channel (`model/`) takes its parameters from block runs at
each corner, agrees with the transistors within 0.11 dB at 100 Hz through the
non-contact electrode, and carries the pin's current noise as a term of its own. The
test controller has a self-checking testbench, a reset test and an OpenROAD flow on
the kit's standard cells. The datasheet (`doc/datasheet.md`) gives every figure per
corner, the test-mode procedure, the area and the curves.

The channel meets its gain, bandwidth, |Zin|, C_net, noise, stability, function and
start-up rows at every corner, and power. The |Zin| and C_net rows also hold at the
twelve crossings of 1.08 and 1.32 V with 0 and 70 C for tt, ss and ff devices, each
with its corner's resistors and capacitors: C_net stays between +0.040 and +0.301 pF
and |Zin| at or above 3.20 GOhm. The other rows run at the three corners only. The
pin's current noise at 100 Hz misses the project's 200 fA/sqrt(Hz) at fast by 6%. The
test mode reads a ratio of 10.2 at tt on fits that do not hold a clean tone, and
stops at slow and fast after the last state. Most mismatch samples at 0 C have no
operating point. The design notes in `doc/` give the causes and each attempt.

## Results

Figures are from the CI run (`.ci/run`) on a clean clone of commit 8ddd5df, which ran
`signoff run signoff/vilbiofront.toml` over the three corners with all six drawn leaves
extracted and `bias`, `icmfb` and `test_inject` as schematics, caught the three planted
faults, and ended SIGNOFF OPEN: every row that is not met or not measured is on the
pending list with its reason. The two crossing rows ran `ac` at 1.08 and 1.32 V and 0
and 70 C with each corner's devices, resistors and capacitors. A later clean-clone run
on dfa2c94, which changed documents and `make plots` only, gave the same values.csv in
3875 s.

That CI run took 3711 s (62 minutes) on 8 cores, over the 30 minutes that the budget
allows (`signoff/pending`, ci_run_time). The channel's benches took 2979 s and the
planted faults' reruns 652 s. From the times of their files the mismatch run took
about 10,200 core-seconds (113 s a sample), each test-mode run 1,450 to 1,490 s, each
`tran` run 720 to 800 s, each `startup` run 650 to 700 s, each `model` run 240 to
300 s, each `stab` run 190 to 400 s and each `tin_step` run about 150 s; the fifteen
`ac` runs took 18 to 44 s each, and `noise` and `power` 26 to 55 s a run. Every bench
took 30 to 40% longer than in the CI run of b811f27 (2616 s) on the earlier booster.
Two `ac` runs at tt under the same load, one on each booster, took 55 and 59 s, so the
new booster accounts for under a tenth of that, and the rest was not traced. The
twelve crossing runs add about 340 core-seconds.

| row | tt | slow | fast | limit |
|---|---|---|---|---|
| function_dry | 39.42 dB | 39.51 dB | 39.23 dB | 39 to 41 dB |
| function_noncontact | 39.33 dB | 39.44 dB | 39.10 dB | 39 to 41 dB |
| no_osc_dry | 0.035 % | 0.040 % | 0.084 % | at most 2 % |
| no_osc_noncontact | 0.013 % | 0.020 % | 0.018 % | at most 2 % |
| gain (100 Hz, .ac) | 39.42 dB | 39.51 dB | 39.23 dB | 39 to 41 dB |
| bandwidth | 10.16 kHz | 9.17 kHz | 10.73 kHz | at least 7 kHz |
| lower -3 dB corner (printed) | 0.068 Hz | 0.065 Hz | 0.45 Hz | |
| zin (worst of three drives and two pins) | 8.04 GOhm | 7.42 GOhm | 4.20 GOhm | at least 3 GOhm |
| cnet (worst of three drives and two pins) | +0.153 pF | +0.129 pF | +0.284 pF | above 0 pF |
| zin_crossings, lowest of the four crossings (project row) | 6.29 GOhm (1.32 V, 0 C) | 3.79 GOhm (1.08 V, 70 C) | 3.20 GOhm (1.32 V, 0 C) | at least 3 GOhm |
| cnet_crossings, lowest of the four crossings (project row) | +0.127 pF (1.32 V, 0 C) | +0.040 pF (1.32 V, 0 C) | +0.225 pF (1.32 V, 0 C) | above 0 pF |
| lowest Re{Y_pin}, 0.1 Hz to 10 MHz (printed) | -59.7 nS | -54.6 nS | -61.3 nS | |
| servo damping zeta, worst of dry and non-contact (printed) | no peak | no peak | 0.49 | |
| noise | 5.20 uVrms | 4.96 uVrms | 6.13 uVrms | at most 7 uVrms |
| noise through the non-contact electrode (printed) | 0.97 mVrms | 0.90 mVrms | 1.23 mVrms | |
| pin_current_noise (100 Hz, booster on, project row) | 191 fA/sqrt(Hz) | 177 fA/sqrt(Hz) | 213 fA/sqrt(Hz) (miss) | at most 200 fA/sqrt(Hz) |
| pin current noise at 100 Hz, booster off (printed) | 125 fA/sqrt(Hz) | 115 fA/sqrt(Hz) | 139 fA/sqrt(Hz) | |
| pm_ota | 93.3 deg | 92.7 deg | 94.4 deg | at least 55 deg |
| pm_cmfb | 85.4 deg | 87.1 deg | 82.6 deg | at least 55 deg |
| input common-mode loop phase margin (printed) | 92.1 deg | 92.1 deg | 92.3 deg | |
| tin_ring (project row) | 0.39 % | 0.016 % | 0.10 % | at most 10 % |
| resonances with zeta below 0.65 from TIN, four test states (printed) | none | none | none | |
| lowest Re{Y_pin} of the floating pin, booster-on test states (printed) | -57.7 nS | -55.5 nS | -63.6 nS | |
| power | 4.75 uW | | | at most 7 uW (tt) |
| startup | 1.39 mV | 11.7 mV | 5.69 mV | at most 50 mV |
| test_ratio | 10.16 (fit residual 61 %) | stops at 0.437 s, after the sequence | stops at 0.430 s, after the sequence | at least 5 |
| mc_yield (1.08 V, 0 C) | 8 of 30 give a value, all pass | 3 of 30 give a value, all pass | 24 of 30 give a value, all pass | 27 of 30 |
| model_agreement (model 39.42, 39.52, 39.20 dB) | 0.083 dB | 0.077 dB | 0.098 dB | at most 0.5 dB |
| logic_bench | 0 failures | | | 0 |
| logic_reset | 0 unknown bits | | | 0 |
| flow_routed | 0 violations | | | 0 |
| flow_slack_slow (5% derate) | +0.441 ns | | | at least 0 |
| flow_slack_fast (5% derate) | +0.154 ns | | | at least 0 |

## Building and testing

The project needs `signoff`, the sign-off tool of this machine, and only its verdict
`SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE `d_cosim` and the Icarus
`ivlng` bridge, xschem, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`.
The plots and their unit test need matplotlib (Debian's python3-matplotlib), which `.ci/run` installs where it is missing.

On a fresh machine:

- `make` builds the leaf netlists from their xschem schematics and the controller from its
  RTL, then runs every channel bench at tt and prints its figures.
- `make test` runs the unit tests of the measurement code and `signoff run` on every
  configuration in `signoff/`, then prints `signoff/pending`. CI runs this command.
- `make review` runs the design review's own runs at tt, which no row judges: the
  differential output with 1 mV in series with one input gate, and the `kick` bench.
- `make logic` runs the controller's testbench and reset test, `make flow` the
  OpenROAD flow of the controller, and `make model-lint` lints the model with
  Verilator (also part of `make unit`).
- `make plots` runs `ac` (booster on and off) and `noise` at tt and redraws the
  datasheet's curves; the Monte Carlo plot reads a finished `signoff run` folder given
  as `MC_RUN`.

## Departures and simulation measures

- The specification names sg13_lv devices. The OTA's input pairs, the booster's servo
  device, the booster's damping pair with its mirror and tail (gates on X and on the
  servo node G, a picoampere tail) and every switch on a pseudo-resistor node are
  thick-oxide sg13_hv devices,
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
| `benches/` | ngspice decks, the controller's d_cosim harness, the sine fit, the operating-point release (`release.inc`, `release_op.sh`, `opfigures.py`), the plot command and the review runs |
| `rtl/` | the test controller |
| `tb/` | the controller's self-checking testbench and reset test |
| `flow/` | the OpenROAD flow of the controller and its timing script |
| `model/` | the real-number model, its Icarus bench, the block decks and the script that takes the model's parameters from them |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design-failure notes and the plots |
| `tests/` | unit tests, and planted faults in `faults/` |

The schematics `xschem/*.sch` are the source. Capacitor arrays are vector instances
(`CIP[99:0]`), which xschem netlists as separate units with separate mismatch draws.
