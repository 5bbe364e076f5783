* SISAL switched-capacitor integrator
.subckt integrator VDD VSS XI VCMR PH1 PH2 PRESET PSEL1 PSEL0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VPL VPM VPH IBOTA VCTRL

xota VDD VSS VCMR INN OUT IBOTA ota

* input capacitor in units of 0.2 fF: 20 fixed and 63 trimmed
Cfix XI TOP {4.0f*cscale}
C5 XI U5 {6.4f*cscale}
C4 XI U4 {3.2f*cscale}
C3 XI U3 {1.6f*cscale}
C2 XI U2 {0.8f*cscale}
C1 XI U1 {0.4f*cscale}
C0 XI U0 {0.2f*cscale}

* trim steering: a set bit integrates its unit, a clear bit dumps it to VCMR
Nt5 U5 TRIM5 TOP VSS nmos_slvt l=20n nfin=2  $ largest unit
Nt4 U4 TRIM4 TOP VSS nmos_slvt l=20n nfin=1  $ minimum
Nt3 U3 TRIM3 TOP VSS nmos_slvt l=20n nfin=1  $ minimum
Nt2 U2 TRIM2 TOP VSS nmos_slvt l=20n nfin=1  $ minimum
Nt1 U1 TRIM1 TOP VSS nmos_slvt l=20n nfin=1  $ minimum
Nt0 U0 TRIM0 TOP VSS nmos_slvt l=20n nfin=1  $ minimum
Nd5 U5 TRIM5 VCMR VDD pmos_slvt l=20n nfin=2  $ largest unit
Nd4 U4 TRIM4 VCMR VDD pmos_slvt l=20n nfin=1  $ minimum
Nd3 U3 TRIM3 VCMR VDD pmos_slvt l=20n nfin=1  $ minimum
Nd2 U2 TRIM2 VCMR VDD pmos_slvt l=20n nfin=1  $ minimum
Nd1 U1 TRIM1 VCMR VDD pmos_slvt l=20n nfin=1  $ minimum
Nd0 U0 TRIM0 VCMR VDD pmos_slvt l=20n nfin=1  $ minimum

* phase switches
* Cint must close the OTA loop through INN whenever PH2 is low, gaps included, or the OTA rails.
* TOP is cleared whenever PH2 is low, and Ntr is sized so that the XI step coupled onto TOP
* has settled before PH1 ends and XI floats.
* The PMOS and NMOS on LEFT and TOP switch near 0.35 V, so they never conduct together.
Nxr XI PH2 VCMR VSS nmos_slvt l=20n nfin=8  $ clears 17 fF in PH2 at ss
Nxd XI PH2B XI VSS nmos_slvt l=20n nfin=4  $ takes back Nxr's charge on XI
Ntr TOP PH2 VCMR VDD pmos_slvt l=20n nfin=16  $ TOP settled when PH1 ends, ss included
Nlf LEFT PH2 INN VDD pmos_slvt l=20n nfin=1  $ opens before Nlt closes
Nlt LEFT PH2 TOP VSS nmos_slvt l=20n nfin=6  $ in the PH2 loop, low resistance

* Ndum and Ndup take back the charge that Ntr, Nlf and Nlt leave on the summing node at each
* PH2 edge. Their fin counts hold the static phase error within a few picoseconds at trim 32 at
* every corner, and one fin moves it by 7 to 15 ps, so they are not plain fractions of Ntr.
Ndum TOP PH2B TOP VSS nmos_slvt l=20n nfin=2  $ nulls Nlf and Nlt charge
Ndup TOP PH2B TOP VDD pmos_slvt l=20n nfin=7  $ nulls Ntr charge

* offset storage and integrating capacitor
Coff TOP INN {20f*cscale}
Cint LEFT OUT {600f*cscale}  $ damping: peaking under 2 dB at ff

* output hold, closed in PH2 unless PRESET
Nh2p PH2B PH2 VDD VDD pmos_slvt l=20n nfin=1  $ NOR and dummies only
Nh2n PH2B PH2 VSS VSS nmos_slvt l=20n nfin=1  $ NOR and dummies only
Nhgp1 HGX PH2B VDD VDD pmos_slvt l=20n nfin=2  $ NOR pull-up stack
Nhgp2 HG PRESET HGX VDD pmos_slvt l=20n nfin=2  $ NOR pull-up stack
Nhgn1 HG PH2B VSS VSS nmos_slvt l=20n nfin=1  $ NOR pull-down
Nhgn2 HG PRESET VSS VSS nmos_slvt l=20n nfin=1  $ NOR pull-down
Nhbp HGB HG VDD VDD pmos_slvt l=20n nfin=1  $ light load
Nhbn HGB HG VSS VSS nmos_slvt l=20n nfin=1  $ light load
Nhn OUT HG VCTRL VSS nmos_slvt l=20n nfin=2  $ 0.2 to 0.45 V pass
Nhp OUT HGB VCTRL VDD pmos_slvt l=20n nfin=2  $ later edge, cancels the NMOS charge
Chold VCTRL VSS {20f*cscale}

* preset level: 00 and 11 VPM, 01 VPL, 10 VPH
Ns1p S1B PSEL1 VDD VDD pmos_slvt l=20n nfin=1  $ static
Ns1n S1B PSEL1 VSS VSS nmos_slvt l=20n nfin=1  $ static
Ns0p S0B PSEL0 VDD VDD pmos_slvt l=20n nfin=1  $ static
Ns0n S0B PSEL0 VSS VSS nmos_slvt l=20n nfin=1  $ static
Nma1 LOWSEL PSEL0 VPL VSS nmos_slvt l=20n nfin=2  $ level pass
Nma0 LOWSEL S0B VPM VSS nmos_slvt l=20n nfin=2  $ level pass
Nmb1 HIGHSEL PSEL0 VPM VSS nmos_slvt l=20n nfin=2  $ level pass
Nmb0 HIGHSEL S0B VPH VSS nmos_slvt l=20n nfin=2  $ level pass
Nmc1 LEVEL PSEL1 HIGHSEL VSS nmos_slvt l=20n nfin=2  $ level pass
Nmc0 LEVEL S1B LOWSEL VSS nmos_slvt l=20n nfin=2  $ level pass

* preset: the OTA is starved and the level is written onto both ends of the hold
Npib IBOTA PRESET VSS VSS nmos_lvt l=20n nfin=2  $ sinks the 10 uA
Npo LEVEL PRESET OUT VSS nmos_slvt l=20n nfin=4  $ charges Cint
Npv LEVEL PRESET VCTRL VSS nmos_slvt l=20n nfin=2  $ hold and ring gate
Npl LEFT PRESET VCMR VSS nmos_slvt l=20n nfin=2  $ references Cint to VCMR

* wire loads
Cw1 TOP VSS {cwire}
Cw2 U5 VSS {cwire}
Cw3 U4 VSS {cwire}
Cw4 U3 VSS {cwire}
Cw5 U2 VSS {cwire}
Cw6 U1 VSS {cwire}
Cw7 U0 VSS {cwire}
Cw8 INN VSS {cwire}
Cw9 LEFT VSS {cwire}
Cw10 OUT VSS {cwire}
Cw11 PH2B VSS {cwire}
Cw12 HGX VSS {cwire}
Cw13 HG VSS {cwire}
Cw14 HGB VSS {cwire}
Cw15 VCTRL VSS {cwire}
Cw16 S1B VSS {cwire}
Cw17 S0B VSS {cwire}
Cw18 LOWSEL VSS {cwire}
Cw19 HIGHSEL VSS {cwire}
Cw20 LEVEL VSS {cwire}
.ends integrator
