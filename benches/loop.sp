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
.param phase0=0 phstep=10
.param vctrl0=0.325

* supplies; the enable's driver has its own
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Reference behind 50 ohm. It rests at its common mode until ton, reaches its full swing 20 ps
* later, and has a rising zero crossing that phase0 puts at the fourth sampling instant, the last
* before the probes below count the ring, so that the loop leaves its power-up transient in the
* state that they measured. Vstep set to 1 in the control block steps its phase.
.param ton=0
Vstep stepped 0 0
Bref refsrc 0 V = refcm + (time > ton ? refpk*min(1, (time - ton)/20p)*sin(2*pi*fref*time + phase0*pi/180 + v(stepped)*phstep*pi/180) : 0)
Rref refsrc ref 50

* Codes from sources behind 3.5 kOhm, the output resistance of the inverters that drove them
* before. Their 20 devices cost about 6% of the run's time, and the codes never change while the
* loop runs. EN keeps its inverter for the shape of its edge.
.subckt loop_drive VDD VSS A Y
Nmp Y A VDD VDD pmos_rvt l=20n nfin=2
Nmn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends loop_drive
.param preset=0 psel1=0 psel0=0 band4=1 band3=0 band2=0 band1=0 band0=0 rdrive=3.5k
Vpreset npreset 0 {vdd*preset}
Vpsel1 npsel1 0 {vdd*psel1}
Vpsel0 npsel0 0 {vdd*psel0}
Vband4 nband4 0 {vdd*band4}
Vband3 nband3 0 {vdd*band3}
Vband2 nband2 0 {vdd*band2}
Vband1 nband1 0 {vdd*band1}
Vband0 nband0 0 {vdd*band0}
Rpreset npreset preset_in {rdrive}
Rpsel1 npsel1 psel1_in {rdrive}
Rpsel0 npsel0 psel0_in {rdrive}
Rband4 nband4 band4_in {rdrive}
Rband3 nband3 band3_in {rdrive}
Rband2 nband2 band2_in {rdrive}
Rband1 nband1 band1_in {rdrive}
Rband0 nband0 band0_in {rdrive}
Vhigh nhigh 0 {vdd}
Rhigh nhigh hi {rdrive}
Ven nen 0 pwl(0 {vdd} 20p {vdd} 40p 0)
xen vdrv 0 nen en_in loop_drive
Rlow lo 0 {rdrive}

* EN rises after 40 ps, TRIM 32, NDIV 24
xdut vdd 0 ref clkout refclk divclk en_in preset_in psel1_in psel0_in
+ band4_in band3_in band2_in band1_in band0_in
+ hi lo lo lo lo lo
+ hi hi lo lo lo sisal

* loads: core clock and logic inputs
Cclk clkout 0 {50f*cscale}
Crefclk refclk 0 {2f*cscale}
Cdivclk divclk 0 {2f*cscale}

* preset voltages: the loop filter at the starting control voltage, every sample at VCMR
.ic v(xdut.vctrl)={vctrl0} v(xdut.xintegrator.out)={vctrl0}
+ v(xdut.xintegrator.inn)={refcm} v(xdut.xintegrator.left)={refcm} v(xdut.xintegrator.top)={refcm}
+ v(xdut.xi)={refcm} v(xdut.xp)={refcm} v(xdut.xsampler.hold)={refcm}
+ v(xdut.vcmr)={refcm} v(xdut.xsampler.cm1)={refcm}
+ v(xdut.vpl)={vdd*0.22/0.7} v(xdut.vpm)={vdd*0.325/0.7} v(xdut.vph)={vdd*0.43/0.7}
.options method=trap rshunt=1e12 klu

.control
set wr_singlescale
set wr_vecnames

* The start and the figures read only these, and every node saved would hold the long run's
* memory several times over.
save v(ref) v(xdut.track) v(clkout) vdd#branch v(xdut.ringout) v(xdut.vctrl)

