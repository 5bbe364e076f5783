SISAL planned proportional buffer: gain, offset, range, preset and settling

* Difference buffer planned for the proportional path, not yet in the design
.subckt prop_buffer VDD VSS XP VCMR VCTRL PRESET IBPROP VPROP

* preset: the first pair sees VCMR in place of XP
* A switch from XP to VCMR cannot hold the pair at rest while the sampler still drives XP at
* every PH1, so the pair's input is taken from a multiplexer.
Npib presetb PRESET VDD VDD pmos_rvt l=20n nfin=1 $ static select
Nnib presetb PRESET VSS VSS nmos_rvt l=20n nfin=1 $ static select
Nxn XP presetb xin VSS nmos_lvt l=20n nfin=2 $ passes the held sample, lvt against leakage
Nxp XP PRESET xin VDD pmos_lvt l=20n nfin=2 $ pairs the NMOS near 0.35 V
Nrn VCMR PRESET xin VSS nmos_lvt l=20n nfin=2 $ holds the pair at rest
Nrp VCMR presetb xin VDD pmos_lvt l=20n nfin=2 $ pairs the NMOS near 0.35 V

* preset short
Nshn VPROP PRESET VCTRL VSS nmos_slvt l=20n nfin=1 $ one fin, carries no DC current
Nshp VPROP presetb VCTRL VDD pmos_slvt l=20n nfin=1 $ pairs the NMOS near 0.43 V

* bias
Nbias IBPROP IBPROP VSS VSS nmos_rvt l=80n nfin=4 $ sinks 1.25 uA, 0.31 uA a fin
Nsink1 s1 IBPROP VSS VSS nmos_rvt l=80n nfin=1 $ 0.31 uA into the first replica
Nsink2 s2 IBPROP VSS VSS nmos_rvt l=80n nfin=1 $ 0.31 uA into the second replica

* tail replicas
* A PMOS tail here gives about 0.3% more current per 10 mV of source-drain voltage, and the
* second tail's drain moves with VCTRL, which tilted the gain by about 2% over the output range.
* Each tail's gate is therefore set by a replica whose drain sits on a copy of its pair's source,
* and both tails carry the replica current wherever VCTRL lies, saturated or not.
Nrep1 r1 s1 VDD VDD pmos_lvt l=320n nfin=1 $ one eleventh of Ntail1, lvt keeps s1 clear of VSS with the tail in triode
Ncopy1 s1 VCMR r1 VDD pmos_slvt l=30n nfin=2 $ a pair device's current density
Nrep2 r2 s2 VDD VDD pmos_lvt l=320n nfin=1 $ one eleventh of Ntail2, lvt keeps s2 clear of VSS with the tail in triode
Ncopy2 s2 VCTRL r2 VDD pmos_slvt l=30n nfin=2 $ a pair device's current density

* tails
Ntail1 tail1 s1 VDD VDD pmos_lvt l=320n nfin=11 $ 3.4 uA, matches Ntail2
Ntail2 tail2 s2 VDD VDD pmos_lvt l=320n nfin=11 $ 3.4 uA, sets the loop's bandwidth into 83 fins

* input pairs
* Both pairs run in weak inversion at the same current, so their gm match whatever the common
* mode, and the gain is their ratio. At 0.665 V and -40 C the second tail has only about 40 mV
* left with VCTRL at 0.43 V, so the pairs are short and wide for a low VSG.
N1a da xin tail1 VDD pmos_slvt l=30n nfin=11 $ weak inversion, low VSG for the tail at 0.43 V
N1b db VCMR tail1 VDD pmos_slvt l=30n nfin=11 $ matches N1a
N2a da VCTRL tail2 VDD pmos_slvt l=30n nfin=11 $ matches N1a
N2b db feedback tail2 VDD pmos_slvt l=30n nfin=11 $ feedback input, matches N1a
Vloop out feedback 0 $ 0 V, the testbench drives it to read the loop gain

