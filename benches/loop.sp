* SISAL closed loop on transistors, N = 24, 10 degree reference phase step
.include ../spice/bias.sp
.include ../spice/refbuf.sp
.include ../spice/sampler.sp
.include ../spice/ota.sp
.include ../spice/integrator.sp
.include ../spice/prop.sp
.include ../spice/ring.sp
.include ../spice/buffer.sp
.include ../spice/prescaler.sp
.include ../spice/counter.sp
.include ../spice/sisal.sp

* operating point: band and control voltage near lock at 6 GHz
.param fref=250e6 ndiv=24 refcm=0.35 refpk=0.3
.param phase0=0 phstep=10 settle=8 after=290e-9
.param vctrl0=0.325

* supplies; bench drivers have their own
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* reference behind 50 ohm; phase0 aligns it to the first samples
Bref refsrc 0 V = refcm + refpk*sin(2*pi*fref*time + phase0*pi/180 + (time > tstep ? phstep*pi/180 : 0))
Rref refsrc ref 50
.param tstep=40n

* codes from inverters, each set by a parameter
.subckt loop_drive VDD VSS A Y
Nmp Y A VDD VDD pmos_rvt l=20n nfin=2
Nmn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends loop_drive
.param preset=0 psel1=0 psel0=0 band4=1 band3=0 band2=0 band1=0 band0=0
Vpreset npreset 0 {vdd*(1-preset)}
Vpsel1 npsel1 0 {vdd*(1-psel1)}
Vpsel0 npsel0 0 {vdd*(1-psel0)}
Vband4 nband4 0 {vdd*(1-band4)}
Vband3 nband3 0 {vdd*(1-band3)}
Vband2 nband2 0 {vdd*(1-band2)}
Vband1 nband1 0 {vdd*(1-band1)}
Vband0 nband0 0 {vdd*(1-band0)}
xpreset vdrv 0 npreset preset_in loop_drive
xpsel1 vdrv 0 npsel1 psel1_in loop_drive
xpsel0 vdrv 0 npsel0 psel0_in loop_drive
xband4 vdrv 0 nband4 band4_in loop_drive
xband3 vdrv 0 nband3 band3_in loop_drive
xband2 vdrv 0 nband2 band2_in loop_drive
xband1 vdrv 0 nband1 band1_in loop_drive
xband0 vdrv 0 nband0 band0_in loop_drive
xhigh vdrv 0 0 hi loop_drive
Ven nen 0 pwl(0 {vdd} 20p {vdd} 40p 0)
xen vdrv 0 nen en_in loop_drive
xlow vdrv 0 vdrv lo loop_drive

* EN rises after 40 ps, TRIM 32, NDIV 24
xdut vdd 0 ref clkout refclk divclk en_in preset_in psel1_in psel0_in
+ band4_in band3_in band2_in band1_in band0_in
+ hi lo lo lo lo lo
+ hi hi lo lo lo sisal

* loads: core clock and logic inputs
Cclk clkout 0 50f
Crefclk refclk 0 2f
Cdivclk divclk 0 2f

* preset voltages: the loop filter at the starting control voltage, every sample at VCMR
.ic v(xdut.vctrl)={vctrl0} v(xdut.xintegrator.out)={vctrl0}
+ v(xdut.xintegrator.inn)={refcm} v(xdut.xintegrator.left)={refcm} v(xdut.xintegrator.top)={refcm}
+ v(xdut.xi)={refcm} v(xdut.xp)={refcm} v(xdut.xsampler.hold)={refcm}
+ v(xdut.vcmr)={refcm} v(xdut.xsampler.cm1)={refcm}
+ v(xdut.vpl)={vdd*0.22/0.7} v(xdut.vpm)={vdd*0.325/0.7} v(xdut.vph)={vdd*0.43/0.7}
.options method=trap rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* Vectors made after a run belong to its plot and vanish with the next one, so every value
* carried between runs is made here first.
let target = 24*250e6
let supply = 0
let code = 0
let bit = 16
let trial = 0
let f_run = 0
let v_run = 0
let f_low = 0
let v_low = 0
let f_mid = 0
let v_mid = 0
let f_high = 0
let v_high = 0
let start = 0
let step_at = 0
let stop_at = 0
let align = 0

