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
single-ended drive. At tt the channel meets its gain, Zin, C_net, stability, function,
start-up, test-ratio and power rows. The fast corner loses the booster, because X leaves
its window there, and the slow corner has no released operating point with every leaf
extracted. Noise misses at every corner. The design notes in `doc/` give the causes and
each attempt.

## Results

Figures are from single-bench runs at tt (`signoff sim signoff/vilbiofront.toml BENCH
--corner tt`) with all six drawn leaves extracted. A full `signoff run` over the three
corners on a clean clone was started for this change but had not finished after 45
minutes, so no corner column is given here; `signoff/pending` lists every row that is
not met or not measured, with its reason.

| row | tt | limit |
|---|---|---|
| function_dry | 39.44 dB | 39 to 41 dB |
| function_noncontact | 39.28 dB | 39 to 41 dB |
| no_osc_dry, no_osc_noncontact | 0.015 %, 0.022 % | at most 2 % |
| gain (100 Hz, .ac) | 39.44 dB | 39 to 41 dB |
| bandwidth | 11.1 kHz | at least 7 kHz |
| lower -3 dB corner (printed) | 0.068 Hz | |
| zin (worst of three drives and two pins) | 3.35 GOhm | at least 3 GOhm |
| cnet (worst of three drives and two pins) | +0.29 pF | above 0 pF |
| noise | 9.50 uVrms | at most 7 uVrms |
| pm_ota, pm_cmfb | 93.1 deg, 83.2 deg | at least 55 deg |
| power | 5.04 uW | at most 7 uW |
| startup | 21.4 mV | at most 50 mV |
| test_ratio | 8.46 (from the run's data, see pending) | at least 5 |

At fast the gain reads 39.31 dB and the lower corner 0.47 Hz, but the booster does not
work (C_net +26 pF). At slow the released operating point falls back to a transient one.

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
  (`benches/warm_start.sh`) and accept a released operating point reached by a gmin
  stepping that completes; a transient operating point is refused.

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
