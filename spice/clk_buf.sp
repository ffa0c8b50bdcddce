* Clock buffer

.subckt clk_buf inp inn clk clkb dclk dclkb vddc vss

* Couple the interpolator output
* The feedback resistors hold each inverter input at its own trip point, so every crossing
* of the output lands on the average of the input and the duty cycle stays near 50%.
* The interpolator's output level moves by a few mV at each code step, and each input
* takes it as a step that moves the clock's edges apart until the coupling recovers. The
* coupling capacitors are 6 fF, so that recovery is over within three periods at ss; at
* 20 fF it took six, and a duty cycle read three periods after a step was 1 ps off.
Ccp inp ap {6f*cscale}
Ccn inn an {6f*cscale}
Rfp bp ap {40k*rscale}
Rfn bn an {40k*rscale}

* Self-biased inverters
Nap bp ap vss vss nmos_lvt l=20n nfin=2 $ light load on the coupling capacitor
Npp bp ap vddc vddc pmos_lvt l=20n nfin=2 $ equal to the nmos, trip near mid-rail
Nan bn an vss vss nmos_lvt l=20n nfin=2 $ matches Nap
Npn bn an vddc vddc pmos_lvt l=20n nfin=2 $ matches Npp

* Second stage
Nbp cp bp vss vss nmos_lvt l=20n nfin=3 $ fanout near 3
Nqp cp bp vddc vddc pmos_lvt l=20n nfin=3 $ fanout near 3
Nbn cn bn vss vss nmos_lvt l=20n nfin=3 $ matches Nbp
Nqn cn bn vddc vddc pmos_lvt l=20n nfin=3 $ matches Nqp

* Tie the two paths together
* Weak back-to-back inverters on the full-swing nodes pull clk and clkb into step. On the
* small-signal nodes they would form a latch that the input could not flip.
Nkp cn cp vss vss nmos_lvt l=20n nfin=1 $ a third of the stage
Nlp cn cp vddc vddc pmos_lvt l=20n nfin=1 $ a third of the stage
Nkn cp cn vss vss nmos_lvt l=20n nfin=1 $ a third of the stage
Nln cp cn vddc vddc pmos_lvt l=20n nfin=1 $ a third of the stage

* Slicer drivers
Ncp clk cn vss vss nmos_lvt l=20n nfin=8 $ 15 ps edges into two slicer clocks
Nrp clk cn vddc vddc pmos_lvt l=20n nfin=8 $ 15 ps edges into two slicer clocks
Ncn clkb cp vss vss nmos_lvt l=20n nfin=8 $ matches Ncp
Nrn clkb cp vddc vddc pmos_lvt l=20n nfin=8 $ matches Nrp

* Divider drivers
Ndp dclk cn vss vss nmos_lvt l=20n nfin=6 $ 6 fF of flop clocks
Nsp dclk cn vddc vddc pmos_lvt l=20n nfin=6 $ 6 fF of flop clocks
Ndn dclkb cp vss vss nmos_lvt l=20n nfin=6 $ matches Ndp
Nsn dclkb cp vddc vddc pmos_lvt l=20n nfin=6 $ matches Nsp

* Local net loads
Cwap ap vss {0.15f*wire}
Cwan an vss {0.15f*wire}
Cwbp bp vss {0.15f*wire}
Cwbn bn vss {0.15f*wire}
Cwcp cp vss {0.15f*wire}
Cwcn cn vss {0.15f*wire}
Cwclk clk vss {0.15f*wire}
Cwclkb clkb vss {0.15f*wire}
Cwdclk dclk vss {0.15f*wire}
Cwdclkb dclkb vss {0.15f*wire}

.ends clk_buf
