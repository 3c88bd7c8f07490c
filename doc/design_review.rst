Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below gives the failing case, its severity, the fix taken and the
test or run that covers it. Where the covering run is not built yet, the item
is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With offset storage only the C2 side of the floating node moves, and
       its parasitic raises the gain by about 1.6 %, 2.9 mV after trim.
     - serious
     - C2 faces the floating node with its MIM top plate. A cross-coupled
       Ck per side returns the parasitic's charge. C3 is dropped.
     - ``core_step`` bench (Y-mode gain fit at ±0.05 V and ±0.10 V);
       ``residue`` bench, worst of nine inputs including ±0.5 V. The
       extracted-core run is pending with the layout.
   * - R2
     - A load copy without its OTA presented 0.8 pF instead of 1.35 pF, so
       the phase margin was judged on the wrong load.
     - serious
     - Every whole-stage bench and ``ota_loop`` load the stage with a full
       copy of its front end and core (``quoshift_load``).
     - ``ota_loop`` (differential, common-mode and sampling margins);
       ``residue`` at ±0.5 V and ±0.3 V.
   * - R3
     - Swapped phases could not run a copy of the stage.
     - moderate
     - The next stage's phases are this stage's shifted by 8 periods.
     - Logic bench assertions (D after the sampling instant, window of two
       periods, 4 periods to the next sampling instant, no phase overlap);
       the whole-stage benches run the load on ``nphi*``.
   * - R4
     - d_cosim draws no supply current, so the power row missed the logic.
     - moderate
     - The power bench runs the control as sg13g2 cells from its synthesized
       netlist on a supply of its own (``vddl``).
     - ``power`` bench (analog, driver and logic parts); flip-flop
       known-answer deck.
   * - R5
     - Plain switches had no gate drive at ss_m40.
     - serious
     - Every capnet switch takes a boosted phase (``clock_boost``), with a
       PMOS beside it where the node swings wide.
     - ``switch_ron`` bench at ss_m40; ``residue`` sequence +0.5 V, -0.5 V,
       0 V; ``boost`` and ``input_switch`` stress figures at ff_125.
   * - R6
     - No OTA input pair fitted the φ2 input common mode at ss_m40.
     - serious
     - The stage exports ``vcm`` for the input driver, so the φ2 input common
       mode stays within vcm_b ± 50 mV; NMOS pair with VGS ≤ 0.50 V.
     - ``ota_loop`` saturation margins at vcm ± 25 mV at every corner.
   * - R7
     - Ratioed-pair thresholds followed the overdrive across corners.
     - serious
     - The comparator pairs take their tail current from the bias block in
       series with the clock device.
     - ``comparator`` bench, 10 samples at every corner; runs at vcm ± 25 mV
       recorded in the design notes.
   * - R8
     - A full-scale input left the OTA no time to recover after a long
       window.
     - serious
     - Two-period window at 10 µA per source, 14 ns after it.
     - ``residue`` at ±0.5 V, printing the settling residual.
   * - R9
     - The settling line assumed one pole.
     - serious
     - Phase margin ≥ 65° and closed-loop time constant ≤ 1.3 ns as design
       targets.
     - ``residue`` settling residual; ``ota_loop`` margins.
   * - R10
     - A model written as Eq. 3.22 would miss by about 50 mV.
     - serious
     - The model takes the full shift (Ip + In)·Tw/Ceq and a separate
       settling term.
     - Model unit tests and the model bench (pending).
   * - R11
     - The CPU budget did not close.
     - serious for CI
     - Trim by interpolation and one check, the nine inputs in one transient.
     - CPU time per conversion in the design notes; CI wall time.
   * - R12
     - The noise budget undercounted the shift sources and their gate lines.
     - moderate
     - At least 1 pF on each gate line, overdrive ≥ 0.25 V at 125 °C.
     - ``noise`` bench at 125 °C, with the window integral tested on a known
       white source.
   * - R13
     - The untrimmed residue row cannot be met with an external bias current.
     - finding
     - None inside this architecture. The stretch row stays listed: met at
       tt, failing at the ss and ff processes.
     - ``residue`` prints ``error_untrimmed_mv`` at tt; at ss_m40 (warm-up)
       and ff_125 (settled check) it stops before the untrimmed half.

Second review
-------------

A second reading of the plan found two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The OTA has a stable dead state with its inputs and outputs at 0 V,
       and in φ2 the series capacitors push the inputs further down, so a
       supply dip can leave the stage dead.
     - serious
     - The OTA has a start-up clamp on its first-stage nodes. During reset
       and the init conversion the control keeps φ1e, φ2, φr and the strobe
       off, the OTA inputs are tied to vcm by transmission gates at the
       logic level, and the CMFB sense capacitors are taken off the outputs
       and preset between vcm and vdda.
     - ``startup`` bench, which starts with every node at 0 V and ramps the
       supplies; every whole-stage bench starts the same way.
   * - S2
     - The window width in the residue runs came from ideal d_cosim events,
       so a difference between the rising and falling delays of the real
       flip-flops and drivers (about 0.08 mV a picosecond) was never seen.
     - moderate
     - The window is retimed in sg13g2 flip-flops inside ``switch_drivers``,
       clocked directly by clk, and simulated as transistors in every
       whole-stage run. Its width is 6214 ps to 6243 ps over the corners.
     - ``residue``, ``supply``, ``startup`` and ``power`` benches (the
       drivers are transistors in all of them); ``drivers`` deck prints the
       width.

