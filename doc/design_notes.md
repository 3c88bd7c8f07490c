# Design notes

Each entry records a design failure met while building the stage, its cause and the fix. Figures are from the schematic unless an entry says otherwise, and name the bench that gave them.

## Whole stage

**Operating point of the whole stage did not converge.** With the control in d_cosim, the switched-capacitor nodes floating behind open switches and the latches of the comparators and flip-flops, gmin and source stepping both failed and ngspice fell back to its transient operating point, twice, for more than 14 minutes of CPU at tt. Every whole-stage deck now starts with `uic` and ramps the supplies from 0 V in 5 ns, so the stage also starts from the dead state that a supply dip leaves. The reset is released after the ramp.

**Bias levels did not start.** In the first whole-stage run (tt, from 0 V), vcm reached only 0.39 V and then sagged to 0.25 V, and vcm_b reached 0.08 V after 170 ns. vcm was a 10 µA chain into 2 pF loaded by the CMFB's switched capacitors, vcm_b a follower with a 20 µA tail slewing into 10 pF, and vcb a tap on the same chain while four boost circuits drew more than the chain carried. The bias cell was revised (see the bias entries below).

**KLU made the stage slower.** With `option klu` a 20 ns stretch of the whole stage ran for more than 13 minutes against 51 s with the default solver, so KLU is not used.

**CPU time per conversion.** The budget of the plan is 25 s of CPU per conversion of the stage with its next-stage copy (the first landing had 809 PSP devices, 284 of them in the two switch_drivers instances; the load's drivers have since lost their retiming). With `reltol=1e-4` and a 25 ps step limit the stage ran at 2.5 s per ns of simulated time, so the sign-off configuration uses `reltol=1e-3` and the whole-stage decks a 100 ps step limit. In the CI sign-off run, the residue bench's nominal run of 1.10 µs (reset, init and 18 conversions) took 1090 s at tt, 1183 s at ss_m40 and 1067 s at ff_125, about 50 s, 54 s and 49 s per 50 ns of simulated time, and the sign-off run took 50 minutes for its rows. Two clock loads that did nothing were then removed (see "Clock edges that do nothing" below): side by side on a whole-stage deck at tt a conversion took 21.5 s of CPU instead of 27.9 s, with 1399 accepted time points instead of 1555. The same run can take half as long again when the machine is loaded (375 s and 250 s for one deck an hour apart), so only runs made side by side are compared. Counting the 140 ns of reset as 2.8 conversions, the residue bench at tt took 20 s a conversion for its trim search and 27 s for its corner run when it ran alone (235 s and 761 s), which meets the 25 s budget only in part. In the full sign-off run of a clean clone, with every core busy, its single-thread runs took 40 s to 51 s a conversion of wall time at every corner (tt: 600 s for the trim search and 1112 s for the corner run; ss_m40: 561 s, 492 s for the trim check; ff_125: 554 s; mismatch samples 38 s to 43 s a conversion), and the sign-off run came to about 70 minutes. The six unmeasured conversions that the common-mode offset now forces (R15) cost about a fifth of it.

**The init boost never rose.** The control raises init at once when reset is asserted, which at power-up is while the supplies ramp. The boost circuit charges its capacitor only while its input is low, so init_h stayed at 0.79 V instead of vcb + vddd, and the ties of the OTA inputs to vcm hardly conducted (tt, whole-stage transient from 0 V).

**The OTA fought the init ties.** The first init scheme tied the OTA inputs and outputs to vcm and cmc to vdda while φ1e closed the unity-gain loop. With cmc held, the OTA has no common-mode loop and drove its outputs toward vdda, and the ties dragged the vcm pin up to 1.17 V (tt, whole stage). The control now keeps φ1e, φ2, φr and the strobe off during init, and the CMFB sense capacitors are disconnected from the outputs during init by transmission gates and preset between vcm and vdda, so the OTA is never overdriven. The ties are transmission gates at the logic level, because a boost circuit whose input is high from power-up never charges. Reset is released after 140 ns so that the bias levels have settled before the preset.

**Common-mode collapse in φ2.** After the sampling instant the OTA input common mode sat near 0.55 V to 0.6 V (vcm is 0.663 V and the CMFB holds the output common mode 23 mV below vcm, which enters the φ2 input common mode twice). A dip of the output common mode then pulled the input common mode down through the series capacitors, the input pair's tail left saturation, and the common-mode control lost its gain, so the outputs fell to the rail within 20 ns (tt, +0.3 V, whole stage). The input pair was widened from 14 µm to 28 µm, which lowers its VGS, and the collapse no longer occurred in that run. The sampling-configuration phase margin fell from 73° to 58.5° at tt with the wider pair. The root cause (too little input common-mode headroom at vcm = 0.663 V, where the plan assumed 0.70 V) is still open.

**The shift came out at about half.** In the first whole-stage runs that converted (tt), +0.30 V gave a residue of +0.339 V and -0.30 V gave -0.280 V, so the shift was about 0.26 V and 0.32 V in X and Z mode against 0.5 V, with an offset of about 30 mV. The block bench of the shift source alone gives 256 mV per side at tt. The cause is not found yet. The OTA inputs moved by up to 0.25 V during the window, far from a virtual ground.

**The shift settles over about seven conversions after init.** In the start-up run at tt (+0.30 V held) the residue went +0.300, +0.294, +0.163, -0.037, -0.119, -0.009, +0.044, +0.050, +0.051 V over conversions 1 to 9 and then held to 1 mV. The residue bench's trim search reads conversions 1 and 2 after init, so it saw the unsettled shift and chose codes 31 and 31, and the trimmed error at tt was 284 mV. Settled at mid code the same run gave 0.6 mV in Y mode and 48.8 mV in X and Z mode, a shift 9.7 % high (the bias block's source currents are 7 % high), which the trim covers. The slow node was the PMOS cascode gate line of the shift source (vcp), whose 1 pF capacitor went to vdda. Only 2.3 µA pulled it down, so both PMOS cascodes stayed off for about 400 ns after power-up. The capacitor now goes to vss, which turns the cascodes fully on at power-up, and the first window after init comes within 0.05 % of the settled charge at every corner (source_startup bench: -0.011 %, -0.050 % and -0.028 % at tt, ss_m40 and ff_125, against -50.6 %, -56.0 % and +9.9 % before). In the whole-stage start-up run at tt the residue then holds within 2 mV of its final value from conversion 2, and what is left is the output common mode relaxing (schematic).

**Output common mode 26 mV below vcm.** The CMFB and the OTA's internal error amplifier leave the output common mode about 26 mV below vcm at tt, just outside the start-up row's 25 mV bound, so the start-up count never closes in the 12 simulated conversions (startup bench, tt).

**Benches read conversions that had not settled.** The trim search read conversions 1 and 2 after init, the trimmed nine inputs were conversions 1 to 9 and the supply record started at conversion 2, all inside the start-up transient, so the 284 mV, 495 mV and 497 mV residue figures and the 12 mV to 46 mV spur figures were start-up artefacts. Every whole-stage run now converts two unmeasured conversions first (X and Z mode), repeats their inputs as its first measured conversions, and stops with "not settled" when a pair differs by more than 0.5 mV. The supply spur is taken from the per-conversion difference between a run with the tone and the same run without it, so a drift that both share drops out. The power deck averages conversions 3 to 10.

**The trim does not hold at ss_m40, and the untrimmed record there is unsettled.** In the sign-off run at ss_m40 the codes chosen at 27 °C and 1.2 V (23 and 23) left +7.2 mV and -8.8 mV at ±0.30 V, a shift about 1.6 % low at -40 °C and 1.14 V, of which the source's own drift is about 0.26 % (source_drift). Two mechanisms inside the source were found since (see "NMOS trim step shrank at -40 °C" and "Charge of the source's output nodes" under Shift source), and the drivers' window is 6213 ps at ss_m40 against 6224 ps at tt (drivers bench), while the trim point of ss was not run. The MIM capacitance's own coefficient (3.6 ppm/K) gives only +0.02 % at -40 °C. The whole-stage run at ss_m40 has not been repeated, so the share of each is not measured there. The untrimmed half of the same record read up to 202 mV, because the trim code is switched in mid-run and the conversions right after the switch (settling residual up to 11.5 mV) had not settled, so that figure says nothing about the stage.

**The untrimmed row gave no verdict at ss_m40 and ff_125.** The README row and the open item gave the untrimmed error at tt and "no figure" at the other corners, where the residue bench stops before its untrimmed half (on the warm-up at ss_m40, on the settled check at ff_125). Before trim the shift is (Ip + In)·Tw/Ceq with ibias from outside, so it follows the process and the MIM corners, and the 12 mV stretch row fails at the ss and ff processes (design review R13). The row and the open item now say so in words. No whole-stage run of this project has given a settled untrimmed figure at those processes (the 202 mV of an earlier run at ss_m40, above, was read before the conversions settled); the figure at tt (6.20 mV) is from the sign-off run of 68ca96b.

