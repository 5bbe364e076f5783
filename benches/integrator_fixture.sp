* SISAL sampler and integrator with their drivers and loads, for the integrator benches
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/integrator.sp

* cycle k samples at tmark + (k-1)*tref
.param tref=4n tmark=1n thalf=333p tgap=20p tedge=15p
.param fref=250e6 refcm=0.35 refpk=0.3

Vdd vdd 0 {vdd}

* reference behind 50 ohm, phase in radians from the vphase node
* The phase steps fall 2 ns after a mark, half a period from the sample, where the old and new
* sinusoids have the same slope. The mean filter then sees no step in REF's mean, and VCMR, which
* the OTA output follows one to one, stays put.
Bref refsrc 0 V = refcm + refpk*sin(2*pi*fref*(time - tmark) + v(phase))
Rref refsrc ref 50
Vphase phase 0 pwl(0 0 31n 0 31.1n 0.349 55n 0.349 55.1n -0.349 79n -0.349 79.1n 0.349
+ 103n 0.349 103.1n -0.349 127n -0.349 127.1n 0.349 151n 0.349 151.1n -0.349 177n -0.349)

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

* preset VPM, then release
Vpreset npreset 0 pwl(0 0 24.5n 0 24.6n {vdd})
xdpreset vdd 0 npreset preset integrator_bench_inv
xdpsel1 vdd 0 vdd psel1 integrator_bench_inv
xdpsel0 vdd 0 vdd psel0 integrator_bench_inv

* trim 32, then 63 and 0, changed after PH2
Vtrim5 ntrim5 0 pwl(0 0 127.5n 0 127.6n {vdd})
Vtrimlow ntrimlow 0 pwl(0 {vdd} 79.5n {vdd} 79.6n 0 127.5n 0 127.6n {vdd})
xdtrim5 vdd 0 ntrim5 trim5 integrator_bench_inv
xdtrim4 vdd 0 ntrimlow trim4 integrator_bench_inv
xdtrim3 vdd 0 ntrimlow trim3 integrator_bench_inv
xdtrim2 vdd 0 ntrimlow trim2 integrator_bench_inv
xdtrim1 vdd 0 ntrimlow trim1 integrator_bench_inv
xdtrim0 vdd 0 ntrimlow trim0 integrator_bench_inv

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
