# Design notes

Failures met while designing SISAL, each with its cause and the fix, and the run-time facts of the
long runs. Figures name the run that gave them.

## Run time of the closed loop

The loop bench at tt holds 322 transistors in the PLL and 24 in the bench's code drivers. Its
first timed run (`signoff sim signoff/sisal.toml loop --corner tt`, one ngspice thread, 2 ps
maximum step), with 317 transistors in the PLL before the proportional path's input multiplexer,
took 23 min 47 s of CPU time for the whole deck: eight 3 ns runs for the band
search and the presets, a 10 ns run that aligns the reference, and the 325 ns closed-loop run.
That is about 4 s of CPU a simulated nanosecond, near the plan's estimate of 11 ms a step for 300
devices, and under the 30 minutes at which the two-run form would take over. In the whole
`signoff run` the three corners ran side by side and the run took 34 minutes on 8 cores, with ff
the longest at about 28 minutes.

## Failures and fixes

### Bias reference current low and supply-dependent
The first beta multiplier (l=40n, 2 fins, 7.5 kΩ) gave 8.7 µA at tt (bias bench, schematic) and moved ±10% over the
supply range, because the short mirror device sat near triode under the PMOS diode and DIBL was
strong. Longer devices (l=80n) with 8 and 32 fins and a 5.5 kΩ resistor give 10.1 µA, ±3.4% over
0.665 to 0.735 V (bias bench, schematic, tt).

### Preset ladder taps 1.4% low
The 4-fin PMOS header that switches the ladder off had about 2 kΩ on-resistance, so VPL read
0.214 V. An 8-fin header with the top resistor shortened by 1 kΩ gives 0.220, 0.325 and 0.430 V
(bias bench, tt).

### Time step failure at a sharp enable edge
The bias bench aborted with "timestep too small" at the EN edge. The kit's BSIM-CMG devices fail
on large steps across a 100 ps edge, so the block benches hold the maximum step to 5 ps.

### Reference buffer edges too slow
A single output inverter gave 58 to 108 ps edges into 5 fF (refbuf bench, schematic, all corners). Three inverters after the
self-biased stage, ending in 8/6 fins, give 18 to 33 ps and keep REFCLK in phase with REF.
The coupling network was changed from 50 fF and 100 kΩ to 20 fF and 250 kΩ, which keeps the
5 ns time constant and halves the load on REF to 2 µA rms.

### Output buffer duty cycle
Equal P and N sizing gave 48.4% at tt and 46.6% at ss because the PMOS is weaker. PMOS widths of
8, 22 and 66 fins give 49.7 to 50.6% at every corner (buffer bench, 6 GHz).

### Five-transistor OTA out of headroom at ss
A PMOS-input five-transistor OTA kept a gain of only 2.5 at a 0.45 V output at ss (integrator
bench, schematic), against 14 at
its peak, because the tail and the input pair leave too little room at 0.665 V. A current-mirror
OTA with an NMOS pair and 1:2 output mirrors needs two saturation voltages at its output and keeps
half its peak gain across 0.20 to 0.45 V at ss (integrator bench, schematic).

### VCMR pushed by the integrator's charge
The preset dumped the integrating capacitor's charge into VCMR and pulled it to 0.19 V, and the
reset charge of every cycle moved VCMR, which the OTA output follows, adding a hidden proportional
term of about 0.005. The mean filter is now 1 kΩ and 12 pF twice, stiff enough to absorb both.

### OTA railing between phases
Between PH1 and PH2 the OTA ran open loop and its output went to about 0.65 V. A PMOS driven by
PH2 now links the integrating capacitor to the OTA input whenever PH2 is low.

### Slow reset of the summing node
A 1-fin reset switch left 26% of the coupled XI step when XI began to float, and the trim range
shrank to 2.1:1 (integrator bench, tt). An 8-fin PMOS reset with a half-size dummy fixes both.

### Switch charge offset
The integrator's switch charge gave about 6.6 mV referred to XI, about 27 ps of phase, in a short
test deck of the integrator (schematic, tt). Dummies on
the inverted PH2 and smaller switches bring it under 0.2 mV at tt in a short test deck.

### Leakage of the held sample
Off-state leakage of slvt switches drained XI between PH1 and PH2. The XI reset and the PH1
transfer gates are lvt.

