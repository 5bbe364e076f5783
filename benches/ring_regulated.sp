SISAL ring with the split control leg on a regulated drain, bands and gains at the lock points

.include ../spice/buffer.sp
.include ../spice/prescaler.sp

* Banded ring with the split slvt leg on a regulated drain, not yet in the design
.subckt ring_regulated VDD VSS EN VCTRL VPROP VREG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAND4 BAND3 BAND2 BAND1 BAND0 OUT

* enable stage
Np1 n1 n3 vp VDD pmos_rvt l=40n nfin=64 $ pull-up of the stage, stronger than its legs
Np1e n1 EN VDD VDD pmos_rvt l=20n nfin=2 $ holds the stage high while disabled
Nn1 n1 n3 s1 VSS nmos_rvt l=40n nfin=128 $ stacked, twice the stage width
Nn1e s1 EN vg VSS nmos_rvt l=40n nfin=128 $ stacked, twice the stage width

* delay stages
Np2 n2 n1 vp VDD pmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Nn2 n2 n1 vg VSS nmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Np3 n3 n2 vp VDD pmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Nn3 n3 n2 vg VSS nmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate

* ground legs
* Every ground leg drains into rd, which the amplifier holds at VREG through the cascode, so each
* leg works as a conductance at a fixed drain voltage and the ring's current is the sum of them.
Nnon rd VDD VSS VSS nmos_rvt l=40n nfin=16 $ sets band 0 and holds each band's span near 1.3:1 at the top
Nnfix rd VPROP VSS VSS nmos_slvt l=200n nfin=20 $ fixed 20 of the 83 fins, always on VPROP; 200 nm bends least at 40 mV
Nnu0 rd gu0 VSS VSS nmos_slvt l=200n nfin=1 $ binary trim unit of the leg
Nnu1 rd gu1 VSS VSS nmos_slvt l=200n nfin=2 $ binary trim unit of the leg
Nnu2 rd gu2 VSS VSS nmos_slvt l=200n nfin=4 $ binary trim unit of the leg
Nnu3 rd gu3 VSS VSS nmos_slvt l=200n nfin=8 $ binary trim unit of the leg
Nnu4 rd gu4 VSS VSS nmos_slvt l=200n nfin=16 $ binary trim unit of the leg
Nnu5 rd gu5 VSS VSS nmos_slvt l=200n nfin=32 $ binary trim unit of the leg
Nnb0 rd BAND0 VSS VSS nmos_rvt l=40n nfin=1 $ binary band weight, one fin a step
Nnb1 rd BAND1 VSS VSS nmos_rvt l=40n nfin=2 $ binary band weight, one fin a step
Nnb2 rd BAND2 VSS VSS nmos_rvt l=40n nfin=4 $ binary band weight, one fin a step
Nnb3 rd BAND3 VSS VSS nmos_rvt l=40n nfin=8 $ binary band weight, one fin a step
Nnb4 rd BAND4 VSS VSS nmos_rvt l=40n nfin=16 $ binary band weight, one fin a step

* drain regulation
* The amplifier's inputs sit at 40 mV, and its output must follow the cascode's gate over the
* bands and corners. The high-threshold pair lifts the tail so that the pair stays saturated
* with the output near 0.35 V, and the lvt cascode keeps its gate high enough at band 0 that the
* loads stay saturated too. Without the amplifier the cascode alone lets rd fall by about half
* of a proportional step for a nanosecond.
Ncas vg gcas rd VSS nmos_lvt l=20n nfin=512 $ weak inversion at the top band's current, lvt to lift its gate
Nat tail VSS VDD VDD pmos_rvt l=80n nfin=4 $ tail from its gate at VSS, sized for about 1 ns to settle at ss
Naa gcas rd tail VDD pmos_sram l=80n nfin=16 $ senses rd, high threshold for the tail's headroom
Nab ab VREG tail VDD pmos_sram l=80n nfin=16 $ matches Naa
Nla gcas ab VSS VSS nmos_slvt l=160n nfin=24 $ mirror load, wide so that it stays saturated down to band 0
Nlb ab ab VSS VSS nmos_slvt l=160n nfin=24 $ matches Nla
Crd rd VSS 50f $ holds rd against the stages' current pulses

