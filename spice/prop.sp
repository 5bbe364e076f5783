* Proportional-path transconductor
.subckt prop VDD VSS XP VCMR PRESET TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBPROP IPROP

* preset: the pair sees VCMR in place of XP
* A switch from XP to VCMR cannot hold the pair at rest while the sampler still drives XP at
* every PH1, so the pair's input is taken from a multiplexer.
Npib presetb PRESET VDD VDD pmos_rvt l=20n nfin=1 $ static select
Nnib presetb PRESET VSS VSS nmos_rvt l=20n nfin=1 $ static select
Nxn XP presetb xin VSS nmos_lvt l=20n nfin=2 $ passes the held sample, lvt against leakage
Nxp XP PRESET xin VDD pmos_lvt l=20n nfin=2 $ pairs the NMOS near 0.35 V
Nrn VCMR PRESET xin VSS nmos_lvt l=20n nfin=2 $ holds the pair at rest
Nrp VCMR presetb xin VDD pmos_lvt l=20n nfin=2 $ pairs the NMOS near 0.35 V

* bias
Nbias IBPROP IBPROP VSS VSS nmos_rvt l=40n nfin=32 $ 0.31 uA a fin at 10 uA

* tail, fixed part and trim legs
Ntf tail IBPROP VSS VSS nmos_rvt l=40n nfin=16 $ code 0 near a fifth of full scale, for the 3:1 gm range
Nt0 tail IBPROP st0 VSS nmos_rvt l=40n nfin=1 $ binary trim weight
Ns0 st0 TRIM0 VSS VSS nmos_sram l=40n nfin=1 $ switch, low leakage when open at 125 C
Nt1 tail IBPROP st1 VSS nmos_rvt l=40n nfin=2 $ binary trim weight
Ns1 st1 TRIM1 VSS VSS nmos_sram l=40n nfin=2 $ switch, low leakage when open at 125 C
Nt2 tail IBPROP st2 VSS nmos_rvt l=40n nfin=4 $ binary trim weight
Ns2 st2 TRIM2 VSS VSS nmos_sram l=40n nfin=4 $ switch, low leakage when open at 125 C
Nt3 tail IBPROP st3 VSS nmos_rvt l=40n nfin=8 $ binary trim weight
Ns3 st3 TRIM3 VSS VSS nmos_sram l=40n nfin=8 $ switch, low leakage when open at 125 C
Nt4 tail IBPROP st4 VSS nmos_rvt l=40n nfin=16 $ binary trim weight
Ns4 st4 TRIM4 VSS VSS nmos_sram l=40n nfin=16 $ switch, low leakage when open at 125 C
Nt5 tail IBPROP st5 VSS nmos_rvt l=40n nfin=32 $ binary trim weight
Ns5 st5 TRIM5 VSS VSS nmos_sram l=40n nfin=32 $ switch, low leakage when open at 125 C

* input pair, weak inversion so gm follows the tail
Nin1 VDD xin tail VSS nmos_slvt l=40n nfin=24 $ weak inversion, headroom at 0.35 V common mode
Nin2 load VCMR tail VSS nmos_slvt l=40n nfin=24 $ weak inversion, headroom at 0.35 V common mode

* output mirror
* The output sources current into the ring's virtual ground, so a rising XP lowers it and speeds the ring.
Npl load load VDD VDD pmos_rvt l=40n nfin=4 $ mirror reference
Npo IPROP load VDD VDD pmos_rvt l=40n nfin=24 $ gain knob: K·Gp near 0.185 with the sampler's 0.44 into XP

* wire load
Cwtail tail VSS {cwire}
Cwxin xin VSS {cwire}
Cwpresetb presetb VSS {cwire}
Cwload load VSS {cwire}
Cwst0 st0 VSS {cwire}
Cwst1 st1 VSS {cwire}
Cwst2 st2 VSS {cwire}
Cwst3 st3 VSS {cwire}
Cwst4 st4 VSS {cwire}
Cwst5 st5 VSS {cwire}
.ends prop
