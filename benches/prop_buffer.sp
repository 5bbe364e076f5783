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

* bias
Nbias IBPROP IBPROP VSS VSS nmos_rvt l=80n nfin=36 $ sinks the 10 uA, 0.28 uA a fin
Nsink1 s1 IBPROP VSS VSS nmos_rvt l=80n nfin=1 $ 0.28 uA into the first replica
Nsink2 s2 IBPROP VSS VSS nmos_rvt l=80n nfin=1 $ 0.28 uA into the second replica

* tail replicas
* A PMOS tail here gives about 0.3% more current per 10 mV of source-drain voltage, and the
* second tail's drain moves with VCTRL, which tilted the gain by about 2% over the output range.
* Each tail's gate is therefore set by a replica whose drain sits on a copy of its pair's source,
* and both tails carry the replica current wherever VCTRL lies, saturated or not.
Nrep1 r1 s1 VDD VDD pmos_rvt l=320n nfin=1 $ one twelfth of Ntail1, long rvt for a VSG that holds s1 well below Ncopy1's source
Ncopy1 s1 VCMR r1 VDD pmos_slvt l=40n nfin=2 $ one pair device at the pair's current density
Nrep2 r2 s2 VDD VDD pmos_rvt l=320n nfin=1 $ one twelfth of Ntail2, long rvt for a VSG that holds s2 well below Ncopy2's source
Ncopy2 s2 VCTRL r2 VDD pmos_slvt l=40n nfin=2 $ one pair device at the pair's current density

* tails
Ntail1 tail1 s1 VDD VDD pmos_rvt l=320n nfin=12 $ 3.3 uA, matches Ntail2
Ntail2 tail2 s2 VDD VDD pmos_rvt l=320n nfin=12 $ 3.3 uA, matches Ntail1

* input pairs
* Both pairs run in weak inversion at the same current, so their gm match whatever the common
* mode, and the gain is their ratio.
N1a da xin tail1 VDD pmos_slvt l=40n nfin=12 $ weak inversion, low VSG for the tail at VDD 0.665 V
N1b db VCMR tail1 VDD pmos_slvt l=40n nfin=12 $ matches N1a
N2a da VCTRL tail2 VDD pmos_slvt l=40n nfin=12 $ matches N1a
N2b db VPROP tail2 VDD pmos_slvt l=40n nfin=12 $ feedback input, matches N1a

* loads
* The cross-coupled pair cancels half of each diode's conductance, which doubles the current
* gain to the output and the loop gain with it.
Nloada da da VSS VSS nmos_lvt l=40n nfin=6 $ diode, 2.2 uA
Nloadb db db VSS VSS nmos_lvt l=40n nfin=6 $ diode, matches Nloada
Ncrossa da db VSS VSS nmos_lvt l=40n nfin=3 $ half of Nloada, well short of latching
Ncrossb db da VSS VSS nmos_lvt l=40n nfin=3 $ matches Ncrossa

* output mirrors
Nturn dc db VSS VSS nmos_lvt l=40n nfin=6 $ 1:1 with Nloadb
Nmirror dc dc VDD VDD pmos_rvt l=40n nfin=6 $ diode, rvt brings its VSG near Npull's drain voltage for a small offset
Npull VPROP dc VDD VDD pmos_rvt l=40n nfin=6 $ 1:1 with Nmirror
Nsink VPROP da VSS VSS nmos_lvt l=40n nfin=6 $ 1:1 with Nloada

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
.ends prop_buffer


.param xp0=0.35 xstep=0.02 tstep=1n nleg=83 preset_on=0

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

* 10 uA through a mirror like the bias block's
Iref vbp 0 10u
Nbiasd vbp vbp vdd vdd pmos_rvt l=80n nfin=8
Nbiaso ibpropsource vbp vdd vdd pmos_rvt l=80n nfin=8
Vibprop ibpropsource ibprop 0

* PRESET from an inverter
Vpreset presetin 0 {vdd*(1-preset_on)}
Xpreset vdd 0 presetin preset prop_bench_inverter

* the ring's split control leg, its drains on the virtual ground
Nleg ring vprop 0 0 nmos_slvt l=60n nfin={nleg}
Vring ring 0 0.12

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
  let j = j + 1
end
let buffer_gain = gain[mid]
let buffer_gain_low = gain[low]
let buffer_gain_high = gain[high]
let buffer_offset_mv = (level[mid] - ctrl[mid])*1000
let current_ua = i(vblock)[3*mid+1]*1e6
echo "buffer_gain = $&buffer_gain"
echo "buffer_gain_low = $&buffer_gain_low"
echo "buffer_gain_high = $&buffer_gain_high"
echo "buffer_offset_mv = $&buffer_offset_mv"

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

* PRESET high
alterparam preset_on = 1
reset
dc Vxp 0.33 0.37 0.04
let preset_gain = (v(vprop)[1] - v(vprop)[0])/(2*dstep)
echo "preset_gain = $&preset_gain"
alterparam preset_on = 0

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