### Incomplete charge transfer in PH2
With a 30 µA OTA tail the transfer was incomplete within the 333 ps of PH2 and the trim range
compressed. A 60 µA tail with 1:2 output mirrors settles VCTRL to 0.1% in 320 ps at tt.

### Ring range from ground-side starving alone
Starving only the NMOS side through a virtual ground moved f by 1.4 to 1.6 times for eight times
the leg conductance (scratch runs of the ring alone, schematic, tt), because the pull-up half of each cycle did not change. Both rails are now
starved, with supply legs switched through the ring's own band inverters.

### Bare ring far too fast
Three stages at l=40n ran at 15 to 24 GHz in scratch runs of the bare ring (schematic) and
hardly followed their legs. Fixed MOS loads and
band varactors on each stage bring the top band to 8.4 GHz at tt (ring bench).

### Band coverage over the corners
The spread of one code between ss and ff is about 1.73, so tt needs about 3.5:1 of range, which a
linear current DAC with steps under 5% cannot give. The band bits now also switch binary PMOS
varactors off. Current steps shrink with the code while varactor steps grow, so together they stay
between 3.1 and 4.7% over a 3.3:1 range at 0.325 V (ring bench, tt).

### Varactors on the band lines
NMOS varactors tied to the BAND inputs would push ring charge into the logic's drivers. PMOS
varactors are driven from the ring's internal band inverters instead.

### Operating point of the ring and the TSPC divider
The DC operating point failed at ff inside BSIM-CMG (singular thermal and drain nodes), and the
TSPC nodes of the divider stalled it at every corner. The ring, divider and loop benches start
with `uic` from a power-up state with `rshunt=1e12`, and start the ring from an EN edge, because a
ring left at its balanced DC state took about 2 ns to start.

### Proportional gain of the first transconductor
The first proportional path gave 0.20 GHz/V with a 2.4:1 trim range (ring bench, tt), because its gm followed the
tail current to the 0.75 power. A weak-inversion 24-fin pair, a 16-fin fixed tail leg and an
output mirror of 3 give 0.67 GHz/V and a 3.9:1 range at tt (ring bench).

### False cycles of the twisted-ring counter
A plain twisted ring, and one with a simple guard on its head flop, locks into wrong cycles (for
example a period-6 loop from state 100100 with the six-flop tap). The head flop's function,
next j0 = j0·(fb + j2b) + fb·j1b·j2b, was chosen by enumerating all 64 states for every P from 6 to
12, and every state reaches the right cycle within one count.

### TSPC convergence at the first clock edges
Clock feedthrough pushes TSPC nodes about 70 mV above VDD, and at ff Newton failed at every step
size with a 5 to 11 ps maximum step. The divider bench runs with gear and a 2 ps maximum step.

### Late TRACK rise at P = 6
At 8.4 GHz, N = 12 and 13 counted three errors each, because the tap path for P = 6 has one extra
inverter and TRACK rose only 1.47 ring cycles before its fall. The tap multiplexers, the feedback
gate and the TRACK gate are lvt now, which moves the rise about 15 ps earlier. The divider bench's
check was set at that point to a TRACK rise within the last prescaler cycle and at least one ring
cycle before its fall, since only the falling edge is a sampling instant.

### Operating point of the whole loop
With every block in place the DC operating point failed: dummy switches with drain and source
tied in the integrator, and later the ring's varactors, left singular internal nodes in BSIM-CMG.
The loop bench starts with `uic` instead, from the preset voltages on the loop filter, the samples
and VCMR, and the ladder taps at their share of VDD. Without the ladder's initial values the
preset dragged VCTRL towards 0 V while the ladder's decoupling charged, and the band search read
the ring at 0.25 V instead of the middle preset.

### Values lost between control runs
The first loop deck lost the frequencies measured in one `tran` before the next, because ngspice
keeps vectors made after a run in that run's plot and drops them with it. Every value that the
band search and the interpolation carry from run to run is now made before the first run.

### Proportional gain half of the design value
The sampler passes only 0.44 of the sample to XP, through charge sharing with the integral input,
so the first loop had K·Gp near 0.09 against 0.185 and settled slowly (2.5 ps peak-to-peak still
drifting at the end of the tt run). The output mirror of prop went from 12 to 24 fins, which gives
1.40 GHz/V per volt of XP at tt (ring bench) and K·Gp near 0.18.

