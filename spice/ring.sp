* Banded three-stage ring oscillator
.subckt ring VDD VSS EN VCTRL IPROP BAND4 BAND3 BAND2 BAND1 BAND0 OUT

* enable stage
Np1 n1 n3 vp VDD pmos_rvt l=40n nfin=64 $ pull-up of the stage, stronger than its legs
Np1e n1 EN VDD VDD pmos_rvt l=20n nfin=2 $ holds the stage high while disabled
Nn1 n1 n3 s1 VSS nmos_rvt l=40n nfin=128 $ stacked, twice the stage width
Nn1e s1 EN IPROP VSS nmos_rvt l=40n nfin=128 $ stacked, twice the stage width

* delay stages
Np2 n2 n1 vp VDD pmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Nn2 n2 n1 IPROP VSS nmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Np3 n3 n2 vp VDD pmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate
Nn3 n3 n2 IPROP VSS nmos_rvt l=40n nfin=64 $ stronger than its legs, so the legs set the rate

* ground legs
Nnon IPROP VDD VSS VSS nmos_rvt l=40n nfin=18 $ lowest band at the bottom of the range
Nnctl IPROP VCTRL VSS VSS nmos_lvt l=40n nfin=64 $ about 10% span near 6 GHz, low threshold for the window
Nnb0 IPROP BAND0 VSS VSS nmos_rvt l=40n nfin=1 $ binary band weight, one fin a step
Nnb1 IPROP BAND1 VSS VSS nmos_rvt l=40n nfin=2 $ binary band weight, one fin a step
Nnb2 IPROP BAND2 VSS VSS nmos_rvt l=40n nfin=4 $ binary band weight, one fin a step
Nnb3 IPROP BAND3 VSS VSS nmos_rvt l=40n nfin=8 $ binary band weight, one fin a step
Nnb4 IPROP BAND4 VSS VSS nmos_rvt l=40n nfin=16 $ binary band weight, one fin a step

* supply legs
Npon vp VSS VDD VDD pmos_rvt l=40n nfin=20 $ lowest band, matched to the ground side
Npb0 vp bandb0 VDD VDD pmos_rvt l=40n nfin=1 $ binary band weight, one fin a step
Npb1 vp bandb1 VDD VDD pmos_rvt l=40n nfin=2 $ binary band weight, one fin a step
Npb2 vp bandb2 VDD VDD pmos_rvt l=40n nfin=4 $ binary band weight, one fin a step
Npb3 vp bandb3 VDD VDD pmos_rvt l=40n nfin=8 $ binary band weight, one fin a step
Npb4 vp bandb4 VDD VDD pmos_rvt l=40n nfin=16 $ binary band weight, one fin a step

* band inverters
Npi0 bandb0 BAND0 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni0 bandb0 BAND0 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Npi1 bandb1 BAND1 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni1 bandb1 BAND1 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Npi2 bandb2 BAND2 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni2 bandb2 BAND2 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Npi3 bandb3 BAND3 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni3 bandb3 BAND3 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Npi4 bandb4 BAND4 VDD VDD pmos_rvt l=20n nfin=2 $ static, drives the legs and varactors
Nni4 bandb4 BAND4 VSS VSS nmos_rvt l=20n nfin=2 $ static, drives the legs and varactors

* band varactors
* A set bit grounds the varactor's channel through its inverter, which turns the load off.
Nv10 bandb0 n1 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv11 bandb1 n1 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv12 bandb2 n1 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv13 bandb3 n1 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv14 bandb4 n1 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio
Nv20 bandb0 n2 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv21 bandb1 n2 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv22 bandb2 n2 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv23 bandb3 n2 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv24 bandb4 n2 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio
Nv30 bandb0 n3 bandb0 VDD pmos_rvt l=80n nfin=9 $ binary band load, long for a high on/off ratio
Nv31 bandb1 n3 bandb1 VDD pmos_rvt l=80n nfin=18 $ binary band load, long for a high on/off ratio
Nv32 bandb2 n3 bandb2 VDD pmos_rvt l=80n nfin=36 $ binary band load, long for a high on/off ratio
Nv33 bandb3 n3 bandb3 VDD pmos_rvt l=80n nfin=72 $ binary band load, long for a high on/off ratio
Nv34 bandb4 n3 bandb4 VDD pmos_rvt l=80n nfin=144 $ binary band load, long for a high on/off ratio

* fixed load
Ncf1 VSS n1 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range
Ncf2 VSS n2 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range
Ncf3 VSS n3 VSS VSS nmos_rvt l=80n nfin=110 $ fixed load, sets the absolute range

* output
Npo OUT n3 VDD VDD pmos_rvt l=20n nfin=4 $ drives the buffer and prescaler inputs
Nno OUT n3 VSS VSS nmos_rvt l=20n nfin=4 $ drives the buffer and prescaler inputs

* wire load
Cwn1 n1 VSS {cwire}
Cwn2 n2 VSS {cwire}
Cwn3 n3 VSS {cwire}
Cws1 s1 VSS {cwire}
Cwvp vp VSS {cwire}
Cwiprop IPROP VSS {cwire}
Cwout OUT VSS {cwire}
Cwb0 bandb0 VSS {cwire}
Cwb1 bandb1 VSS {cwire}
Cwb2 bandb2 VSS {cwire}
Cwb3 bandb3 VSS {cwire}
Cwb4 bandb4 VSS {cwire}
.ends ring