* trim steering
* A set bit puts its unit's gate on VPROP, a clear one on VCTRL.
Ntpn0 gu0 TRIM0 VPROP VSS nmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntpp0 gu0 trimb0 VPROP VDD pmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntcn0 gu0 trimb0 VCTRL VSS nmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntcp0 gu0 TRIM0 VCTRL VDD pmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntpn1 gu1 TRIM1 VPROP VSS nmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntpp1 gu1 trimb1 VPROP VDD pmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntcn1 gu1 trimb1 VCTRL VSS nmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntcp1 gu1 TRIM1 VCTRL VDD pmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntpn2 gu2 TRIM2 VPROP VSS nmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntpp2 gu2 trimb2 VPROP VDD pmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntcn2 gu2 trimb2 VCTRL VSS nmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntcp2 gu2 TRIM2 VCTRL VDD pmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntpn3 gu3 TRIM3 VPROP VSS nmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntpp3 gu3 trimb3 VPROP VDD pmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntcn3 gu3 trimb3 VCTRL VSS nmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntcp3 gu3 TRIM3 VCTRL VDD pmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntpn4 gu4 TRIM4 VPROP VSS nmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntpp4 gu4 trimb4 VPROP VDD pmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntcn4 gu4 trimb4 VCTRL VSS nmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntcp4 gu4 TRIM4 VCTRL VDD pmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntpn5 gu5 TRIM5 VPROP VSS nmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntpp5 gu5 trimb5 VPROP VDD pmos_slvt l=20n nfin=1 $ passes VPROP, static gate
Ntcn5 gu5 trimb5 VCTRL VSS nmos_slvt l=20n nfin=1 $ passes VCTRL, static gate
Ntcp5 gu5 TRIM5 VCTRL VDD pmos_slvt l=20n nfin=1 $ passes VCTRL, static gate

* trim inverters
Npt0 trimb0 TRIM0 VDD VDD pmos_rvt l=20n nfin=1 $ static, drives the steering gates
Nnt0 trimb0 TRIM0 VSS VSS nmos_rvt l=20n nfin=1 $ static, drives the steering gates
Npt1 trimb1 TRIM1 VDD VDD pmos_rvt l=20n nfin=1 $ static, drives the steering gates
Nnt1 trimb1 TRIM1 VSS VSS nmos_rvt l=20n nfin=1 $ static, drives the steering gates
Npt2 trimb2 TRIM2 VDD VDD pmos_rvt l=20n nfin=1 $ static, drives the steering gates
Nnt2 trimb2 TRIM2 VSS VSS nmos_rvt l=20n nfin=1 $ static, drives the steering gates
Npt3 trimb3 TRIM3 VDD VDD pmos_rvt l=20n nfin=1 $ static, drives the steering gates
Nnt3 trimb3 TRIM3 VSS VSS nmos_rvt l=20n nfin=1 $ static, drives the steering gates
Npt4 trimb4 TRIM4 VDD VDD pmos_rvt l=20n nfin=1 $ static, drives the steering gates
Nnt4 trimb4 TRIM4 VSS VSS nmos_rvt l=20n nfin=1 $ static, drives the steering gates
Npt5 trimb5 TRIM5 VDD VDD pmos_rvt l=20n nfin=1 $ static, drives the steering gates
Nnt5 trimb5 TRIM5 VSS VSS nmos_rvt l=20n nfin=1 $ static, drives the steering gates

