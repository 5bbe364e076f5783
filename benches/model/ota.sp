SISAL model bench: OTA output limits
.include header.spice
.include cells.spice
.include stimulus.spice

.subckt model_inverter VDD VSS A Y nfin=2
Np Y A VDD VDD pmos_rvt l=20n nfin={nfin}
Nn Y A VSS VSS nmos_rvt l=20n nfin={nfin}
.ends model_inverter

Vdd vdd 0 {vdd}
Xen vdd 0 0 en model_inverter

* the OTA overdriven both ways about the reference, loaded by the hold and the ring's control leg
Xbias vdd 0 en ibota ibprop vpl vpm vph bias
Nprop ibprop ibprop 0 0 nmos_rvt l=40n nfin=32
Vcmr vcmr 0 0.35
Xota vdd 0 vcmr inn out ibota ota
Chold out 0 {20f*cscale}
Nleg ringvg out 0 0 nmos_lvt l=40n nfin=64
Vvg ringvg 0 0.1

.ic v(vpl)={vdd*0.22/0.7} v(vpm)={vdd*0.325/0.7} v(vph)={vdd*0.43/0.7}
.option method=trap rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
run
wrdata ota.dat v(out) v(inn)
rusage totcputime
.endc
.end
