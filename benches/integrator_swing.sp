SISAL integrator presets and output range
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/integrator.sp

* cycle k samples at tmark + (k-1)*tref
.param tref=4n tmark=1n thalf=333p tgap=20p tedge=15p
.param fref=250e6 refcm=0.35 refpk=0.3

Vdd vdd 0 {vdd}

* reference behind 50 ohm, a quarter period early and then late, stepped half a period from a sample
Bref refsrc 0 V = refcm + refpk*sin(2*pi*fref*(time - tmark) + v(phase))
Rref refsrc ref 50
Vphase phase 0 pwl(0 0 79n 0 79.1n 1.571 279n 1.571 279.1n -1.571 441n -1.571)

* bench inverter
.subckt integrator_bench_inv VDD VSS A Y n=2
Nbp Y A VDD VDD pmos_rvt l=20n nfin={n}
Nbn Y A VSS VSS nmos_rvt l=20n nfin={n}
.ends integrator_bench_inv

* phases of N = 24 at 6 GHz, from inverters
Vtrack ntrack 0 pulse({vdd} 0 {tmark-thalf} {tedge} {tedge} {thalf-tedge} {tref})
Vph1 nph1 0 pulse({vdd} 0 {tmark+tgap} {tedge} {tedge} {thalf-2*tgap-tedge} {tref})
Vph2 nph2 0 pulse({vdd} 0 {tmark+2n} {tedge} {tedge} {thalf-tedge} {tref})
xdtrack vdd 0 ntrack track integrator_bench_inv n=8
xdph1 vdd 0 nph1 ph1 integrator_bench_inv n=2
xdph2 vdd 0 nph2 ph2 integrator_bench_inv n=2

* preset VPL, then VPH and drive up, then VPL and drive down, at trim 63
Vpreset npreset 0 pwl(0 0 80.5n 0 80.6n {vdd} 240.5n {vdd} 240.6n 0 280.5n 0 280.6n {vdd})
Vpsel1 npsel1 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 200n 0 200.1n {vdd})
Vpsel0 npsel0 0 pwl(0 0 40n 0 40.1n {vdd} 200n {vdd} 200.1n 0)
xdpreset vdd 0 npreset preset integrator_bench_inv
xdpsel1 vdd 0 npsel1 psel1 integrator_bench_inv
xdpsel0 vdd 0 npsel0 psel0 integrator_bench_inv
xdtrim5 vdd 0 0 trim5 integrator_bench_inv
xdtrim4 vdd 0 0 trim4 integrator_bench_inv
xdtrim3 vdd 0 0 trim3 integrator_bench_inv
xdtrim2 vdd 0 0 trim2 integrator_bench_inv
xdtrim1 vdd 0 0 trim1 integrator_bench_inv
xdtrim0 vdd 0 0 trim0 integrator_bench_inv

* preset ladder as in the bias block
Rl1 vdd vph {27k*rscale}
Rl2 vph vpm {10.5k*rscale}
Rl3 vpm vpl {10.5k*rscale}
Rl4 vpl 0 {22k*rscale}
Cl1 vph 0 {100f*cscale}
Cl2 vpm 0 {100f*cscale}
Cl3 vpl 0 {100f*cscale}
Iota vdd ibota 10u

xsampler vdd 0 ref track ph1 vcmr xi xp sampler
xintegrator vdd 0 xi vcmr ph1 ph2 preset psel1 psel0 trim5 trim4 trim3 trim2 trim1 trim0
+ vpl vpm vph ibota vctrl integrator

* next-stage loads: transconductor gate and ring gate
Cxpload xp 0 {2f*cscale}
Cring vctrl 0 {3f*cscale}

.ic v(vcmr)=0.35 v(xsampler.cm1)=0.35
.option method=trap rshunt=1e12
* Start from uic, since the DC operating point can fail on the dummy switches' singular nodes,
* as it did here at ff. The first preset runs for 39 ns before its level is read.
.tran 1p 441n 0 5p uic

* preset levels against the ladder
.meas tran preset_vpl find v(vctrl) at=39n
.meas tran preset_vph find v(vctrl) at=79n
.meas tran ladder_vpl find v(vpl) at=39n
.meas tran ladder_vph find v(vph) at=79n

* limits after 40 cycles of drive
.meas tran vctrl_high max v(vctrl) from=200n to=240n
.meas tran vctrl_low min v(vctrl) from=400n to=440n
.end