### Kick of the sampler on REF at the zero crossing
In lock the sampler turns off right at the reference's zero crossing and kicks the REF pin by
about 2 mV, which is 4 ps of REF's slope. The measured crossing then jumped by about 4 ps from
one cycle to the next although the sampling instants moved smoothly, and lock_ps read these jumps.
The phase error now takes REF's crossing from a straight line fitted over ±150 ps around it.

### PRESET switch on XP could not hold the proportional path
The first prop shorted XP to VCMR while PRESET was high. In the ring bench, XP driven from a
source moved the ring exactly as much with PRESET high as without, and in the loop the sampler
still drives XP at every PH1. The pair's input is now taken from a multiplexer that puts VCMR on
it while PRESET is high.

## Open observations

### Frequency error left by the start at ss
The loop bench starts VCTRL at a value interpolated between the ring's frequencies at the three
presets, each measured over eight ring cycles within 3 ns of power-up. At ss that estimate was
about 8 mV off, so the loop held a frequency error of about 18 MHz on its proportional path with
-54 ps of phase error before the step, and the integral path removed it over some 60 cycles
afterwards. The last 16 cycles then still moved by 5.4 ps (loop bench, ss, schematic), against
0.37 ps at tt, where the start was closer. Measuring the presets later in longer runs, or
settling longer before the step, should close ss; the row stays open until a run shows it.

## Integral gain over the corners

The integral step per cycle is the share of the held sample that reaches XI times Cin/Cint, less
what the OTA and the switches lose on the way. Cin and Cint, like the hold and the integral input,
scale together with the passives, so the step should not follow the corner, but the integrator
bench gave 0.0094, 0.0081 and 0.0106 at tt, ss and ff. Since the trim's count difference sees only
the ring's gain, the project now holds the step with its own row, integral_gain, within 5% of the
typical corner's value at every corner.

### The bench read VCMR as integral gain
The first integrator bench stepped REF's phase 1.5 ns after a sample, where the old and the new
sinusoid differ in slope, so REF's mean stepped too and VCMR followed through its two-pole filter.
The OTA output follows VCMR one to one, and so does VCTRL at the next PH2. The integrator's own
reset charge, which it dumps into VCMR every cycle in proportion to the sample, adds a slow move of
the same kind. Both were read as integral steps, and the more so the faster the filter, whose time
constant goes with rscale·cscale (1.44 at ss, 0.64 at ff). A short probe deck of the integrator
(schematic, 93 ns) read 0.00968, 0.00796 and 0.01240 at tt, ss and ff that way. The bench now
steps the phase 2 ns after a sample, where both sinusoids have the same slope, and reads VCTRL
against VCMR at the end of PH2. The same probe deck then gave 0.00802, 0.00739 and 0.00855, which
is the circuit's own spread, -7.8% and +6.6%. The loop therefore ran with a true integral step
about 15% under the 0.0094 it was sized on.

The same fault compressed the trim's range, since the VCMR term added the same step to the gains
at trim 63 and at trim 0. The first circuit gives 4.13:1 at ff in the new bench (integrator bench,
ff, schematic), against 2.72:1 before, so the fixed part of the input capacitor stays at 20 units.

### Shares of the spread
Each share was read in the probe deck as the sample's progress along the path, per volt of the
sample at the mark, and each suspected cause was then removed alone in a run at ss. All figures
are from the schematic.

| Share, first circuit | tt | ss | ff |
|---|---|---|---|
| Sample on XI at the end of PH1, per volt | 0.432 | 0.431 | 0.452 |
| Part of it still on XI when PH2 begins | 0.996 | 0.965 | 1.006 |
| Step of VCTRL per volt on XI, over Cin/Cint | 1.004 | 0.957 | 1.013 |
| OTA gain at a 0.325 V output (ota bench) | 32 | 13.4 | 55 |

The integral step of a switched-capacitor integrator falls short of Cin/Cint by about 1/A, so an
OTA gain of 13.4 at ss cost 4.4% against tt, most of the integrator's share. Doubling the OTA's bias
in a trial made it worse (-5% at ss), probably because the output devices lose saturation at the
larger current. The OTA's
settling was not a cause, since a PH2 twice as long changed the step by under 1% at ss. At ss the
sample also lost 3.5% after PH1 opened, because TOP was still settling through Ntr and pulled XI
with it, and the sampler's 2-fin transfer gate left XI 6% short of the hold at the end of PH1,
although the hold's own charge made up most of that. Running ss and ff with the passives at their
typical values moved the step by +3.2% and -2.7%, which is the share of device and wire capacitance
that does not scale, and of settling slowed by the larger capacitors at ss. At ff the largest
share is the sampler's tracking PMOS, which opens an inverter delay after the NMOS. Its channel
charge, which grows with the input, lands on the 8 fF hold and raised the sampling gain most at ff.

