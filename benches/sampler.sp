SISAL sampler bench
.include ../spice/sampler.sp

* cycle k samples at tmark + k*tref; PH1 is held off 200 ps so the hold can be read alone
.param tref=4n tmark=1n thalf=333p tgap=200p tedge=15p
.param fref=250e6 refcm=0.35 refpk=0.3 sine=0 shift=40p

Vdd vdd 0 {vdd}

* reference behind 50 ohm, crossing 40 ps after each mark so that the sample carries a signal
Bref refsrc 0 V = refcm + sine*refpk*sin(2*pi*fref*(time - tmark - shift))
Rref refsrc ref 50

* bench inverter
.subckt sampler_bench_inv VDD VSS A Y n=2
Nbp Y A VDD VDD pmos_rvt l=20n nfin={n}
Nbn Y A VSS VSS nmos_rvt l=20n nfin={n}
.ends sampler_bench_inv

* the counter's TRACK output stage
.subckt sampler_bench_track VDD VSS A Y
Nbp Y A VDD VDD pmos_lvt l=20n nfin=3
Nbn Y A VSS VSS nmos_lvt l=20n nfin=4
.ends sampler_bench_track

* phases of N = 24 at 6 GHz, from inverters
Vtrack ntrack 0 pulse({vdd} 0 {tmark-thalf} {tedge} {tedge} {thalf-tedge} {tref})
Vph1 nph1 0 pulse({vdd} 0 {tmark+tgap} {tedge} {tedge} {thalf-tgap-20p-tedge} {tref})
Vph2 nph2 0 pulse({vdd} 0 {tmark+2n} {tedge} {tedge} {thalf-tedge} {tref})
xdtrack vdd 0 ntrack track sampler_bench_track
xdph1 vdd 0 nph1 ph1 sampler_bench_inv n=2
xdph2 vdd 0 nph2 ph2 sampler_bench_inv n=2

xsampler vdd 0 ref track ph1 vcmr xi xp sampler

* next-stage loads: the integral input at TRIM 32 with its PH2 reset and dummy, the proportional input
Cxi xi vcmr {16.6f*cscale}
Nxr xi ph2 vcmr 0 nmos_slvt l=20n nfin=8
Nxd xi ph2b xi 0 nmos_slvt l=20n nfin=4
xdph2b vdd 0 ph2 ph2b sampler_bench_inv n=1
Cxpload xp 0 {2f*cscale}

.ic v(vcmr)=0.35 v(xsampler.cm1)=0.35 v(xsampler.hold)=0.35 v(xi)=0.35 v(xp)=0.35
.option method=trap rshunt=1e12
.tran 1p 41n 0 1p uic

.control
let vdd0 = 0
let half = 0
let pedestal = 0
let pedxi = 0

* held value with a steady reference: charge left on the hold and on XI
alterparam sine = 0
reset
run
let vdd0 = v(vdd)[0]
let half = vdd0/2
meas tran tm when v(track)=$&half fall=9
let th = tm + 150e-12
let tx = tm + 1.5e-9
meas tran hv find v(xsampler.hold) at=$&th
meas tran rv find v(ref) at=$&th
meas tran ch find v(vcmr) at=$&th
meas tran xv find v(xi) at=$&tx
meas tran cv find v(vcmr) at=$&tx
meas tran xb find v(xi) at=$&tm
meas tran cb find v(vcmr) at=$&tm
let pedestal = hv - rv
let pedxi = xv - cv
let xibefore = (xb - cb)*1e3
let pedmv = pedestal*1e3
let pedximv = pedxi*1e3
echo "pedestal_hold_mv = $&pedmv"
echo "pedestal_xi_mv = $&pedximv"
echo "xi_before_sample_mv = $&xibefore"

* sine: the instant at which the reference had the held value, against the mark
alterparam sine = 1
reset
run
meas tran tm when v(track)=$&half fall=9
let tfrom = tm - 100e-12
meas tran tb when v(xsampler.trackb)=$&half rise=1 from=$&tfrom
let th = tm + 150e-12
let tx = tm + 1.5e-9
meas tran hv find v(xsampler.hold) at=$&th
meas tran cv find v(vcmr) at=$&th
meas tran xv find v(xi) at=$&tx
meas tran cx find v(vcmr) at=$&tx
let gain = (xv - cx - pedxi)/(hv - cv - pedestal)
echo "xi_gain = $&gain"
let target = hv - pedestal
let from = tm - 100e-12
let to = tm + 100e-12
meas tran teff when v(ref)=$&target rise=1 from=$&from to=$&to
let delayps = (teff - tm)*1e12
let skewps = (tb - tm)*1e12
echo "sample_delay_ps = $&delayps"
echo "gate_skew_ps = $&skewps"

* mean of REF at the pin and VCMR over the last four cycles, against the source's mean
let t0 = 25e-9
let t1 = 41e-9
meas tran refmean avg v(ref) from=$&t0 to=$&t1
meas tran cmmean avg v(vcmr) from=$&t0 to=$&t1
let refoff = (refmean - 0.35)*1e3
let cmoff = (cmmean - 0.35)*1e3
echo "ref_pin_mean_mv = $&refoff"
echo "vcmr_offset_mv = $&cmoff"

* shares of the static phase error, with REF's slope at its crossing
let slope = 0.3*2*pi*250e6*1e-12
let holdps = -pedestal/slope
let pedps = -pedxi/gain/slope
let cmps = (cmmean - 0.35)/slope
let delayshare = -delayps
echo "hold_share_ps = $&holdps"
echo "xi_share_ps = $&pedps"
echo "vcmr_share_ps = $&cmps"
echo "delay_share_ps = $&delayshare"
.endc
.end