**The run script never saw an ngspice error line.** Its pattern for error lines used `\b`, which in a Tcl regular expression is a backspace, not a word boundary, so "Error: no such vector" went through and only a missing waveform file stopped the run. The pattern now uses `\y`, and a test holds an error line that must fail.

**The startup script expected a sampling instant in the init conversion.** Since φ1e stays off during init, conversion 0 has none, and the script stopped. It now starts at conversion 1 and counts the init conversion as one.

**Full-scale conversions after the change to 1 pF.** With C1 and C2 at 1 pF and the sources at 20 µA the trim search at tt chose codes 16 and 15, and the trimmed residue error was 4.49 mV at tt against 2.09 mV before. The ±0.5 V conversions set it (-4.50 mV and +3.70 mV, still moving by about 0.25 mV from one pair to the next), while ±0.30 V, ±0.20 V and ±0.05 V stayed within 1.43 mV. The untrimmed error was 6.51 mV (residue bench, tt, schematic). The three mismatch samples of the same run read 4.84 mV to 8.72 mV. One likely cause is the charge of the source's output nodes: the node connected to an OTA input leaves the window at that input's level, so if the OTA has not left clipping by E10.5, the PMOS and NMOS errors add in the differential shift. The output nodes carry about twice their former capacitance since the switches and cascodes were doubled. No run has isolated it yet.

**The OTA was too slow for the 1 pF network.** A whole-stage deck at tt (codes 16 and 15, ±0.5 V alternating, OTA inputs and source output nodes saved) showed the cause. During the window the OTA inputs swung to 1.0 V and 0.39 V, so the loop had let go of its virtual ground, and at the end of the window (E10.5) they were still 100 mV from where they settled. The ±0.5 V residues still moved by 1.9 mV between E14 and E15. The output stage drove the next stage's 2 pF sampling load and C2 from 170 µA, and the first stage slewed its Miller capacitors from 70 µA, both sized for 500 fF. With the fixed tail and the loads at 1.5 times their current (M9 m 16, M5 and M6 m 12), the output stage at twice its current (M20 and M21 136 µm) and the Miller capacitors at 0.66 pF, the settling residual fell from 0.85 mV to 0.005 mV and the trimmed error to 3.09 mV (residue bench, tt, schematic core with Ck at 31.1 fF, codes 16 and 16). The untrimmed error was 3.62 mV in the same run. The Blackman bench read 61.6° in φ2 at tt and 55.8° at ff_125, both at -40 °C. The pair of the first stage then reads below its saturation edge at tt, 27 °C and 125 °C (ota_loop), where A0 falls to 72 dB and 62 dB, because its cascode gate rides on the tail node at the old current. This is open.

**Amplification margin lost to the drawn load.** With the next-stage copies simulated from the extracted core, ota_loop read 54.4° in φ2 at ff_125 and -40 °C (Miller 0.66 pF), below the 55° row, with the feedback factor down from 0.72 to 0.68. Miller capacitors of 0.79 pF (23 µm squares) gave 60.0° in φ2, 60.4° in φ1 and 59.8° on the common-mode path at the same point (ota_loop, ff_125, -40 °C, extracted loads).

## MDAC core

**Common-mode loop sign and reference.** One device driven by a passive switched-capacitor CMFB had the wrong sign through the two stages and could not refer the output to vcm. An error amplifier inside the OTA now compares cmc with vdda, and the CMFB refresh puts cmc at vdda + Vocm - vcm.

**Error amplifier headroom.** An NMOS pair with its gate at vdda into a PMOS diode sat in triode. Source followers shift both inputs down by about 0.6 V ahead of a weak-inversion pair.

**Dead state of the OTA.** With inputs and outputs at 0 V in unity gain the OTA stayed there, both in the DC solution and after init. A start-up clamp pulls the first-stage nodes down while both inputs are low.

**Common-mode margin of 42°.** The tail-control node was slow (L 2 µm gates). Devices of 1 µm by 0.5 µm raised the margin to 61.6° to 68.7° (ota_loop, three corners, at their own temperatures).

**Cascode out of saturation.** The cascode-gate generator had the wrong temperature coefficient, so the pair lost its margin at ss_m40 and the cascode at ff_125. The cascode was widened to 32 µm; at ff_125 with the input common mode 25 mV low it still lacks 38 mV.

**Bottom-plate switch too weak.** The b2-to-vcm_b switch was 5.5 kΩ at ss_m40. The b2, k and unity-gain switches were widened to 1.5 µm, 1.2 µm and 1.5 µm (1.46 kΩ to 1.91 kΩ at ss_m40, switch_ron).

**Parasitic of the floating node larger than planned.** The Y-mode gain error went from +0.93 % to -0.11 % at ss_m40 as Ck went from 8.3 fF to 17.6 fF (core_step), so the parasitic on the C2 side of F is about 17 fF to 18 fF, mostly the junctions of the a1-b2 transmission gate, twice the plan's estimate.

**Switches for 1 pF.** With C1 and C2 at 1 pF each, every capnet switch was widened to keep the time constant it had with 500 fF. At ss_m40 the unity-gain and bottom-plate switches read 1185 Ω and 1186 Ω (2 µm), the φ2 transmission gates 157 Ω (8 µm NMOS, 16 µm PMOS) and the reset switch 1216 Ω (switch_ron). The a1-b2 gate and the b2 switch are drawn as two fingers with b2 on the shared drain, which keeps their junctions on F near those of the narrower single-finger devices.

**Ck for the wider switches.** With Ck at 32.7 fF, core_step at ss_m40 gave a Y-mode gain error of -0.175 % from the ±0.05 V and ±0.10 V points after the first, and the first judged conversion had not settled (29 mV over the last half period, output common mode 74 mV below vcm in φ1). At 1 pF a femtofarad of Ck moves the gain by about 0.056 %, and finite OTA gain accounts for about -0.08 %, so Ck is now 31.1 fF. The run with 31.1 fF has not been made. core_step stopped at 250 ns with "timestep too small" at ss_m40 until it got a 1 TΩ shunt on every node and a 20 ps step limit.

**Noise estimate with 1 pF.** At 125 °C the noise bench reads 304.3 µV (tt), 292.8 µV (ss_m40) and 322.5 µV (ff_125). The sampled part is 124.0, 112.8 and 133.4 µV, the OTA in φ2 201.2, 194.9 and 219.5 µV, and the shift sources 191.8, 187.1 and 195.0 µV. The shift part equals the plan's figures for the sources and their gate lines together (196 µV), and sampled kT/C alone is now 74 µV, but the OTA's φ2 share is more than twice the plan's 90 µV, so the row is met only at ss_m40 and the 261 µV target is not reached (schematic).

**Ck from the schematic estimate was 20 fF too large on the drawn core.** Ck was a 4.5 µm square (31.1 fF), which gave a Y-mode gain error of +0.09 % on the schematic core but -1.01 % on the extracted core. A 3.0 µm square (14.0 fF) gave -0.15 % on the extracted core. The gain error moves by -0.050 % per fF of Ck, which is 1/(2 C2) as the charge balance of F predicts, and crosses zero at 11.0 fF. Ck is now a 2.65 µm square (11.0 fF), and the extracted core gives +0.0004 % (core_step, tt, 27 °C). The extraction has 18 fF of wiring from b2p to vss and vcm_b where the schematic estimates 2 fF, but it also couples the OTA input to outp (5.3 fF) and to b2p (4.6 fF). By the charge balance of the OTA input those two couplings lower the gain by about (2 Cio + Cib)/C1, or 1.5 %, so the Ck that cancels the gain error is smaller than the parasitic of b2p alone. The schematic core has none of these couplings and now reads +1.09 % at tt, so a whole-stage figure taken on the schematic core carries about 11 mV of gain error at full scale until the stage is simulated with the extracted core.

At ss_m40 and ff_125 the bench's own fit cannot be used, because the first measured conversion (+0.05 V) had not recovered from init. Its residue error was -99.7 mV at ss_m40 and -52.8 mV at ff_125 on the extracted core, and -24.5 mV and -58.0 mV on the schematic core, with the output common mode 72 mV below and 128 mV above vcm at the last sampling instant (extracted). From the ±0.10 V pair alone the extracted core gives -0.05 % at ss_m40 and -0.66 % at ff_125, where the schematic core gives +0.90 % and +0.36 %. The step from schematic to extraction is thus -0.95 % to -1.09 % at all three corners, and what is left at ff_125 follows the schematic core.

