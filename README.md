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

RESULTS_TABLE

Errors are taken after trim unless marked otherwise. The sign-off run (`make test`) makes every figure above; `spec/table.md` lists each row at each corner after a run.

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
