* SISAL reference sampler
.subckt sampler VDD VSS REF TRACK PH1 VCMR XI XP

* track complements
Ntkp TRACKB TRACK VDD VDD pmos_slvt l=20n nfin=6  $ fast edge into the big PMOS gate
Ntkn TRACKB TRACK VSS VSS nmos_slvt l=20n nfin=4  $ fall is not the sampling edge

* tracking switch onto the hold node
* The PMOS opens an inverter delay after the NMOS, which offsets the NMOS opening ahead of the
* mark, so the pair samples on the mark. Its charge then lands on the hold alone, and the
* input-dependent part of it adds to the sampling gain, so the PMOS is half the NMOS. At that width
* it no longer outweighs the NMOS's charge, and Ndn, which turns on with TRACKB, takes back the
* rest. Ndn's charge falls with the input as the NMOS's does, and Cint makes up the small loss of
* sampling gain.
Nsn REF TRACK HOLD VSS nmos_slvt l=20n nfin=32  $ about 2 ps with the hold
Nsp REF TRACKB HOLD VDD pmos_slvt l=20n nfin=16  $ small against the hold
Ndn HOLD TRACKB HOLD VSS nmos_slvt l=20n nfin=4  $ nulls the hold at tt, ss and ff
Chold HOLD VSS {10f*cscale}

* transfer phase
Nckp PH1B PH1 VDD VDD pmos_slvt l=20n nfin=2  $ light load
Nckn PH1B PH1 VSS VSS nmos_slvt l=20n nfin=2  $ light load
Nxin HOLD PH1 XI VSS nmos_lvt l=20n nfin=4  $ settles XI in PH1 at ss, lvt against leakage
Nxip HOLD PH1B XI VDD pmos_lvt l=20n nfin=4  $ matches the NMOS charge
Npn HOLD PH1 XP VSS nmos_lvt l=20n nfin=1  $ small hold, lvt against leakage
Npp HOLD PH1B XP VDD pmos_lvt l=20n nfin=1  $ matches the NMOS charge
Cxp XP VSS {1f*cscale}

* reference mean
* VCMR takes the integrator's reset charge every cycle and the OTA output follows it, so each
* kilohm here pumps about 0.7% of the sample into VCTRL. Both poles are 1 kohm and 12 pF.
R1 REF CM1 {1k*rscale}
C1 CM1 VSS {12p*cscale}
R2 CM1 VCMR {1k*rscale}
C2 VCMR VSS {12p*cscale}

* wire loads
Cw1 TRACKB VSS {cwire}
Cw2 HOLD VSS {cwire}
Cw3 PH1B VSS {cwire}
Cw4 XI VSS {cwire}
Cw5 XP VSS {cwire}
Cw6 CM1 VSS {cwire}
Cw7 VCMR VSS {cwire}
.ends sampler
