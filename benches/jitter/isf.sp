SISAL jitter bench: charge kicks on the free-running ring
.include header.spice
.include cells.spice

.subckt jitter_inverter VDD VSS A Y nfin=2
Np Y A VDD VDD pmos_rvt l=20n nfin={nfin}
Nn Y A VSS VSS nmos_rvt l=20n nfin={nfin}
.ends jitter_inverter

* supply ramp and enable edge, so the run starts from a defined state
Vdd vdd 0 pwl(0 0 100p {vdd})
Ven enb 0 pwl(0 {vdd} 200p {vdd} 220p 0)
Xen vdd 0 enb en jitter_inverter

* static code levels from two inverters
Vzero zin 0 0
Xone vdd 0 zin one jitter_inverter
Xzero vdd 0 one zero jitter_inverter

* bias, with the OTA's input as the load of its other output
Xbias vdd 0 en ibota ibprop vpl vpm vph bias
Nota ibota ibota 0 0 nmos_lvt l=40n nfin=2

* ring at its lock point, proportional path at rest, and the ring's next stages
Vcmr vcmr 0 0.35
Vxp xp 0 0.35
Xbuffer vdd 0 clk clkout buffer
Cload clkout 0 {50f*cscale}
Xprescaler vdd 0 clk zero divout prescaler
Cdiv divout 0 {cwire}

* codes, VCTRL, kicks and the run
.include stimulus.spice

.option method=trap rshunt=1e12 klu
.save v(xring.n1) v(xring.n2) v(xring.n3) v(xring.vp) v(xring.s1) v(iprop)

.control
set wr_singlescale
set wr_vecnames
run
wrdata isf.dat v(xring.n1) v(xring.n2) v(xring.n3) v(xring.vp) v(xring.s1) v(iprop)
rusage totcputime
.endc
.end
