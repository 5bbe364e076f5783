SISAL sampler and integrator bench
.include integrator_fixture.sp

* Trim 32 alone. The trim range is read by integrator_trim.sp over the same first 81 ns.
* Start from uic, since the DC operating point can fail on the dummy switches' singular nodes,
* as it did here at ss at -40 C. The preset runs for 24 ns before the first measured cycle.
.tran 1p 81n 0 5p uic

* preset level against the ladder
.meas tran preset_vpm find v(vctrl) at=24n
.meas tran ladder_vpm find v(vpm) at=24n

.control
run
let half = v(vdd)[0]/2
let kmax = 21
let mark = vector(kmax)
let xs = vector(kmax)
let xpv = vector(kmax)
let vrel = vector(kmax)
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
  let tc = tm + 2.3e-9
  meas tran ce find v(vcmr) at=$&tc
  let te = tm + 3.9e-9
  meas tran ve find v(vctrl) at=$&te
  let vrel[k] = ve - ce
  let k = k + 1
end

* VCTRL is read against VCMR at the end of PH2, since the OTA output follows VCMR one to one
* and the integrator's reset charge moves VCMR slowly through its filter.
* Cycle k samples at mark[k] and has updated by vrel[k]; each segment's first cycle is left out.
let dp32 = (vrel[14] - vrel[10])/4
let dm32 = (vrel[20] - vrel[16])/4
let xp32 = mean(xs[11,14])
let xm32 = mean(xs[17,20])
let gi32 = (dp32 - dm32)/(xp32 - xm32)
let xpp = mean(xpv[11,14])
let xpm = mean(xpv[17,20])
let xpg = (xpp - xpm)/(xp32 - xm32)
let xpg1 = (xpv[15] - xpv[14])/(xs[15] - xs[14])

* drift and offset at zero phase, interpolated between the two trim 32 segments
let xzero = (xp32 + xm32)/2
let drift = (dp32 + dm32)/2
let xoff = xzero - drift/gi32
meas tran vpreset find v(vctrl) at=24e-9
let te = mark[7] + 3.9e-9
meas tran vfirst find v(vctrl) at=$&te
let jump = vfirst - vpreset

echo "gi_per_cycle = $&gi32"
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
let xeff = (xpp + xpm)/2/xpg
let delayps = (xeff - xzero)/(0.3*2*pi*250e6)*1e12
echo "sample_delay_ps = $&delayps"
meas tran cmax max v(vcmr) from=25e-9 to=32e-9
meas tran cmin min v(vcmr) from=25e-9 to=32e-9
let ripple = (cmax - cmin)*1e3
echo "vcmr_ripple_mv = $&ripple"

let ta = mark[8] + 2.25e-9
let tb = mark[8] + 3.9e-9
meas tran vin find v(vctrl) at=$&ta
meas tran vout find v(vctrl) at=$&tb
let kick = (vout - vin)*1e3
echo "hold_kick_mv = $&kick"
.endc
.end