* loads
* The cross-coupled pair cancels two thirds of each diode's conductance, which triples the
* current gain to the output and the loop gain with it. slvt keeps da and db low, so the second
* pair stays saturated with VCTRL at 0.22 V and 125 C.
Nloada da da VSS VSS nmos_slvt l=40n nfin=3 $ diode, 2 uA
Nloadb db db VSS VSS nmos_slvt l=40n nfin=3 $ diode, matches Nloada
Ncrossa da db VSS VSS nmos_slvt l=40n nfin=2 $ two thirds of Nloada, short of latching
Ncrossb db da VSS VSS nmos_slvt l=40n nfin=2 $ matches Ncrossa

* output mirrors
Nturn dc db VSS VSS nmos_slvt l=40n nfin=3 $ 1:1 with Nloadb
Nmirror dc dc VDD VDD pmos_rvt l=50n nfin=3 $ diode, rvt brings its VSG near Npull's drain voltage for a small offset
Npull out dc VDD VDD pmos_rvt l=50n nfin=9 $ 3:1 with Nmirror, 50 nm for loop gain at 0.22 V and 125 C
Nsink out da VSS VSS nmos_slvt l=40n nfin=9 $ 3:1 with Nloada, 6.5 uA sets the bandwidth into 83 fins

* output gate
* The feedback is taken on out, inside the gate, so the gate's resistance isolates the leg's
* capacitance and lifts the phase margin with 20 fins. While PRESET is high the loop stays
* closed on out through Cpark, every node holds its bias, and VPROP only sees the gate's own
* charge when it closes. Letting the output stage fall to the rails instead kicked VPROP by 6 mV
* at the release.
Nouten VPROP presetb out VSS nmos_slvt l=20n nfin=12 $ about 450 ohms with the PMOS, 16 ps into 83 fins
Noutep VPROP PRESET out VDD pmos_slvt l=20n nfin=12 $ pairs the NMOS near 0.43 V
Nparkn out PRESET park VSS nmos_slvt l=20n nfin=2 $ lands Cpark on out while PRESET is high
Nparkp out presetb park VDD pmos_slvt l=20n nfin=2 $ pairs the NMOS near 0.43 V
Nparkclr park presetb VSS VSS nmos_lvt l=20n nfin=1 $ holds park at VSS while PRESET is low, so it never floats
Cpark park VSS {8f*cscale} $ metal, holds the loop's phase margin above 40 degrees without the leg
Cload VPROP VSS {6f*cscale} $ metal, damps the loop with 20 fins of load

* wire loads
Cwpresetb presetb VSS {cwire}
Cwxin xin VSS {cwire}
Cws1 s1 VSS {cwire}
Cws2 s2 VSS {cwire}
Cwr1 r1 VSS {cwire}
Cwr2 r2 VSS {cwire}
Cwtail1 tail1 VSS {cwire}
Cwtail2 tail2 VSS {cwire}
Cwda da VSS {cwire}
Cwdb db VSS {cwire}
Cwdc dc VSS {cwire}
Cwout out VSS {cwire}
.ends prop_buffer


.param xp0=0.35 xstep=0.02 tstep=1n nleg=83 preset_on=0 trelease=1n

.subckt prop_bench_inverter VDD VSS A Y
Np Y A VDD VDD pmos_rvt l=20n nfin=2
Nn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends prop_bench_inverter

Vdd vdd 0 {vdd}
Vblock vdd vddblock 0

* held sample behind the sampler's gate, stepping by 20 mV about VCMR at tstep
Vxp xpsource 0 dc {xp0-xstep/2} pwl(0 {xp0-xstep/2} {tstep} {xp0-xstep/2} {tstep+15p} {xp0+xstep/2})
Rxp xpsource xp {3k*rscale}
Cxp xp 0 {10f*cscale}