* band search at the middle preset, as the control logic does it
alterparam preset = 1
while bit >= 1
  let trial = code + bit
  let b4 = floor(trial/16) - 2*floor(trial/32)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  alterparam band4 = $&b4
  alterparam band3 = $&b3
  alterparam band2 = $&b2
  alterparam band1 = $&b1
  alterparam band0 = $&b0
  reset
  tran 2p 3n uic
  meas tran edge_a when v(xdut.ringout)=0.35 rise=4
  meas tran edge_b when v(xdut.ringout)=0.35 rise=12
  meas tran level avg v(xdut.vctrl) from=$&edge_a to=$&edge_b
  let f_run = 8/(edge_b - edge_a)
  let v_run = level
  let supply = v(vdd)[0]
  echo "band $&trial: $&f_run Hz at $&v_run V"
  if f_run <= target
    let code = trial
  end
  let bit = bit/2
end

* the chosen band and the next one up; the nearer one stays, the lower on a tie
let trial = code
while trial <= code + 1
  let b4 = floor(trial/16) - 2*floor(trial/32)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  alterparam band4 = $&b4
  alterparam band3 = $&b3
  alterparam band2 = $&b2
  alterparam band1 = $&b1
  alterparam band0 = $&b0
  reset
  tran 2p 3n uic
  meas tran edge_a when v(xdut.ringout)=0.35 rise=4
  meas tran edge_b when v(xdut.ringout)=0.35 rise=12
  meas tran level avg v(xdut.vctrl) from=$&edge_a to=$&edge_b
  let f_run = 8/(edge_b - edge_a)
  let v_run = level
  echo "band $&trial: $&f_run Hz at $&v_run V"
  if trial = code
    let f_mid = f_run
    let v_mid = v_run
  else
    if abs(f_run - target) < abs(f_mid - target)
      let code = trial
      let f_mid = f_run
      let v_mid = v_run
    end
  end
  let trial = trial + 1
  if trial > 31
    break
  end
end
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam band4 = $&b4
  alterparam band3 = $&b3
  alterparam band2 = $&b2
  alterparam band1 = $&b1
  alterparam band0 = $&b0

* low and high presets in that band, each run started at its level
let start = supply*0.22/0.7
alterparam vctrl0 = $&start
alterparam psel0 = 1
reset
tran 2p 3n uic
meas tran edge_a when v(xdut.ringout)=0.35 rise=4
meas tran edge_b when v(xdut.ringout)=0.35 rise=12
meas tran level avg v(xdut.vctrl) from=$&edge_a to=$&edge_b
let f_run = 8/(edge_b - edge_a)
let v_run = level
let f_low = f_run
let v_low = v_run
let start = supply*0.43/0.7
alterparam vctrl0 = $&start
alterparam psel0 = 0
alterparam psel1 = 1
reset
tran 2p 3n uic
meas tran edge_a when v(xdut.ringout)=0.35 rise=4
meas tran edge_b when v(xdut.ringout)=0.35 rise=12
meas tran level avg v(xdut.vctrl) from=$&edge_a to=$&edge_b
let f_run = 8/(edge_b - edge_a)
let v_run = level
let f_high = f_run
let v_high = v_run
alterparam psel1 = 0
echo "band $&code: $&f_low, $&f_mid, $&f_high Hz at $&v_low, $&v_mid, $&v_high V"

* starting control voltage for 6 GHz, interpolated between the presets
if target < f_mid
  let start = v_low + (target - f_low)*(v_mid - v_low)/(f_mid - f_low)
else
  let start = v_mid + (target - f_mid)*(v_high - v_mid)/(f_high - f_mid)
end
echo "starting control voltage $&start V"
alterparam vctrl0 = $&start
alterparam preset = 0

* align the reference's rising zero crossing to the second sampling instant
reset
tran 2p 10n uic
meas tran first when v(xdut.track)=0.35 fall=2
let align = -360*250e6*first
let step_at = first + 8*4e-9 + 1e-9
let stop_at = step_at + 290e-9
alterparam phase0 = $&align
alterparam tstep = $&step_at

* closed loop: settle, step the reference phase, run on
reset
tran 2p $&stop_at uic
echo "vdd $&supply" > loop.params
echo "f_ref 250e6" >> loop.params
echo "n 24" >> loop.params
echo "ref_cm 0.35" >> loop.params
echo "t_step $&step_at" >> loop.params
echo "band $&code" >> loop.params
echo "vctrl_start $&start" >> loop.params
wrdata loop.dat v(ref) v(xdut.track) v(clkout) i(vdd)
rusage totcputime
.endc
.end
