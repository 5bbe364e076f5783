SISAL sampler and integrator bench
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/integrator.sp

* cycle k samples at tmark + k*tref
.param tref=4n tmark=1n thalf=333p tgap=20p tedge=15p
.param fref=250e6 refcm=0.35 refpk=0.3

Vdd vdd 0 {vdd}

* reference behind 50 ohm, phase in radians from the vphase node
Bref refsrc 0 V = refcm + refpk*sin(2*pi*fref*(time - tmark) + v(phase))
Rref refsrc ref 50
Vphase phase 0 pwl(0 0
+ 282.5n 0 282.6n 0.349 322.5n 0.349 322.6n -0.349 362.5n -0.349 362.6n 0.349
+ 402.5n 0.349 402.6n -0.349 442.5n -0.349 442.6n 0.349 482.5n 0.349 482.6n -0.349
+ 522.5n -0.349 522.6n 0 606.5n 0 606.6n 1.571 766.5n 1.571 766.6n 0 846.5n 0
+ 846.6n -1.571 1006.5n -1.571)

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

* preset VPL, VPH, VPM, release, then VPH and VPL again for the limits
Vpreset npreset 0 pwl(0 0 200.5n 0 200.6n {vdd} 526.5n {vdd} 526.6n 0 606.5n 0 606.6n {vdd}
+ 766.5n {vdd} 766.6n 0 846.5n 0 846.6n {vdd})
Vpsel1 npsel1 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 526.6n {vdd} 526.7n 0
+ 686.5n 0 686.6n {vdd})
Vpsel0 npsel0 0 pwl(0 0 40n 0 40.1n {vdd} 526.6n {vdd} 526.7n {vdd} 686.5n {vdd} 686.6n 0)
xdpreset vdd 0 npreset preset integrator_bench_inv
xdpsel1 vdd 0 npsel1 psel1 integrator_bench_inv
xdpsel0 vdd 0 npsel0 psel0 integrator_bench_inv

* trim 32, then 63 and 0 for the range, then 63 to reach the limits
Vtrim5 ntrim5 0 pwl(0 0 362.5n 0 362.6n 0 442.5n 0 442.6n {vdd} 522.5n {vdd} 522.6n 0)
Vtrimlow ntrimlow 0 pwl(0 {vdd} 362.5n {vdd} 362.6n 0 442.5n 0 442.6n {vdd} 522.5n {vdd} 522.6n 0)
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
Cxpload xp 0 2f
Cring vctrl 0 3f

.ic v(vcmr)=0.35 v(xsampler.cm1)=0.35
.option method=trap rshunt=1e12
.tran 1p 1010n 0 5p

* preset levels against the ladder
.meas tran preset_vpl find v(vctrl) at=39n
.meas tran preset_vph find v(vctrl) at=79n
.meas tran preset_vpm find v(vctrl) at=199n
.meas tran ladder_vpl find v(vpl) at=39n
.meas tran ladder_vph find v(vph) at=79n
.meas tran ladder_vpm find v(vpm) at=199n

* VCMR ripple in steady state
.meas tran vcmr_max max v(vcmr) from=240n to=280n
.meas tran vcmr_min min v(vcmr) from=240n to=280n

* limits after long drives at trim 63
.meas tran vctrl_high max v(vctrl) from=700n to=766n
.meas tran vctrl_low min v(vctrl) from=940n to=1006n

.control
run
let half = v(vdd)[0]/2
let kmax = 251
let mark = vector(kmax)
let xs = vector(kmax)
let xheld = vector(kmax)
let xpv = vector(kmax)
let vend = vector(kmax)
let k = 1
while k < kmax
  meas tran tm when v(track)=$&half fall=$&k
  let mark[k] = tm
  meas tran rv find v(ref) at=$&tm
  meas tran cv find v(vcmr) at=$&tm
  let xs[k] = rv - cv
  let tp = tm + 0.3e-9
  meas tran xv find v(xp) at=$&tp
  meas tran cp find v(vcmr) at=$&tp
  let xpv[k] = xv - cp
  let te = tm + 3.9e-9
  meas tran ve find v(vctrl) at=$&te
  let vend[k] = ve
  let k = k + 1
