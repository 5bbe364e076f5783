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

## Static phase error

### The offset bench
`python3 -m sisal.offset` (bench `offset`) finds the static phase error of the phase path in an
open-loop deck of the sampler, the integrator with its OTA, and prop, instanced with the nets that
`spice/sisal.sp` gives them. Whatever drives or loads those nets from outside (the counter's
phases, the codes, the bias currents, the preset ladder, the ring's gate and leg) is a stand-in in
the script, and a net on one block alone with no stand-in stops the bench. Each run holds REF at
one phase for seven cycles and then at another, 30 ps later in phase error, for four, reads the
drift of VCTRL per cycle over the last two cycles of each, and takes the phase error at which the
drift line crosses zero. One run has no mismatch and gives spe_systematic_ps. Sixteen more draw
delvtrand for every device of the four blocks, each from a generator seeded by the seed and the
device's name, and spe_ps is the worst of them by magnitude. The draws and each seed's figures are
written to `draws.csv` and `offset.csv` in the run folder.

Three things decided the bench's accuracy. The switches move their charge within a few tens of
picoseconds of each phase edge, and a 5 ps maximum step read the systematic error 3 ps away from a 1
ps run (-11.3 against -14.3 ps, tt, three and three cycles), so every edge of PH1, PH2 and the
falling TRACK gets breakpoints 1 ps apart from 10 ps before to 40 ps after it, and the step may
reach 20 ps between edges. A window of -5 to +30 ps was not enough (-0.19 against -1.09 ps). TRACK's
rise needs its points too, although the sample does not depend on it: without them seed 6 stopped at
ss with "timestep too small" on REF as the gate turned on, and the bench failed as it should. VCTRL
follows VCMR one for one, and VCMR's filter settles with a time constant of about eight cycles from
the initial conditions, so the drift is read on VCTRL less VCMR's mean over each cycle. And the trim
units' nodes started at 0 V pulled XI 148 mV off in the first cycles until they were given initial
voltages. With these, five and two settling cycles and two measured cycles read -1.15 ps at tt
against -1.09 ps from a 1 ps run with six, three and three, in 36 s of CPU against 192 s.

### Shares of the static phase error
The sampler bench (`benches/sampler.sp`) reads the sampler alone with the integral input's
capacitance and reset switches as its load: the charge left on the hold with a DC input, the
instant at which a sine had the held value, and VCMR's mean against REF's. PH1 is held off for
200 ps so that the hold can be read before the transfer.

| Figure, ss | First sampler | Now | Run |
|---|---|---|---|
| Charge on the hold after TRACK falls | 9.88 mV | 0.61 mV | sampler bench, ss, schematic |
| Sampling instant against the vdd/2 mark | 1.24 ps ahead | 0.78 ps ahead | sampler bench, ss, schematic |
| VCMR against the source's mean | -0.12 mV | -0.15 mV | sampler bench, ss, schematic |
| XI against VCMR before each sample | -3.82 mV | -0.02 mV | sampler bench, ss, schematic |

At tt and ff the charge on the hold was 12.0 and 16.3 mV with the first sampler and is 0.48 and
1.04 mV now, and the instant is within 0.2 ps of the mark at both.

### First sampler: two large charges that cancelled
The PMOS of the tracking gate opens an inverter delay (5.4 ps at ss) after the NMOS, which keeps
the sampling instant on the mark but puts the PMOS's charge and TRACKB's feedthrough on the hold
alone. On the integral side the PH2 reset switch leaves XI 3.8 mV below VCMR, and the next sample
keeps about 0.6 of it. These errors, -21.0 and +10.1 ps at ss, cancelled to -9.9 ps (offset bench,
ss, no mismatch, 43 s of CPU), so the first loop's reading hid both. The same bench read -10.3 and
-16.1 ps at tt and ff.

### Attempt: replica gate on the hold's bottom plate, complementary gates from matched paths
A second gate of the same devices tracked VCMR onto the hold's bottom plate, so both plates took
the same charge, and the gates were driven by TRACKN and TRACKP from matched paths inside the
sampler. The hold's charge fell to 0.07 mV (sampler bench, ss), but the pair opened 11 ps ahead of
the mark, since each device opens a threshold away from mid-supply. The offset bench read +23.5
and +6.5 ps at tt and ss without mismatch (50 s of CPU each). Rejected.

### Attempt: replica gate on the bottom plate, PMOS an inverter after the NMOS
With the PMOS gate driven from TRACKN through an inverter, the instant came back to the mark at tt
and ss (+0.3 and -0.9 ps) but not at ff (-6.9 ps), and the floating pair's common-mode jump
reached XI through the hold's parasitic capacitance as +2.8 to +3.8 mV (sampler bench, tt, ss,
ff). Rejected.

