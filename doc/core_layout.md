# MDAC core layout

![Layout of mdac_core](mdac_core.png)

The core is drawn by `layout/mdac_core.tcl`, a Magic script that places the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rsil) and wires them by hand. The array of unit capacitors sits at the bottom, the row of switches above it, and the OTA rows above that, with the slow common-mode path and the start-up kicks of the bias in the two top rows. The two sides are mirror images about x = 0, with every net of one side replaced by its partner on the other (inp by inn, a1p by a1n and so on). The core measures 122.2 µm by 227.4 µm (27 788 µm²).

## Running it

`make core` draws the layout into `build/layout/mdac_core.gds` and runs `signoff run signoff/mdac_core.toml`: DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction, and the core_loop bench at the three corners and at -40 °C, 27 °C and 125 °C. Set `CORE_JOBS=2` to keep the run to two cores. While you change the layout, `make core-layout` followed by `signoff extract signoff/mdac_core.toml mdac_core` redraws and matches it in seconds, and `make core-picture` renews the picture above.

LVS compares the layout with `build/netlist/mdac_core_drawn.spice`, which is `spice/mdac_core.spice` without its estimated wire loads, since the drawn wiring takes their place.

## Changing a size

Every device size of the core (W, L, ng, m, R, C) is in the table at the top of the script, copied from the schematics. A new W, L, R or C is one edit there, made for both devices of a pair, since the script stops when the two differ. The interdigitated banks list the net of each source or drain stripe, so a new m of a banked device also needs its stripe list. The script stops when a bank's fingers do not match the m and ng of its devices or when their finger sizes differ.

The banks of the slow common-mode path are folded: each finger of the schematic is drawn as two of half its width, and their checks count the folded fingers. In the slow pair and in the PMOS bank of the slow path the fingers do not share one gate. The script names the gate of each drain net there, and every run of fingers with one gate gets a pin of its own.

## Floorplan

| Part | Arrangement |
|---|---|
| C1 and C2 | 4 x 4 units of 250 fF with a ring of 20 dummy units, both plates of every dummy on vss. Each half is a checkerboard of C1 and C2, so both have their centroid at the middle of the half. |
| array wiring | Each unit taps into the gap on its outer side. Metal4 lines for a2p, vss, inp, a1p and b2p run up every gap to the signal channel, and Metal5 vss lines run between the rows. |
| Ck | One 2.65 µm square per side (11.0 fF) between the array and the signal channel. |
| switches | One row: the capnet and init switches beside the axis, the CMFB switches outward. Sources and drains go down to the signal channel, gates up to the clock channel, so no clock line runs beside a floating node. The φ2 and b2 switches have b2p and a2p on their inner stripes. The output short is one finger on each side of the axis, so that outp and outn each have one stripe of it. The PMOS with their body on a1p or outp each have a well of their own. |
| input pair | Common-centroid quad of four 4-finger quarters, the upper row shifted by half a finger pitch so that both rows share one channel. The cascodes are interdigitated beside it (ABAB). |
| loads and mirrors | Interdigitated banks that share gate and source: the pb bank (xn, xp, vcn, pb, vcn2), the ib bank (itail, lsa, tail, cmtail, ib, pb, lsb, with the one itail finger at its left end), the sink pair (on, op) and the ctl mirror. The slow tail share M44 (gate vs) is split into two halves of three fingers beside the ib bank. |
| output stage | The output PMOS, the nulling resistors (20 rsil segments in series) and the 0.79 pF Miller capacitors at the outer ends, one side each. |
| init switches | The PMOS half of each switch that joins an output to the gate of its output PMOS (M66 for outp, M47 for outn) sits just outside that device, in the same well. The NMOS half (M48, M46) lies straight below it in the row of the upper quad, so both halves drop onto the same two tracks between the rows. The substrate tie of the lower quad row runs out under the NMOS halves. |
| slow common-mode path | An NMOS row above the ib bank and a PMOS row above that, which share the channel between them for their sources and drains. The slow pair M50 and M51 is drawn ABBA at the axis. Its NMOS mirror M57 and M58 (also ABBA), the preset switch M45, the switch M65 that holds vs at ib while kd is high, and the ib kick lie on its left, and the MOS capacitor M54 (four fingers of 5 µm by 5 µm) on its right. The PMOS mirrors M52 with M53 and M55 with M56 share one bank of 24 fingers, in which each mirror is the image of the other about the axis. |
| start-up kicks | M59 and M60 sit in the NMOS row of the slow path, and M61 and M62 at the ends of its PMOS bank, in the same well. C3 (vdda over kib) and C4 (kpb over vss) are at the left and right edges beside these two rows. |

Wires follow one scheme: sources, drains and gate pins rise or fall in Metal2 to horizontal Metal3 tracks in the channel beside their row, and Metal4 links join a net's tracks in different channels. The link that takes kd up to M65 runs over a vdda stripe of the pb bank, clear of the xn link. The script checks every pair of registered wires of different nets for their spacing and stops on a clash.

## Loop gain