**A cmc capacitor helped one corner and broke another.** 150 fF from cmc to vss raised the common-mode margin and made ss_m40 clean in core_step, but lost the sense-capacitor charge whenever the OTA left regulation and collapsed tt every second conversion. It was removed.

**Sampling-phase margin read high by Blackman's relation.** ota_loop read 58.5° for the φ1 loop, but a double-injection break of the same loop gives 36.9°, with the crossover at 325 MHz (tt, 27 °C). The 3.9 kΩ nulling resistor with the 90 µm output gate put a pole near 270 MHz. Resistors of 2.4 kΩ give 59.2° with a closed-loop time constant of 1.22 ns in φ2 (ota_loop_break, tt, 27 °C). By the row bench, which still uses Blackman's relation, the change costs about 6° of common-mode margin, and four of its points now miss 55°: φ1 53.7° at ff_125 and -40 °C, common mode 54.7° at tt and -40 °C, and 47.8° and 50.4° at ff_125 and -40 °C or 27 °C. The double-injection bench is kept beside the rows until its operating point converges at all nine points (it fails at tt and -40 °C or 125 °C).

**Sampling-loop margin missed at ff_125 on the drawn core.** ota_loop still took the sampling margin from Blackman's relation and read 60.4° at ff_125 and -40 °C. ota_loop now breaks the sampling loop of the extracted core at the gates of its input pair (scripts/ota_loop.tcl: double injection, the stage's bias block from 10 µA, both input switches on with the input at vcm through 50 Ω, the idle shift source, the comparators and the stage's wire loads, the next stage's open switches and comparators as the load, and the OTA inputs held at DC at the output common mode they settle to). With the 2.4 kΩ nulling resistors this deck read 50.5° at ff_125 and 125 °C (crossover 261 MHz), 52.5° at 27 °C, 55.4° at -40 °C, and 55.2° at tt and 27 °C. The cause: above the zero of the nulling resistor the loop gain no longer falls, at about gm1 (Rz - 1/gm2) with a feedback factor near one, so the unity-gain loop crosses where the output pole and the pole of Rz with the output gate have taken their phase, not on the Miller slope. The Miller capacitors hardly move it (26 µm squares: 52.4° against 50.5° at ff_125 and 125 °C), the resistor does: 1.63 kΩ gave 60.2° to 69.2° over the nine points, but the φ2 margin at ff_125 and -40 °C fell to 54.3° (from 59.9°) with its crossover 11 % lower. 1.9 kΩ (140 µm) keeps both: sampling 58.5° worst (ff_125, 125 °C), φ2 57.0° and common mode 57.1° worst (ff_125, -40 °C), the φ2 crossover 7 % lower there (142 MHz against 152 MHz), and core_loop 74.2° worst against 75.2°. It costs accuracy at tt: the residue bench read 1.22 mV after trim against 0.85 mV with 2.4 kΩ (1.54 mV with 1.63 kΩ), 6.20 mV before trim against 5.86 mV, and 1.41, 0.70 and 1.25 mV in the three mismatch samples against 1.36, 0.51 and 1.21 mV, at the same trim codes (17 and 17; extracted core, `signoff sim` outside the sign-off run, against the sign-off run of 293e939). The error follows the resistor, most likely because the slower φ2 loop lets the OTA inputs move further while the shift current flows; that was not isolated. The resistor and capacitor sweeps were run on copies of the extracted netlist with their sizes edited; the 1.63 kΩ and 1.9 kΩ figures come from ota_loop on the core drawn with them (signoff sim, nine points). With the drawn 1.9 kΩ core the operating point of benches/ota_loop.sp at ff_125 and -40 °C fell back to a transient operating point that ran for more than 10 minutes, and the saturation sweep did the same at tt and -40 °C, so the deck now starts every OTA from node sets at its working levels and takes each saturation point from an operating point of its own (the same saturation figures within 0.05 mV as the swept ones of the 1.63 kΩ run at the eight points where both ran; the resistor carries no DC current).

**Output common-mode error from -65 mV to +45 mV over the corners.** The common-mode error amplifier turns cmc into tail current at only about 0.43 mS. At tt its weak-inversion pair runs 19.3 µA against 23.5 µA, which costs 14.6 mV, and over the corners the tail current that the OTA needs moves by 20 µA to 30 µA because the PMOS loads follow channel-length modulation. The settled output common mode is -17.0 mV from vcm in φ2 at tt, -64.6 mV at ss_m40 and +45.1 mV at ff_125 (ota_loop_break). Since the CMFB is preset to vcm during init, the common mode then relaxes by about half each conversion, and the residue follows it by 0.1 mV to 0.2 mV per mV, so the residue moved 1.3, 0.9 and 0.3 mV from one conversion to the same input two conversions later (tt, whole stage, X mode). Until the error amplifier has the gain, the whole-stage benches convert three unmeasured pairs (six conversions) before they measure.

**An integrating common-mode path fixed the offset and slowed the recovery.** A 0.6 µA weak-inversion pair on the error amplifier's follower outputs, integrating on about 1.9 pF and injecting into the tail-control line, brought the settled output common mode within 2.5 mV of vcm at every corner (-1.3 mV at tt, -2.2 mV at ss_m40, +1.4 mV at ff_125 in φ2, ota_loop_break) and raised the common-mode margin at all nine points of ota_loop. But after init the common mode now had to wait for the slow node, and core_step at tt read -13.8 mV and +39.4 mV of residue error at conversions 4 and 5, against -2.1 mV and +1.9 mV without it. A path four times faster recovered (+0.2 mV) but cost up to 7.5° of common-mode margin (ss_m40, 125 °C). The path was taken out again. A lag at the error amplifier's output, the other way to raise its DC gain, would have needed about 25 pF to sit a decade below the 20 MHz to 30 MHz common-mode crossover. In weak inversion the kit's lv NMOS reaches a gm/gds of only about 30 because of DIBL, even at L 4 µm, which limits what a single stage can give.

**A slow common-mode path broke the stage's common mode.** The second attempt at the common-mode offset put a 2 µA weak-inversion pair on the error amplifier's follower outputs, driving a 2.5 pF lag node that set a tail share of its own (32 µA through a diode and mirror), beside a faster error amplifier (6 µm followers at 30 µA, a 20 µm pair at 60 µA) and 0.68 pF Miller capacitors. In the loop bench the settled output common mode came within 4 mV of vcm at every corner and temperature that converged (schematic, 500 fF switches, 1 pF capacitors), against -57 mV to +36 mV before. In the whole stage it never settled: the startup bench read -358 mV to +264 mV from vcm over conversions 1 to 11 at tt and +68 mV to -563 mV at ff_125. The slow pair most likely saturates at each phase change and its lag node rectifies the kicks. The path was not taken into the design.

**A replica tail bias removed most of the offset but did not yet settle the residue (third attempt, not taken yet).** The third attempt traced the offset to the tail bias: the fixed tail, the load bias and the control share were mirrored from diodes whose drains sat far from those of their copies, and the kit's NMOS current moves by about 0.45 % per 10 mV of VDS at any length. The tail and the load bias were then made to follow one replica of the tail held at the tail voltage (one unit size and density for the fixed tail, the control share, the tail diode and the replica, one finger of each input device holding the replica, the error amplifier's two halves subtracted), with the output devices at 135 µm for the cascode's headroom, 1.8 kΩ nulling resistors, 1.0 pF Miller capacitors and 200 fF refresh capacitors in the CMFB. The loop-break bench read 87.4°, 68.0° and 74.1° (φ2, φ1, common mode) at tt and 27 °C with a φ2 time constant of 1.06 ns and the output common mode 5.8 mV below vcm (schematic OTA). The startup bench on the core drawn for it counted 4 conversions at tt and 7 at ff_125 (extracted, 100 fF refresh capacitors), and 3 at ss_m40 on the schematic core, against 13 at tt for the stage as it stands. The drawn core signed off with DRC and LVS clean and 80.1° worst in core_loop, 20 % larger because the wider output rows no longer fit beside the capacitor array. Three faults kept it out of the stage. The outputs still leave init near the upper rail (+184 mV at tt and +474 mV at ff_125 at conversion 1), so the common mode creeps toward its settled -12 mV offset for about eight conversions, and the residue bench at tt stopped on its settled check (0.86 mV between two conversions of one input, limit 0.5 mV), where the stage as it stands meets the typical row. The loop-break bench's operating point solves or fails by corner and nodeset, and only three of its nine points were run. The extracted core stays in its dead state after init in core_step at tt, because pb is fed only by the replica fingers and the start-up clamp's feed M34 hangs on pb. The next step is a defined output common mode through init that does not load vcm, and operating points for the loop-break bench taken from a settled transient.

