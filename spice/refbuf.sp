* refbuf: self-biased squarer for the reference

.subckt refbuf VDD VSS REF REFCLK

* AC coupling and self-bias
* A 5 ns time constant settles the bias from a discharged node within 20 ns
* and keeps the feedback ripple at 250 MHz to a few tens of millivolts.
Cin REF IN {20f*cscale}  $ large beside the gate, light on REF
Rfb MID IN {250k*rscale}  $ 5 ns with Cin

* squaring inverter
Nsp MID IN VDD VDD pmos_rvt l=20n nfin=1  $ light input load
Nsn MID IN VSS VSS nmos_rvt l=20n nfin=1  $ light input load

* gain stages
Nap SHARP MID VDD VDD pmos_rvt l=20n nfin=1  $ small load on the slow node
Nan SHARP MID VSS VSS nmos_rvt l=20n nfin=1  $ small load on the slow node
Nbp DRIVE SHARP VDD VDD pmos_rvt l=20n nfin=2  $ fanout of about three
Nbn DRIVE SHARP VSS VSS nmos_rvt l=20n nfin=2  $ fanout of about three

* output inverter
Nop REFCLK DRIVE VDD VDD pmos_rvt l=20n nfin=8  $ 5 fF of logic load, weaker pmos
Non REFCLK DRIVE VSS VSS nmos_rvt l=20n nfin=6  $ 5 fF of logic load

* wire loads
Cw1 IN VSS {cwire}
Cw2 MID VSS {cwire}
Cw3 SHARP VSS {cwire}
Cw4 DRIVE VSS {cwire}
Cw5 REFCLK VSS {cwire}
.ends refbuf
