* SISAL loop filter OTA
.subckt ota VDD VSS INP INN OUT IB

* tail mirror
Nbias IB IB VSS VSS nmos_lvt l=40n nfin=2  $ takes the 10 uA
Ntail TAIL IB VSS VSS nmos_lvt l=40n nfin=12  $ 60 uA tail

* NMOS pair, input common mode 0.35 V
Ninp DA INP TAIL VSS nmos_slvt l=40n nfin=24  $ low Vgs keeps the tail saturated
Ninn DB INN TAIL VSS nmos_slvt l=40n nfin=24  $ matches Ninp

* PMOS loads and output mirrors
* The cross-coupled pair cancels half of each diode's conductance, which doubles the gain to the
* output mirrors. The integral step falls short of Cin/Cint by about 1/A, and at ss the plain
* loads left A near 13.
Nxa DA DB VDD VDD pmos_slvt l=80n nfin=4  $ half of Nlda, well short of latching
Nxb DB DA VDD VDD pmos_slvt l=80n nfin=4  $ matches Nxa
Nlda DA DA VDD VDD pmos_slvt l=80n nfin=8  $ diode, 30 uA, slvt for pair headroom
Nldb DB DB VDD VDD pmos_slvt l=80n nfin=8  $ diode, 30 uA, slvt for pair headroom
Nouta OUT DA VDD VDD pmos_slvt l=80n nfin=16  $ 40 uA, long for output resistance
Noutb DC DB VDD VDD pmos_slvt l=80n nfin=16  $ 40 uA into the NMOS mirror

* NMOS output mirror
Nmd DC DC VSS VSS nmos_slvt l=80n nfin=12  $ diode, 40 uA
Nmo OUT DC VSS VSS nmos_slvt l=80n nfin=12  $ 1:1, long for output resistance

* wire loads
Cw1 IB VSS {cwire}
Cw2 TAIL VSS {cwire}
Cw3 DA VSS {cwire}
Cw4 DB VSS {cwire}
Cw5 DC VSS {cwire}
Cw6 OUT VSS {cwire}
.ends ota