* supply legs
Npon vp VSS VDD VDD pmos_rvt l=40n nfin=60 $ three times the ground side's weights, so the ground legs set the rate
Npb0 vp bandb0 VDD VDD pmos_rvt l=40n nfin=3 $ binary band weight, three fins a step
Npb1 vp bandb1 VDD VDD pmos_rvt l=40n nfin=6 $ binary band weight, three fins a step
Npb2 vp bandb2 VDD VDD pmos_rvt l=40n nfin=12 $ binary band weight, three fins a step
Npb3 vp bandb3 VDD VDD pmos_rvt l=40n nfin=24 $ binary band weight, three fins a step
Npb4 vp bandb4 VDD VDD pmos_rvt l=40n nfin=48 $ binary band weight, three fins a step

* band inverters
Npi0 bandb0 BAND0 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni0 bandb0 BAND0 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Npi1 bandb1 BAND1 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni1 bandb1 BAND1 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Npi2 bandb2 BAND2 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni2 bandb2 BAND2 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Npi3 bandb3 BAND3 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni3 bandb3 BAND3 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Npi4 bandb4 BAND4 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni4 bandb4 BAND4 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors

* band varactors
* A set bit grounds the varactor's channel through its inverter, which turns the load off.
Nv10 bandb0 n1 bandb0 VDD pmos_rvt l=80n nfin=11 $ binary band load, long for a high on/off ratio
Nv11 bandb1 n1 bandb1 VDD pmos_rvt l=80n nfin=22 $ binary band load, long for a high on/off ratio
Nv12 bandb2 n1 bandb2 VDD pmos_rvt l=80n nfin=44 $ binary band load, long for a high on/off ratio
Nv13 bandb3 n1 bandb3 VDD pmos_rvt l=80n nfin=88 $ binary band load, long for a high on/off ratio
Nv14 bandb4 n1 bandb4 VDD pmos_rvt l=80n nfin=176 $ binary band load, long for a high on/off ratio
Nv20 bandb0 n2 bandb0 VDD pmos_rvt l=80n nfin=11 $ binary band load, long for a high on/off ratio
Nv21 bandb1 n2 bandb1 VDD pmos_rvt l=80n nfin=22 $ binary band load, long for a high on/off ratio
Nv22 bandb2 n2 bandb2 VDD pmos_rvt l=80n nfin=44 $ binary band load, long for a high on/off ratio
Nv23 bandb3 n2 bandb3 VDD pmos_rvt l=80n nfin=88 $ binary band load, long for a high on/off ratio
Nv24 bandb4 n2 bandb4 VDD pmos_rvt l=80n nfin=176 $ binary band load, long for a high on/off ratio
Nv30 bandb0 n3 bandb0 VDD pmos_rvt l=80n nfin=11 $ binary band load, long for a high on/off ratio
Nv31 bandb1 n3 bandb1 VDD pmos_rvt l=80n nfin=22 $ binary band load, long for a high on/off ratio
Nv32 bandb2 n3 bandb2 VDD pmos_rvt l=80n nfin=44 $ binary band load, long for a high on/off ratio
Nv33 bandb3 n3 bandb3 VDD pmos_rvt l=80n nfin=88 $ binary band load, long for a high on/off ratio
Nv34 bandb4 n3 bandb4 VDD pmos_rvt l=80n nfin=176 $ binary band load, long for a high on/off ratio

* fixed load
Ncf1 VSS n1 VSS VSS nmos_rvt l=80n nfin=48 $ fixed load, sets the absolute range
Ncf2 VSS n2 VSS VSS nmos_rvt l=80n nfin=48 $ fixed load, sets the absolute range
Ncf3 VSS n3 VSS VSS nmos_rvt l=80n nfin=48 $ fixed load, sets the absolute range

* output
Npo OUT n3 VDD VDD pmos_rvt l=20n nfin=4 $ drives the buffer and prescaler inputs
Nno OUT n3 VSS VSS nmos_rvt l=20n nfin=4 $ drives the buffer and prescaler inputs

