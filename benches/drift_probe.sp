SISAL ring drift probe: legs at their own current against legs held at the calibration's
* Analysis only. Ring A is the ring with ammeters in its legs' rails, and ring B is the same ring
* with each rail's legs replaced by an ideal source at ring A's current at tt, 0.70 V and 25 C, so
* that ring B drifts only through its stages' swing and loads.

.include ../spice/prop.sp
.include ../spice/buffer.sp
.include ../spice/prescaler.sp

* band 23 at 0.325 V; leg currents of ring A at tt, 0.70 V and 25 C (drift_probe bench, tt)
.param b4=1 b3=0 b2=1 b1=1 b0=1
.param ileg_n=388u ileg_p=348u

.subckt ring_measured VDD VSS EN VCTRL IPROP BAND4 BAND3 BAND2 BAND1 BAND0 OUT
* ammeters in the legs' rails
Vlegn lgnd VSS 0
Vlegp VDD lsup 0
* enable stage
Np1 n1 n3 vp VDD pmos_rvt l=40n nfin=64 $ pull-up of the stage, stronger than its legs
Np1e n1 EN VDD VDD pmos_rvt l=20n nfin=2 $ holds the stage high while disabled
Nn1 n1 n3 s1 VSS nmos_rvt l=40n nfin=128 $ stacked, twice the stage width
Nn1e s1 EN IPROP VSS nmos_rvt l=40n nfin=128 $ stacked, twice the stage width

* delay stages
Np2 n2 n1 vp VDD pmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Nn2 n2 n1 IPROP VSS nmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Np3 n3 n2 vp VDD pmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Nn3 n3 n2 IPROP VSS nmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate

* ground legs
Nnon IPROP VDD lgnd VSS nmos_rvt l=40n nfin=18 $ lowest band at the bottom of the range
Nnctl IPROP VCTRL lgnd VSS nmos_lvt l=40n nfin=64 $ about 10% span near 6 GHz, low threshold for the window
Nnb0 IPROP BAND0 lgnd VSS nmos_rvt l=40n nfin=1 $ binary band weight, one fin a step
Nnb1 IPROP BAND1 lgnd VSS nmos_rvt l=40n nfin=2 $ binary band weight, one fin a step
Nnb2 IPROP BAND2 lgnd VSS nmos_rvt l=40n nfin=4 $ binary band weight, one fin a step
Nnb3 IPROP BAND3 lgnd VSS nmos_rvt l=40n nfin=8 $ binary band weight, one fin a step
Nnb4 IPROP BAND4 lgnd VSS nmos_rvt l=40n nfin=16 $ binary band weight, one fin a step

* supply legs
Npon vp VSS lsup VDD pmos_rvt l=40n nfin=20 $ lowest band, matched to the ground side
Npb0 vp bandb0 lsup VDD pmos_rvt l=40n nfin=1 $ binary band weight, one fin a step
Npb1 vp bandb1 lsup VDD pmos_rvt l=40n nfin=2 $ binary band weight, one fin a step
Npb2 vp bandb2 lsup VDD pmos_rvt l=40n nfin=4 $ binary band weight, one fin a step
Npb3 vp bandb3 lsup VDD pmos_rvt l=40n nfin=8 $ binary band weight, one fin a step
Npb4 vp bandb4 lsup VDD pmos_rvt l=40n nfin=16 $ binary band weight, one fin a step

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
Nv10 bandb0 n1 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv11 bandb1 n1 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv12 bandb2 n1 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv13 bandb3 n1 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv14 bandb4 n1 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio
Nv20 bandb0 n2 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv21 bandb1 n2 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv22 bandb2 n2 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv23 bandb3 n2 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv24 bandb4 n2 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio
Nv30 bandb0 n3 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv31 bandb1 n3 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv32 bandb2 n3 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv33 bandb3 n3 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv34 bandb4 n3 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio

* fixed load
Ncf1 VSS n1 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range
Ncf2 VSS n2 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range
Ncf3 VSS n3 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range