* Vectors made after a run belong to its plot and vanish with the next one, so every value
* carried between runs is made here first.
let target = 24*250e6
let period = 1/250e6
let supply = 0
let half = 0
let code = 0
let bit = 16
let trial = 0
let above = 32
let f_run = 0
let v_run = 0
let f_above = 0
let v_above = 0
let f_mid = 0
let v_mid = 0
let f_side = 0
let v_side = 0
let slope = 0
let start = 0
let estimate = 0
let f_estimate = 0
let probe = 0
let crossing = 0
let trough = 0
let align = 0
let check = 0
let spread = 0
let lowest = 0
let highest = 0
let fall = 0
let error = 0
let settle = 0
let least = 0
let t_check = 0
let t_end = 0
let step_at = 0
let stop_at = 0

* band search at the middle preset, as the control logic does it
* Each band run lasts 4 ns, so that the twelfth rising edge comes in time down to about 2.9 GHz.
* In 3 ns it needed about 3.9 GHz, which band 16, the first trial, missed at ss with doubled wire loads.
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
  tran 4p 4n uic
  meas tran edge_a when v(xdut.ringout)=0.35 rise=4
  meas tran edge_b when v(xdut.ringout)=0.35 rise=12
  meas tran level avg v(xdut.vctrl) from=$&edge_a to=$&edge_b
  let f_run = 8/(edge_b - edge_a)
  let v_run = level
  let supply = v(vdd)[0]
  echo "band $&trial: $&f_run Hz at $&v_run V"
  if f_run <= target
    let code = trial
    let f_mid = f_run
    let v_mid = v_run
  else
    if trial < above
      let above = trial
      let f_above = f_run
      let v_above = v_run
    end
  end
  let bit = bit/2
end

* Band 0 is counted only when every trial above it runs fast.
if code = 0
  alterparam band0 = 0
  reset
  tran 4p 4n uic
  meas tran edge_a when v(xdut.ringout)=0.35 rise=4
  meas tran edge_b when v(xdut.ringout)=0.35 rise=12
  meas tran level avg v(xdut.vctrl) from=$&edge_a to=$&edge_b
  let f_mid = 8/(edge_b - edge_a)
  let v_mid = level
  echo "band 0: $&f_mid Hz at $&v_mid V"
end

* The search has counted the next band up as well; the nearer one stays, the lower on a tie.
if above < 32
  if abs(f_above - target) < abs(f_mid - target)
    let code = above
    let f_mid = f_above
    let v_mid = v_above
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

* the preset on the target's side of the middle one, started at its level, and the control
* voltage for 6 GHz interpolated between the two
if target < f_mid
  let start = supply*0.22/0.7
  alterparam psel0 = 1
else
  let start = supply*0.43/0.7
  alterparam psel1 = 1
end
alterparam vctrl0 = $&start
reset
tran 4p 4n uic
meas tran edge_a when v(xdut.ringout)=0.35 rise=4
meas tran edge_b when v(xdut.ringout)=0.35 rise=12
meas tran level avg v(xdut.vctrl) from=$&edge_a to=$&edge_b
let f_run = 8/(edge_b - edge_a)
let v_run = level
let f_side = f_run
let v_side = v_run
alterparam psel0 = 0
alterparam psel1 = 0
let slope = (f_run - f_mid)/(v_run - v_mid)
let start = v_mid + (target - f_mid)/slope
echo "band $&code: $&f_run Hz at $&v_run V, $&f_mid Hz at $&v_mid V; start $&start V"

* The presets miss the loop's own operating point, by curvature and by the integrator's and
* prop's state in operation. So the ring is measured again with the loop running and REF held
* at its common mode, which leaves both paths near rest, and the start is refined by a Newton
* step on the presets' slope and then a secant step where the first step was over 1 mV.
alterparam preset = 0
alterparam refpk = 0
let probe = 1
while probe <= 2
  alterparam vctrl0 = $&start
  reset
  tran 4p 14.5n uic
  meas tran edge_a when v(xdut.ringout)=0.35 rise=56
  meas tran edge_b when v(xdut.ringout)=0.35 rise=80
  meas tran fourth when v(xdut.track)=0.35 fall=4
  let crossing = fourth
  let f_run = (80 - 56)/(edge_b - edge_a)
  echo "probe $&probe: $&f_run Hz from $&start V"
  if probe > 1
    if abs(start - estimate) > 1e-3
      let slope = (f_run - f_estimate)/(start - estimate)
    end
  end
  let estimate = start
  let f_estimate = f_run
  let start = estimate + (target - f_run)/slope
  let probe = probe + 1