**Common-mode runaway at the cold end.** At ff, 1.26 V and -40 °C with the passives at bcs (ff_125 at -40 °C), the stage collapsed again and again: with ±0.30 V in turn the alternate bench counted 8 failed conversions of 8 on the extracted core (before the change below), and the startup bench read a residue error of -40 mV with the output common mode 91 mV below vcm. A development deck of the OTA alone, its inputs tied at a level X and cmc at the level that the CMFB's refresh keeps (vdda + Vocm - vcm, vcm 0.67 V), shows the cause. The output common mode follows X with a slope of 0.25 at tt and 0.5 at ss_m40, and it settles 52 mV below X at tt, while at ss_m40 no level satisfies Vocm = X at all. The common-mode error amplifier must be unbalanced to deliver the tail share that each corner needs: the tail devices sit at the tail's VDS (0.15 V to 0.41 V) while their diodes sit at VGS, and the kit's NMOS current moves by 0.35 % to 0.5 % per 10 mV of VDS even at L 8 µm, so the control share needed 67 µA to 78 µA against 60 µA at balance. At ss_m40 its weak-inversion pair then ran 8.6 µA against 26.7 µA and lost most of its gain, the input pair's tail (0.15 V to 0.2 V) came close to triode, and in φ2, where the input common mode moves twice as far as the output common mode through the series capacitors, the loop ran away into the dead state.

**A wider error amplifier with a drain-matched control diode helped the offset and cost the margin (fourth attempt, first cut).** Doubling the error amplifier (80 µA, 20 µm pair, followers at 20 µA) and holding the drain of the control diode near the tail with a cascode on the tail-riding vcn line brought the settled offsets to -8 mV (tt), -11 mV (ff, -40 °C), -29 mV (ss_m40) and +40 mV (ff_125) in the development deck. The common-mode crossover rose from 20 MHz to 40 MHz and ota_loop read 49.1° on the common-mode loop at ff_125 and -40 °C. The cascode also latched the stage at power-up: with the tail at 0 V it starved the control diode, ctl rose to vdda and the control share held the tail at 3 mV through init (tt, whole stage, schematic core). It was not taken.

**A slow common-mode path removed the offset (fourth attempt, taken).** A second pair on the followers' outputs (2.5 µA a side, 8 µm² devices) integrates the remaining error of the error amplifier on a 1 pF MOS capacitor (vs) through mirrors of one fifth, and vs sets a slow tail share of 30 µA (M44, the unit of the bias diode). The fixed tail fell from 80 µA to 60 µA to make room. At DC the error amplifier then ends balanced at every corner: the development deck settles -0.6 mV to +3.5 mV from vcm at tt, ss_m40, ff_125, ff at -40 °C and the five crossed corners, with a slope of 0.02 at most. The first cut of the path, with mirrors of one and a 2 pF capacitor, cost 13° of common-mode margin at tt (ota_loop, 53.4°), and mirrors of one fifth with 1 pF still cost 6.5° (53.3° at ff_125 and -40 °C). With the followers at 20 µA, which move their pole clear of the common-mode crossover, ota_loop reads 60.0° (φ2), 60.4° (sampling) and 58.8° (common mode) at worst over its nine points (schematic OTA, extracted loads), against 60.0°, 60.4° and 59.8° before.

**The OTA's bias lines settled after init.** 10 µA into ib must charge about 6 pF of mirror gates, so ib reached 0.29 V of its 0.333 V at the init release at tt and 0.32 V of 0.40 V at ss_m40, and pb lagged behind it. Start-up kicks as in the bias block now lift ib and pull pb down while the supply comes up, each cleared by its own line once it conducts: at the reset release (140 ns) ib now lies within 15 mV of its settled level at tt, ss_m40 and ff at -40 °C, against 160 mV to 290 mV below it before (whole stage, schematic core).

**Init left the outputs at a rail.** During init the OTA has neither its differential nor its common-mode loop, so its outputs went to a rail: split at tt and ss_m40, both high at ff_125. From the upper rail at ff_125 the inputs followed the outputs to about 1.2 V in the first φ1, where the tail sits at 0.7 V and the first stage has no gain, and the slow path wound down while the stage crawled back, so the startup bench counted 12 conversions at ff_125 (schematic core). Three cures were tried. Holding the output stage off (xn and xp at vdda, the sinks off) with the outputs tied to vcm let the sinks return before the output PMOS, and the outputs fell to ground within 8 ns of the release at every corner. Holding the control share off during init sent the outputs to the lower rail at every corner and let the start-up clamp restart the stage, which met the startup row at ff_125 (7) but left the trim search at tt unsettled (1.4 mV to 1.7 mV between two conversions of one input) and stopped ss_m40 with a time-step failure. A start-up clamp of twice the strength made ss_m40 swing between the rails for five conversions. Diode-connecting each output PMOS to its first-stage node during init (taken) puts the outputs at vdda - VSG of the output device at the sink current, and the first stage leaves init at its own operating point. That level follows the PMOS threshold: at the first rise of φ1e the output common mode lay 135 mV below vcm at ss_m40 and 271 mV above it at ff and -40 °C (alternate bench, schematic core), and 109 mV below it at ss_m40 on the extracted core (see "The stage at ss_m40 restarts from the dead state" under Crossed corners). The slow path is held at its preset while the start-up clamp acts, so it cannot wind up in a dead state. Tying the OTA inputs to the outputs instead of vcm during init also let core_step at ss_m40 convert from its first judged conversion (schematic core), but in the drawn core the ties added 4.4 fF between inp and outp, about -0.9 % of gain by the charge balance of the OTA input, so the ties stay on vcm. The startup bench then counts 2, 3 and 4 conversions at tt, ss_m40 and ff_125 (schematic core) against 13, 13 and 9 on the extracted core before, and the alternate bench counts no failed conversion at ff_125 and -40 °C or at ss_m40 (schematic core).

**ota_loop settled in the dead state.** Making the φ2 input common mode follow the bench's own output common mode formed a DC positive loop with a gain of two, and ngspice settled with the outputs at 0.28 V to 0.47 V and the tail at 20 mV. Taking the common mode from a forced φ1 copy cured it at tt and 27 °C.

**The noise decks found the OTA's dead state.** In the sampling configuration the OTA sits in unity gain, and its operating point from scratch settled at every corner with inputs and outputs near 0.2 V and the input pair off, the state that the start-up clamp cannot leave at DC. Nothing checked it, so the earlier noise estimates were taken there. cmc, which only capacitors hold, also drifted to vdda through the leakage of the off switches at 125 °C. The noise decks now hold cmc at the level that the CMFB's refresh keeps (vdda + Vocm - vcm) and the φ2 input common mode at 2 Vocm + vcm_b - 2 vcm, settle each configuration in a 1 µs transient from its outputs at vcm, start the operating point from that state, and stop when an output lies more than 100 mV from vcm. The estimate at 125 °C is then 383 µV (tt), 367 µV (ss_m40) and 406 µV (ff_125) against 300 µV (noise bench, schematic).

**Floating nodes coupled to the moving plates in the first drawn core.** The first layout ran the Metal4 lines of a2p, inp, b2p and a1p side by side at 0.8 µm pitch up each gap of the capacitor array, for about 85 µm, and put the inp track of the signal channel between the a2p and outp tracks. The extraction gave 15.1 fF from inp to a2p, 17.4 fF from inp to b2p, 7.2 fF from inp to outp and 6.1 fF from a1p to a2p (Magic, tt). A coupling from a moving plate to the virtual ground, or from F to the output, acts as an uncharged part of C1 or C2. By the charge balance of F, 5 fF of it is a gain error of 0.5 %, or 2.5 mV of residue at a 0.5 V differential input. A vss line now separates a2p from inp in every gap, a1p runs between inp and b2p, Metal5 vss lines run between the rows of units, and inp has only a1p and vcm beside it in the signal channel. The same extraction then gave 1.2 fF, 4.6 fF, 3.6 fF and 1.2 fF. The couplings that are left scale with the input like the parasitic that Ck cancels, so Ck must be set from the extracted core.

**core_step drove φ1e during init.** The bench stopped at the first φ1e fall (25 ns, tt). Holding every phase low during init, as the control does, moved the stop to 275 ns, again at a φ1e fall ("timestep too small"). That stop is still open.

## Planted faults

**A comparator fault that the bench could not judge.** The first planted circuit fault built the comparator's ratio on the wrong input, which moves the threshold to -125 mV. The comparator bench's ramp formula then read the same threshold in all ten samples at tt, which signoff refuses as a measurement that shows no mismatch, so the fault gave an error rather than a failed row. It was replaced by Miller capacitors drawn at a 6 µm square instead of 20 µm, which takes the amplification-phase margin to 16.7° at tt (ota_loop).