* output
Npo OUT n3 VDD VDD pmos_rvt l=20n nfin=4 $ drives the buffer and prescaler inputs
Nno OUT n3 VSS VSS nmos_rvt l=20n nfin=4 $ drives the buffer and prescaler inputs

* wire load
Cwn1 n1 VSS {cwire}
Cwn2 n2 VSS {cwire}
Cwn3 n3 VSS {cwire}
Cws1 s1 VSS {cwire}
Cwvp vp VSS {cwire}
Cwiprop IPROP VSS {cwire}
Cwout OUT VSS {cwire}
Cwb0 bandb0 VSS {cwire}
Cwb1 bandb1 VSS {cwire}
Cwb2 bandb2 VSS {cwire}
Cwb3 bandb3 VSS {cwire}
Cwb4 bandb4 VSS {cwire}
.ends ring_measured

.subckt ring_fixed VDD VSS EN VCTRL IPROP BAND4 BAND3 BAND2 BAND1 BAND0 OUT
* enable stage
Np1 n1 n3 vp VDD pmos_rvt l=40n nfin=64 $ pull-up of the stage, stronger than its legs
Np1e n1 EN VDD VDD pmos_rvt l=20n nfin=2 $ holds the stage high while disabled
Nn1 n1 n3 s1 VSS nmos_rvt l=40n nfin=128 $ stacked, twice the stage width
Nn1e s1 EN IPROP VSS nmos_rvt l=40n nfin=128 $ stacked, twice the stage width

* delay stages
Np2 n2 n1 vp VDD pmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Nn2 n2 n1 IPROP VSS nmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Np3 n3 n2 vp VDD pmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Nn3 n3 n2 IPROP VSS nmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate

* ground legs held at their calibration current
Ilegn IPROP VSS {ileg_n}

* supply legs held at their calibration current
Ilegp VDD vp {ileg_p}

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
Nv10 bandb0 n1 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv11 bandb1 n1 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv12 bandb2 n1 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv13 bandb3 n1 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv14 bandb4 n1 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio
Nv20 bandb0 n2 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv21 bandb1 n2 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv22 bandb2 n2 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv23 bandb3 n2 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv24 bandb4 n2 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio
Nv30 bandb0 n3 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv31 bandb1 n3 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv32 bandb2 n3 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv33 bandb3 n3 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv34 bandb4 n3 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio

* fixed load
Ncf1 VSS n1 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range
Ncf2 VSS n2 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range
Ncf3 VSS n3 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range

* output
Npo OUT n3 VDD VDD pmos_rvt l=20n nfin=4 $ drives the buffer and prescaler inputs
Nno OUT n3 VSS VSS nmos_rvt l=20n nfin=4 $ drives the buffer and prescaler inputs

* wire load
Cwn1 n1 VSS {cwire}
Cwn2 n2 VSS {cwire}
Cwn3 n3 VSS {cwire}
Cws1 s1 VSS {cwire}
Cwvp vp VSS {cwire}
Cwiprop IPROP VSS {cwire}
Cwout OUT VSS {cwire}
Cwb0 bandb0 VSS {cwire}
Cwb1 bandb1 VSS {cwire}
Cwb2 bandb2 VSS {cwire}
Cwb3 bandb3 VSS {cwire}
Cwb4 bandb4 VSS {cwire}
.ends ring_fixed

.subckt probe_inverter VDD VSS IN OUT
Np OUT IN VDD VDD pmos_rvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_rvt l=20n nfin=2
.ends probe_inverter

* supply ramp, enable and codes from inverters
Vdd vdd 0 pwl(0 0 100p {vdd})
Ven enb 0 pwl(0 {vdd} 200p {vdd} 220p 0)
Xen vdd 0 enb en probe_inverter
Vhigh high 0 {vdd}
Xlow vdd 0 high low probe_inverter
Vb4 b4b 0 {vdd*(1-b4)}
Vb3 b3b 0 {vdd*(1-b3)}
Vb2 b2b 0 {vdd*(1-b2)}
Vb1 b1b 0 {vdd*(1-b1)}
Vb0 b0b 0 {vdd*(1-b0)}
Xb4 vdd 0 b4b band4 probe_inverter
Xb3 vdd 0 b3b band3 probe_inverter
Xb2 vdd 0 b2b band2 probe_inverter
Xb1 vdd 0 b1b band1 probe_inverter
Xb0 vdd 0 b0b band0 probe_inverter
Vt5 t5b 0 0
Vtl tlb 0 {vdd}
Xt5 vdd 0 t5b trim5 probe_inverter
Xtl vdd 0 tlb trimlow probe_inverter

