# Quoshift

Quoshift is the front-end stage of a pipeline ADC for an automotive FMCW radar receiver, on IHP SG13G2. It samples a 1.0 Vpp differential input at 20 MS/s, decides D = +1, 0 or -1 with two comparators at +125 mV and -125 mV, and hands the residue 2·Vin - D·0.5 V to the next stage to 8-bit accuracy.

The stage needs no reference voltage. It is a current-mode reference shifting (CMRS) MDAC after *Reference-Free CMOS Pipeline Analog-to-Digital Converters*, Sect. 3.2. The gain of two comes from two 1 pF sampling capacitors switched into series around the OTA, so it does not depend on their ratio, and the feedback factor is close to one. The ±0.5 V shift is a trimmed 20 µA current from each source that flows for exactly two periods of the 320 MHz clock onto the series capacitors.

```
             +------------------------------------------------------------------+
 vinp,vinn --+--> input_switch x2 --> capnet --+-- ota + cmfb --> voutp,voutn --> next stage
  (50 ohm)   |    (bootstrapped)        ^      |   (mdac_core)
             |                          |      +<-- cmrs_source <-- trim_p[4:0], trim_n[4:0]
             +--> comparator x2 ---> control (SystemVerilog) --> switch_drivers --> clock_boost
 clk 320 MHz ---------------------------^        d_x, d_z -->     (sg13g2 cells)    (boosted phases)
 ibias 10 uA --> bias --> vcm (pin), vcm_b, vcb, OTA, comparator and source bias
```

## Results

The MDAC core is drawn in Magic (`make core`, doc/core_layout.md) and every whole-stage bench simulates its extraction, with capacitance only. The loop-gain bench of the stage (ota_loop) breaks the sampling loop at the gates of the input pair of the extracted core. For the amplification and common-mode margins it still takes Blackman's relation, with a schematic copy of the core for the amplifier under test and extracted copies for its loads. The other blocks are schematics with estimated wire loads. Corners are tt (1.20 V, 27 °C), ss_m40 (1.14 V, -40 °C) and ff_125 (1.26 V, 125 °C).

The figures below come from the sign-off run of a clean clone on commit 68ca96b (`make test`, the three locked corners, mismatch samples where the row asks for them). The MDAC core is the extracted one in every whole-stage row. The run took 113 minutes. Every unmet row is on the list of open items (`signoff/pending`) with its reason.

| Row | Limit | Worst figure | Run and where | Status |
|---|---|---|---|---|
| Residue error after trim, typical | ≤ 4 mV | 1.22 mV (trim codes 17 and 17) | residue, tt, extracted core | met |
| Residue error after trim, every corner | ≤ 4 mV | no figure: at ss_m40 the warm-up conversions read errors of +52 mV to -507 mV (dead state after init), and at ff_125 the run stops on its settled check (1.01 mV, limit 0.5 mV) | residue, extracted core | not met |
| Residue error with mismatch (3 samples a corner) | ≤ 4 mV | 1.41 mV, 0.70 mV and 1.25 mV at tt; no figure at ss_m40 (dead state) or ff_125 (settled check, 0.55 mV to 1.99 mV) | residue, extracted core | not met |
| Residue error before trim (stretch) | ≤ 12 mV | 6.20 mV at tt; fails at the ss and ff processes, where the shift before trim follows the process and the capacitor corners (design review R13) | residue, tt, extracted core | not met |
| Comparator threshold error, ±125 mV (3σ, 10 samples) | ±70 mV | 47.8 mV and -38.3 mV | comparator, ff_125, schematic; block bench strobed at 160 MHz; the stage strobes once a conversion, where the error is larger | met |
| OTA phase margin, amplification | ≥ 55° | 57.0° at ff_125 and -40 °C | ota_loop, nine points, Blackman's relation, schematic core under test with extracted loads | met |
| OTA phase margin, sampling | ≥ 55° | 58.5° at ff_125 and 125 °C | ota_loop, nine points, loop broken at the input-pair gates of the extracted core | met |
| Common-mode phase margin | ≥ 55° | 57.1° at ff_125 and -40 °C | ota_loop, as the amplification row | met |
| Phase margin of the drawn core alone | ≥ 55° | 74.2° at ff_125 and -40 °C | core_loop, extracted, nine points (`make core` in the same CI run) | met |
| Supply spur, input-referred | ≤ 1 mV | 0.39 mV at tt; no figure at ss_m40 (settled check, 148 mV, dead state) or ff_125 (settled check, 0.75 mV) | supply, extracted core | not met |
| Input-referred noise at 125 °C (estimate from .noise) | ≤ 300 µV | 319.1 µV at ff_125, 302.8 µV at tt; at ss_m40 the operating point lies in the dead state | noise, extracted core | not met |
| Power, both supplies with the logic, 20 MS/s | ≤ 3 mW | 1.70 mW | power, tt, extracted core, control as gate netlist | met |
| Start-up | ≤ 10 conversions | 11 at ss_m40 (2 at tt, 5 at ff_125) | startup, extracted core | not met |
| Alternating ±0.30 V at -40 °C (own row) | 0 failed conversions | 5 at ss_m40, 0 at ff_125 | alternate, extracted core | not met |
| Logic bench failures, outputs unknown after reset | 0 | 0 | logic, RTL simulation | met |

