* buffer: clock output driver

.subckt buffer VDD VSS IN OUT

* inverter chain
Np1 A IN VDD VDD pmos_rvt l=20n nfin=2  $ light load on the ring
Nn1 A IN VSS VSS nmos_rvt l=20n nfin=2  $ light load on the ring
Np2 B A VDD VDD pmos_rvt l=20n nfin=8  $ fanout of three, weaker pmos
Nn2 B A VSS VSS nmos_rvt l=20n nfin=6  $ fanout of three
Np3 C B VDD VDD pmos_rvt l=20n nfin=22  $ fanout of three, weaker pmos
Nn3 C B VSS VSS nmos_rvt l=20n nfin=18  $ fanout of three
Np4 OUT C VDD VDD pmos_rvt l=20n nfin=66  $ 50 fF at 6 GHz, weaker pmos
Nn4 OUT C VSS VSS nmos_rvt l=20n nfin=54  $ 50 fF at 6 GHz

* wire loads
Cw1 A VSS {cwire}
Cw2 B VSS {cwire}
Cw3 C VSS {cwire}
Cw4 OUT VSS {cwire}
.ends buffer