* wire load
Cwn1 n1 VSS {cwire}
Cwn2 n2 VSS {cwire}
Cwn3 n3 VSS {cwire}
Cws1 s1 VSS {cwire}
Cwvp vp VSS {cwire}
Cwvg vg VSS {cwire}
Cwrd rd VSS {cwire}
Cwgcas gcas VSS {cwire}
Cwtail tail VSS {cwire}
Cwab ab VSS {cwire}
Cwout OUT VSS {cwire}
Cwb0 bandb0 VSS {cwire}
Cwb1 bandb1 VSS {cwire}
Cwb2 bandb2 VSS {cwire}
Cwb3 bandb3 VSS {cwire}
Cwb4 bandb4 VSS {cwire}
Cwgu0 gu0 VSS {cwire}
Cwgu1 gu1 VSS {cwire}
Cwgu2 gu2 VSS {cwire}
Cwgu3 gu3 VSS {cwire}
Cwgu4 gu4 VSS {cwire}
Cwgu5 gu5 VSS {cwire}
Cwtrimb0 trimb0 VSS {cwire}
Cwtrimb1 trimb1 VSS {cwire}
Cwtrimb2 trimb2 VSS {cwire}
Cwtrimb3 trimb3 VSS {cwire}
Cwtrimb4 trimb4 VSS {cwire}
Cwtrimb5 trimb5 VSS {cwire}
.ends ring_regulated

* run settings, set from the control loop
* Each run has up to nine segments. c is VCTRL, p is VPROP, h is TRIM5 and l is TRIM4..TRIM0.
.param b4=0 b3=0 b2=0 b1=0 b0=0 seg=2n tstart=1.5n
.param c0=0.325 c1=0.325 c2=0.325 c3=0.325 c4=0.325 c5=0.325 c6=0.325 c7=0.325 c8=0.325
.param p0=0.325 p1=0.325 p2=0.325 p3=0.325 p4=0.325 p5=0.325 p6=0.325 p7=0.325 p8=0.325
.param h0=1 h1=1 h2=1 h3=1 h4=1 h5=1 h6=1 h7=1 h8=1
.param l0=0 l1=0 l2=0 l3=0 l4=0 l5=0 l6=0 l7=0 l8=0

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

Vt5 t5b 0 pwl(0 {vdd*(1-h0)} {tstart+1*seg} {vdd*(1-h0)} {tstart+1*seg+10p} {vdd*(1-h1)} {tstart+2*seg} {vdd*(1-h1)} {tstart+2*seg+10p} {vdd*(1-h2)} {tstart+3*seg} {vdd*(1-h2)} {tstart+3*seg+10p} {vdd*(1-h3)} {tstart+4*seg} {vdd*(1-h3)} {tstart+4*seg+10p} {vdd*(1-h4)} {tstart+5*seg} {vdd*(1-h4)} {tstart+5*seg+10p} {vdd*(1-h5)} {tstart+6*seg} {vdd*(1-h5)} {tstart+6*seg+10p} {vdd*(1-h6)} {tstart+7*seg} {vdd*(1-h6)} {tstart+7*seg+10p} {vdd*(1-h7)} {tstart+8*seg} {vdd*(1-h7)} {tstart+8*seg+10p} {vdd*(1-h8)})
Vtl tlb 0 pwl(0 {vdd*(1-l0)} {tstart+1*seg} {vdd*(1-l0)} {tstart+1*seg+10p} {vdd*(1-l1)} {tstart+2*seg} {vdd*(1-l1)} {tstart+2*seg+10p} {vdd*(1-l2)} {tstart+3*seg} {vdd*(1-l2)} {tstart+3*seg+10p} {vdd*(1-l3)} {tstart+4*seg} {vdd*(1-l3)} {tstart+4*seg+10p} {vdd*(1-l4)} {tstart+5*seg} {vdd*(1-l4)} {tstart+5*seg+10p} {vdd*(1-l5)} {tstart+6*seg} {vdd*(1-l5)} {tstart+6*seg+10p} {vdd*(1-l6)} {tstart+7*seg} {vdd*(1-l6)} {tstart+7*seg+10p} {vdd*(1-l7)} {tstart+8*seg} {vdd*(1-l7)} {tstart+8*seg+10p} {vdd*(1-l8)})
Xt5 vdd 0 t5b trim5 bench_inverter
Xtl vdd 0 tlb trimlow bench_inverter