## Measurement scripts

**The sampling break found no operating point at ss_m40.** The first cut of the sampling break held both OTA inputs at one DC level. That left the differential loop open at DC, so the operating point at ss_m40 and -40 °C failed in gmin and source stepping and fell back to a transient operating point. Each input now follows the level plus half the differential output, as in benches/ota_loop.sp, and the nine points converge in under a minute each. The same script first read its voltage injection from the plot `ac1`, but with the operating points of the level search before it, no plot carried that name. It now takes the name of the current plot right after the first .ac run. (scripts/ota_loop.tcl, extracted core)

**Flicker noise integrated on a coarse grid.** The first window integral of the shift-source noise started its linear grid at 0 Hz with 160 kHz steps and took the 1 Hz density for the whole first step, which gave 6.3 mV instead of about 0.25 mV. The flicker region is now integrated on a log grid, and a test with a 1/f density of known integral (K T² (ln(1/(πT)) + 3/2 - γ - ln 2)) guards it. The noise estimate integrates from 1 kHz.

## Control and drivers

**Window shorter than two periods.** The window's two edges come from flip-flops on the same clock edge, but the flip-flop's rising and falling delays differ, so the window was 6185 ps to 6224 ps wide over the corners. Two inverters after each flip-flop bring it to 6214 ps (ss_m40), 6224 ps (tt) and 6243 ps (ff_125), against 6250 ps. The rest is about 1 mV of shift and is mostly removed by the trim. (benches/drivers.sp, control in d_cosim)

**Strobe ahead of the sampling instant.** The strobe rose 51 ps before the boosted φ1e fell. The strobe path now passes a delay cell and follows the sampling instant by 108 ps to 189 ps over the corners.

**Driver bench operating point.** Plates floating behind open switches stopped the operating point. The driver bench uses `.option rshunt=1e12`. Bridge outputs at mid-rail made it worse, so the bridges drive 0 until the control first drives them.

**Flip-flop power against the plan's figure.** A toggling sg13g2 flip-flop draws 14.9 µW at 320 MHz (46.6 fJ a cycle, within 0.3 % of the typical Liberty), 1.29 times the 11.5 µW of the plan's known answer, outside its 20 % line. The measurement agrees with the Liberty, so the plan's 36 fJ a cycle is taken to be low. (benches/flop_power.sp, tt)

**Clock edges that do nothing.** The load's window retiming, with its inputs tied low, and the stage's own retiming were clocked at every edge, and most time points fell just after clock edges. The load now takes the phase drivers alone. The stage clocks its retiming only at the falling edges E7.5 to E11.5, through a NOR of clk and the inverted retime_enable from the control (high from E7 to E12), which also holds both flip-flops in reset otherwise. The enable moves only while clk is high, so the NOR cannot glitch, and the driver bench reports the gated clock's peak while it is stopped (23 mV to 32 mV over the corners).

**The clock-gating cell switched at every edge.** The first gated retiming used sg13g2_lgcp_1 on the inverted clock. Its internal clock inverters and the inverter ahead of it still switched at every edge, and a conversion took 1599 time points, more than before, so the NOR replaced it.

**XSPICE lowers trtol for the whole circuit.** ngspice sets trtol to 1 when an XSPICE device is present, which tightens the step control of every transistor. `.option xtrtol=7` cut the time points by a third but moved the X-mode residue by 1.0 mV, so it is not used. With xtrtol=2 the residue moved by 0.16 mV (Z), 0.04 mV (X) and 0.007 mV (Y) for 17 % less CPU, about as much as a 1 % change of reltol moves it (0.12 mV in Z). The sign-off configuration now sets xtrtol=2, because the drawn core made each whole-stage conversion about 1.3 times slower (trim search at tt, 900 s against 683 s for the schematic core under a similar load), and the sign-off run would otherwise have come close to its two-hour limit. The whole-stage benches also convert two unmeasured pairs instead of three: at tt the residue of the second pair lay within 0.2 mV of the third.

**CPU time with the drawn core (open).** The whole-stage decks hold 1093 PSP devices with the control in d_cosim (stage 624, next-stage copy 469), and the power deck 2129, because its control is the gate netlist (1036 devices). ngspice spends 85 % of its time loading the device models, at about four Newton iterations a time point, so the CPU time follows the device count. Runs at tt on the extracted core, made on a machine with five to eight other runs going: the startup deck cut after four conversions took 299 s with the old 100 ps step limit and 240 s with a 1 ns limit (34 s a conversion, counting the 148 ns of reset as three), with residues within 0.03 mV of each other. The residue deck's corner run cut after nine conversions of ±0.5 V took 618 s (48 s a conversion) with the 1 ns limit. xtrtol=4 took 535 s and moved the residue by up to 0.17 mV, and xtrtol=7 took 463 s and moved it by up to 1.18 mV, so xtrtol stays at 2. The power deck took 579 s for reset and three conversions (97 s a conversion, 469 s with the schematic core), and at 11 conversions it ran past signoff's 30 minute limit in CI. The whole-stage decks now cap the step at 1 ns, and the power deck averages four conversions (Y, Z, Y, X) after two. A conversion still costs about 35 s to 48 s against the 25 s budget. The sign-off run of a clean clone on commit 2af0c83 then took 102 minutes (its rows 4420 s, the planted faults 1577 s, with `make trim` on two of the eight cores beside it), against 101 minutes before with the power deck cut off at 30 minutes. In that run the typical row read 1.36 mV against 1.26 mV in the run before the step limit changed. Most of the time is the whole-stage decks, and the run stays above the 60 minute aim. The sign-off run of a clean clone on commit 68ca96b took 113 minutes (its rows 6098 s, the planted faults 409 s): the supply bench's three runs took 48 to 51 minutes each with their two decks side by side, the residue runs at the three corners without mismatch 55 to 56 minutes, and the two alternate runs started last, at 80 minutes, and took 21 minutes. The trim-search deck of the residue bench at tt took 548 s of CPU with the 1.9 kΩ nulling resistors and 546 s with the 2.4 kΩ ones, run side by side on the same machine, so the longer run does not come from the resistor change.

**The driver bench measured a conversion that never came.** Since init keeps φ1e and the strobe off, the second fall of φ1e lay beyond the deck's 120 ns, and the deck did not include switch_drivers.spice, so every measure failed. It now measures the first conversion after init. Window widths from it: 6213.1 ps (ss_m40), 6223.8 ps (tt) and 6243.1 ps (ff_125).

## Clock boost and input switch

**Boost high level and fall time.** The output leaned on the capacitor alone and the gate of the output PMOS floated below ground at the fall, giving 1.51 V and a 660 ps fall. The capacitor is 1.5 pF and a PMOS from vddd now turns the output device off.

**Boost bottom plate below ground.** The bottom plate floated before the output rose, dipping to -0.45 V (1.61 V across a device, 230 ps rise at ss_m40). The plate is now released through a two-inverter delay, which brings the stress to 1.47 V and the rise to 148 ps.

**Input switch for 1 pF.** The signal switches are 6 µm (186 Ω at ss_m40 and 0.95 V, 159 Ω at ff_125), the Ck plate switch 1 µm, and the bootstrap capacitor 1.0 pF. A full-scale 10 MHz sine lags by 5.60 mV at the sampling instant at ss_m40, against 5.61 mV for the 500 fF design beside it in the same run. No device sees more than 1.46 V at ff_125 (input_switch bench).

**Boost for the wider φ2 switches.** The φ2 switches doubled the gate load of p2_h to about 150 fF, so every device of the boost circuit and its capacitor were scaled by 1.5 (Cb 2.25 pF). Into 150 fF at ff_125 the high level is 1.614 V with 80 ps rise and 79 ps fall, and no device sees more than 1.456 V (boost bench). The rise time at ss_m40 was not run.

## Comparator

**Ratio of 4 gave half the threshold.** With 2 µm by 1.75 µm devices at 20 µA the pair sat in moderate inversion and the threshold was 45 mV to 50 mV. Devices of L 2.8 µm, a 40 µA tail and three switched-off balancing units on the signal side give +127 mV and -120 mV at tt.

**Thresholds across the input common-mode range.** The comparator bench was run by hand with the input common mode 25 mV below and above vcm, without mismatch. The systematic errors did not move within the bench's 2.5 mV step: +2 mV and +5 mV at tt, -13 mV and +20 mV at ss_m40, +32 mV and -22.5 mV at ff_125 (high and low threshold, both ends alike). (comparator bench with `--at cmoff=-0.025,0.025 --samples 0`, schematic, with the reworked bias cell)