At ss_m40 the OTA leaves init with its outputs about 110 mV below vcm, and on the extracted core it falls into its dead state and restarts only after several conversions (design review R15, row alternating_cold), so the start-up, supply, mismatch and corner residue rows fail there. The benches measure only after four unmeasured conversions and stop when the stage has still not settled. doc/design_notes.md records this, the attempts at it and the other open causes.

Errors are taken after trim unless marked otherwise. `spec/table.md` lists each row at each corner after a sign-off run.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, xschem, Verilator, Icarus Verilog, Yosys, Tcl 8.6 and the `signoff` command. `signoff` is the project's sign-off tool and is required: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`.

Run the whole stage at transistor level at one corner (trim at 27 °C and 1.2 V, then the nine test inputs):

    make sim CORNER=tt

The corner is one of `tt`, `ss_m40` and `ff_125`. Run everything that CI runs (build, the measurement tests, the logic bench and reset test, and `signoff run` on every configuration):

    make test

## Sweeps outside CI

These runs are too long for CI. Each trims the stage at 27 °C and 1.2 V first where it needs a trim, writes its record under `build/sweeps/`, and prints its figures. doc/sweeps.md keeps their last results.

| Command | What it runs | Record |
|---|---|---|
| `make trim` | the differential shift against the 63 steps of the summed trim code at tt, 27 °C and 1.2 V, with the step, the worst deviation from a least-squares line and monotonicity | `build/sweeps/trim.csv` |
| `make residue` | the residue against 41 inputs from -0.5 V to +0.5 V after trim, with the mode (X, Y or Z) that the comparators chose, at tt or at `CORNER` | `build/sweeps/residue.csv` |
| `make crossings` | each block's shortest bench at the crossed corners (ff at 125 °C and 1.14 V, ss at -40 °C and 1.14 V with the resistors and capacitors at bcs, ff at 125 °C and 1.26 V with them at wcs, and the comparator at sf and fs, 27 °C), without mismatch | `build/crossings/BENCH.CORNER.log` |

`JOBS` sets how many ngspice runs go at once (8 for `make trim`, 4 for `make residue`, 2 for `make crossings`). `CROSSED_BENCHES` sets the benches of `make crossings`. ota_loop is not in its default list, and `make crossings CROSSED_BENCHES=ota_loop` runs it alone at all five crossed corners. The design notes keep the last results under "Crossed corners".

## Ports of quoshift_stage

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | 1.0 Vpp differential input (full scale ±0.5 V), common mode vcm ± 25 mV |
| voutp, voutn | out | residue, ±0.5 V differential around vcm_b, loaded by a next stage of the same design |
| vcm | out | common-mode level for the input driver's common-mode loop |
| clk | in | 320 MHz, 50 % ± 5 % duty cycle |
| rst_n | in | active-low reset, released synchronously inside the control |
| ibias | in | 10 µA sourced into the pin; the shift scales with it one to one |
| tp0 to tp4, tn0 to tn4 | in | static trim codes of the PMOS and NMOS shift DACs (tp4 and tn4 are the MSBs, code 16 is mid-scale) |
| d_x, d_z | out | decision (d_x: D = +1, d_z: D = -1) |
| nphi1, nphi1e, nphi2, nphir, nstrobe | out | phases for the next stage, shifted by 8 periods |
| init | out | high during reset and the first conversion after it; the next stage takes it too |
| vdda, vddd, vss | supply | 1.14 V to 1.26 V; vdda feeds the OTA, bias, sources and comparators, vddd the drivers, boost and bootstrap circuits |
| vddl | supply | supply of the control logic, at the vddd level; kept apart so that its power can be measured |

## Trim

The two trim codes are set once at 27 °C and 1.2 V for each part and then held over supply and temperature. Let the stage convert at least four times after reset (two pairs of +0.30 V and -0.30 V), because its output common mode still settles over those conversions. Then convert +0.30 V and -0.30 V at mid-scale (both codes 16), and repeat if either residue moved by more than 0.5 mV from the same input two conversions earlier. The shift is short by half the difference of the two residue errors. Each code step adds 1 % of the nominal current of its source, so the sum of the two codes sets the shift in 63 steps of about 2.5 mV. Choose the sum that leaves the smaller worst error at ±0.30 V, give the PMOS code the larger half, and check once. `scripts/residue.tcl` does exactly this in simulation.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cmfb, capnet, input_switch, clock_boost, comparator, cmrs_source, bias |
| spice/ | mdac_core, switch_drivers, quoshift_stage, the next-stage load and the d_cosim wrapper of the control |
| layout/ | Magic script of the drawn MDAC core (`make core`) |
| rtl/ | conversion control in SystemVerilog |
| tb/ | logic bench (Verilator) and reset test (Icarus) |
| benches/ | ngspice decks |
| scripts/ | measurement scripts (Tcl) and the synthesis script of the control |
| tests/ | tests of the measurement scripts (`cases/`) and the planted faults (`faults/`) |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table, design notes, the core's layout guide and its picture |