* VCTRL on its hold; the integrator restores it only in PH2, so the source is weak
Vctrl ctrlsource 0 dc 0.325
Rctrl ctrlsource vctrl {1meg*rscale}
Cctrl vctrl 0 {30f*cscale}

Vcmr vcmr 0 0.35

* IBPROP from a mirror like the bias block's, at an eighth of its 10 uA
Iref vbp 0 10u
Nbiasd vbp vbp vdd vdd pmos_rvt l=80n nfin=8
Nbiaso ibpropsource vbp vdd vdd pmos_rvt l=80n nfin=1
Vibprop ibpropsource ibprop 0

* PRESET from an inverter, falling at trelease when preset_on is set
Vpreset presetin 0 dc {vdd*(1-preset_on)} pwl(0 {vdd*(1-preset_on)} {trelease} {vdd*(1-preset_on)} {trelease+15p} {vdd})
Xpreset vdd 0 presetin preset prop_bench_inverter

* the ring's split control leg, its drains on the virtual ground
Nleg ring vprop 0 0 nmos_slvt l=200n nfin={nleg}
Vring ring 0 0.04

Xdut vddblock 0 xp vcmr vctrl preset ibprop vprop prop_buffer

.option rshunt=1e12

.control
let dstep = 0.02

* gain across the control range, 83 fins
dc Vxp 0.33 0.37 0.02 Vctrl 0.15 0.5025 0.005
let points = length(v(vprop))/3
let gain = vector(points)
let level = vector(points)
let ctrl = vector(points)
let j = 0
while j < points
  let gain[j] = (v(vprop)[3*j+2] - v(vprop)[3*j])/(2*dstep)
  let level[j] = v(vprop)[3*j+1]
  let ctrl[j] = v(vctrl)[3*j+1]
  let j = j + 1
end
let mid = 0
let low = 0
let high = 0
let bottom = 0
let top = 0
let j = 0
while j < points
  if abs(ctrl[j] - 0.325) < abs(ctrl[mid] - 0.325)
    let mid = j
  end
  if abs(ctrl[j] - 0.255) < abs(ctrl[low] - 0.255)
    let low = j
  end
  if abs(ctrl[j] - 0.395) < abs(ctrl[high] - 0.395)
    let high = j
  end
  if abs(ctrl[j] - 0.22) < abs(ctrl[bottom] - 0.22)
    let bottom = j
  end
  if abs(ctrl[j] - 0.43) < abs(ctrl[top] - 0.43)
    let top = j
  end
  let j = j + 1
end
let buffer_gain = gain[mid]
let buffer_gain_low = gain[low]
let buffer_gain_high = gain[high]
let buffer_gain_bottom = gain[bottom]
let buffer_gain_top = gain[top]
let buffer_offset_mv = (level[mid] - ctrl[mid])*1000
let current_ua = i(vblock)[3*mid+1]*1e6
let ibprop_ua = i(vibprop)[3*mid+1]*1e6
let current_total_ua = current_ua + ibprop_ua
echo "buffer_gain = $&buffer_gain"
echo "buffer_gain_low = $&buffer_gain_low"
echo "buffer_gain_high = $&buffer_gain_high"
echo "buffer_gain_bottom = $&buffer_gain_bottom"
echo "buffer_gain_top = $&buffer_gain_top"
echo "buffer_offset_mv = $&buffer_offset_mv"

* extremes of the gain over the lock window, 0.22 to 0.43 V
let buffer_gain_min = buffer_gain
let buffer_gain_max = buffer_gain
let j = bottom
while j < top + 1
  if gain[j] < buffer_gain_min
    let buffer_gain_min = gain[j]
  end
  if gain[j] > buffer_gain_max
    let buffer_gain_max = gain[j]
  end
  let j = j + 1
end
echo "buffer_gain_min = $&buffer_gain_min"
echo "buffer_gain_max = $&buffer_gain_max"