* control voltages
* VPROP comes from an ideal source here, so the proportional gain is read without the network
Vctrl vctrl 0 pwl(0 {c0} {tstart+1*seg} {c0} {tstart+1*seg+10p} {c1} {tstart+2*seg} {c1} {tstart+2*seg+10p} {c2} {tstart+3*seg} {c2} {tstart+3*seg+10p} {c3} {tstart+4*seg} {c3} {tstart+4*seg+10p} {c4} {tstart+5*seg} {c4} {tstart+5*seg+10p} {c5} {tstart+6*seg} {c5} {tstart+6*seg+10p} {c6} {tstart+7*seg} {c6} {tstart+7*seg+10p} {c7} {tstart+8*seg} {c7} {tstart+8*seg+10p} {c8})
* VREG from a source until the bias block gives it
Vreg vreg 0 0.04
Vprop vprop 0 pwl(0 {p0} {tstart+1*seg} {p0} {tstart+1*seg+10p} {p1} {tstart+2*seg} {p1} {tstart+2*seg+10p} {p2} {tstart+3*seg} {p2} {tstart+3*seg+10p} {p3} {tstart+4*seg} {p3} {tstart+4*seg+10p} {p4} {tstart+5*seg} {p4} {tstart+5*seg+10p} {p5} {tstart+6*seg} {p5} {tstart+6*seg+10p} {p6} {tstart+7*seg} {p6} {tstart+7*seg+10p} {p7} {tstart+8*seg} {p7} {tstart+8*seg+10p} {p8})

* device under test and its loads
Xring vdd 0 en vctrl vprop vreg trim5 trimlow trimlow trimlow trimlow trimlow band4 band3 band2 band1 band0 clk ring_regulated
Xbuffer vdd 0 clk clkout buffer
Cload clkout 0 {50f*cscale}
Xprescaler vdd 0 clk low divout prescaler
Cdiv divout 0 {cwire}

.option method=trap rshunt=1e12 klu
.tran 2p 10n uic

.control
set noaskquit
let settle = 0.35e-9
let settle_lock = 1e-9
let start = 1.5e-9
compose volts values 0.2 0.22 0.325 0.43 0.45
let fa = vector(32)
let fb = vector(32)
let fc = vector(32)
let fd = vector(32)
let fe = vector(32)
let fx = vector(32)

* every band at five points of the window, VPROP on VCTRL, TRIM 32
alterparam c0 = 0.2
alterparam c1 = 0.22
alterparam c2 = 0.325
alterparam c3 = 0.43
alterparam c4 = 0.45
alterparam c5 = 0.24
alterparam p0 = 0.2
alterparam p1 = 0.22
alterparam p2 = 0.325
alterparam p3 = 0.43
alterparam p4 = 0.45
alterparam p5 = 0.24
* The segment follows the slow corner's lowest curve with a cycle to spare, or the band below's
* lowest frequency where that is higher. The time step gives 55 steps a cycle at 1.1 of the band
* below's highest frequency, within 1.5 to 2.5 ps.
let code = 0
while code < 32
  let fbound = 1.3e9*exp(code*ln(1.037))
  let stepv = 2.5e-12
  if code > 0
    if 1e9*fa[code-1] > fbound
      let fbound = 1e9*fa[code-1]
    end
    let stepv = 1/(60e9*fe[code-1])
    if stepv < 1.5e-12
      let stepv = 1.5e-12
    end
    if stepv > 2.5e-12
      let stepv = 2.5e-12
    end
  end
  let segv = settle + 5.3/fbound + 0.77e-12
  let stopv = start + 6*segv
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
  reset
  save vdd clk
  tran $&stepv $&stopv 0 $&stepv uic
  let vth = 0.5*v(vdd)[length(v(vdd))-1]
  let freq = vector(6)
  let i = 0
  while i < 6
    let td = start + i*segv + settle
    meas tran t1 when v(clk)=$&vth rise=1 td=$&td
    meas tran t2 when v(clk)=$&vth rise=5 td=$&td
    if t2 gt td - settle + segv
      echo "Error: band $&code: a count ran past its segment"
    end
    let freq[i] = 4e-9/(t2 - t1)
    let i = i + 1
  end
  let fa[code] = freq[0]
  let fb[code] = freq[1]
  let fc[code] = freq[2]
  let fd[code] = freq[3]
  let fe[code] = freq[4]
  let fx[code] = freq[5]
  echo band $&code $&freq
  destroy $curplot
  let code = code + 1
