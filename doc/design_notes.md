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

A later whole CI run took 196 CPU minutes, and each loop corner about 40, with the machine
shared by more simulations. Three changes bring a corner back under 30 minutes.

| Change | 20 ns of closed loop at tt, CPU | Run |
|---|---|---|
| 2 ps maximum step, every node saved | 111.7 s | timing deck, schematic, tt |
| 3.3 ps maximum step (50 steps a 6 GHz cycle), six vectors saved | 70.8 s | timing deck, schematic, tt |

| Change | 10 ns of closed loop at tt, CPU | Run |
|---|---|---|
| 3.3 ps, six vectors saved, SPARSE 1.3 | 40.6 s | timing deck, schematic, tt |
| 3.3 ps, six vectors saved, KLU | 32.4 s | timing deck, schematic, tt |

The timing decks are the loop deck's circuit with one closed-loop run from the middle preset's
band at tt, timed by `/usr/bin/time`. The step of 3.3 ps is taken at every point, since the
trapezoidal truncation never asks for less, so the run's cost goes with its length in steps.
The step and the saved vectors were changed together, so the first table does not part their
shares; the 20 ns run held 16 MB with both changes and 85 MB without. KLU and SPARSE 1.3 are both direct solvers and
differ only in rounding. The start now needs five 3 ns band runs, one 3 ns preset run and two
14.5 ns probes, against eight 3 ns runs and a 10 ns alignment run before.

The deck writes ngspice's own CPU time, user and system, at its end through
`sisal/cpu_time.py`, and the loop report prints it as cpu_minutes. ngspice 45's
`rusage totcputime` prints nothing in batch mode here. The runner of the command form takes
the same figure from the operating system's accounting of its child.

Each loop run below is on the schematic. Deck A is the first refined start, with probes from
the ring's 36th edge, REF swinging from power-up, both presets run and settling judged on 2 ps.
Deck B starts REF at the second sampling instant, measures the probes from the 56th edge, runs
one preset and uses KLU. Deck C, the one committed, starts REF at the third sampling instant and
judges the settling on 4 ps over eight cycles.

| Loop run | Deck | Settled cycles | CPU time | lock_ps | spur_dbc | power_mw |
|---|---|---|---|---|---|---|
| Scratch deck at ss, presets, REF at rest and 80 ns closed from the interpolated start | scratch | | 6.6 min | | | |
| Runner at tt, 70 ns after the step | A | 24 | 13.1 min | refused | refused | |
| `signoff sim ... loop --corner ss` | A | 24 | 25.1 min | 0.40 | -57.3 | 0.51 |
| Runner at tt | B | 24 | 26.7 min | 0.62 | -48.8 | 0.64 |
| `signoff sim ... loop --corner ff`, stopped by hand for deck C | B | | 13 min | | | |
| `signoff sim ... loop --corner ff` | C | 24 | 24.9 min | 2.96 | -43.1 | 0.84 |
| Runner at ss | C | 12 | 21.8 min | 0.84 | -54.8 | 0.51 |
| `signoff sim ... loop --corner tt` | C | 24 | 23.8 min | 0.62 | -48.9 | 0.64 |
| Runner at tt, every run at a 2 ps maximum step | C at 2 ps | 24 | 40.5 min | 0.19 | -48.6 | 0.64 |
| `signoff sim ... loop --corner ss` | C | 12 | 28.3 min | 0.84 | -54.8 | 0.51 |

The 3.3 ps step holds the settled figures at tt. Against the same deck at 2 ps, the spur moved by
0.3 dB and the power by less than 0.1%, and lock_ps rose from 0.19 to 0.62 ps, which is the
coarser step's own scatter of the sampling instants and far below the 5 ps limit.

The short run ended while the loop still caught up with the step, and the report refused its spur
because the output's strongest tone was one bin above 6 GHz, as it should. The full runs took
3.2 to 3.6 s of CPU a simulated nanosecond at tt, with eight to twelve other ngspice runs sharing
the eight cores, against 3.2 s in the KLU timing deck. The two runs of deck C at ss gave the same
figures to every printed digit, and took 21.8 and 28.3 min of CPU as the load on the machine
changed, so a corner's CPU time here is good to about a quarter.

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

### Frequency error left by the start at ss
The loop bench started VCTRL at a value interpolated between the ring's frequencies at two
presets, each measured over eight ring cycles within 3 ns of power-up, settled eight reference
cycles and stepped. At ss that start held the loop about 18 MHz off on its proportional path,
with the phase error still drifting by 34 ps over the eight settling cycles (and by 52 ps at
ff), and the last 16 cycles moved by 5.37 ps (loop bench, ss, schematic, before these changes).
A scratch run at ss (schematic) showed why. With REF held at its common mode and PRESET low, the
ring at the interpolated VCTRL ran at 6.028 GHz, 28 MHz fast, because the integrator's output
drops by about 13 mV at power-up and comes back above its initial value at the first transfer,
and the held samples settle over three samples after the counter's first edges.

The start is now refined in the loop's own state. Two 14.5 ns probes run the whole loop with
PRESET low and REF held at its common mode, so that both paths stay near rest, and measure the
ring over 24 cycles from its 56th rising edge. A Newton step on the presets' slope and a secant
step move the initial VCTRL to the value at which the probe reads 6 GHz. At ss the first probe
read 6.027 GHz and the second 5.996 GHz, and the start moved from 0.332 to 0.322 V. In the closed
run REF rests at its common mode until the third sampling instant and starts there at its rising
zero crossing, so that the samples before it are the probes' own. The loop then settles at least
eight reference cycles and four more at a time, up to 24, until the last eight phase errors span
less than 4 ps, and REF's phase is stepped by a `stop`, `alter` and `resume` of the running
simulation, 1 ns after a sampling instant. At ss the phase error then stayed within 5 ps of its
first value, the settling ended after 12 cycles, and the last 16 cycles moved by 0.84 ps (runner
at ss, schematic).

### Start that was run with REF on from power-up
The first refined start aligned REF to the counter's second edge but let it swing from power-up.
The sample at the counter's first edge, 0.8 ns in, then caught REF about 240 mV below its common
mode, the closed run left power-up in another state than the probes, and the phase error first
settled about 30 ps from its final value at tt and at ss before it crept back (short loop run at
tt and loop run at ss with that start, schematic).

### Conditions that stay set across a resumed run
An ngspice `stop when` stays set after it has fired, so the resumed run stopped again at once. The
bench deletes the breakpoints (`delete all`) before each new `stop when`. That also drops the
`save` list, which only the runs after it would read, and the closed run is the last one.

## Open observations

### Start at ff
At ff the final start still leaves the ring about 22 MHz fast when REF starts, judged from the
phase error's first steps of 14.6 ps a cycle. The phase error ran
to -62 ps within six cycles and came back over the next 20, the settling ran its full 24 cycles
with the last eight errors spanning 9.4 ps, and the last 16 cycles after the step moved by
2.96 ps against 1.11 ps with the earlier start and 2 ps steps (`signoff sim ... loop --corner ff`,
schematic).
The probes measure the ring from the counter's fourth edge, while REF starts at the third, and
the held samples are still settling from the counter's power-up edges in between. Starting REF at
the fourth edge, where the probes measure, is the likely fix; it costs one reference cycle.