* output range: walk out from 0.325 V while the gain stays within 2%
let j = mid
while j > 0
  if abs(gain[j-1]/buffer_gain - 1) > 0.02
    break
  end
  let j = j - 1
end
let out_low_v = level[j]
let j = mid
while j < points - 1
  if abs(gain[j+1]/buffer_gain - 1) > 0.02
    break
  end
  let j = j + 1
end
let out_high_v = level[j]
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "current_ua = $&current_ua"
echo "ibprop_ua = $&ibprop_ua"
echo "current_total_ua = $&current_total_ua"

* loop gain at 1 kHz from the source inside the loop, with XP on VCMR
alterparam xp0 = 0.36
reset
alter @v.xdut.vloop[acmag] = 1
alter vctrl dc = 0.22
ac lin 1 1k 1k
let loop_gain_bottom = -real(v(xdut.out)/v(xdut.feedback))
echo "loop_gain_bottom = $&loop_gain_bottom"
alter vctrl dc = 0.325
ac lin 1 1k 1k
let loop_gain = -real(v(xdut.out)/v(xdut.feedback))
echo "loop_gain = $&loop_gain"
alter vctrl dc = 0.43
ac lin 1 1k 1k
let loop_gain_top = -real(v(xdut.out)/v(xdut.feedback))
echo "loop_gain_top = $&loop_gain_top"
alter vctrl dc = 0.325
alterparam xp0 = 0.35

* PRESET high: gain to XP, and VPROP against VCTRL with XP 20 mV off VCMR
alterparam preset_on = 1
reset
dc Vxp 0.33 0.37 0.04 Vctrl 0.22 0.431 0.105
let preset_gain = (v(vprop)[3] - v(vprop)[2])/(2*dstep)
let preset_offset_uv_bottom = (v(vprop)[1] - v(vctrl)[1])*1e6
let preset_offset_uv_middle = (v(vprop)[3] - v(vctrl)[3])*1e6
let preset_offset_uv_top = (v(vprop)[5] - v(vctrl)[5])*1e6
echo "preset_gain = $&preset_gain"
echo "preset_offset_uv_bottom = $&preset_offset_uv_bottom"
echo "preset_offset_uv_middle = $&preset_offset_uv_middle"
echo "preset_offset_uv_top = $&preset_offset_uv_top"

* release of PRESET with XP held 20 mV above and below VCMR, the slower of the two, 83 and 20 fins
* The step is VPROP's move from VCTRL, which sits where the short left it.
alterparam tstep = 10n
foreach fins 83 20
  alterparam nleg = $fins
  set worst = 0
  foreach centre 0.38 0.34
    alterparam xp0 = $centre
    reset
    tran 1p 3n
    let half = v(vdd)[0]/2
    meas tran start find v(vprop) at=0.99n
    meas tran final find v(vprop) at=2.99n
    meas tran falling when v(preset)=$&half fall=1
    let band = 0.02*abs(final - start)
    let error = abs(v(vprop) - final)
    meas tran last when error=band cross=last from=1n to=2.99n
    let settle = (last - falling)*1e12
    if settle > $worst
      set worst = "$&settle"
    end
  end
  echo "settle_preset_ps_$fins = $worst"
end
alterparam preset_on = 0
alterparam xp0 = 0.35
alterparam tstep = 1n

* settling of the 20 mV step, 83 and 20 fins
foreach fins 83 20
  alterparam nleg = $fins
  reset
  tran 1p 4n
  meas tran before find v(vprop) at=0.99n
  meas tran after find v(vprop) at=3.99n
  meas tran crossing when v(xp)=0.35 rise=1
  let band = 0.02*abs(after - before)
  let error = abs(v(vprop) - after)
  meas tran last when error=band cross=last from=1n to=3.99n
  let settle = (last - crossing)*1e12
  echo "settle_ps_$fins = $&settle"
end
.endc

.end