end

* range and overlap over the window and between the presets
let overlap_wide = 100
let overlap_presets = 100
let k = 0
while k < 31
  let span = fe[k] - fa[k]
  if fe[k+1] - fa[k+1] > span
    let span = fe[k+1] - fa[k+1]
  end
  let share = 100*(fe[k] - fa[k+1])/span
  if share < overlap_wide
    let overlap_wide = share
  end
  let span = fd[k] - fb[k]
  if fd[k+1] - fb[k+1] > span
    let span = fd[k+1] - fb[k+1]
  end
  let share = 100*(fd[k] - fb[k+1])/span
  if share < overlap_presets
    let overlap_presets = share
  end
  let k = k + 1
end
let f_low_ghz = fa[0]
let f_low_presets_ghz = fb[0]
let f_band0_mid_ghz = fc[0]
let f_high_presets_ghz = fd[31]
let f_high_ghz = fe[31]
echo f_low_ghz = $&f_low_ghz
echo f_low_presets_ghz = $&f_low_presets_ghz
echo f_band0_mid_ghz = $&f_band0_mid_ghz
echo f_high_presets_ghz = $&f_high_presets_ghz
echo f_high_ghz = $&f_high_ghz
echo overlap_pct = $&overlap_wide
echo overlap_presets_pct = $&overlap_presets

* bands in use: middle frequency within 6% of some N times 250 MHz
let n = 12
while n < 25
  let target = 0.25*n
  echo -n "bands for N = $&n:"
  let k = 0
  while k < 32
    if abs(fc[k]/target - 1) <= 0.06
      echo -n " $&k"
    end
    let k = k + 1
  end
  echo
  let n = n + 1
end

* gains at each N's lock point, in the band nearest at the middle of the window
* Segments: the lock point, VCTRL and VPROP 20 mV down and up, then VPROP alone 20 mV down and
* up at TRIM 32, 0 and 63.
let dv = 0.02
let ratio_lo = vector(6)
let ratio_hi = vector(6)
let r = 0
while r < 6
  let ratio_lo[r] = 100
  let ratio_hi[r] = -100
  let r = r + 1
