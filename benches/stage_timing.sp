* Whole-stage timing
* Reset is held for 140 ns so that the bias levels settle from power-up
* before the init conversion presets the CMFB. tfirst is the clock edge that
* starts the first conversion (E0) after the release at trst. The residue
* scripts read these three values.
.param tper=3.125e-9
.param trst=139.84375e-9
.param tfirst=148.4375e-9
