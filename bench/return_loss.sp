input return loss

* wire and passive spread of this run, printed with the figures
.csparam wire_load={wire}
.csparam resistor_scale={rscale}
.csparam capacitor_scale={cscale}

* supply, bias and codes
vdda vdda 0 {vdd}
xbias nb_fe nb_pi vdda 0 bias_gen
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}
* Each stage's code pins are tied through 1 kohm, as the lane ties them for the
* logic's output cells; the two sources set the level of both stages' ties.
rk1b1 b1 k1b1 1k
rk1b0 b0 k1b0 1k
rk2b1 b1 k2b1 1k
rk2b0 b0 k2b0 1k

* 100 ohm differential port, returned to vcm so the operating point is undisturbed
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp padp 50
rsn srcn padn 50

* pad and termination, with the second CTLE loading the first
xterm padp padn inp inn vcm vdda 0 rx_term
xctle1 inp inn c1p c1n k1b1 k1b0 0 nb_fe vdda 0 ctle
xctle2 c1p c1n c2p c2n k2b1 k2b0 0 nb_fe vdda 0 ctle

.control
* run conditions
print wire_load resistor_scale capacitor_scale
* S11 at the top code; the input is purely resistive below 1 MHz
ac lin 801 1e6 8e9
let s11 = db(mag(2*(v(padp)-v(padn)) - 1))
meas ac rl_top max s11
set top = "$&rl_top"

* S11 at the lowest code
alter vb1 dc=0
alter vb0 dc=0
ac lin 801 1e6 8e9
let s11 = db(mag(2*(v(padp)-v(padn)) - 1))
meas ac rl_low max s11

* report the worse of the two
let worst_db = $top
if rl_low > worst_db
  let worst_db = rl_low
end
print worst_db
* effort counts and analysis CPU seconds
rusage time totiter traniter tranpoints equations
.endc
.end
