# MDAC core layout

![Layout of mdac_core](mdac_core.png)

The core is drawn by `layout/mdac_core.tcl`, a Magic script that places the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rsil) and wires them by hand. The array of unit capacitors sits at the bottom, the row of switches above it, and the OTA rows above that. The two sides are mirror images about x = 0, with every net of one side replaced by its partner on the other (inp by inn, a1p by a1n and so on).

## Running it

`make core` draws the layout into `build/layout/mdac_core.gds` and runs `signoff run signoff/mdac_core.toml`: DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction, and the core_loop bench at the three corners and at -40 °C, 27 °C and 125 °C. Set `CORE_JOBS=2` to keep the run to two cores. While you change the layout, `make core-layout` followed by `signoff extract signoff/mdac_core.toml mdac_core` redraws and matches it in seconds, and `make core-picture` renews the picture above.

LVS compares the layout with `build/netlist/mdac_core_drawn.spice`, which is `spice/mdac_core.spice` without its estimated wire loads, since the drawn wiring takes their place.

## Changing a size

Every device size of the core (W, L, ng, m, R, C) is in the table at the top of the script, copied from the schematics. A new W, L, R or C is one edit there, made for both devices of a pair, since the script stops when the two differ. The interdigitated banks list the net of each source or drain stripe, so a new m of a banked device also needs its stripe list. The script stops when a bank's fingers do not match the m and ng of its devices or when their finger sizes differ.

## Floorplan

| Part | Arrangement |
|---|---|
| C1 and C2 | 4 x 4 units of 250 fF with a ring of 20 dummy units, both plates of every dummy on vss. Each half is a checkerboard of C1 and C2, so both have their centroid at the middle of the half. |
| array wiring | Each unit taps into the gap on its outer side. Metal4 lines for a2p, vss, inp, a1p and b2p run up every gap to the signal channel, and Metal5 vss lines run between the rows. |
| Ck | One unit per side between the array and the signal channel. |
| switches | One row: the capnet and init switches beside the axis, the CMFB switches outward. Sources and drains go down to the signal channel, gates up to the clock channel, so no clock line runs beside a floating node. The PMOS with their body on a1p or outp each have a well of their own. |
| input pair | Common-centroid quad of four 4-finger quarters, the upper row shifted by half a finger pitch so that both rows share one channel. The cascodes are interdigitated beside it (ABAB). |
| loads and mirrors | Interdigitated banks that share gate and source: the pb bank (xn, xp, vcn, pb, vcn2), the ib bank (ib, tail, pb, cmtail, lsa, lsb), the sink pair (on, op) and the ctl mirror. |
| output stage | The output PMOS, the nulling resistors (20 rsil segments in series) and the 400 fF Miller capacitors at the outer ends, one side each. |

Wires follow one scheme: sources, drains and gate pins rise or fall in Metal2 to horizontal Metal3 tracks in the channel beside their row, and Metal4 links join a net's tracks in different channels. The script checks every pair of registered wires of different nets for their spacing and stops on a clash.

## Loop gain

core_loop takes a copy of the extracted netlist in which the gates of the input pair sit on two new nodes, and breaks the loop there by double injection: a zero-volt source from the gates to inp (or inn) and a current source into inp, driven one after the other in two AC runs. The core is in amplification (φ2) with its levels from the bias block, its input switches open, its shift source idle and the next stage, drawn as well, sampling its outputs. The figures below are from the sign-off run of the extracted core.

| Corner | Temperature | Phase margin | Crossover | Loop gain at 1 kHz |
|---|---|---|---|---|
| tt | -40 °C | 68.6° | 117 MHz | 73.3 dB |
| tt | 27 °C | 71.7° | 106 MHz | 70.9 dB |
| tt | 125 °C | 75.9° | 88 MHz | 59.1 dB |
| ss_m40 | -40 °C | 76.1° | 110 MHz | 72.7 dB |
| ss_m40 | 27 °C | 78.6° | 100 MHz | 67.6 dB |
| ss_m40 | 125 °C | 82.9° | 80 MHz | 51.8 dB |
| ff_125 | -40 °C | 62.6° | 126 MHz | 72.9 dB |
| ff_125 | 27 °C | 66.1° | 113 MHz | 70.7 dB |
| ff_125 | 125 °C | 70.6° | 96 MHz | 63.5 dB |

The row holds the margin to 55°. The crossover of 80 MHz to 126 MHz is a closed-loop time constant of 1.3 ns to 2.0 ns.

## Floating-node capacitance

The table gives the extracted wiring capacitance of each node (Magic, capacitance only, tt) against the estimated wire load in `spice/mdac_core.spice`. Device capacitances (junctions and gates) are in the transistor models in both. The n side is within 0.5 fF of the p side except where noted.

| Node | Estimate (fF) | Extracted total (fF) | To supplies and levels (fF) | Largest couplings to signal nodes (fF) |
|---|---|---|---|---|
| a1p | 6 | 70.8 | 21.5 | b2p 25.3, inp 21.3, a2p 1.2 |
| b2p | 2 | 53.3 | 16.1 | a1p 25.3, a2p 6.4, inp 4.6 |
| kp | 1 | 5.8 | 3.3 | outp 1.3, a1p 0.5 |
| inp | 4 | 76.3 | 38.8 | a1p 21.3, b2p 4.6, outp 3.6, vcn 2.2 |
| a2p | 4 | 56.2 | 39.5 | outp 6.8, b2p 6.4 |
| outp | 8 | 88.5 (outn 85.5) | 55.0 | a2p 6.8, op 5.0, xp 3.8, inp 3.6 |

Magic does not extract the junction of an n-well to the substrate. The wells of the two PMOS switches whose body is a1p or outp are 1.94 µm by 5.34 µm each, which by the kit's n-well diode (70 aF/µm² and 0.47 fF/µm at 0 V) adds about 7.6 fF at 0 V and 6 fF at 0.67 V to a1p and to outp.

Couplings between a1p and b2p, between a1p and inp and between a2p and b2p lie in parallel with a node pair that the network already joins or with C1 or C2, so they do not move the residue. The couplings that do are those that connect a moving plate to the virtual ground or to the output without the charge of the sampled input: inp to b2p (4.6 fF), inp to outp (3.4 fF) and a1p to a2p (1.2 fF).
