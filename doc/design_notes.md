# Design notes

Each entry records a design failure met while building the stage, its cause and the fix. Figures are from the schematic unless an entry says otherwise, and name the bench that gave them.

## Whole stage

**Operating point of the whole stage did not converge.** With the control in d_cosim, the switched-capacitor nodes floating behind open switches and the latches of the comparators and flip-flops, gmin and source stepping both failed and ngspice fell back to its transient operating point, twice, for more than 14 minutes of CPU at tt. Every whole-stage deck now starts with `uic` and ramps the supplies from 0 V in 5 ns, so the stage also starts from the dead state that a supply dip leaves. The reset is released after the ramp.

**Bias levels did not start.** In the first whole-stage run (tt, from 0 V), vcm reached only 0.39 V and then sagged to 0.25 V, and vcm_b reached 0.08 V after 170 ns. vcm was a 10 µA chain into 2 pF loaded by the CMFB's switched capacitors, vcm_b a follower with a 20 µA tail slewing into 10 pF, and vcb a tap on the same chain while four boost circuits drew more than the chain carried. The bias cell was revised (see the bias entries below).

**KLU made the stage slower.** With `option klu` a 20 ns stretch of the whole stage ran for more than 13 minutes against 51 s with the default solver, so KLU is not used.

**CPU time per conversion.** The budget of the plan is 25 s of CPU per conversion of the stage with its next-stage copy. Measured at tt with 809 PSP devices (440 in the stage, 369 in the load copy, 284 of them in the two switch_drivers instances): 2.5 s per ns of simulated time with `reltol=1e-4` and a 25 ps step limit, 1.0 s per ns with `reltol=1e-3` and a 100 ps step limit, about 50 s per conversion. The budget is not met.