core_loop takes a copy of the extracted netlist in which the gates of the input pair sit on two new nodes, and breaks the loop there by double injection: a zero-volt source from the gates to inp (or inn) and a current source into inp, driven one after the other in two AC runs. The core is in amplification (φ2) with its levels from the bias block, its input switches open, its shift source idle and the next stage, drawn as well, sampling its outputs. The figures below are from `make core` on branch wt_layout, extracted core (signoff 1.6c), with Ck at 11.0 fF and the OTA with its slow common-mode path, M65 and the init switches of the output stage (fixed tail 60 µA and the slow tail share, followers at 20 µA, output stage 340 µA, Miller 0.79 pF). The last column is the output common mode from vcm that the bench prints.

| Corner | Temperature | Phase margin | Crossover | Loop gain at 1 kHz | Output common mode |
|---|---|---|---|---|---|
| tt | -40 °C | 79.8° | 177 MHz | 70.6 dB | -3.4 mV |
| tt | 27 °C | 79.1° | 171 MHz | 68.4 dB | -4.1 mV |
| tt | 125 °C | 79.8° | 144 MHz | 54.5 dB | -4.3 mV |
| ss_m40 | -40 °C | 85.9° | 176 MHz | 69.7 dB | -3.4 mV |
| ss_m40 | 27 °C | 84.0° | 166 MHz | 62.6 dB | -4.1 mV |
| ss_m40 | 125 °C | 85.9° | 131 MHz | 47.4 dB | -4.3 mV |
| ff_125 | -40 °C | 75.2° | 183 MHz | 70.2 dB | -3.2 mV |
| ff_125 | 27 °C | 76.0° | 174 MHz | 67.7 dB | -3.8 mV |
| ff_125 | 125 °C | 77.3° | 154 MHz | 58.2 dB | -4.6 mV |

The row holds the margin to 55°. The crossover of 131 MHz to 183 MHz is a closed-loop time constant of 0.87 ns to 1.2 ns. Against the same run on the previous layout (commit deb94f0, before M65 and the init switches), the margin fell by 0.2° to 0.5° and the crossover by 1 MHz to 3 MHz, while the loop gain at 1 kHz and the output common mode moved by no more than 0.1 dB and 0.1 mV. The extraction shows about 3.4 fF more between each output and the gate of its output PMOS, which the init switches and their wiring add. In the sign-off run of a clean clone on commit 2af0c83, whose OTA had no slow path, the output common mode was between -70.0 mV and +5.0 mV from vcm. Earlier runs gave 69.7° worst with 0.66 pF Miller capacitors (ff_125, -40 °C) and 59.3° worst with the currents before the 1 pF network (tail 40 µA, output stage 170 µA, Miller 0.6 pF).

## Floating-node capacitance

The table gives the extracted wiring capacitance of each node of the current core (Magic, capacitance only, from `signoff extract signoff/mdac_core.toml mdac_core`) against the estimated wire load in `spice/mdac_core.spice`. Device capacitances (junctions and gates) are in the transistor models in both. The n side is within 0.5 fF of the p side except where noted.

| Node | Estimate (fF) | Extracted total (fF) | To vss, vdda, vcm and vcm_b (fF) | Largest couplings to signal nodes (fF) |
|---|---|---|---|---|
| a1p | 6 | 77.9 | 22.2 | b2p 31.4, inp 21.1, a2p 1.2 |
| b2p | 2 | 61.3 | 17.8 | a1p 31.4, a2p 6.2, inp 4.6 |
| kp | 1 | 6.4 (kn 6.6) | 3.3 | outp 2.1, a1p 0.5 |
| inp | 4 | 78.2 | 38.3 | a1p 21.1, outp 5.4, b2p 4.6, vcn 2.2 |
| a2p | 4 | 61.8 (a2n 60.9) | 38.8 | outp 13.6, b2p 6.2 |
| outp | 8 | 113.4 (outn 110.0) | 58.1 | a2p 13.6, xp 7.5, inp 5.4, op 5.2 |

Magic does not extract the junction of an n-well to the substrate. The wells of the two PMOS switches whose body is a1p or outp are 2.96 µm by 5.34 µm each, which by the kit's n-well diode (70 aF/µm² and 0.47 fF/µm at 0 V) adds about 8.9 fF at 0 V and 7 fF at 0.67 V to a1p and to outp.

Couplings between a1p and b2p, between a1p and inp and between a2p and b2p lie in parallel with a node pair that the network already joins or with C1 or C2, so they do not move the residue. The couplings that do are those that connect a moving plate to the virtual ground or to the output without the charge of the sampled input: inp to b2p (4.6 fF), inp to outp (5.4 fF) and a1p to a2p (1.2 fF). They lower the gain, so Ck is set on the extracted core for zero Y-mode gain error rather than to the parasitic of b2p alone. With 11.0 fF the core_step bench gave +0.0004 % at tt on the extracted core with the earlier OTA currents. The floating-node capacitances did not change with the new currents, so Ck was kept, and core_step has not been run on the current core. The figures before and after are in the design notes (MDAC core).

## Planted fault

The sign-off run also draws a copy of the core with a planted fault and expects LVS to fail on it. In that copy the dummy units of the bottom and top rows lack the TopVia1 that drops their top plates onto the ring, so eight top plates float. DRC passes on it, and LVS reports eight capacitors that the schematic does not have. `signoff run signoff/mdac_core.toml --only faults` runs the fault alone.