### Fixes
| Change | Effect on the step |
|---|---|
| OTA: cross-coupled PMOS pair of 4 fins on the diode loads | gain 104, 46 and 171 at tt, ss and ff (ota bench); the 1/A share falls under 2.2% |
| Integrator: Ntr 16 fins, Ndup 8 fins to keep the drift nulled | +0.6% at ss |
| Integrator: Nxr slvt | +1.0% at ss; rvt in its place left XI's reset short and cost 4.5% |
| Sampler: transfer gate Nxin, Nxip of 4 fins | +2.1% at ss |
| Sampler: tracking PMOS Nsp of 16 fins | sample on XI -4.4% at tt, -3.3% at ss, -6.1% at ff |
| Integrator: Cint 460 fF | restores the step at tt to the 0.0094 that the loop was sized on |

The cross-coupled pair cancels half of each diode's conductance, and the output mirrors now run at
40 µA, so the OTA takes 90 µW at tt against 113 µW before (ota bench, schematic). Its gain at the
window's edges at ss is 28 at 0.20 V and 22.9 at 0.45 V, 0.49 of its peak against 0.50 before.

| Figure, integrator bench, schematic | tt | ss | ff |
|---|---|---|---|
| Integral step at trim 32, first circuit | 0.00800 | 0.00733 | 0.00856 |
| Against tt | | -8.3% | +7.0% |
| Integral step at trim 32 (integral_gain, 0.00897 to 0.00991) | 0.00944 | 0.00911 | 0.00975 |
| Against tt | | -3.5% | +3.3% |
| Trim range, trim 63 over trim 0 | 4.11 | 4.03 | 4.13 |
| Share of the sample on XP | 0.411 | 0.419 | 0.421 |
| Drift at zero phase, mV a cycle | -0.039 | 0.014 | -0.068 |
| Input offset, mV | 7.05 | 2.18 | 7.77 |
| Settling of a trim 63 update to 0.1%, ps | 59 | 76 | 200 |
| VCTRL range after 40 cycles of drive, V (integrator_swing bench) | 0.069 to 0.579 | 0.098 to 0.529 | 0.051 to 0.619 |

The proportional share on XP fell from 0.438 to 0.411 at tt with the smaller PMOS, and the input
offset moved from -4.4 mV to +7.1 mV at tt (integrator bench, tt, first circuit against the new), since the PMOS now puts less positive charge on the hold than the
NMOS and the reset switch put negative charge on XI. The replica sampler is meant to cancel both
kinds of charge, and the offset bench will judge what remains.

### Run time of the integrator benches
The integrator bench is now 177 ns long and ran in 2 min 7 s, 1 min 51 s and 1 min 46 s of CPU at
tt, ss and ff (`signoff sim signoff/sisal.toml integrator`, one thread, with the machine under
a load of about ten). The first circuit took 2 min 15 s to 6 min 9 s in the same bench under a
heavier load, and the first bench of 1010 ns took 10 min 57 s at ss. The presets at their
limits and the output range moved to the integrator_swing bench of 441 ns, which took 6 min 8 s,
5 min 14 s and 4 min 25 s at tt, ss and ff of plain ngspice with the signoff corner headers. The
ota bench is a DC sweep of under a second. The probe deck took 40 to 80 s a run.

### Closed loop with the new integral gain
The loop bench at tt with these changes (`signoff sim signoff/sisal.toml loop --corner tt`,
schematic) gave 1.23 ps peak-to-peak over the last 16 cycles, against 0.37 ps before, with
0.613 mW and a spur of -47.6 dBc. After the step the phase error fell to 5.5 ps within 25 cycles
and then crept to 8.5 ps over the next 40, where it stayed for the last 8 cycles, so the last 16
cycles still held some of that creep. The mean over them moved from -14.6 ps to +8.1 ps, which is
the input offset's move from -4.4 to +7.1 mV at REF's slope. The run took 31 min 24 s of CPU with
the machine under a load of seven to ten, against 23 min 47 s for the first timed run.