end
echo "N band vlock_v f_lock_ghz local_ghz_per_v prop32_over_local prop0_over_local prop63_over_local local_over_chord_raised local_over_chord_presets"
let n = 12
while n < 25
  let target = 0.25*n
  let best = 0
  let k = 1
  while k < 32
    if abs(fc[k] - target) < abs(fc[best] - target)
      let best = k
    end
    let k = k + 1
  end
  let curve = vector(5)
  let curve[0] = fa[best]
  let curve[1] = fb[best]
  let curve[2] = fc[best]
  let curve[3] = fd[best]
  let curve[4] = fe[best]
  let vlock = 0.2
  if target > curve[0]
    let vlock = 0.45
  end
  let j = 0
  while j < 4
    if (target >= curve[j]) and (target < curve[j+1])
      let vlock = volts[j] + (volts[j+1] - volts[j])*(target - curve[j])/(curve[j+1] - curve[j])
    end
    let j = j + 1
  end
  if vlock < 0.2 + dv
    let vlock = 0.2 + dv
  end
  if vlock > 0.45 - dv
    let vlock = 0.45 - dv
  end
  let vdown = vlock - dv
  let vup = vlock + dv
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
  alterparam c0 = $&vlock
  alterparam c1 = $&vdown
  alterparam c2 = $&vup
  alterparam c3 = $&vlock
  alterparam c4 = $&vlock
  alterparam c5 = $&vlock
  alterparam c6 = $&vlock
  alterparam c7 = $&vlock
  alterparam c8 = $&vlock
  alterparam p0 = $&vlock
  alterparam p1 = $&vdown
  alterparam p2 = $&vup
  alterparam p3 = $&vdown
  alterparam p4 = $&vup
  alterparam p5 = $&vdown
  alterparam p6 = $&vup
  alterparam p7 = $&vdown
  alterparam p8 = $&vup
  alterparam h5 = 0
  alterparam h6 = 0
  alterparam l7 = 1
  alterparam l8 = 1
  let segv = settle_lock + 13.2/(0.95e9*target) + 0.77e-12
  let stopv = start + 9*segv
  let stepv = 1/(55e9*target)
  if stepv > 2e-12
    let stepv = 2e-12
  end
  alterparam seg = $&segv
  reset
  save vdd clk
  tran $&stepv $&stopv 0 $&stepv uic
  let vth = 0.5*v(vdd)[length(v(vdd))-1]
  let freq = vector(9)
  let i = 0
  while i < 9
    let td = start + i*segv + settle_lock
    meas tran t1 when v(clk)=$&vth rise=1 td=$&td
    meas tran t2 when v(clk)=$&vth rise=13 td=$&td
    if t2 gt td - settle_lock + segv
      echo "Error: N $&n: a count ran past its segment"
    end
    let freq[i] = 12e-9/(t2 - t1)
    let i = i + 1
  end
  let local = (freq[2] - freq[1])/(2*dv)
  let ratios = vector(6)
  let ratios[0] = (freq[4] - freq[3])/(2*dv)/local
  let ratios[1] = (freq[6] - freq[5])/(2*dv)/local
  let ratios[2] = (freq[8] - freq[7])/(2*dv)/local
  let ratios[3] = local/((fd[best] - fx[best])/0.19)
  let ratios[4] = local/((fd[best] - fb[best])/0.21)
  let ratios[5] = local
  let r = 0
  while r < 6
    if ratios[r] < ratio_lo[r]
      let ratio_lo[r] = ratios[r]
    end
    if ratios[r] > ratio_hi[r]
      let ratio_hi[r] = ratios[r]
    end
    let r = r + 1
  end
  let flock = freq[0]
  let r0 = ratios[0]
  let r1 = ratios[1]
  let r2 = ratios[2]
  let r3 = ratios[3]
  let r4 = ratios[4]
  echo $&n $&best $&vlock $&flock $&local $&r0 $&r1 $&r2 $&r3 $&r4
  destroy $curplot
  let n = n + 1
end

let prop_over_local_min = ratio_lo[0]
let prop_over_local_max = ratio_hi[0]
let prop0_over_local_min = ratio_lo[1]
let prop0_over_local_max = ratio_hi[1]
let prop63_over_local_min = ratio_lo[2]
let prop63_over_local_max = ratio_hi[2]
let local_over_chord_raised_min = ratio_lo[3]
let local_over_chord_raised_max = ratio_hi[3]
let local_over_chord_presets_min = ratio_lo[4]
let local_over_chord_presets_max = ratio_hi[4]
echo prop_over_local_min = $&prop_over_local_min
echo prop_over_local_max = $&prop_over_local_max
echo prop0_over_local_min = $&prop0_over_local_min
echo prop0_over_local_max = $&prop0_over_local_max
echo prop63_over_local_min = $&prop63_over_local_min
echo prop63_over_local_max = $&prop63_over_local_max
echo local_over_chord_raised_min = $&local_over_chord_raised_min
echo local_over_chord_raised_max = $&local_over_chord_raised_max
echo local_over_chord_presets_min = $&local_over_chord_presets_min
echo local_over_chord_presets_max = $&local_over_chord_presets_max
rusage time
.endc

.end
