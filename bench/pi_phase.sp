Interpolator and clock buffer at one code

.param code=37
.param per=125p
.param vddcv={vdd}
.param quadrant={floor(code/16)}
.param units={code-16*quadrant+(quadrant-2*floor(quadrant/2))*(16-2*(code-16*quadrant))}
.param sign_i={min(quadrant,1)-floor(quadrant/3)}
.param sign_q={floor(quadrant/2)}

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

* Unit and sign lines
* Each line is driven through 1 kohm as from a register of the logic.
Vt15 t15s 0 {vddcv*min(1,max(0,units-15))}
Vt14 t14s 0 {vddcv*min(1,max(0,units-14))}
Vt13 t13s 0 {vddcv*min(1,max(0,units-13))}
Vt12 t12s 0 {vddcv*min(1,max(0,units-12))}
Vt11 t11s 0 {vddcv*min(1,max(0,units-11))}
Vt10 t10s 0 {vddcv*min(1,max(0,units-10))}
Vt9 t9s 0 {vddcv*min(1,max(0,units-9))}
Vt8 t8s 0 {vddcv*min(1,max(0,units-8))}
Vt7 t7s 0 {vddcv*min(1,max(0,units-7))}
Vt6 t6s 0 {vddcv*min(1,max(0,units-6))}
Vt5 t5s 0 {vddcv*min(1,max(0,units-5))}
Vt4 t4s 0 {vddcv*min(1,max(0,units-4))}
Vt3 t3s 0 {vddcv*min(1,max(0,units-3))}
Vt2 t2s 0 {vddcv*min(1,max(0,units-2))}
Vt1 t1s 0 {vddcv*min(1,max(0,units-1))}
Vt0 t0s 0 {vddcv*min(1,max(0,units-0))}
Vsi sis 0 {vddcv*sign_i}
Vsq sqs 0 {vddcv*sign_q}
Rt15 t15s t15 1k
Rt14 t14s t14 1k
Rt13 t13s t13 1k
Rt12 t12s t12 1k
Rt11 t11s t11 1k
Rt10 t10s t10 1k
Rt9 t9s t9 1k
Rt8 t8s t8 1k
Rt7 t7s t7 1k
Rt6 t6s t6 1k
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k
Rsi sis si 1k
Rsq sqs sq 1k
Cw_t15 t15 0 {0.15f*wire}
Cw_t14 t14 0 {0.15f*wire}
Cw_t13 t13 0 {0.15f*wire}
Cw_t12 t12 0 {0.15f*wire}
Cw_t11 t11 0 {0.15f*wire}
Cw_t10 t10 0 {0.15f*wire}
Cw_t9 t9 0 {0.15f*wire}
Cw_t8 t8 0 {0.15f*wire}
Cw_t7 t7 0 {0.15f*wire}
Cw_t6 t6 0 {0.15f*wire}
Cw_t5 t5 0 {0.15f*wire}
Cw_t4 t4 0 {0.15f*wire}
Cw_t3 t3 0 {0.15f*wire}
Cw_t2 t2 0 {0.15f*wire}
Cw_t1 t1 0 {0.15f*wire}
Cw_t0 t0 0 {0.15f*wire}
Cw_si si 0 {0.15f*wire}
Cw_sq sq 0 {0.15f*wire}

* Interpolator and buffer
Xpi ip in qp qn t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 si sq outp outn nb vddpi 0 pi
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
* Three windows show how quickly the phase settles after the operating point.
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