**The block bench strobes more often than the stage.** The threshold-error row was written from the comparator bench, which strobes every 6.25 ns (160 MHz); in the stage each comparator is strobed once a conversion, every 50 ns. A run through the top level's delay cell and strobe buffer at ff_125, strobed once every 50 ns, read a larger high-threshold error than the same comparator strobed at 160 MHz. That run is not one of this project's benches, so its figures are not written here, and its cause was not found. The README row now names the block bench's strobe rate and says that the stage's error is larger. The comparator bench itself is unchanged.

**Threshold asymmetry at start.** A deck that started the bias from 0 V with `uic` left the latches unevaluated for about 300 ns. The bench now starts from the operating point with the output latches set by `.ic`.

## Shift source

**PMOS source in triode.** The source device had 0.12 V to 0.16 V across it and its current moved 0.33 % per 100 mV. A 0.4 µm cascode bias diode gives 0.29 V at tt and 0.23 V at ss_m40.

**Sink headroom.** The NMOS reference put the ibn pin at 0.915 V at ss_m40, squeezing the bias mirror to 9.70 µA, and left the bias PMOS that feeds it 0.26 V to 0.36 V. The pin is now the sink's mirror line itself (about 0.42 V at tt), and its cascode gate vcn comes from a stacked copy of the reference and cascode fed 10 µA, so the sink's mirror device sees the VDS of its reference. The bias PMOS now has room for a cascode.

**Shift current followed vdda.** With 10 µA into ibias, Ip + In moved 0.28 % per 10 mV of vdda at tt, because the bias devices that set the source's lines had no cascodes. Wide-swing cascodes on those mirrors and on the sink bring it to 0.017 % per 10 mV at tt (0.021 % at ss_m40, 0.014 % at ff_125). From the trim point (27 °C, 1.2 V) Ip + In now moves -0.12 % and +0.09 % at tt and 1.14 V or 1.26 V, -0.26 % at ss_m40 and -0.006 % at ff_125, against -1.75 %, +1.63 %, -2.72 % and +1.24 % before (source_drift bench, schematic). At ss_m40 about -0.20 % of it is the 1.14 V supply, where the bias cascodes run short of VDS.

**Output resistance of the kit's NMOS.** The current of a kit NMOS changes by 0.3 % to 0.6 % per volt of VDS even at L 2 µm to 16 µm, and a cascode's source follows its drain by 17 mV to 34 mV per volt. The offset between the reference cascodes and the output cascodes then drifted with temperature (+1.2 % at ff_125). The output cascodes are drawn at 0.8 (NMOS) and 0.9 (PMOS) of their reference copies, which brings ff_125 to -0.006 %.

**Preset capacitors coupled the supply into the mirror lines.** The capacitors that preset ibias (to vdda) and the PMOS line (to vss) at power-up passed a 1 MHz supply tone onto the lines, 0.60 % of shift current per 10 mV. They were replaced by a start-up kick that follows the ramp through 0.1 pF and is cleared once ibias is up (0.047 % per 10 mV at 1 MHz, from an ac deck that is not committed). Its switch leaks about 0.1 % of drift at 125 °C, and a longer or wider one started too slowly or leaked more, so the short one stays.

**Trim DAC not monotonic at mid-scale.** After trim at tt the residue error was still 5.6 mV at ±0.3 V, because moving both codes from 16 to 13 moved the shift by 9.4 mV where 15 mV was due. Codes 15 and 16 gave 249.6 mV and 248.5 mV of shift per side: the 16 % device of each DAC delivered 14.9 (PMOS) and 14.8 (NMOS) units instead of 16, and the 4 % PMOS unit 4.3. The kit's narrow devices carry more current per µm than wide ones, so a 1.28 µm device is not four 0.32 µm units. The 16 % and 8 % devices, and the 16 % piece of each reference that sets code 16, are now drawn as fingers of the unit width (0.32 µm PMOS, 0.24 µm NMOS). Every code from 0 to 31 then lay within 0.12 unit of a straight line, but the PMOS step was 1.22 % of its source against 0.99 % for the NMOS, because the 84 % piece and the reference of the PMOS side were single 6.72 µm devices. The trim search, which takes 1 % a code, then overshot by about 2 mV. Those two devices are now 21 fingers of 0.32 µm as well. Both DACs step 0.99 % a code (2.45 mV per side), and every code lies within 0.14 unit of a straight line (development deck of the source alone sweeping codes 0 to 31 with both DACs equal, tt, schematic; the trim sweep of the whole range is still to be built). The first three windows after power-up stay within 0.031 % of the settled charge, and the shift current moves 0.015 % per 10 mV of vdda (source_startup and source_drift, tt).

**Shift current doubled for 1 pF.** With Ceq at 500 fF the 0.5 V shift over the same 6.25 ns window needs 20 µA per source. The bias block sends 20 µA into each reference line and every mirror device of the source is drawn at twice its width in unit fingers, so the overdrive is unchanged: 0.19 V at -40 °C and 0.25 V at 125 °C for the PMOS, 0.17 V and 0.27 V for the NMOS (unit devices at ss). At codes 16 and 16 the shift is 246.5 mV per side at ss_m40 and 247.4 mV at ss, 27 °C and 1.2 V, and both DACs step 0.99 % a code over 30.6 % to 30.7 % (shift_source).

**More overdrive was not available (R20).** At ss_m40 with the outputs at 0.70 V the PMOS source keeps 50 mV over its saturation voltage (0.23 V against 0.18 V) and its cascode 21 mV, and its current starts to fall above about 0.72 V (-0.06 % at 0.75 V), so the PMOS has room for neither more overdrive nor degeneration. The kit's PMOS has a thermal noise factor of 1.85, which makes it about two thirds of the source's white noise at equal current. The NMOS mirror keeps 0.27 V over its saturation voltage, but its output node is set by the steering switch (vddd less its VGS, 0.58 V at ss_m40), and the current already falls below about 0.60 V (-0.03 % at 0.60 V, -0.11 % at 0.55 V). These operating points come from a development deck of an intermediate cut with the same PMOS chain and 8 µm NMOS switches, and the final 16 µm switches should add about 25 mV of room (an estimate, not run). NMOS units of 0.24 µm by 8 µm at half the current per finger would cut the NMOS noise per microampere by a quarter (ss, 125 °C), but their VGS is 34 mV higher at ss_m40, and the sink's lowest output would follow it. The larger capacitors were therefore chosen with the overdrive kept. The shift part of the noise estimate fell from 249 µV to 187 µV (ss_m40, 125 °C).

**Gate lines and flicker.** At ss and 125 °C the source's window noise is 184.8 µV with 2 pF on each gate line and 163.3 µV with 20 pF, against a white level of 148 µV (development deck beside source_noise). The lines thus give about 87 µV and flicker most of the rest. The lines have 2 pF each, with which the first window after power-up lies within 0.056 % of the settled charge (source_startup, tt). More capacitance would need a start-up path to settle within one conversion.

**NMOS trim step shrank at -40 °C.** With the NMOS 84 % pieces drawn as 2.52 µm fingers and the DAC bits as 0.24 µm units, the NMOS DAC covered only 22.7 % at ss_m40 (0.73 % a code) while the PMOS covered 30.6 % (shift_source, intermediate cut). Narrow fingers lose current against wide ones in the cold, so a trim code away from 16 drifts with temperature. The trim at ss chose codes 23 and 23, seven codes above mid-scale. The NMOS reference and 84 % piece are now unit fingers as well, and both DACs step 0.99 % a code at ss_m40 and at ss, 27 °C and 1.2 V (2.433 mV and 2.450 mV per side).

**Charge of the source's output nodes.** When the window opens, the steered node (pcd or ncd) swings from the dump level (vcm_b) to the OTA input, and its charge goes to the output. The PMOS charge falls by 1.5 % to 1.7 % and the NMOS charge rises by 0.7 % to 2.2 % per 100 mV of output level (shift_source, outputs at 0.60 V and 0.78 V, ss_m40 and ss at 27 °C). The NMOS cascode was shortened to 0.5 µm and the NMOS switches widened to balance the two, which leaves -0.43 % and +0.22 % per 100 mV on the sum. The φ2 input common mode sits 2 (Vocm - vcm) from vcm_b, so with the output common mode 65 mV low at ss_m40 the shift moves by about 0.5 %. What is left needs the output common mode at vcm (R15).

**Drift from the trim point.** The DC shift current moves -0.29 % from 27 °C and 1.2 V to ss_m40, of which -0.17 % is the 1.14 V supply at 27 °C (source_drift). With the window driven through kit-cell flip-flops and drivers and the outputs held at vcm_b, the X and Z shifts moved -0.26 % and -0.34 % (development deck, intermediate cut). Both exceed the 0.18 % budget.

