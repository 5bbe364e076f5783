* SISAL 2/3 prescaler
.subckt prescaler VDD VSS CK MC OUT

* swallow flop, next q1 = not(q1 or (q2 and MC))
Np1a s1a q1 VDD VDD pmos_rvt l=20n nfin=2  $ stacked pull-up
Np1b s1b q2 s1a VDD pmos_rvt l=20n nfin=2  $ stacked pull-up
Np1c s1b MC s1a VDD pmos_rvt l=20n nfin=2  $ stacked pull-up
Np1d a1 CK s1b VDD pmos_rvt l=20n nfin=2  $ stacked pull-up
Nn1a a1 q1 VSS VSS nmos_rvt l=20n nfin=1  $ single pull-down
Nn1b a1 MC s1c VSS nmos_rvt l=20n nfin=2  $ MC beside a1 shields it from q2
Nn1c s1c q2 VSS VSS nmos_rvt l=20n nfin=2  $ two in series
Np2 b1 CK VDD VDD pmos_rvt l=20n nfin=2  $ precharge
Nn2a b1 a1 s1d VSS nmos_rvt l=20n nfin=2  $ evaluate within a half cycle
Nn2b s1d CK VSS VSS nmos_rvt l=20n nfin=2  $ evaluate within a half cycle
Np3 q1 b1 VDD VDD pmos_rvt l=20n nfin=2  $ drives both flops
Nn3a q1 CK s1e VSS nmos_rvt l=20n nfin=2  $ drives both flops
Nn3b s1e b1 VSS VSS nmos_rvt l=20n nfin=2  $ drives both flops

* output flop, q2b = not q1 one cycle later
Np4a s2a q1 VDD VDD pmos_rvt l=20n nfin=2  $ stacked pull-up
Np4b a2 CK s2a VDD pmos_rvt l=20n nfin=2  $ stacked pull-up
Nn4 a2 q1 VSS VSS nmos_rvt l=20n nfin=1  $ single pull-down
Np5 b2 CK VDD VDD pmos_rvt l=20n nfin=2  $ precharge
Nn5a b2 a2 s2b VSS nmos_rvt l=20n nfin=2  $ evaluate within a half cycle
Nn5b s2b CK VSS VSS nmos_rvt l=20n nfin=2  $ evaluate within a half cycle
Np6 q2b b2 VDD VDD pmos_rvt l=20n nfin=2  $ one inverter load
Nn6a q2b CK s2c VSS nmos_rvt l=20n nfin=2  $ one inverter load
Nn6b s2c b2 VSS VSS nmos_rvt l=20n nfin=2  $ one inverter load

* restore q2 and drive the counter
Np7 q2 q2b VDD VDD pmos_rvt l=20n nfin=2  $ swallow gate plus output stage
Nn7 q2 q2b VSS VSS nmos_rvt l=20n nfin=2  $ swallow gate plus output stage
Np8 OUT q2 VDD VDD pmos_rvt l=20n nfin=4  $ counter clock load
Nn8 OUT q2 VSS VSS nmos_rvt l=20n nfin=3  $ counter clock load

* wire loads
Cw1 s1a VSS {cwire}
Cw2 s1b VSS {cwire}
Cw3 s1c VSS {cwire}
Cw4 s1d VSS {cwire}
Cw5 s1e VSS {cwire}
Cw6 a1 VSS {cwire}
Cw7 b1 VSS {cwire}
Cw8 q1 VSS {cwire}
Cw9 s2a VSS {cwire}
Cw10 s2b VSS {cwire}
Cw11 s2c VSS {cwire}
Cw12 a2 VSS {cwire}
Cw13 b2 VSS {cwire}
Cw14 q2b VSS {cwire}
Cw15 q2 VSS {cwire}
Cw16 OUT VSS {cwire}
.ends prescaler
