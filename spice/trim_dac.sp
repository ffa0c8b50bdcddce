* Six-bit R-2R trim DAC

.subckt trim_dac t5 t4 t3 t2 t1 t0 trp trn vddd vss

* leg drivers
* The first inverter of a bit drives its trp leg, which sits high when the bit is low,
* and the second inverter drives the trn leg from it, so a higher code lowers trp, raises
* trn and moves the slicer threshold up. At ss a leg's 5k on-resistance is 1/90 of R.
Npp0 lp0 t0 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Npn0 lp0 t0 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Nnp0 ln0 lp0 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90
Nnn0 ln0 lp0 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90
Npp1 lp1 t1 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Npn1 lp1 t1 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Nnp1 ln1 lp1 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90
Nnn1 ln1 lp1 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90
Npp2 lp2 t2 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Npn2 lp2 t2 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Nnp2 ln2 lp2 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90
Nnn2 ln2 lp2 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90
Npp3 lp3 t3 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Npn3 lp3 t3 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Nnp3 ln3 lp3 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90
Nnn3 ln3 lp3 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90
Npp4 lp4 t4 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Npn4 lp4 t4 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Nnp4 ln4 lp4 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90
Nnn4 ln4 lp4 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90
Npp5 lp5 t5 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Npn5 lp5 t5 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90, and the trn inverter
Nnp5 ln5 lp5 vddd vddd pmos_lvt l=20n nfin=2 $ on-resistance near R/90
Nnn5 ln5 lp5 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near R/90

* trp ladder
* Its termination goes to vddd, which adds one LSB and puts the zero of
* trp - trn exactly at code 32.
Rpterm np0 vddd {910k*rscale}
Rpleg0 np0 lp0 {910k*rscale}
Rpleg1 np1 lp1 {910k*rscale}
Rpleg2 np2 lp2 {910k*rscale}
Rpleg3 np3 lp3 {910k*rscale}
Rpleg4 np4 lp4 {910k*rscale}
Rpleg5 np5 lp5 {910k*rscale}
Rprung0 np0 np1 {455k*rscale}
Rprung1 np1 np2 {455k*rscale}
Rprung2 np2 np3 {455k*rscale}
Rprung3 np3 np4 {455k*rscale}
Rprung4 np4 np5 {455k*rscale}

* trn ladder
Rnterm nn0 vss {910k*rscale}
Rnleg0 nn0 ln0 {910k*rscale}
Rnleg1 nn1 ln1 {910k*rscale}
Rnleg2 nn2 ln2 {910k*rscale}
Rnleg3 nn3 ln3 {910k*rscale}
Rnleg4 nn4 ln4 {910k*rscale}
Rnleg5 nn5 ln5 {910k*rscale}
Rnrung0 nn0 nn1 {455k*rscale}
Rnrung1 nn1 nn2 {455k*rscale}
Rnrung2 nn2 nn3 {455k*rscale}
Rnrung3 nn3 nn4 {455k*rscale}
Rnrung4 nn4 nn5 {455k*rscale}

* output dividers
* They scale each ladder to 0.34 of its span and centre it at 0.74 vddd, the gain
* stage's output common mode at tt. At ss the gain stage sits 13 mV above that
* centre and the trim step falls by about 7%, and the span leaves room for it.
* The ladder's R of 455k keeps the outputs' source resistance near 155k, so they
* settle as fast as with the earlier 0.31 span.
Rpup np5 vddd {271k*rscale}
Rpdown np5 vss {1719k*rscale}
Rnup nn5 vddd {271k*rscale}
Rndown nn5 vss {1719k*rscale}
Rpout np5 trp {1k*rscale}
Rnout nn5 trn {1k*rscale}
Cpf trp vss {20f*cscale} $ holds kT/C noise near 0.5 mV
Cnf trn vss {20f*cscale} $ matches Cpf

* wire load
Cwlp0 lp0 vss {0.15f*wire}
Cwlp1 lp1 vss {0.15f*wire}
Cwlp2 lp2 vss {0.15f*wire}
Cwlp3 lp3 vss {0.15f*wire}
Cwlp4 lp4 vss {0.15f*wire}
Cwlp5 lp5 vss {0.15f*wire}
Cwln0 ln0 vss {0.15f*wire}
Cwln1 ln1 vss {0.15f*wire}
Cwln2 ln2 vss {0.15f*wire}
Cwln3 ln3 vss {0.15f*wire}
Cwln4 ln4 vss {0.15f*wire}
Cwln5 ln5 vss {0.15f*wire}
Cwnp0 np0 vss {0.15f*wire}
Cwnp1 np1 vss {0.15f*wire}
Cwnp2 np2 vss {0.15f*wire}
Cwnp3 np3 vss {0.15f*wire}
Cwnp4 np4 vss {0.15f*wire}
Cwnp5 np5 vss {0.15f*wire}
Cwnn0 nn0 vss {0.15f*wire}
Cwnn1 nn1 vss {0.15f*wire}
Cwnn2 nn2 vss {0.15f*wire}
Cwnn3 nn3 vss {0.15f*wire}
Cwnn4 nn4 vss {0.15f*wire}
Cwnn5 nn5 vss {0.15f*wire}
.ends trim_dac