* control voltages, proportional path at rest
Vctrl vctrl 0 0.325
Vcmr vcmr 0 0.35
Vxp xp 0 0.35
Ibpa 0 ibpa 10u
Ibpb 0 ibpb 10u

* ring A and its loads
Xa vdd 0 en vctrl ipropa band4 band3 band2 band1 band0 clka ring_measured
Xpropa vdd 0 xp vcmr low trim5 trimlow trimlow trimlow trimlow trimlow ibpa ipropa prop
Xbufa vdd 0 clka clkouta buffer
Cloada clkouta 0 {50f*cscale}
Xprea vdd 0 clka low diva prescaler
Cdiva diva 0 {cwire}

* ring B and its loads
Xb vdd 0 en vctrl ipropb band4 band3 band2 band1 band0 clkb ring_fixed
Xpropb vdd 0 xp vcmr low trim5 trimlow trimlow trimlow trimlow trimlow ibpb ipropb prop
Xbufb vdd 0 clkb clkoutb buffer
Cloadb clkoutb 0 {50f*cscale}
Xpreb vdd 0 clkb low divb prescaler
Cdivb divb 0 {cwire}

.option method=trap rshunt=1e12 klu
.save v(vdd) v(clka) v(clkb) v(xa.n1) v(xb.n1) v(xa.vp) v(xb.vp) v(ipropa) v(ipropb) i(v.xa.vlegn) i(v.xa.vlegp)
.tran 2p 4.5n 0 2p uic

.control
set noaskquit
run
let vth = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ta1 when v(clka)=$&vth rise=2 td=1.5n
meas tran ta2 when v(clka)=$&vth rise=12 td=1.5n
meas tran tb1 when v(clkb)=$&vth rise=2 td=1.5n
meas tran tb2 when v(clkb)=$&vth rise=12 td=1.5n
meas tran ileg_n_a avg i(v.xa.vlegn) from=$&ta1 to=$&ta2
meas tran ileg_p_a avg i(v.xa.vlegp) from=$&ta1 to=$&ta2
meas tran n1_high_a max v(xa.n1) from=$&ta1 to=$&ta2
meas tran n1_low_a min v(xa.n1) from=$&ta1 to=$&ta2
meas tran n1_high_b max v(xb.n1) from=$&tb1 to=$&tb2
meas tran n1_low_b min v(xb.n1) from=$&tb1 to=$&tb2
meas tran vp_a avg v(xa.vp) from=$&ta1 to=$&ta2
meas tran vp_b avg v(xb.vp) from=$&tb1 to=$&tb2
meas tran iprop_a avg v(ipropa) from=$&ta1 to=$&ta2
meas tran iprop_b avg v(ipropb) from=$&tb1 to=$&tb2
let f_a_ghz = 10e-9/(ta2 - ta1)
let f_b_ghz = 10e-9/(tb2 - tb1)
let ileg_n_ua = 1e6*ileg_n_a
let ileg_p_ua = 1e6*ileg_p_a
let swing_a_mv = 1e3*(n1_high_a - n1_low_a)
let swing_b_mv = 1e3*(n1_high_b - n1_low_b)
let rail_a_mv = 1e3*(vp_a - iprop_a)
let rail_b_mv = 1e3*(vp_b - iprop_b)
echo f_a_ghz = $&f_a_ghz
echo f_b_ghz = $&f_b_ghz
echo ileg_n_ua = $&ileg_n_ua
echo ileg_p_ua = $&ileg_p_ua
echo swing_a_mv = $&swing_a_mv
echo swing_b_mv = $&swing_b_mv
echo rail_a_mv = $&rail_a_mv
echo rail_b_mv = $&rail_b_mv
rusage totcputime
.endc

.end
