Interpolator code change with skewed bits

.param per=125p
.param vddcv={vdd}

* Supplies and bias
* The bias current follows 1/rscale as the bias generator's does.
Vpi vddpi 0 {vddcv}
Vbuf vddbuf 0 {vddcv}
Vvddd vddd 0 {vdd}
Vvdda vdda 0 {vdd}
Ibias vdda nb {50u/rscale}
Nbias nb nb 0 0 nmos_lvt l=40n nfin=4

* Quadrature phases through 50 ohm
* The I source crosses 50% rising at 10 ps plus whole periods.
Vi isrc 0 pulse(0 {vdd} 0 20p 20p 42.5p {per})
Vq qsrc 0 pulse(0 {vdd} {per/4} 20p 20p 42.5p {per})
Vib ibsrc 0 pulse(0 {vdd} {per/2} 20p 20p 42.5p {per})
Vqb qbsrc 0 pulse(0 {vdd} {3*per/4} 20p 20p 42.5p {per})
Ri isrc ip 50
Rq qsrc qp 50
Rib ibsrc in 50
Rqb qbsrc qn 50

* Code 31 to 32 with the bits 20 ps apart, the MSB first
Vc5 c5 0 pwl(0 0 1.2000e-09 0 1.2100e-09 {vdd})
Vc4 c4 0 pwl(0 {vdd} 1.2200e-09 {vdd} 1.2300e-09 0)
Vc3 c3 0 pwl(0 {vdd} 1.2400e-09 {vdd} 1.2500e-09 0)
Vc2 c2 0 pwl(0 {vdd} 1.2600e-09 {vdd} 1.2700e-09 0)
Vc1 c1 0 pwl(0 {vdd} 1.2800e-09 {vdd} 1.2900e-09 0)
Vc0 c0 0 pwl(0 {vdd} 1.3000e-09 {vdd} 1.3100e-09 0)

* Protected: load falls before the bits move and rises a word clock later
Vload load 0 pwl(0 {vdd} 1.0n {vdd} 1.01n 0 2.0n 0 2.01n {vdd})

* Unprotected: load held high
Vloadhigh loadhigh 0 {vdd}

* Interpolators and buffers
Xpi ip in qp qn c5 c4 c3 c2 c1 c0 load outp outn nb vddpi 0 pi
Xbuf outp outn clk clkb dclk dclkb vddbuf 0 clk_buf
Xpib ip in qp qn c5 c4 c3 c2 c1 c0 loadhigh outpb outnb nb vddpi 0 pi
Xbufb outpb outnb clk_b clkb_b dclk_b dclkb_b vddbuf 0 clk_buf

* Slicer clock loads
* Each slicer clock pin carries 2 fF and the gates of two StrongARMs. The two gates of
* each type are merged into one device with twice the fins.
Cclk clk 0 2f
Cclkb clkb 0 2f
Nlclk 0 clk 0 0 nmos_lvt l=20n nfin=16
Nlclkp vddd clk vddd vddd pmos_lvt l=20n nfin=8
Nlclkb 0 clkb 0 0 nmos_lvt l=20n nfin=16
Nlclkbp vddd clkb vddd vddd pmos_lvt l=20n nfin=8

* Divider clock loads
Cdclk dclk 0 6f
Cdclkb dclkb 0 6f


Cclk_b clk_b 0 2f
Cclkb_b clkb_b 0 2f
Nlclk_b 0 clk_b 0 0 nmos_lvt l=20n nfin=16
Nlclkp_b vddd clk_b vddd vddd pmos_lvt l=20n nfin=8
Nlclkb_b 0 clkb_b 0 0 nmos_lvt l=20n nfin=16
Nlclkbp_b vddd clkb_b vddd vddd pmos_lvt l=20n nfin=8

Cdclk_b dclk_b 0 6f
Cdclkb_b dclkb_b 0 6f


* Wire load factor of this run, printed with the figures
.csparam wire_load={wire}
.csparam supply={vdd}

* Analysis
.control
optran 0 0 0 1p 2n 0
tran 1p 3.4n 0 1p
print wire_load

* rising-edge periods of each clock from the sixth edge on
let level = supply/2
let period_min_ps = 1000
let period_max_ps = 0
let period_min_high_ps = 1000
let period_max_high_ps = 0
let edge = 6
while edge < 26
  meas tran ta when v(clk)=$&level rise=$&edge
  meas tran tb when v(clk_b)=$&level rise=$&edge
  let edge_before = edge - 1
  meas tran pa when v(clk)=$&level rise=$&edge_before
  meas tran pb when v(clk_b)=$&level rise=$&edge_before
  let da = (ta - pa)*1e12
  let db = (tb - pb)*1e12
  if da < period_min_ps
    let period_min_ps = da
  end
  if da > period_max_ps
    let period_max_ps = da
  end
  if db < period_min_high_ps
    let period_min_high_ps = db
  end
  if db > period_max_high_ps
    let period_max_high_ps = db
  end
  let edge = edge + 1
end
print period_min_ps period_max_ps period_min_high_ps period_max_high_ps
.endc
.end
