* Whole-stage timing
* tfirst is the clock edge that starts the first conversion (E0) after the
* reset release at trst. The residue scripts read these three values.
.param tper=3.125e-9
.param trst=14.84375e-9
.param tfirst=23.4375e-9
