* bias: beta-multiplier current reference and preset ladder

.subckt bias VDD VSS EN IBOTA IBPROP VPL VPM VPH

* enable inverter
Nenp ENB EN VDD VDD pmos_rvt l=20n nfin=1  $ drives three gates
Nenn ENB EN VSS VSS nmos_rvt l=20n nfin=1  $ drives three gates

* beta-multiplier core
Nm1 VBN VBN VSS VSS nmos_rvt l=80n nfin=8  $ unit device, long and wide for low DIBL
Nm2 VBP VBN SRC VSS nmos_rvt l=80n nfin=32  $ four times Nm1 sets the delta VGS
Rs SRC VSS {5.5k*rscale}  $ sets 10 uA
Nm3 VBP VBP VDD VDD pmos_rvt l=80n nfin=8  $ low VSG leaves Nm2 headroom
Nm4 VBN VBP VDD VDD pmos_rvt l=80n nfin=8  $ matches Nm3

* start-up
* The kick device returns to ENB, not VSS, so it cannot fight the clamps while the block is off.
Rsu VDD KICK {400k*rscale}  $ under 2 uA of pull-up
Nsu1 KICK VBN VSS VSS nmos_rvt l=20n nfin=4  $ sinks well past the pull-up
Nsu2 VBP KICK ENB VSS nmos_rvt l=20n nfin=1  $ kick only, off once running

* power-down clamps
Npd1 VBP EN VDD VDD pmos_rvt l=20n nfin=1  $ clamp only
Npd2 VBN ENB VSS VSS nmos_rvt l=20n nfin=1  $ clamp only

* current outputs
Nota IBOTA VBP VDD VDD pmos_rvt l=80n nfin=8  $ 1:1 with Nm3
Nprop IBPROP VBP VDD VDD pmos_rvt l=80n nfin=8  $ 1:1 with Nm3

* preset ladder
* R1 is 1k short of the ratio to absorb the header's on-resistance. The taps
* carry 100 fF each so that a closing preset switch barely moves them.
Nlad TOP ENB VDD VDD pmos_rvt l=20n nfin=8  $ about 1k on, small beside the string
R1 TOP VPH {26k*rscale}  $ 70k string, 10 uA
R2 VPH VPM {10.5k*rscale}
R3 VPM VPL {10.5k*rscale}
R4 VPL VSS {22k*rscale}
Cph VPH VSS {100f*cscale}  $ tap decoupling
Cpm VPM VSS {100f*cscale}  $ tap decoupling
Cpl VPL VSS {100f*cscale}  $ tap decoupling

* wire loads
Cw1 ENB VSS {cwire}
Cw2 VBN VSS {cwire}
Cw3 VBP VSS {cwire}
Cw4 SRC VSS {cwire}
Cw5 KICK VSS {cwire}
Cw6 TOP VSS {cwire}
Cw7 IBOTA VSS {cwire}
Cw8 IBPROP VSS {cwire}
Cw9 VPH VSS {cwire}
Cw10 VPM VSS {cwire}
Cw11 VPL VSS {cwire}
.ends bias
