Noise of the CMRS source over the shift window

.param ti=6.25n ceq=500f

* supplies and reference current
Vdda vdda 0 {vdd} ac 1
Vddd vddd 0 {vddd}
Vss vss 0 0
Ibias vdda ibias 10u

Xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda vss bias

* X mode held on; both outputs on 0.70 V through noiseless 1 ohm sense resistors
Vvg vg 0 0.70
Rsp inp vg 1 noisy=0
Rsn inn vg 1 noisy=0
Xdut inp inn vcm_b vddd 0 0 vddd 0 vddd 0 0 0 0 vddd 0 0 0 0 vddd ib_srcp ib_srcn vdda vss cmrs_source

* known answer: 4 x 4(2/3)kT x 40 uS is the noise of a 9.375 kohm resistor, read by a 1 ohm sense;
* at 125 C on 500 fF it must give 85.6 uV (instance temp is avoided because ngspice adds it to the circuit's)
Rka ka 0 9.375k
Rkas ka 0 1 noisy=0

.control
set pi = 3.14159265

* DUT: differential shift current, inp minus inn
noise v(inp, inn) Vdda dec 40 10k 100G
setplot noise1
let f = frequency
let n = length(f)
let sd = onoise_spectrum^2
let w = (sin($pi * f * 6.25n) / ($pi * f * 500f))^2
let g = sd * w
let area = (g[1,n-1] + g[0,n-2]) / 2 * (f[1,n-1] - f[0,n-2])
let vin_window = sqrt(mean(area) * (n - 1) / 4)
* white level at 100 MHz (index 160 of 40 points a decade from 10 kHz)
let sd_white = sd[160]
let vin_white = sqrt(sd_white * 6.25n / (2 * 500f^2) / 4)
let gm_equiv = sd_white / (4 * 1.380649e-23 * 398.15 * 2 / 3) / 4
let sflick = sd[0] / sd_white
let noise_window_uv = vin_window * 1e6
let noise_white_uv = vin_white * 1e6
let gm_equivalent_us = gm_equiv * 1e6
echo "source_noise_window_uv = $&noise_window_uv"
echo "source_noise_white_uv = $&noise_white_uv"
echo "gm_equivalent_us = $&gm_equivalent_us"

* known answer
noise v(ka) Vdda dec 40 10k 100G
setplot noise3
let ska = onoise_spectrum[0]^2
let vka = sqrt(ska * 6.25n / (2 * 500f^2) / 4)

let known_answer_uv = vka * 1e6
echo "known_answer_uv = $&known_answer_uv"
.endc

.end