Review of the first landing
---------------------------

The first cut was reviewed from its netlists and from whole-stage and block
runs at tt. Each finding is repaired as below. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The PMOS cascode gate line of the shift source started at vdda and
       took 400 ns to come down, so the shift settled over seven
       conversions after power-up.
     - serious
     - The cascode line is decoupled to vss. The bias presets were replaced
       by a start-up kick on ibias and the PMOS line, and every gate line of
       the source settles within one conversion.
     - ``source_startup`` deck at three corners (first window within
       0.05 % of the settled charge); ``startup`` bench; the settled check
       of every whole-stage run (R17).
   * - R15
     - The CMFB was preset while vcm still settled, and the output common
       mode sat 28 mV below vcm, so it relaxed by half each conversion and
       moved the residue by several millivolts.
     - serious
     - Open at ss. A slow path integrates the remaining common-mode error
       into a 30 µA tail share; init diode-connects the output PMOS. At
       ss_m40 the outputs leave init 109 mV low and the drawn core restarts
       from its dead state.
     - ``levels_startup`` deck (vcm at 130 ns and 190 ns); ``startup``
       bench, which prints the common-mode error per conversion;
       ``alternate`` bench at -40 °C; the settled check of every
       whole-stage run.
   * - R16
     - The shift current moved 0.29 % per 10 mV of vdda, which after trim
       gave -8.7 mV to +6.2 mV of residue error over supply and about
       0.73 mV of spur.
     - serious
     - Wide-swing cascodes on the bias mirrors that set the source's lines.
       The sink's reference is its own mirror line, with a separate cascode
       bias, so the bias PMOS that feeds it has room for a cascode. Output
       cascodes are drawn below their references against the kit's DIBL.
     - ``source_drift`` deck at three corners (0.017 % per 10 mV at tt;
       -0.26 % from the trim point at ss_m40 against the 0.2 % target);
       ``residue`` rows at ss_m40 and ff_125; ``supply_spur`` row.
   * - R17
     - The whole-stage benches read conversions inside the start-up
       transient, so the residue and spur figures of the first landing were
       start-up artefacts.
     - serious
     - Every whole-stage run converts two unmeasured conversions and stops
       when the repeated inputs differ by more than 0.5 mV. The spur is the
       per-conversion difference between runs with and without the tone.
     - Tests of the scripts: an unsettled record fails, and a known tone on
       a drifting record comes out within 1 nV.
   * - R19
     - A conversion cost about 50 s of CPU against 25 s, and the load's
       window retiming, whose inputs are tied low, was clocked at every
       edge.
     - moderate
     - The load drops its retiming. The control's retime_enable (E7 to E12)
       gates the stage's retiming clock through a NOR and holds the
       flip-flops in reset otherwise. With the drawn core a conversion
       costs about 35 s to 48 s at tt even with the step limit raised to
       1 ns, so the budget is still missed. Open.
     - Logic bench (the enable covers both retimed edges, at most 6 of 16
       edges clocked); ``drivers`` deck at three corners (window width,
       gated-clock peak); CPU per conversion in doc/design_notes.md.
   * - R18
     - ota_loop fixed vcm, vcm_b and vcb at levels the stage never has, and
       read +75.9 mV of tail margin where the stage's own levels leave
       -2.1 mV at ss_m40.
     - moderate
     - ``ota_loop_break`` takes its levels from the bias block and carries
       the output common-mode error. The tail still lacks 37 mV at ss_m40
       and -40 °C at the low φ2 input common-mode end. Open.
     - ``ota_loop_break`` saturation margins at both φ2 input common-mode
       ends.
   * - R20
     - The noise estimate misses 300 µV, with the shift sources and the
       sampled noise both above their budget lines and a feedback factor
       of 0.65.
     - serious
     - Open. C1 and C2 are 1 pF each and the shift sources 20 µA at the
       same overdrive, for which the PMOS headroom at ss_m40 leaves no room
       to grow. The estimate at 125 °C is 310.1 µV (tt), 297.7 µV (ss_m40)
       and 327.3 µV (ff_125) on the drawn core, with the OTA's φ2 share
       (about 200 µV) as the largest term.
     - ``noise`` bench at 125 °C.
   * - R21
     - The phase margins came from Blackman's relation, whose error grows
       near crossover. A true break reads the φ1 margin at 36.9° where
       Blackman read 58.5° (tt, 27 °C).
     - serious
     - ``ota_loop_break`` breaks the φ2, φ1 and common-mode loops by Tian's
       double injection at the OTA. The nulling resistors went from
       3.9 kΩ to 2.4 kΩ (φ1 59.2°, φ2 77.8°, common mode 66.0° at tt and
       27 °C). ota_loop breaks the sampling loop at the input-pair gates
       of the drawn core: 50.5° at ff_125 with 2.4 kΩ, so the resistors
       are now 1.9 kΩ (58.5° worst). The amplification and common-mode
       rows still read Blackman's relation. The drawn core's own row
       (core_phase_margin) is read by double injection at the gates of
       the input pair in the extraction: 74.2° worst, at ff_125 and
       -40 °C. Open for the amplification and common-mode rows.
     - ``ota_loop_break`` at tt 27 °C, ss_m40 -40 °C and ff_125 125 °C;
       the rows' ``ota_loop`` bench; ``core_loop`` of the drawn core and
       the tests of its margin arithmetic (known two-pole loops within
       0.5°).
