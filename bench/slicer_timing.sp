Slicer aperture, clock-to-output delay and supply current
.param dvp=0 dvn=0 dvtp=0 dvtn=0
.param code=32
* CML output common mode and load resistance
.param vcm='vdd-0.185'
.param rsource=400

.csparam vsupply={vdd}
.csparam vcommon={vcm}
.csparam codeset={code}

* supplies, clock driver on its own rail
Vddd vddd 0 {vdd}
Vddc vddc 0 {vdd}

* clock, precharged at the operating point, rising near 40p, 165p, 290p and 415p
Vclock clkin 0 pulse({vdd} 0 25p 25p 25p 37.5p 125p)
Nclkp clk clkin vddc vddc pmos_slvt l=20n nfin=2
Nclkn clk clkin 0 0 nmos_slvt l=20n nfin=2

* data with 15 ps edges through a CML-like source resistance
Vinp srcp 0 pulse({vcm-0.025} {vcm+0.025} 1n 15p 15p 1n 2n)
Vinn srcn 0 pulse({vcm+0.025} {vcm-0.025} 1n 15p 15p 1n 2n)
Rsp srcp inp {rsource}
Rsn srcn inn {rsource}

* trim code
Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}

Xslicer inp inn clk trp trn outp outn vddd 0 strongarm dvp={dvp} dvn={dvn} dvtp={dvtp} dvtn={dvtn}
Xtrim t5 t4 t3 t2 t1 t0 trp trn vddd 0 trim_dac

* flip-flop input load
Cloadp outp 0 1f
Cloadn outn 0 1f
Nlpp lp outp vddd vddd pmos_slvt l=20n nfin=2
Nlpn lp outp 0 0 nmos_slvt l=20n nfin=2
Nlnp ln outn vddd vddd pmos_slvt l=20n nfin=2
Nlnn ln outn 0 0 nmos_slvt l=20n nfin=2

.control
set noaskquit

* find the third rising clock edge
tran 1p 400p
meas tran clock_edge when v(clk)='vsupply/2' rise=3
meas tran clock_rise trig v(clk) val='0.1*vsupply' rise=3 targ v(clk) val='0.9*vsupply' rise=3
let rise_ps = clock_rise*1e12
echo clock edge at $&clock_edge s, 10-90% rise $&rise_ps ps
set edge = "$&clock_edge"
destroy all

* bisect on the 50% time of a 100 mV step that the third edge samples
let lowp = vcommon - 0.05
let highp = vcommon + 0.05
let early = $edge - 40e-12
let late = $edge + 40e-12
let step = 0
while step < 12
  let middle = (early + late)/2
  let start = middle - 7.5e-12
  alter @vinp[pulse] = [ $&lowp $&highp $&start 15p 15p 1n 2n ]
  alter @vinn[pulse] = [ $&highp $&lowp $&start 15p 15p 1n 2n ]
  tran 1p 400p
  let last = length(time) - 1
  let decision = v(outp)[last] - v(outn)[last]
  if decision > 0
    let early = middle
  else
    let late = middle
  end
  destroy all
  let step = step + 1
end
let aperture_ps = 1e12*((early + late)/2 - $edge)
echo aperture_ps = $&aperture_ps

* clock-to-output delay with data alternating every cycle, worst of rise and fall
let amplitude = vector(2)
let amplitude[0] = 0.01
let amplitude[1] = 0.1
let delay = vector(2)
let index = 0
while index < 2
  let lowp = vcommon - amplitude[index]/2
  let highp = vcommon + amplitude[index]/2
  alter @vinp[pulse] = [ $&lowp $&highp 90p 15p 15p 110p 250p ]
  alter @vinn[pulse] = [ $&highp $&lowp 90p 15p 15p 110p 250p ]
  tran 1p 1400p
  meas tran fall_delay trig v(clk) val='vsupply/2' rise=7 targ v(outp) val='vsupply/2' fall=1 td=780p
  meas tran rise_delay trig v(clk) val='vsupply/2' rise=8 targ v(outp) val='vsupply/2' rise=1 td=905p
  let delay[index] = 1e12*max(rise_delay, fall_delay)
  let shown_rise = rise_delay*1e12
  let shown_fall = fall_delay*1e12
  echo input $&highp rise $&shown_rise ps fall $&shown_fall ps
  if index = 1
    meas tran slicer_current avg i(vddd) from=790p to=1290p
    meas tran clock_current avg i(vddc) from=790p to=1290p
    let supply_ua = -1e6*slicer_current
    let clock_ua = -1e6*clock_current
    set supply = "$&supply_ua"
    set clock_supply = "$&clock_ua"
  end
  destroy all
  let index = index + 1
end
let clk_to_q_10mv_ps = delay[0]
let clk_to_q_100mv_ps = delay[1]
echo clk_to_q_10mv_ps = $&clk_to_q_10mv_ps
echo clk_to_q_100mv_ps = $&clk_to_q_100mv_ps
echo supply_ua = $supply
echo clock_driver_ua = $clock_supply
.endc
.end
