SISAL ring tuning bench

.include ../spice/ring.sp
.include ../spice/prop.sp
.include ../spice/buffer.sp
.include ../spice/prescaler.sp

* run settings, set from the control loop
.param b4=0 b3=0 b2=0 b1=0 b0=0 t5=1 tlow=0 seg=2n pmode=0 vmode=0 hold=0
.param tstart=0.5n

* code drivers
.subckt bench_inverter VDD VSS IN OUT
Np OUT IN VDD VDD pmos_rvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_rvt l=20n nfin=2
.ends bench_inverter

* supply ramp, so the run starts from a defined state
Vdd vdd 0 pwl(0 0 100p {vdd})

Ven enb 0 pwl(0 {vdd} 200p {vdd} 220p 0)
Xen vdd 0 enb en bench_inverter
Vlow high 0 {vdd}
Xlow vdd 0 high low bench_inverter

Vb4 b4b 0 {vdd*(1-b4)}
Vb3 b3b 0 {vdd*(1-b3)}
Vb2 b2b 0 {vdd*(1-b2)}
Vb1 b1b 0 {vdd*(1-b1)}
Vb0 b0b 0 {vdd*(1-b0)}
Xb4 vdd 0 b4b band4 bench_inverter
Xb3 vdd 0 b3b band3 bench_inverter
Xb2 vdd 0 b2b band2 bench_inverter
Xb1 vdd 0 b1b band1 bench_inverter
Xb0 vdd 0 b0b band0 bench_inverter

Vt5 t5b 0 {vdd*(1-t5)}
Vtl tlb 0 {vdd*(1-tlow)}
Xt5 vdd 0 t5b trim5 bench_inverter
Xtl vdd 0 tlb trimlow bench_inverter
Vhold holdb 0 {vdd*(1-hold)}
Xhold vdd 0 holdb preset bench_inverter

* control voltages: three segments of VCTRL; XP stepped at mid window; or VCTRL stepped over
* 85 mV about the middle, for the ring's local gain where the loop locks
Vctrl vctrl 0 pwl(0 {0.2+0.125*pmode-0.0425*vmode} {tstart+seg} {0.2+0.125*pmode-0.0425*vmode} {tstart+seg+10p} {0.325+0.0425*vmode} {tstart+2*seg} {0.325+0.0425*vmode} {tstart+2*seg+10p} {0.45-0.125*pmode})
Vcmr vcmr 0 0.35
Vxp xp 0 pwl(0 {0.35-0.05*pmode*(1-vmode)} {tstart+seg} {0.35-0.05*pmode*(1-vmode)} {tstart+seg+10p} {0.35+0.05*pmode*(1-vmode)})
Ibprop 0 ibprop 10u

* device under test and its loads
Xring vdd 0 en vctrl iprop band4 band3 band2 band1 band0 clk ring
Xprop vdd 0 xp vcmr preset trim5 trimlow trimlow trimlow trimlow trimlow ibprop iprop prop
Xbuffer vdd 0 clk clkout buffer
Cload clkout 0 {50f*cscale}
Xprescaler vdd 0 clk low divout prescaler
Cdiv divout 0 {cwire}

.option method=trap rshunt=1e12 klu
.tran 2p 10n uic

.control
set noaskquit
let flow = vector(32)
let fmid = vector(32)
let fhigh = vector(32)
let settle = 0.35e-9
let start = 0.5e-9

* every band, three VCTRL segments a run
* Segment length follows the slow corner's curve (1.6 GHz, 3.7% a band) with a cycle to spare, since a missed crossing voids the run.
* From band 1 on, the band below's lowest frequency sets the segment where it is higher, and
* the maximum step gives 50 steps a cycle at 1.1 of that band's highest frequency, from 2 to 3 ps
* (3 ps in band 0).
* At ff, steps over 3 ps stall Newton at the EN inverter.
* The odd 0.77 ps keeps the VCTRL edges off the 2 ps output grid, where ngspice can stall on a near-coincident breakpoint.
let code = 0
while code < 32
  let fbound = 1.6e9*exp(code*ln(1.037))
  let stepv = 3e-12
  if code > 0
    if 1e9*flow[code-1] > fbound
      let fbound = 1e9*flow[code-1]
    end
    let stepv = 1/(55e9*fhigh[code-1])
    if stepv < 2e-12
      let stepv = 2e-12
    end
    if stepv > 3e-12
      let stepv = 3e-12
    end
  end
  let segv = settle + 4.2/fbound + 0.77e-12
  let stopv = start + 3*segv
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  alterparam seg = $&segv
  alterparam pmode = 0
  reset
  save vdd clk
  tran $&stepv $&stopv 0 $&stepv uic
  let vth = 0.5*v(vdd)[length(v(vdd))-1]
  let tda = start + settle
  let tdb = start + segv + settle
  let tdc = start + 2*segv + settle
  meas tran ta1 when v(clk)=$&vth rise=1 td=$&tda
  meas tran ta2 when v(clk)=$&vth rise=4 td=$&tda
  meas tran tb1 when v(clk)=$&vth rise=1 td=$&tdb
  meas tran tb2 when v(clk)=$&vth rise=4 td=$&tdb
  meas tran tc1 when v(clk)=$&vth rise=1 td=$&tdc
  meas tran tc2 when v(clk)=$&vth rise=4 td=$&tdc
  if (ta2 gt tdb - settle) or (tb2 gt tdc - settle) or (tc2 gt stopv)
    echo "Error: band $&code: a count ran past its segment"
  end
  let flow[code] = 3e-9/(ta2 - ta1)
  let fmid[code] = 3e-9/(tb2 - tb1)
  let fhigh[code] = 3e-9/(tc2 - tc1)
  let fa = flow[code]
  let fb = fmid[code]
  let fc = fhigh[code]
  echo band $&code $&fa $&fb $&fc
  destroy $curplot
  let code = code + 1
