SISAL drift bench: ring with BAND fixed at one supply and temperature
.include header.spice
* The condition's own .temp and vdd follow the corner's and replace them.
.include condition.spice
.include cells.spice
.include stimulus.spice

.subckt drift_inverter VDD VSS A Y
Np Y A VDD VDD pmos_rvt l=20n nfin=2
Nn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends drift_inverter

* supply ramp and enable edge, so the run starts from a defined state
Vdd vdd 0 pwl(0 0 100p {vdd})
Ven enb 0 pwl(0 {vdd} 200p {vdd} 220p 0)
Xen vdd 0 enb en drift_inverter
Vhigh high 0 {vdd}
Xlow vdd 0 high low drift_inverter

* codes from inverters
Xband4 vdd 0 nband4 band4 drift_inverter
Xband3 vdd 0 nband3 band3 drift_inverter
Xband2 vdd 0 nband2 band2 drift_inverter
Xband1 vdd 0 nband1 band1 drift_inverter
Xband0 vdd 0 nband0 band0 drift_inverter
Xtrim5 vdd 0 ntrim5 trim5 drift_inverter
Xtrim4 vdd 0 ntrim4 trim4 drift_inverter
Xtrim3 vdd 0 ntrim3 trim3 drift_inverter
Xtrim2 vdd 0 ntrim2 trim2 drift_inverter
Xtrim1 vdd 0 ntrim1 trim1 drift_inverter
Xtrim0 vdd 0 ntrim0 trim0 drift_inverter

* bias, with the OTA's input as the load of its other output
Xbias vdd 0 en ibota ibprop vpl vpm vph bias
Nota ibota ibota 0 0 nmos_lvt l=40n nfin=2

* device under test and its loads, proportional path at rest
Vcmr vcmr 0 0.35
Xring vdd 0 en vctrl iprop band4 band3 band2 band1 band0 clk ring
Xprop vdd 0 xp vcmr low trim5 trim4 trim3 trim2 trim1 trim0 ibprop iprop prop
Xbuffer vdd 0 clk clkout buffer
Cload clkout 0 {50f*cscale}
Xprescaler vdd 0 clk low divout prescaler
Cdiv divout 0 {cwire}

* condition probes
* A subthreshold device's current rises steeply with temperature, which shows that the
* device models and not only the netlist took the condition's .temp.
Btemp ptemp 0 V=temper
Vprobe pdrain 0 0.05
Nprobe pdrain pgate 0 0 nmos_rvt l=20n nfin=1
Vgate pgate 0 0.1
Bcurrent pcurrent 0 V=-1e6*i(Vprobe)

.ic v(vpl)={vdd*0.22/0.7} v(vpm)={vdd*0.325/0.7} v(vph)={vdd*0.43/0.7}
.option method=trap rshunt=1e12 klu
.save v(clk) v(vdd) v(ptemp) v(pcurrent)

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.dat v(clk) v(vdd) v(ptemp) v(pcurrent)
rusage totcputime
.endc
.end
