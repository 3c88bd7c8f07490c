# Sweeps

The sweeps run outside CI (`make trim`, `make residue`). Each writes its record under `build/sweeps/`. This page keeps the last result of each and says on which design it was run.

## Residue transfer

`make residue` trims the stage at 27 °C and 1.2 V, then converts 41 inputs from -0.5 V to +0.5 V in 25 mV steps in four runs side by side, each after three unmeasured pairs, and writes the residue, the mode that the comparators chose and the error against 2·Vin - D·0.5 V.

The last record was made at tt on the schematic core, with the OTA currents raised for the 1 pF network but before the core was drawn (Ck 31.1 fF, Miller capacitors 0.66 pF). The trim search chose codes 16 and 16. It is not yet repeated on the stage as now drawn.

| Mode | Inputs | Worst error |
|---|---|---|
| X (D = +1) | +0.150 V to +0.500 V, 15 | +1.34 mV at +0.500 V |
| Y (D = 0) | -0.125 V to +0.125 V, 11 | +0.94 mV at +0.125 V |
| Z (D = -1) | -0.500 V to -0.150 V, 15 | -2.75 mV at -0.400 V |

The Y-mode error rises linearly with the input (+0.94 mV at +0.125 V, -0.93 mV at -0.125 V), a gain error of +0.37 % on the schematic core. The X-mode and Z-mode errors carry the same slope on an offset of the trim step. The conversion at -0.400 V sits 1 mV off its neighbours. It was the second measured conversion of its run, and no run has looked at it closer. Every conversion moved by less than 0.006 mV over the last half period before E15.

## Trim sweep

`make trim` converts +0.30 V and -0.30 V at each of the 63 summed codes at 27 °C and 1.2 V, in eight runs of up to eight codes, with a settling pair after each code change. It prints the shift against the code, the least-squares step, the worst deviation from that line and whether the shift rises at every step.

The last record was made at tt on the stage as it now stands (extracted core, commit 8f670be), and doc/trim_sweep.csv keeps it. The shift is the differential shift of X and Z mode taken from the errors at ±0.30 V.

| Figure | Value |
|---|---|
| Shift at summed code 0 and 62 | 407.9 mV and 560.3 mV |
| Least-squares step | 2.460 mV (0.492 % of the nominal 0.5 V) |
| Smallest and largest step | 2.180 mV and 2.690 mV |
| Worst deviation from the line | 0.302 mV (0.12 step) at code 42 |
| Monotonic | yes |

The nominal shift of 0.5 V lies at a summed code of about 37, so the trim reaches about 37 steps down and 25 steps up from it. The trim search at tt chose codes 19 and 18 (sum 37) in the sign-off run.