### Fix: dummies where the charge is made
A PMOS dummy on the hold, drain and source tied, is driven by TRACKD, one inverter after TRACKB,
so it turns on just after the main PMOS turns off and takes back its charge and feedthrough. At
tt, 8 fins left -3.3 mV and 16 fins -17.7 mV, and 6 fins leave 0.48, 0.61 and 1.04 mV at tt, ss
and ff (sampler bench). An NMOS dummy of half the reset switch's fins, on PH2B, takes back the
reset switch's charge on XI (XI within 0.03 mV of VCMR before each sample at every corner). The
offset bench without mismatch then reads -1.15, -2.77 and -5.63 ps at tt, ss and ff (about 40 s
of CPU each). What is left at ff is the sampler's 1 mV (-2.2 ps) and the integrator's own switch
charge, whose TOP dummies were sized at tt and TRIM 32. At ss the total is -7.73 ps at TRIM 0 and
-1.82 ps at TRIM 63, since a fixed charge on the summing node is worth more phase when the input
capacitor is small.

### Mismatch
The offset bench at ss (`signoff sim signoff/sisal.toml offset --corner ss`, schematic) gives
spe_ps = 7.16 ps, from seed 7 at -7.16 ps, with spe_systematic_ps = -2.77 ps and a spread of
3.19 ps rms over the sixteen seeds. The run took 609 s of CPU for its 17 simulations, and a
second run after the script's last edit gave the same draws and figures in 680 s. A run of
the same design with six, three and three cycles and 10 ps steps gave 7.20 ps from the same seed
and -2.67 ps without mismatch, in 1016 s.

The same bench at tt (`signoff sim signoff/sisal.toml offset --corner tt`, which runs the bench
and judges the row there too) gives spe_ps = 6.26 ps with -1.15 ps without mismatch and a spread
of 2.90 ps rms, in 587 s of CPU (worst seed 9 at -6.26 ps).

At TRIM 0 the same seeds give spe_ps = 14.09 ps (seed 3 at -14.09 ps), with -7.73 ps without
mismatch and a spread of 5.01 ps rms (offset bench, ss, `--trim 0`, design run, 684 s of CPU).
Every offset that reaches the summing node as a fixed charge is worth more phase when the input
capacitor is small, so the row holds at TRIM 32 and above but not at the bottom of the trim range.

Seed 7 with its draws on one block at a time gave -3.79 ps with the sampler's alone, -6.55 with
the OTA's, -2.51 with the integrator's and -2.77 with prop's (offset bench, ss, design runs), so
the OTA's offset after the correlated double sampling carries most of the spread. Seed 7's input
pair differs by 8.3 mV in threshold, and about 0.7 mV of it, referred to XI, survives the
correlated double sampling.

### Closed loop at tt with the fix
The loop bench at tt (`signoff sim signoff/sisal.toml loop --corner tt`, schematic) gives lock_ps
= 0.11 ps, 0.64 mW and a spur of -48.9 dBc, and a mean phase error of -5.69 ps over the last 16
cycles, against -14.6 ps in the first loop. The run took 30 min 5 s of CPU on a fully loaded
machine, against 23 min 47 s for the first loop's timed run, with four devices more in the phase
path.

The loop reads 4.5 ps more negative than the offset bench without mismatch at tt (-1.15 ps), and
it did so before the fix as well (-14.6 against -10.3 ps), so the fix moved both by about 9 ps. A
bench VCTRL at the loop's 0.29 V gave -1.35 ps, and the reference buffer as a load on REF gave
-1.14 ps (offset bench, tt, design runs), so neither explains the difference. The bench draws the
counter's phases from ideal pulses through a copy of the counter's TRACK output stage, and the
counter's own edges (TRACK's input edge, PH1's start after TRACK) are the suspects left.
