SISAL jitter bench: device noise of the ring held at instants of its cycle
.include header.spice
.include cells.spice

.subckt jitter_inverter VDD VSS A Y nfin=2
Np Y A VDD VDD pmos_rvt l=20n nfin={nfin}
Nn Y A VSS VSS nmos_rvt l=20n nfin={nfin}
.ends jitter_inverter

Vdd vdd 0 {vdd}

* static code levels from two inverters
Vzero zin 0 0
Xone vdd 0 zin one jitter_inverter
Xzero vdd 0 one zero jitter_inverter
Xen vdd 0 zero en jitter_inverter

* bias, with the OTA's input as the load of its other output
Xbias vdd 0 en ibota ibprop vpl vpm vph bias
Nota ibota ibota 0 0 nmos_lvt l=40n nfin=2

* proportional path at rest
Vcmr vcmr 0 0.35
Vxp xp 0 0.35
Cclk clk 0 {cwire}

* ring, held nodes, the weighted sum of their currents and the instants
.include stimulus.spice
.end