end

* cycle k >= 1 samples at mark[k] and updates before vend[k]
* drift at zero phase, cycles 56 to 70
let drift = (vend[70] - vend[56])/14
let xzero = mean(xs[56,70])
* gain at trim 32, 63 and 0 from plus and minus 20 degrees
let dp32 = (vend[80] - vend[74])/6
let dm32 = (vend[90] - vend[84])/6
let gi32 = (dp32 - dm32)/(mean(xs[75,80]) - mean(xs[85,90]))
let dp63 = (vend[100] - vend[94])/6
let dm63 = (vend[110] - vend[104])/6
let gi63 = (dp63 - dm63)/(mean(xs[95,100]) - mean(xs[105,110]))
let dp0 = (vend[120] - vend[114])/6
let dm0 = (vend[130] - vend[124])/6
let gi0 = (dp0 - dm0)/(mean(xs[115,120]) - mean(xs[125,130]))
* proportional hold: settled value and first sample after a phase step
let xpg = (xpv[80] - xpv[90])/(xs[80] - xs[90])
let xpg1 = (xpv[82] - xpv[81])/(xs[82] - xs[81])
* offset referred to the reference at the mark
let xoff = xzero - drift/gi32
meas tran vpreset find v(vctrl) at=199e-9
let jump = vend[51] - vpreset

echo "gi_per_cycle = $&gi32"
echo "gi_trim63 = $&gi63"
echo "gi_trim0 = $&gi0"
let ratio = gi63/gi0
echo "trim_ratio = $&ratio"
echo "xp_gain = $&xpg"
echo "xp_gain_first = $&xpg1"
let driftmv = drift*1e3
echo "drift_mv_per_cycle = $&driftmv"
let xzmv = xzero*1e3
echo "x_at_zero_phase_mv = $&xzmv"
let xoffmv = xoff*1e3
echo "input_offset_mv = $&xoffmv"
let xoffps = xoff/(0.3*2*pi*250e6)*1e12
echo "input_offset_ps = $&xoffps"
* sampling instant against the mark, from the settled proportional hold
let xeff = mean(xpv[60,70])/xpg
let delayps = (xeff - xzero)/(0.3*2*pi*250e6)*1e12
echo "sample_delay_ps = $&delayps"
let jumpmv = jump*1e3
echo "preset_release_jump_mv = $&jumpmv"
meas tran cmax max v(vcmr) from=240e-9 to=280e-9
meas tran cmin min v(vcmr) from=240e-9 to=280e-9
let ripple = (cmax - cmin)*1e3
echo "vcmr_ripple_mv = $&ripple"

* settling of the step in cycle 153, trim 63 and 90 degrees
let t0 = mark[153] + 2e-9
let t1 = mark[153] + 2.32e-9
meas tran vbefore find v(vctrl) at=$&t0
meas tran vfinal find v(vctrl) at=$&t1
let tol = 1e-3*abs(vfinal - vbefore)
let hi = vfinal + tol
let lo = vfinal - tol
meas tran thi when v(vctrl)=$&hi cross=last from=$&t0 to=$&t1
meas tran tlo when v(vctrl)=$&lo cross=last from=$&t0 to=$&t1
let tset = (thi - t0)*1e12
if tlo > thi
  let tset = (tlo - t0)*1e12
end
echo "step_settle_ps = $&tset"
let ta = mark[60] + 2.25e-9
let tb = mark[60] + 3.9e-9
meas tran vin find v(vctrl) at=$&ta
meas tran vout find v(vctrl) at=$&tb
let kick = (vout - vin)*1e3
echo "hold_kick_mv = $&kick"
.endc
.end