end

* range, overlap and steps
let f_low_ghz = flow[0]
let f_high_ghz = fhigh[31]
let overlap = 100
let worst = 0
let best = 0
let bestdist = 100
let k = 0
while k < 31
  let spanlower = fhigh[k] - flow[k]
  let spanupper = fhigh[k+1] - flow[k+1]
  let span = spanlower
  if spanupper > spanlower
    let span = spanupper
  end
  let share = 100*(fhigh[k] - flow[k+1])/span
  if fmid[k+1] <= fmid[k]
    let share = -100
  end
  if share < overlap
    let overlap = share
  end
  let gap = 100*(fmid[k+1] - fmid[k])/fmid[k]
  if gap > worst
    let worst = gap
  end
  let k = k + 1
end

* band nearest 6 GHz and its gain
let k = 0
while k < 32
  let dist = abs(fmid[k] - 6)
  if dist < bestdist
    let bestdist = dist
    let best = k
  end
  let k = k + 1
end
let kvco = (fhigh[best] - flow[best])/0.25

* proportional gain at that band: TRIM 32, 63 and 0, TRIM 32 with PRESET high, and the ring's
* own gain to VCTRL about the middle of the window
let bit4 = floor(best/16)
let bit3 = floor(best/8) - 2*floor(best/16)
let bit2 = floor(best/4) - 2*floor(best/8)
let bit1 = floor(best/2) - 2*floor(best/4)
let bit0 = best - 2*floor(best/2)
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
* XP moves this band by a few per cent at most, so 0.95 of its middle frequency bounds the counts
let segv = settle + 10/(0.95e9*fmid[best]) + 0.77e-12
alterparam seg = $&segv
alterparam pmode = 1
let stopv = start + 2*segv
let wait = 0
let gains = vector(5)
let tsethigh = vector(5)
let tsetlow = vector(5)
let tsethold = vector(5)
let tsetv = vector(5)
let steps = vector(5)
let tsethigh[0] = 1
let tsethigh[1] = 1
let tsethigh[2] = 0
let tsethigh[3] = 1
let tsethigh[4] = 1
let tsetlow[0] = 0
let tsetlow[1] = 1
let tsetlow[2] = 0
let tsetlow[3] = 0
let tsetlow[4] = 0
let tsethold[0] = 0
let tsethold[1] = 0
let tsethold[2] = 0
let tsethold[3] = 1
let tsethold[4] = 0
let tsetv[0] = 0
let tsetv[1] = 0
let tsetv[2] = 0
let tsetv[3] = 0
let tsetv[4] = 1
let steps[0] = 0.1
let steps[1] = 0.1
let steps[2] = 0.1
let steps[3] = 0.1
let steps[4] = 0.085
let pass = 0
while pass < 5
  let th = tsethigh[pass]
  let tl = tsetlow[pass]
  let tp = tsethold[pass]
  let tv = tsetv[pass]
  alterparam t5 = $&th
  alterparam tlow = $&tl
  alterparam hold = $&tp
  alterparam vmode = $&tv
  reset
  save vdd clk
  tran 3p $&stopv uic
  let vth = 0.5*v(vdd)[length(v(vdd))-1]
  let tda = start + settle
  let tdb = start + segv + settle + wait
  meas tran ta1 when v(clk)=$&vth rise=1 td=$&tda
  meas tran ta2 when v(clk)=$&vth rise=9 td=$&tda
  meas tran tb1 when v(clk)=$&vth rise=1 td=$&tdb
  meas tran tb2 when v(clk)=$&vth rise=9 td=$&tdb
  if (ta2 gt tdb - settle - wait) or (tb2 gt stopv)
    echo "Error: proportional pass $&pass: a count ran past its segment"
  end
  let stepsize = steps[pass]
  let gains[pass] = (8e-9/(tb2 - tb1) - 8e-9/(ta2 - ta1))/stepsize
  destroy $curplot
  let pass = pass + 1
end
let prop_gain = gains[0]
let trim_ratio = gains[1]/gains[2]
let preset_gain = gains[3]
let kvco_mid = gains[4]
let prop_over_kvco = prop_gain/kvco_mid
let mid_over_band = kvco_mid/kvco

echo f_low_ghz = $&f_low_ghz
echo f_high_ghz = $&f_high_ghz
echo overlap_pct = $&overlap
echo band_step_pct = $&worst
echo kvco_ghz_per_v = $&kvco
echo band_6g = $&best
echo prop_ghz_per_v = $&prop_gain
echo prop_trim_ratio = $&trim_ratio
echo preset_prop_ghz_per_v = $&preset_gain
echo kvco_mid_ghz_per_v = $&kvco_mid
echo prop_over_kvco = $&prop_over_kvco
echo kvco_mid_over_band = $&mid_over_band
.endc

.end
