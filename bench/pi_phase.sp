Interpolator and clock buffer at one code

.param code=37
.param per=125p
.param vddcv={vdd}
.param cbit0={vdd*(floor(code/1)-2*floor(code/2))}
.param cbit1={vdd*(floor(code/2)-2*floor(code/4))}
.param cbit2={vdd*(floor(code/4)-2*floor(code/8))}
.param cbit3={vdd*(floor(code/8)-2*floor(code/16))}
.param cbit4={vdd*(floor(code/16)-2*floor(code/32))}
.param cbit5={vdd*(floor(code/32)-2*floor(code/64))}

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

* Code and load
Vc5 c5 0 {cbit5}
Vc4 c4 0 {cbit4}
Vc3 c3 0 {cbit3}
Vc2 c2 0 {cbit2}
Vc1 c1 0 {cbit1}
Vc0 c0 0 {cbit0}
Vload load 0 {vdd}

* Interpolator and buffer
Xpi ip in qp qn c5 c4 c3 c2 c1 c0 load outp outn nb vddpi 0 pi
Xbuf outp outn clk clkb dclk dclkb vddbuf 0 clk_buf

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

* Analysis
.tran 1p 1.45n 0 1p

* Delay from the I phase
* Three windows show how quickly the register takes the code after the operating point.
.meas tran rise_a when v(clk)={vdd/2} rise=1 td=0.45n
.meas tran rise_b when v(clk)={vdd/2} rise=1 td=0.7n
.meas tran rise_c when v(clk)={vdd/2} rise=1 td=1.2n
.meas tran fall_c when v(clk)={vdd/2} fall=1 td=1.2n
.meas tran delay_a_ps param='((rise_a-10p)-floor((rise_a-10p)/per)*per)*1e12'
.meas tran delay_b_ps param='((rise_b-10p)-floor((rise_b-10p)/per)*per)*1e12'
.meas tran delay_ps param='((rise_c-10p)-floor((rise_c-10p)/per)*per)*1e12'
.meas tran high_ps param='((fall_c-rise_c)-floor((fall_c-rise_c)/per)*per)*1e12'

* Supply currents over two periods
.meas tran ipi avg i(Vpi) from=1.2n to=1.45n
.meas tran ibuf avg i(Vbuf) from=1.2n to=1.45n

.end