## Bias

**vcm too close to its limit.** vcm was 696.7 mV at ff_125 against 700 mV. The level resistor was shortened.

**Start-up of about 300 ns.** The long mirrors put about 8 pF of gate on the PMOS line and 2 pF on the ibias line, against 10 µA. The mirrors are now L 2 µm, the PMOS diode carries 20 µA and both lines are kicked at power-up (see "Preset capacitors coupled the supply" under Shift source).

**vcb stuck at 1.19 V.** With the PMOS line starting at vdda the vcb amplifier's load was off and its pass device fully on. Presetting the PMOS line fixed it.

**vcm_b ringing.** Kicks on vcm_b coupled through the sense device's gate into the follower's own reference node and made a slow second loop (60 ns). A 1 pF capacitor on that node brought the recovery to about 16 ns.

**vcb overshoot without the PMOS line preset.** With the PMOS line starting high, the vcb amplifier's input node floated low and the pass device drove vcb to 0.87 V, which only 20 µA into 15 pF brought down (119 mV off at 130 ns, ff_125). 0.1 pF from that node to vdda holds the pass device off at power-up.

**vcm jumped on load.** Behind 1 kΩ the vcm pin moved 90 mV when 100 fF connected. vcm is now tied to vcm_b through 100 Ω, so both sit at the same level (674.4 mV at tt, 687.5 mV at ss_m40 and 688.1 mV at ff_125 once RA was lengthened to 860 µm to move vcm toward 0.70 V).

**vcm settles through the replica's gate node (open).** After power-up the replica gate gp lags vcmref with τ ≈ C_gp·(1/gm_MRP + RA + 1/gm_MN4), about 21 ns at tt and 40 ns to 50 ns at ff_125, and vcm_b copies gp. A slow tail on the PMOS cascode bias also moves the PMOS line, which vcm follows about four to one. With the 5 ns supply ramp vcm is still 7.5, 7.2 and 18.6 mV off at 130 ns (tt, ss_m40, ff_125), and with the supplies ramped over 138 ns it is 7.0, 7.3 and 9.1 mV off at 190 ns, the end of the init conversion (levels_startup bench, schematic). A source follower that drives gp brought the slow-ramp case to 0.4, 1.8 and 1.7 mV but slowed the recovery of vcm_b from a charge step at every corner (bias bench: 30.6 ns against 28.0 ns upward at tt), so it was not taken. A flipped-voltage follower on gp rang for more than 300 ns, and a cascode on the follower loaded the vcb reference (64 mV off at 130 ns, ff_125).

**The recovery figures of the bias bench could read the end of their window.** At ff_125 the upward vcm_b recovery read 49.99 ns, the end of its 50 ns window, which meant that vcm_b never came back within 1 mV. The bench now prints a line saying so instead of a figure.

**vcm settling before the CMFB preset (R15).** The replica gate gp settled with τ = C_gp (1/gm_MRP + RA + 1/gm_MN4). MRP and its sink now carry 20 µA, RA is halved to 430 µm and carries 20 µA, MN4 is scaled with it, C_gp is 0.5 pF, and the PMOS cascode bias vcpb is fed 10 µA. After the 5 ns supply ramp vcm is within 2.85 mV (tt) and 8.77 mV (ff_125) from 130 ns, and after the 138 ns ramp within 2.74 mV and 6.29 mV from 190 ns, against 7.5, 18.6, 7.0 and 9.1 mV before (levels_startup; ff_125 from a development copy of it). vcm_b recovers from the charge step in 23.95 ns down and 27.17 ns up at tt, against 28.0 ns up before (bias bench), so no follower was needed. vcm is 677.2 mV at tt and 689.7 mV at ff_125, and the bias draws 265 µW at tt. At ff_125 vcbref and vcmref still rise by about 14 mV over 200 ns with the slow loops of pgate, vcpb and vcnb, so the 1 mV target is not reached.

**vcb overshoot at power-up (open).** After the 5 ns supply ramp the gate of the pass device M2A (xa) is at only 0.87 V at 20 ns, so M2A conducts, and vcb reaches 0.89 V at ff_125. Only MSA's 20 µA brings the 15 pF back, so vcb is still 204 mV off at 130 ns at ff_125 and 45.8 mV at tt (levels_startup).

## Crossed corners

The locked corners pair the slow process with the cold, low-supply end and the fast process with the hot, high-supply end. Five more corners cross them: ff at 125 °C and 1.14 V (ff_125_low), ss at -40 °C and 1.14 V with the resistors and capacitors at bcs (ss_m40_bcs), ff at 125 °C and 1.26 V with them at wcs (ff_125_wcs), and sf and fs at 27 °C and 1.2 V (sf_27, fs_27). `make crossings` runs each block's shortest bench once at each of them, without mismatch, outside CI. The blocks are simulated from their schematics and core_step from the extracted core. The last run is summed up below. The locked column comes from `signoff sim benches/crossings.toml BENCH --corner CORNER` on the same netlists, made only where a comparison was needed, or from the entry named.

After the slow common-mode path and the init of the output stage went in, core_step (on the core as now drawn) and ota_loop at each crossing's own temperature (`signoff sim --samples 0 benches/crossings.toml ota_loop --corner CORNER --at temp=T`, Blackman bench, extracted next-stage loads) were run again; their rows and table below are from those runs, and the other benches were not run again. The comparator's mismatch samples, the whole-stage benches and noise were not run at the crossed corners either.

| Bench | Figure | Budget | ff_125_low | ss_m40_bcs | ff_125_wcs | Locked, same bench | Result |
|---|---|---|---|---|---|---|---|
| bias | vcm (mV) | 650 to 700 | 667.1 | 674.6 | 718.1 | 691.2 (ff_125) | missed at ff_125_wcs |
| bias | last time a level is 2 mV off (ns) | settled before reset is released at 140 ns | 268.3 | 118.1 | 400, the end of its window | 284.1 (ff_125) | missed at both ff crossings, as at ff_125 |
| bias | OTA and comparator currents (µA) | 10 within 5 % | 10.35 | 10.12 | 10.42 | 10.40 (ff_125) | met |
| boost | largest voltage across a device (V) | 1.65 | 1.321 | 1.337 | 1.469 | | met |
| drivers | shift window (ps) | 6250, the rest trimmed | 6242.5 | 6213.2 | 6243.6 | 6243.4 (ff_125) | met |
| drivers | strobe after the boosted φ1e fall (ps) | 0 to 300 | 12.2 | 37.4 | 8.2 | 10.9 (ff_125) | met, with little margin at ff |
| input_switch | largest voltage across a device (V) | 1.65 | 1.425 | 1.574 | 1.479 | 1.591 (ss_m40) | met |
| input_switch | on-resistance, worst over the range (Ω) | | 187.7 | 194.6 | 155.3 | 184.9 (ss_m40) | as at the locked corners |
| switch_ron | unity-gain and bottom-plate switches (Ω) | 3000 | 809 | 1185 | 626 | | met |
| switch_ron | φ2 switches (Ω) | 600 | 96 | 156 | 83 | | met |
| shift_source | trim range (%) | ±16 % of the plan | 30.58 | 30.62 | 30.62 | 30.6 (ss_m40, shift source entry) | as at the locked corners |
| source_drift | shift current from the trim point (%) | ±0.18 | -0.149 | -0.294 | +0.248 | -0.294 (ss_m40), +0.248 (ff_125) | met at ff_125_low only, as at the locked corners |
| core_step | gain error from ±0.05 V and ±0.10 V (%) | ±0.08 | -0.22 | -10.1 | -0.17 | +0.0004 (ff_125), -10.1 (ss_m40), -0.029 (tt) | missed at the fast crossings and at ss, where the first judged conversion still starts in the dead state |
| core_step | settling residual (mV) | 0.2 | 1.40 | 0.48 | 1.04 | 0.41 (ff_125), 5.04 (ss_m40), 0.09 (tt) | missed, met at tt |
| comparator | systematic error, high and low threshold (mV) | ±45 | +29.5, -20.0 | -13.0, +20.0 | +32.0, -22.5 | +32.0, -22.5 (ff_125, comparator entry) | met |

At sf_27 the comparator reads +7.0 mV and 0.0 mV, and at fs_27 -0.5 mV and +10.0 mV, against +2 mV and +5 mV at tt, with decisions within 1.69 ns and 3.8 mV to 4.3 mV of kickback left at the sampling instant. The shift per side at codes 16 and 16 is 249.0, 246.4 and 250.5 mV at the three crossings, and the trim step 2.43 mV to 2.47 mV. The passives do not enter source_drift, so its crossings read exactly as the locked corner of the same process and temperature. The budget of ±0.18 % is the 0.9 mV drift row of the residue budget at the 0.5 V shift. The core_step budgets are the rows for gain error and finite OTA gain (0.5 mV and 0.3 mV at 1 V) and for settling (0.2 mV).

