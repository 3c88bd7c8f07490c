# Quoshift

Quoshift is the front-end stage of a pipeline ADC for an automotive FMCW radar receiver, on IHP SG13G2. It samples a 1.0 Vpp differential input at 20 MS/s, decides D = +1, 0 or -1 with two comparators at +125 mV and -125 mV, and hands the residue 2·Vin - D·0.5 V to the next stage to 8-bit accuracy.

The stage needs no reference voltage. It is a current-mode reference shifting (CMRS) MDAC after *Reference-Free CMOS Pipeline Analog-to-Digital Converters*, Sect. 3.2. The gain of two comes from two 500 fF sampling capacitors switched into series around the OTA, so it does not depend on their ratio, and the feedback factor is close to one. The ±0.5 V shift is a trimmed 10 µA current that flows for exactly two periods of the 320 MHz clock onto the series capacitors.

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

All figures below come from the schematic (no layout is drawn yet), from the sign-off run of `make test` on the whole configuration, at tt (1.20 V, 27 °C), ss_m40 (1.14 V, -40 °C) and ff_125 (1.26 V, 125 °C). The stage does not meet its main rows yet; every unmet row is on the list of open items (`signoff/pending`) with its reason.

| Row | Limit | Worst figure | Bench and where | Status |
|---|---|---|---|---|
| Residue error after trim | ≤ 4 mV | 284 mV | residue, tt | not met |
| Residue error after trim, every corner | ≤ 4 mV | 495 mV | residue, ff_125 | not met |
| Residue error with mismatch (3 samples a corner) | ≤ 4 mV | 497 mV | residue, ff_125 sample 3 | not met |
| Residue error before trim (stretch) | ≤ 12 mV | 208 mV | residue, ss_m40 (48.8 mV at tt) | not met |
| Comparator threshold error, +125 mV (3σ, 10 samples) | ±70 mV | 45.8 mV | comparator, ff_125 | met |
| Comparator threshold error, -125 mV (3σ, 10 samples) | ±70 mV | -36.1 mV | comparator, ff_125 | met |
| OTA phase margin, amplification | ≥ 55° | 61.7° | ota_loop, ff_125 at -40 °C | met |
| OTA phase margin, sampling | ≥ 55° | 53.5° | ota_loop, ss_m40 at 27 °C | not met |
| Common-mode phase margin | ≥ 55° | 52.9° | ota_loop, ff_125 at -40 °C | not met |
| Supply spur, input-referred | ≤ 1 mV | 46.2 mV | supply, ss_m40 | not met |
| Input-referred noise at 125 °C (estimate from .noise) | ≤ 300 µV | 372 µV | noise, ff_125 | not met |
| Power, logic included | ≤ 3 mW | 1.17 mW (analog 0.91, drivers 0.06, logic 0.20) | power, tt | met |
| Start-up | ≤ 10 conversions | not settled in 12 | startup, tt | not met |
| Logic bench failures | 0 | 0 | logic | met |
| Outputs unknown after reset | 0 | 0 | logic | met |

The model, its agreement row, the pipeline record and the OpenROAD flow of the control are not built yet.

When the stage has settled, it converts at tt with 0.6 mV of error in Y mode and 48.8 mV in X and Z mode at mid-scale trim, which is a shift 9.7 % high and within the trim range (residue bench, tt, untrimmed half). The trim search still reads conversions that have not settled after start-up, which is why the trimmed error is far larger. doc/design_notes.md records this and the other open causes.

Errors are taken after trim unless marked otherwise. `spec/table.md` lists each row at each corner after a sign-off run.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, xschem, Verilator, Icarus Verilog, Yosys, Tcl 8.6 and the `signoff` command. `signoff` is the project's sign-off tool and is required: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`.

Run the whole stage at transistor level at one corner (trim at 27 °C and 1.2 V, then the nine test inputs):

    make sim CORNER=tt

The corner is one of `tt`, `ss_m40` and `ff_125`. Run everything that CI runs (build, the measurement tests, the logic bench and reset test, and `signoff run` on every configuration):

    make test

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

The two trim codes are set once at 27 °C and 1.2 V for each part and then held over supply and temperature. Convert +0.30 V and -0.30 V at mid-scale (both codes 16). The shift is short by half the difference of the two residue errors. Each code step adds 1 % of the nominal current of its source, so the sum of the two codes sets the shift in 63 steps of about 2.5 mV. Choose the sum that leaves the smaller worst error at ±0.30 V, give the PMOS code the larger half, and check once. `scripts/residue.tcl` does exactly this in simulation.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cmfb, capnet, input_switch, clock_boost, comparator, cmrs_source, bias |
| spice/ | mdac_core, switch_drivers, quoshift_stage, the next-stage load and the d_cosim wrapper of the control |
| rtl/ | conversion control in SystemVerilog |
| tb/ | logic bench (Verilator) and reset test (Icarus) |
| benches/ | ngspice decks |
| scripts/ | measurement scripts (Tcl) and the synthesis script of the control |
| tests/ | tests of the measurement scripts (`cases/`) and the planted faults (`faults/`) |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table and design notes |