end
echo "starting control voltage $&start V"
alterparam vctrl0 = $&start
alterparam refpk = 0.3

* REF crosses zero at the fourth sampling instant. The last probe gave that instant for its own
* VCTRL, and the counter's edges come earlier in proportion as the final start runs the ring
* faster. The first fall of TRACK comes from the counter's power-up state.
* REF starts at its trough a quarter period before the crossing. Started at the crossing, its
* first half cycle stepped VCMR's filter by about 16 mV, which reached VCTRL through the
* integrator and held the ring some 18 MHz fast for several cycles at ff.
let crossing = crossing*f_estimate/target
let align = -360*250e6*crossing
let trough = crossing - period/4
alterparam phase0 = $&align
alterparam ton = $&trough
let half = supply/2

* closed loop: settle at least the given number of reference cycles, and four more at a time, up
* to 16 more, until the last eight phase errors span less than 4 ps
let least = $SETTLE_CYCLES
let check = 4 + least
let t_check = crossing + (check - 4)*period + 2e-9
let t_end = t_check + 4*4*period + 1e-6
reset
stop when time > $&t_check
tran 4p $&t_end uic
while check <= 4 + least + 4*4
  let lowest = 1
  let highest = -1
  let fall = check - 7
  while fall <= check
    meas tran instant when v(xdut.track)=$&half fall=$&fall
    let error = instant - crossing - (fall - 4)*period
    if error < lowest
      let lowest = error
    end
    if error > highest
      let highest = error
    end
    let fall = fall + 1
  end
  let spread = highest - lowest
  echo "settling: cycle $&check, last eight phase errors span $&spread s"
  if spread < 4e-12
    break
  end
  if check >= 4 + least + 4*4
    break
  end
  let check = check + 4
  let t_check = crossing + (check - 4)*period + 2e-9
  delete all
  stop when time > $&t_check
  resume
end

* state at the step
let step_at = time[length(time) - 1]
let settle = check - 4
let vctrl_step = v(xdut.vctrl)[length(time) - 1]
echo "vdd $&supply" > loop.params
echo "f_ref 250e6" >> loop.params
echo "n 24" >> loop.params
echo "ref_cm 0.35" >> loop.params
echo "t_step $&step_at" >> loop.params
echo "t_ref_on $&crossing" >> loop.params
echo "step_deg 10" >> loop.params
echo "trim 32" >> loop.params
echo "band $&code" >> loop.params
echo "vctrl_start $&start" >> loop.params
echo "vctrl_step $&vctrl_step" >> loop.params
echo "settle_cycles $&settle" >> loop.params
echo "f_mid $&f_mid" >> loop.params
echo "v_mid $&v_mid" >> loop.params
echo "f_side $&f_side" >> loop.params
echo "v_side $&v_side" >> loop.params
echo "f_probe $&f_estimate" >> loop.params
echo "v_probe $&estimate" >> loop.params
wrdata before_step.dat v(ref) v(xdut.track) v(clkout) i(vdd)

* The model, started from this state, gives the number of cycles to run after the step. It
* measures the blocks and the offset with decks of its own while this run waits, logs to
* after_step.log, and on a failure writes no count, so that this run stops here.
let after = 0
shell env PYTHONPATH=$ROOT python3 -m sisal.bench after-step
let after = `cat after_step.txt`
if after < 16
  echo "error: no count of cycles after the step; see after_step.log"
  quit
end

* Step REF's phase 2 ns after a sampling instant and run on. The old and the new sinusoid differ
* by a wave that starts there at its trough and so has no mean for VCMR's filter to take. A step a
* quarter period earlier moved VCMR, and VCTRL with it, for several cycles.
alter vstep dc = 1
let stop_at = step_at + after*period
delete all
stop when time > $&stop_at
resume
echo "cycles_after_step $&after" >> loop.params
wrdata loop.dat v(ref) v(xdut.track) v(clkout) i(vdd)
shell python3 $ROOT/sisal/cpu_time.py cpu.txt
echo "loop deck finished"
.endc
.end