**vcm above its range at ff_125_wcs (open).** The bias bench reads 718.1 mV at ff, 125 °C and 1.26 V with the resistors at wcs, above the 0.70 V end of the vcm pin's range. vcm is the VGS of MN4 plus 20 µA through RA, and at 125 °C the drop on RA grows from 143 mV (bcs) to 183 mV (wcs), because ibias is external and does not follow the rsil corner. The follower M1B adds 8.5 mV at 1.14 V and 25.1 mV at 1.26 V (ff, 125 °C, bcs), because M2B leaves it 86 mV of VSD at the high supply. Both figures come from operating points of the bias cell alone with the bench's loads (development deck). A weaker M2B (3 µm by 1 µm) gives M1B 235 mV and brings ff_125_wcs to 705 mV, but it also lowers vcm by 4.3 mV at tt and 3.1 mV at ss_m40, where the OTA's input common mode is already short, so it was not taken. vcm spans 667 mV to 718 mV over the three crossings and the locked corners, wider than the 50 mV range, so a level that does not follow the rsil corner is needed to close it.

**Bias levels still settling at ff_125_wcs (open).** The bias bench finds a level more than 2 mV from its final value up to the end of its 400 ns window at ff_125_wcs, against 284 ns at ff_125 and 268 ns at ff_125_low. At 1073 ns vcm still lies 2.0 mV from its mean over 300 ns to 400 ns (0.3 mV at ff_125). The cause is the one under "vcm settling before the CMFB preset (R15)", with 22 % more capacitance and 33 % more resistance on the slow lines than at ff_125, whose passives are at bcs.

**core_step at ss starts from the dead state (open).** With the slow common-mode path and the init of the output stage, core_step converts at ss_m40 and ss_m40_bcs from its second judged conversion on (±0.10 V within 0.14 mV, ±0.45 V within 6.5 mV), but its first judged conversion (+0.05 V) still reads -101 mV. The bench holds vcm at 0.70 V, while the output PMOS leave init at vdda - VSG, 0.557 V at ss and -40 °C, so the first φ1 pulls the OTA inputs to 0.55 V, the tail leaves saturation and the start-up clamp needs about three conversions to restart the OTA (development copy of core_step with the OTA's inner nodes saved, schematic core). In the stage, whose vcm is 0.690 V at ss_m40, the startup bench counts 3 conversions and the alternate bench none that failed (schematic core).

**The stage at ss_m40 restarts from the dead state on the drawn core (open).** In the sign-off run of a clean clone on commit 293e939, the alternate bench counted 5 failed conversions at ss_m40 and none at ff and -40 °C, and the startup bench 11 conversions at ss_m40 (extracted core). A copy of the alternate bench with the OTA's inner nodes saved (ss_m40, 400 ns, extracted core) shows the mechanism. The outputs leave init 109 mV below vcm, the first φ1 holds the OTA inputs near 0.56 V with the tail at 0.11 V, and in the first φ2 the inputs fall to 0.3 V and the tail to 6 mV. The start-up clamp's line kd carries about 30 fF of wiring in the drawn core against the 0.5 µA of its pull-up M34, so it rises over about 60 ns, where on the schematic core it rose within 10 ns and the stage restarted inside its first conversion. In netlist copies of the extraction with M34 two and four times wider (M35 and M36 as drawn, or two and four times wider), the stage restarted at its second or third conversion, or not within 400 ns. The clamp lets go at an input common mode of about 0.45 V to 0.55 V, below the 0.6 V that the input pair needs at ss and -40 °C, so where the stage lands depends on where in the phase sequence it lets go, and a faster clamp alone is no cure. The cure lies in the release and the init level: a detector that releases only once a replica of the pair's tail is back in saturation, or an init that leaves the outputs at vcm.

**A replica-tail detector restarted the stage but stalled core_loop (attempt, not taken).** M35 and M36 took their sources from a node kt, which one more 4 µm by 2 µm finger of the ib bank (M63) sinks, and M34 fed 2 µA, 0.4 of M63, so kd clears only while the replica tail can conduct. In netlist copies of the extraction with this change, the alternate bench counted no failed conversion at ss_m40, at ff and -40 °C, at tt and at ff_125. At ss_m40 the first conversion after init still collapsed, but from the second on the output common mode stayed within 22 mV of vcm, and kd sat near 50 mV in normal operation. A replica under each of M35 and M36 (2 µm by 2 µm each) restarted the stage at ss_m40 and let it fall back one conversion later. The core drawn with M63 in the ib bank passed DRC and LVS (119 devices), but core_loop at tt and -40 °C then found no operating point, as gmin and source stepping both failed with or without a 1 TΩ shunt. The same happened with kt tied to vss and only M34 at 2 µA, while the core as it stands solves there (79.8°). So the stronger pull-up of kd is what the bench's DC solution trips on, and that has to be resolved before the detector can go into the stage.

**ota_loop stalled at tt and -40 °C.** After the slow common-mode path, the start-up kicks and the init switches went into its eight OTAs, the bench's operating point at tt and -40 °C stayed in gmin stepping for more than 30 minutes, and the sign-off run ran out of time. Which nodes hold it up was not traced. A 1 TΩ shunt on every node (`rshunt`) brought that run to about 4 minutes, and a run that reached the operating point without it (`itl1=1000`) gave the same loop figures.

**Unsettled conversions at ff_125_low (open).** At ff, 125 °C and 1.14 V core_step reads a gain error of -0.22 % and a settling residual of 1.40 mV, against -1.14 % and 7.85 mV before the slow common-mode path, and -0.17 % and 1.04 mV at ff_125_wcs. The output common mode at the last E15 is 55 mV below the bench's 0.70 V. The ±0.45 V conversions ask for an output of 1.15 V, above the 1.14 V supply, and read -20.9 mV; those two inputs lie outside the stage's residue range of ±0.5 V differential.

**Strobe margin at the fast corners.** The strobe rises 8.2 ps after the boosted φ1e falls through half of vddd at ff_125_wcs, and 10.9 ps after it at ff_125 (drivers). The φ1e switches are already off at that level, so the strobe still follows the sampling instant, but the margin is small.


**ota_loop at the crossings.** The amplification, sampling and common-mode margins, the open-loop gain, the φ2 time constant and the smallest saturation margin of the first-stage pair read as follows, at the temperature of each crossing.

| Corner | φ2 margin | Sampling margin | Common-mode margin | A0 | τ φ2 | Pair saturation margin |
|---|---|---|---|---|---|---|
| ff_125_low (125 °C) | 68.0° | 70.6° | 67.6° | 57.0 dB | 1.45 ns | -153 mV |
| ss_m40_bcs (-40 °C) | 62.1° | 60.8° | 58.4° | 73.1 dB | 1.21 ns | +17 mV |
| ff_125_wcs (125 °C) | 66.0° | 60.5° | 72.6° | 66.9 dB | 1.16 ns | -95 mV |
| sf_27 | 67.3° | 62.2° | 64.2° | 72.2 dB | 1.19 ns | +22 mV |
| fs_27 | 67.2° | 66.1° | 65.0° | 69.8 dB | 1.17 ns | -70 mV |

**Sampling margin at ss_m40_bcs.** Before ota_loop had its 1 TΩ shunt, the sampling configuration read 52.3° at ss, -40 °C and 1.14 V with the passives at bcs, below the 55° of the locked row. Run again with the shunt (`signoff sim --samples 0 benches/crossings.toml ota_loop --corner ss_m40_bcs --at temp=-40`), the same crossing reads 60.8°, with the φ2 and common-mode margins within 0.4° of the earlier run, and the locked ss_m40 reads 67.0° in the sign-off run of commit 293e939. Why the earlier run read lower was not traced. The ss_m40_bcs row of the table above is from the run with the shunt, and the other rows were not run again.

**First-stage pair in triode at the fast, hot crossings (open).** At 125 °C the pair lies 153 mV (ff_125_low) and 95 mV (ff_125_wcs) below its saturation edge, so A0 falls to 57.0 dB and 66.9 dB and the φ2 time constant at 1.14 V rises to 1.45 ns. This is the headroom at 125 °C that the OTA entries leave open, made worse at the low supply. At fs and 27 °C the pair lies 70 mV below its edge at the low end of the φ2 input common mode, with A0 still at 69.8 dB. At A0 57.0 dB and a feedback factor of 0.68 the gain error is about 0.2 %, about 1 mV at full scale.