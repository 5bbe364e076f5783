SISAL jitter bench: OTA noise as a follower into the VCTRL hold
.include header.spice
.include cells.spice

.subckt jitter_inverter VDD VSS A Y nfin=2
Np Y A VDD VDD pmos_rvt l=20n nfin={nfin}
Nn Y A VSS VSS nmos_rvt l=20n nfin={nfin}
.ends jitter_inverter

Vdd vdd 0 {vdd}
Vzero zin 0 0
Xone vdd 0 zin en jitter_inverter
Xzero vdd 0 en low jitter_inverter

* bias, with the transconductor's input as the load of its other output
Xbias vdd 0 en ibota ibprop vpl vpm vph bias
Nprop ibprop ibprop 0 0 nmos_rvt l=40n nfin=32

* OTA in unity feedback with its PH2 loads: Cint in series with the summing node's capacitors
* (in the stimulus), and the VCTRL hold through the integrator's switch
Vinp inp 0 dc 0.35 ac 1
Xota vdd 0 inp out out ibota ota
Nhn out en vctrl 0 nmos_slvt l=20n nfin=2
Nhp out low vctrl vdd pmos_slvt l=20n nfin=2
Chold vctrl 0 {20f*cscale}
Cwout out 0 {cwire}
Cwvctrl vctrl 0 {cwire}

.include stimulus.spice
.end
