SISAL model bench: ring frequency over bands, control voltage and proportional input
.include header.spice
.include cells.spice
.include stimulus.spice

.subckt model_inverter VDD VSS A Y nfin=2
Np Y A VDD VDD pmos_rvt l=20n nfin={nfin}
Nn Y A VSS VSS nmos_rvt l=20n nfin={nfin}
.ends model_inverter

* supply ramp and enable edge, so the run starts from a defined state
Vdd vdd 0 pwl(0 0 100p {vdd})
Ven enb 0 pwl(0 {vdd} 200p {vdd} 220p 0)
Xen vdd 0 enb en model_inverter
Vhigh high 0 {vdd}
Xlow vdd 0 high low model_inverter

* codes from inverters
Xband4 vdd 0 nband4 band4 model_inverter
Xband3 vdd 0 nband3 band3 model_inverter
Xband2 vdd 0 nband2 band2 model_inverter
Xband1 vdd 0 nband1 band1 model_inverter
Xband0 vdd 0 nband0 band0 model_inverter
Xtrim5 vdd 0 ntrim5 trim5 model_inverter
Xtrim4 vdd 0 ntrim4 trim4 model_inverter
Xtrim3 vdd 0 ntrim3 trim3 model_inverter
Xtrim2 vdd 0 ntrim2 trim2 model_inverter
Xtrim1 vdd 0 ntrim1 trim1 model_inverter
Xtrim0 vdd 0 ntrim0 trim0 model_inverter

* bias, with the OTA's input as the load of its other output
Xbias vdd 0 en ibota ibprop vpl vpm vph bias
Nota ibota ibota 0 0 nmos_lvt l=40n nfin=2

* device under test and its loads
Vcmr vcmr 0 0.35
Xring vdd 0 en vctrl iprop band4 band3 band2 band1 band0 clk ring
Xprop vdd 0 xp vcmr low trim5 trim4 trim3 trim2 trim1 trim0 ibprop iprop prop
Xbuffer vdd 0 clk clkout buffer
Cload clkout 0 {50f*cscale}
Xprescaler vdd 0 clk low divout prescaler
Cdiv divout 0 {cwire}

.ic v(vpl)={vdd*0.22/0.7} v(vpm)={vdd*0.325/0.7} v(vph)={vdd*0.43/0.7}
.option method=trap rshunt=1e12
.save v(clk)

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.dat v(clk)
rusage totcputime
.endc
.end
