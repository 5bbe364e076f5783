SISAL model bench: counter phases at N = 24 and 6 GHz
.include header.spice
.include cells.spice
.include stimulus.spice

.subckt model_inverter VDD VSS A Y nfin=2
Np Y A VDD VDD pmos_rvt l=20n nfin={nfin}
Nn Y A VSS VSS nmos_rvt l=20n nfin={nfin}
.ends model_inverter

Vdd vdd 0 {vdd}

* ring clock through two inverters, modulus 24 from inverters
Xck1 vdd 0 ck0 ck1 model_inverter nfin=4
Xck2 vdd 0 ck1 ck model_inverter nfin=8
Vhigh high 0 {vdd}
Xlow vdd 0 high low model_inverter
Xhigh vdd 0 low hi model_inverter

Xprescaler vdd 0 ck mc prescaled prescaler
Xcounter vdd 0 prescaled hi hi low low low mc divclk track ph1 ph2 counter

* sampler, integrator and logic loads
Ctrack track 0 {1f*cscale}
Ntkp trackb track vdd vdd pmos_slvt l=20n nfin=6
Ntkn trackb track 0 0 nmos_slvt l=20n nfin=4
Ctrackb trackb 0 {4f*cscale}
Cph1 ph1 0 {2f*cscale}
Cph2 ph2 0 {2f*cscale}
Cdivclk divclk 0 {2f*cscale}

* Gear with a 2 ps step: longer steps lose convergence on the first TSPC clock edges at ff.
.option method=gear rshunt=1e12

.save v(ck) v(track) v(ph1) v(ph2) v(divclk)
.control
set wr_singlescale
set wr_vecnames
run
wrdata counter.dat v(ck) v(track) v(ph1) v(ph2) v(divclk)
rusage totcputime
.endc
.end
