# Design notes

Failures met while designing SISAL, each with its cause and the fix, and the run-time facts of the
long runs. Figures name the run that gave them.

## Run time of the sign-off run

The table gives each bench's CPU time in the fifth whole CI run (`time bash .ci/run` on a clean
clone of b938d2d with an empty HOME, eight cores, one ngspice thread a run), which ran the benches
and faults that the design now has. The sixth run, of the final code commit c0cd7a2, ran the same
benches and is in the second table with its loop corners. The loop, model, jitter and drift benches report their own CPU time. For the deck benches
the table gives the wall time of the run folder, which is one ngspice thread's time.

| Bench | Runs in one sign-off | Time a run | Source |
|---|---|---|---|
| loop (transistor loop, block runs, offset deck and the model) | tt, ss, ff | 14.6, 15.4, 15.9 min | `cpu_s` |
| model | tt, ss, ff, and again at each for the circuit fault | 3.0 to 4.6 min | `cpu_s` |
| offset | ss | 9.1 min | the bench's own sum over its 17 runs |
| divider | tt, ss, ff, ff at 125 °C and 0.665 V, and that point again for the swallow-order fault | 4.1 to 6.0 min | run folder |
| ring | tt, ss, ff | 5.1 to 5.7 min | run folder |
| jitter | tt, ss, ff | 2.1 to 2.2 min | `cpu_s` |
| drift | tt, ss, ff | 0.8 to 0.9 min | `cpu_s` |
| integrator | tt, ss, ff | 0.8 to 1.0 min | ngspice's elapsed time |
| logic | once, and again for the logic fault | 0.6 min | run folder |
| flow | once, and again for the layout fault | 16.1 to 17.8 min | the sum of the flow's own step times, in the seventh and eighth CI runs |

The fifth CI run took 30 min 58 s and 129.8 CPU-minutes of user time, pytest (318 tests), the
sign-off and the three faults included, and ended in SIGNOFF OPEN with only the rows of
`signoff/pending` missed. The same time is not the same work on this machine. Eight whole CI runs
gave:

| CI run | Design | Wall | CPU-minutes | Loop corners, CPU-min | Offset bench, CPU-min |
|---|---|---|---|---|---|
| 1 | 3d5982e | 28 min 20 s | 129.9 | 18.4, 18.6, 19.2 | 11.0 |
| 2 | b07ee1a, documents only | 37 min 30 s | 161.3 | 26.3, 25.7, 28.2 | 14.1 |
| 3 | eaaa4d1, one test | 41 min 36 s | 181.7 | 26.7, 27.8, 29.6 | 14.3 |
| 4 | e239478, the cuts below | 35 min 56 s | 156.1 | 21.7, 23.7, 24.7 | 14.6 |
| 5 | b938d2d, with the jitter and drift benches and a third fault | 30 min 58 s | 129.8 | 14.6, 15.4, 15.9 | 9.1 |
| 6 | c0cd7a2, the passives stand-in and documents | 34 min 19 s | 158.4 | 17.8, 19.2, 19.2 | 12.4 |
| 7 | 5c12771, with the flow bench and its first fault | 42 min 59 s | 197.2 | 22.2, 23.1, 24.1 | 14.6 |
| 8 | 2e917cb, with the flow bench and the period fault | 44 min 17 s | 192.6 | 20.0, 20.5, 21.2 | 13.2 |
| 10 | 93cd47a, the loop settled by the model, the flow's cuts, the bench loads that follow the corner | 47 min 14 s | 200.0 | 25.8, 24.0, 26.5 | 12.3 |
| 11 | 272d8e9, the tenth's design with documents, the plots' CSV reader and the margins generator's fix | 42 min 42 s | 206.9 | 26.6, 26.6, 26.9 | 13.3 |
| 12 | a1c69ca, the eleventh's design with the trim-steps bench and documents | 35 min 56 s | 169.0 | 19.7, 18.8, 20.2 | 10.6 |
| 13 | ea860f7, the twelfth's design with documents | 34 min 24 s | 152.6 | 19.0, 18.3, 19.4 | 9.8 |
| 14 | 0e91540, the twelfth's design with documents | 31 min 26 s | 153.3 | 17.9, 17.0, 18.5 | 9.4 |
| 15 | aa2ba84, the block runs that read the loop as it is, the offset deck's gate copies and the settling check mended | 22 min 24 s | 104.7 | 12.4, 10.4, 12.8 | 11.5 |
| 16 | 8daa9bb, the fifteenth's design with the linear leg's plan, review and fin run | 23 min 40 s | 98.9 | not read | not read |
| 17 | 1bc5a12, the same design with the block runs of the regulated ring and the buffer's second form, which CI does not run | 21 min 13 s | 96.3 | 11.0, 8.9, 11.2 | 10.0 |
| 18 | cb10e12, the seventeenth's design with documents | 25 min 36 s | 121.0 | 14.5, 12.5, 14.5 | 13.2 |

The fifteenth run (`time bash .ci/run` on a clean clone of aa2ba84 beside the shared folder, with
an empty HOME and CI=true) ran 390 pytest cases and the sign-off, which ended in SIGNOFF OPEN with
only the rows of `signoff/pending` missed and 4 of 4 faults caught. Its benches reported cpu_s of
180, 195 and 220 s for the model bench, 743, 622 and 769 s for the loop bench, 104, 97 and 128 s for
the jitter bench and 35, 34 and 41 s for the drift bench at tt, ss and ff, and 691 s for the offset
bench's 17 runs. The same benches run side by side here the same day came within about 10% of these
figures either way (Integral gains of the paths run, CPU time). The loop corners took two thirds of
their time in the fourteenth run, so the host was quieter, and the figure says little of a busy one.

The offset bench did the same work in every run, and it took 11.0, 14.1, 14.3, 14.6, 9.1, 12.4,
14.6 and 13.2 minutes. The machine's stolen time stays under 0.2% of its user time (/proc/stat),
and eight copies of the model bench's counter deck side by side took 21 to 28 s of CPU each,
against 22 to 27 s for one alone, so the spread comes from the host outside this machine, not from the runs
sharing its cores. The fifth run, with about 20 CPU-minutes of new benches and faults (the jitter
and drift benches at three corners and the divider fault, an estimate from their own times),
stayed under the 150 CPU-minutes of the budget. The sixth run, the same work an hour later with
one small Python module more, took 158.4, and on a host as loaded as in the third run it would
take about 200 (estimate, by the offset bench's ratio). Each loop corner stayed
under 30 CPU-minutes in every run, ff only just in the third.

The logic's flow bench added 16.1 CPU-minutes in the eighth run, and its layout fault of that
time, a copied DIVCLK period, reran the whole flow for another 16.1, since the fault's row was read
from the routed layout. Both are shorter since (The flow and its layout fault, below). The eighth run,
with every bench and fault that the design now has, took 192.6 CPU-minutes and 44 min 17 s, and ended in SIGNOFF OPEN with only bandwidth_high and drift_held of
`signoff/pending` missed and all four faults caught. The three loop corners (61.7 CPU-minutes) and
the flow with its fault (32.2) are half of it.

The loop bench now runs after its step until the model has settled (Run length after the step).
In runs of their own its corners took 24.7, 23.6 and 27.5 CPU-minutes, against 20.0, 20.5 and 21.2
in the eighth run, which would add about 14 CPU-minutes to a whole CI run on a host like that
run's (estimate).

The ninth run was stopped after 23 minutes, when the sampler it carried was taken back out of the
design. The tenth, of 93cd47a with the ring bench's fifth pass, the loop settled by the model, the
flow's pin access and padding, the router-pass fault and every bench load scaled with the corner,
took 47 min 14 s and 200.0 CPU-minutes, pytest's 366 tests included, and ended in SIGNOFF OPEN
with only bandwidth_high, prop_over_kvco and drift_held of `signoff/pending` missed and all four
faults caught. The three loop corners took 77.3 CPU-minutes (1547, 1438 and 1593 s, 78, 74 and 79
cycles after the step), the flow bench 12.2 and its fault 7.7 (sums of the flow's own step times),
the offset bench 12.3, and the model bench 4.7, 4.9 and 4.5 at tt, ss and ff. Crossing runs of
the sampler shared the machine for part of the run. The flow's cuts saved about 12 CPU-minutes
against the eighth run and the longer loop runs cost about 16, so the budget is still missed.
The eleventh run, of the final commit 272d8e9 on a clean clone with an empty HOME, took 42 min
42 s and 206.9 CPU-minutes with 367 tests, and ended in the same verdict with all four faults
caught. Its loop corners took 26.6, 26.6 and 26.9 CPU-minutes, each under 30.
The twelfth, of a1c69ca on a clean clone with an empty HOME, took 35 min 56 s and 169.0
CPU-minutes with 367 tests, ended in the same verdict with all four faults caught, and gave every
row's figure of the eleventh to the last digit. Up to six design runs shared the machine in its
first twenty minutes. Its loop corners took 19.7, 18.8 and 20.2 CPU-minutes, the model bench 4.8,
4.9 and 4.4 and its runs for the circuit fault 3.3 to 3.6, the jitter bench 2.9 to 3.1, the offset
bench 10.6, and the flow bench 10.1 and its layout fault 5.6 (user time of the flow's step logs).
The fault stage took 408 s against 556 s in the eleventh. The budget is still missed, by 19
CPU-minutes on this host that day.
The thirteenth, of ea860f7 an hour later with up to two design runs beside it, took 34 min 24 s
and 152.6 CPU-minutes, with the same verdict, all four faults caught and every figure of the
twelfth. Its loop corners took 19.0, 18.3 and 19.4 CPU-minutes, the model bench 3.3 to 3.8 and its
fault runs 3.7 to 4.0, the jitter bench 2.4 to 2.7 and the offset bench 9.8. The same work took
206.9, 169.0 and 152.6 CPU-minutes in three runs over a day, so the budget is missed by 3 to 57
CPU-minutes with the host's load.
The fourteenth, of 0e91540, the last commit that touches anything a run reads, ran alone on the
machine and took 31 min 25.9 s and 153.3 CPU-minutes (user time of `time bash .ci/run` on a clean
clone with an empty HOME), with 367 tests, the same verdict, all four faults caught and every
figure of the twelfth. Its loop corners took 17.9, 17.0 and 18.5 CPU-minutes, each under 30, the
model bench 3.9 to 4.2, the jitter bench 2.7 to 2.9 and the offset bench 9.4. The budget of 150
is missed by 3.3 CPU-minutes on a quiet machine.

The host, not the work, moved most of these figures. The day after the eleventh run the same
benches of the same commit took far less CPU time (`/usr/bin/time` around `signoff sim`, schematic,
every figure the same to the printed digit as in the eleventh run):

| Run | Eleventh CI run | Alone | Beside other runs |
|---|---|---|---|
| integrator bench at tt, ngspice's analysis time | 67.9 s | 39.9 s | 39.3 to 42.1 s, eight copies at once |
| divider bench at tt, one of its two decks | 322 s (run folder) | 189 s (377.3 s for both) | 196 to 210 s, four benches at once |
| loop bench at tt, the deck's own CPU time | 1434 s | | 929 s, with five other runs |
| loop bench at tt, whole bench | 26.6 min | | 17.2 min |

Eight integrator benches at once took as long each as one alone, and four divider benches at once,
eight ngspice runs, took 8% longer each than one, so the runs do not slow each other much on this
machine. The same work therefore takes 1.5 to 1.7 times as much CPU time when the host under the
machine is busy as when it is quiet, which is the spread between the fifth and the eleventh run.
On a quiet host the eleventh run's work would take about 207/1.55, some 134 CPU-minutes (estimate).

The earlier whole CI run, before the benches were first shortened, took 48 min 14 s and 223
CPU-minutes. Since then the loop bench settles for fewer cycles, because its start leaves little
frequency error, runs 90 ns less after the step and runs at a 4 ps step. The model bench makes
fewer ring runs, the divider and ring benches have lost their idle time and their finest steps,
and the integrator bench reads its row alone (A 4 ps step and shorter block runs, below).

### Where the eighth run's time went

| Bench | Runs | CPU-minutes | Source |
|---|---|---|---|
| loop | tt, ss, ff | 61.7 | `cpu_s` |
| flow | once, and again for the layout fault | 32.2 | the flow's own step times |
| model | tt, ss, ff, and again at each for the circuit fault | 26.8 | `cpu_s` (13.7 and 13.1) |
| divider | tt, ss, ff, ff at 125 °C and 0.665 V, and that point again for the swallow-order fault | 24.6 | run folders |
| ring | tt, ss, ff | 13.3 | run folders |
| offset | ss | 13.2 | the bench's own sum |
| jitter | tt, ss, ff | 10.6 | `cpu_s` |
| drift | tt, ss, ff | 3.3 | `cpu_s` |
| integrator | tt, ss, ff | 2.9 | run folders |
| logic | once, and again for the logic fault | 1.2 | run folders |
| pytest | 332 tests | 0.6 | 35.4 s of user time here, the slowest test 2.3 s |
| Sum | | 190.4 | |

The rest of the 192.6 CPU-minutes is the sign-off's own work and the faults' copies of the
project. The run's row stage took 26.3 minutes and its fault stage 17.3 (report.json). The
sign-off starts the benches in the order of the rows, so the loop corners started 4.8 to 5.0
minutes in, after the ring, divider and model runs, and ended at 25.0 to 26.3. The flow started at
7.8 minutes and ended at 25.4. The faults run side by side with two cores each, so the fault stage
lasts as long as its longest fault, which was the whole flow of the period fault.

### The flow and its layout fault

The detailed router's time follows the size of the logic, not a setting. The stock gcd example of
the asap7 platform, run here on one thread, needs the same four passes of the router, and both
designs take about a tenth of a second a placed instance for each pass.

| Design (`make finish`, one thread) | Instances | Pin access | First pass | Second pass | Whole flow |
|---|---|---|---|---|---|
| gcd, the stock example | 430 | 32 s | 28 s, 63 violations | 39 s, 9 violations | 300.6 s |
| sisal_logic | 2315 | 104 s | 229 s, 381 violations | 241 s, 24 violations | 986.5 s |

Two cuts leave the router's work as it was. Global routing searches every pin's access points
(109 s) and the detailed router searched them again on the same placement (104 s). It now reads
them from the database, with `-no_pin_access` among the stock detailed-routing arguments, and the
routed DEF is the same byte for byte. This holds only while no cell changes between the two steps,
which is so with the incremental repair skipped and no antenna diode in the kit. A site of padding
on either side of every cell keeps the cells from abutting, so the pin access checks no pairs of
neighbours and takes 35 s. The padding moves the slacks by a few picoseconds, each to the better.

| Flow run (`signoff sim signoff/sisal.toml flow`, one thread) | Pin access in global routing | Detailed router | Violations after each pass | User CPU | Wall | Rows |
|---|---|---|---|---|---|---|
| Before | 109 s | 675 s | 381, 24, 16, 0 | 1029.3 s | 17 min 55 s | met |
| Pin access taken from global routing | 102 s | 586 s | 381, 24, 16, 0 | 928.3 s | 16 min 10 s | met, the same routed layout |
| And a site of padding (committed) | 35 s | 520 s | 384, 28, 25, 0 | 799.2 s | 14 min 10 s | met |
| Layout fault, on a patched copy | 31 s | 239 s | 384 | 512.4 s | 9 min 18 s | route_violations missed, the rest met |

The layout fault now stops the router after one pass instead of copying a clock period, whose
fault ran the whole flow (The layout fault, under Logic through the stock flow). Together the flow
bench and its fault take 1311.6 s of user CPU time against 2058.6 s for two whole flows, 36% less.

The machine was shared with other benches during these runs, at a load of 5 to 11 on its eight
cores, so each time is good to about a tenth. Four more settings were rerun by hand from the step
that they change, each with the pin access taken from global routing.

| Setting tried | Violations after each pass | Detailed router | Result |
|---|---|---|---|
| Place density 0.45 instead of 0.60 | 351, 18, 7, 0 | 598 s | no gain |
| Global routing's layer adjustment 0.5 instead of the platform's 0.25 | 324, 37, 7, 0 | 576 s | no gain |
| No metrics reports (`SKIP_REPORT_METRICS`) | 381, 24, 16, 0 | 593 s | the other steps within 11 s, no gain |
| A site of padding | 384, 28, 25, 0 | 602 s | pin access in global routing 38 s, kept |

### Other candidates

The model, loop and jitter benches each measure blocks at their corner. At tt in the eighth run
the model bench's block runs took 213 s, the loop bench's counter, OTA, paths and one band's
curves about 116 s, and the jitter bench's band sweep and block runs 106 s, so nearly four
CPU-minutes a corner repeat the model bench's work. They stay repeated.
The sign-off runs every bench in a folder of its own and side by side in the order of the rows,
and a fault reruns one bench in a fresh copy of the project, so a bench that read another bench's
results would read nothing or a stale run.

The model bench's co-simulation starts Icarus and Python afresh for each of its 16 cases. A case
takes 2.5 to 3 s, of which cocotb counts 0.7 to 1.4 s for the test, so about 25 s of each model
run and 2.5 CPU-minutes of a CI run are start-up. One simulator for every case would change how
the cases are isolated from each other, and the logic bench shares the code, so it is not made.

The logic is somewhat larger than it needs to be. Synthesis of each module on its own gives the
sequencer 729 cells, the trim divider 352, the lock detector 205, the register block 147, the
divided counter 70 and the edge tracker 63. Each of the 253 flip-flops needs a tie cell for its
unused set input (255 TIEHI cells in the layout), since the kit's only flip-flop with an
asynchronous reset has a set as well. The trim divider keeps a 21-bit divisor that it shifts right.
A divider that shifts its remainder left past a fixed 2D, with D taken from the sequencer's
count_difference, which holds still during the division, gave the same done, valid and trim for
every D from -2048 to 2047 (Icarus, both modules side by side at TRIM_NUMERATOR 2075) in 231
cells with 35 flip-flops, against 352 cells with 59. With their tie cells that is about 145
placed instances, 6% of the layout, and about 40 s of each flow run (estimate, at a tenth of a
second an instance for each pass). The change is proposed and not made, since the logic is shared.

### Estimate for the next whole run

| Part | Eighth CI run, CPU-minutes | With these changes, estimate |
|---|---|---|
| flow bench | 16.1 | 12.5 |
| layout fault | 16.1 | 8.0 |
| everything else | 160.4 | 160.4 |
| whole CI run | 192.6 | 180.9 |

The estimate scales the eighth run's flow and fault by the ratios of the `signoff sim` runs above.
The fault stage should then last about as long as the model fault's three corners on two cores, 9
to 10 minutes instead of 17.3, so the whole run about 37 minutes on eight cores (estimate). On a
host as quick as in the fifth run, the same work would take about 125 CPU-minutes (estimate, by
the offset bench's ratio of 9.1 to 13.2 minutes), and on one as loaded as in the eighth it misses
the 150 CPU-minutes by about 30. The loop corners are a third of it, and the model bench with its
circuit fault another seventh.

## Run time of the closed loop

The loop bench at tt holds 322 transistors in the PLL and 24 in the bench's code drivers (two
since the codes come from sources, Run length after the step). Its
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

### A 4 ps step and shorter block runs

Three whole CI runs of one design took 129.9 to 181.7 CPU-minutes, so the work itself was cut
further. ngspice spends nine tenths of the loop's time loading the BSIM-CMG devices, about four
Newton iterations a time point, and neither reltol, vntol, abstol nor gear changed the count by more
than 5% (timing deck, 20 ns of closed loop at tt). So only fewer time points help.

| Maximum step, timing deck at tt | Time points | Newton iterations | Sampling instant after 17 ns against 2 ps |
|---|---|---|---|
| 2 ps | 10019 | 34512 | |
| 3.3 ps | 6079 | 23677 | +6.7 ps |
| 4 ps | 5019 | 19707 | +11.5 ps |
| 5 ps | 4019 | 16761 | +20.7 ps |
| 6.6 ps | 3051 | 13917 | +32.2 ps |

The coarser step runs the ring a little slow, by 0.07% at 4 ps, and that is the drift of the
sampling instants in the table, since the deck's loop had not locked yet. In lock the integral
path takes it up like any other frequency error, and the probes of the start run at the same
step. The loop bench now runs at 4 ps, the ring step of the model bench. TRACK falls in 6 ps, so
a step of 5 ps would leave its crossing, and with it every phase error, to one or two points.

| Loop bench, schematic | tt, 3.3 ps | tt, 4 ps | ss, 3.3 ps | ss, 4 ps | ff, 3.3 ps | ff, 4 ps |
|---|---|---|---|---|---|---|
| Settling cycles before the step | 8 | 8 | 8 | 12 | 12 | 12 |
| lock_ps | 3.18 | 2.94 | 0.64 | 0.91 | 4.23 | 4.31 |
| spur_dbc | -48.3 | -48.4 | -55.3 | -55.5 | -41.7 | -41.8 |
| power_mw | 0.611 | 0.612 | 0.490 | 0.490 | 0.809 | 0.809 |
| model_error_pct | 6.9 | 6.9 | 12.4 | 11.7 | 6.6 | 9.0 |
| CPU of the bench, s | 1604 | 1090 | 1666 | 1124 | 1773 | 1206 |

The 3.3 ps columns are the third whole CI run and the 4 ps columns `signoff sim signoff/sisal.toml
loop --corner X`, run side by side with other design runs, so their CPU times compare only
roughly. At ss the start left 5.2 ps over the first eight cycles and the bench settled four more.

The integrator bench ran 177 ns to read the trim range and the settling of a trim 63 update
as well, which no row uses. It now stops at 81 ns, after the last trim 32 cycle, and
`benches/integrator_trim.sp` keeps the whole sweep for `make blocks`. Both decks include
`benches/integrator_fixture.sp`, so their first 81 ns are the same run, and the short deck gave
every figure it still prints to the last digit at tt, in 58 s against 147 s of ngspice's elapsed time.

The counter run of the model and loop benches went from a 2 ps to a 3 ps step, which moved the
phase instants by at most 0.16 ps (1645 fewer time points of 5654). The model bench at tt gave
10.265 to 11.041 MHz and 1.264 dB, against 10.259 to 11.036 MHz and 1.263 dB before.

Three other cuts were tried and rejected.

| Tried | Result | Run |
|---|---|---|
| Divider bench, 5 ps steps in the 3 GHz cases | ff stopped at 44 ps with "timestep too small" at ck1 and counted 24 errors | divider bench, ff, schematic |
| Paths run of the model bench, 10 ps maximum step | amplitude -2.3%, integral gain -2.6% at trim 32 | paths deck of the model bench, tt |
| Paths run, 20 ps maximum step | stopped at 3 ns | same deck |
| Offset bench, breakpoints 2 ps apart at the phase edges | +2.71 against +3.16 ps without mismatch, +6.80 against +6.30 ps for seed 10 | offset deck, ss |
| Offset bench, breakpoints 4 ps apart | +0.66 and +3.89 ps | offset deck, ss |
| Offset bench, no breakpoints in the first three cycles | stopped at 3.03 ns with "timestep too small" on REF | offset deck, ss, no mismatch |

The offset bench's figures depend on the spacing of its breakpoints, since ngspice takes a
first-order step of a tenth of the spacing after each, so its schedule stays as it was tuned
against a run at a 1 ps maximum step.

## Run length after the step

The loop bench used to run 200 ns, 50 reference cycles, after its 10° step at every corner, and
that was too short at ff. In the eighth whole CI run the last 16 cycles moved by 4.31 ps at ff
against the lock row's 5 ps, and by 7.96 ps with every wire load at 0.3 fF (doc/margins.md),
while the model started from the loop's own state at the step put 5.87 ps on the same 16 cycles
(model_lock_ps). So the row passed on a run that had not settled. The step response at tt shows
why. The proportional path takes back 110 ps within ten cycles, and the undershoot of about
-10 ps then returns over some 40 cycles, which is the doublet of an integral gain about a
thirtieth of the proportional one. Its slow return was still in the last 16 cycles at every
corner.

### The rule

Every corner now settles by one rule, which the bench states beside its constants. At the step
the deck writes the loop's state and its record so far, and runs `python3 -m sisal.bench
after-step` by `shell` while the transistor run waits. That step measures the blocks and the
phase path's static error at the corner, as the model comparison did before, saves the model's
parameters and runs the model from the loop's state at the step (the phase error of the last
sample and the ring frequency over the period that ended there) for 192 cycles. The run after the
step is the least number of cycles from which every later 16 cycles of the model's phase error
move by less than a fifth of the lock row, which is 1 ps. The deck reads that count back and runs
the transistor loop for exactly that many cycles after the step.

Every later window is checked, not only the first quiet one, because a window at the bottom of the
undershoot can move little while the return after it moves more. A fifth of the row leaves four
fifths of it to the held loop's own scatter, and the tail can then move lock_ps by at most 1 ps,
which is also the margin for lock_ps when the loop is started twice (below). Note that the model's
tail also holds its relaxation towards its own lock point, which lay 7 to 14 ps above the
transistor loop's in the runs below, so the rule runs somewhat longer than the transistor loop
needs.

The settling before the step and the run after it together take at most 96 reference cycles, so
the run after the step is capped at 88 cycles when the settling ends at its first check. Where the
model needs more, the run stops at the cap, prints its figures, and the bench fails with the count
that the model asked for. At ff's rate below, a corner at the cap would take 29.8 CPU-minutes
(estimate from the ff run's rate per simulated ns).

### Results

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling before the step, cycles | 8 | 8 | 8 |
| Run after the step, cycles (the model's count) | 78 | 74 | 78 |
| lock_ps (rows lock_tt and lock, at most 5) | 2.51 | 0.15 | 4.60 |
| The model's peak-to-peak over the same 16 cycles (model_lock_ps) | 0.99 | 0.96 | 0.94 |
| Mean phase error over the last 16 cycles, ps | -2.74 | -6.48 | -4.92 |
| model_error_pct (at most 20) | 7.72 | 13.06 | 9.11 |
| spur_dbc (at most -35 at ss) | -48.3 | -55.0 | -41.5 |
| power_mw (at most 12 at tt) | 0.612 | 0.490 | 0.808 |
| CPU of the deck, s | 1330 | 1258 | 1455 |
| CPU of the block runs, offset deck and model, s | 150 | 154 | 191 |
| CPU of the bench (`cpu_s`), min | 24.7 | 23.6 | 27.5 |

The ss and ff columns are `signoff sim signoff/sisal.toml loop --corner ss` and `--corner ff`,
and tt is the first run of `make loop-twice CORNER=tt` (`--at settle_cycles=8`, the bench's
default), all on the schematic with three runs side by side and other simulations on the machine.
tt and ss ran at commit 9f7034a. ff ran before the fix of the state at the step (Failures and fixes
of the run length), which leaves its run unchanged, and the comparison of 9f7034a gives its figures
to the last digit from its folder. Those runs capped the run after the step at 88 cycles, which
none reached, and the cap on settling and run together gives the same counts.

At every corner the model's last 16 cycles now move by less than 1 ps, so lock_ps reads the
transistor loop itself. At ss the loop holds within 0.15 ps. At ff the phase error wanders by 1 to
1.5 ps a cycle around -5 ps over the last 25 cycles, and lock_ps reads 4.60 ps against 4.31 ps
over the last 16 of 50 cycles in the eighth CI run, so it was not the tail that held ff near the
row. At tt lock_ps reads a late move of the phase error (below). model_error_pct at ss grew from
11.7 to 13.1% with the longer run, because its largest difference now comes in the last cycle,
where the model approaches its own lock point, about 14 ps above the transistor loop's. The margin
run with every wire load at 0.3 fF (lock at ff 7.96 ps) was made with the 200 ns run and has not
been repeated.

### A late move of the phase error at tt

In both runs of the loop started twice, the phase error creeps from -5.9 to -5.1 ps and then moves
to -2.4 ps within six cycles, about 60 cycles after the step, and holds there within 0.1 ps to the
end. The eighth CI run showed the same move 37 cycles after its step, and the model has no such
move. Its cause is not traced.

### Where the time goes

The loop deck spends its time in proportion to the simulated time, since nine tenths of it goes
into loading the devices at each time point. The table splits the deck's CPU time by simulated
time at the run's own average rate (estimate) and takes the rest from the bench's own figures.

| Part of the loop bench at ff | Eighth whole CI run | This bench |
|---|---|---|
| Band search and preset run, six runs of 4 ns | 24 ns, 85 s | 24 ns, 86 s |
| Two probes of 14.5 ns | 29 ns, 103 s | 29 ns, 103 s |
| Closed run up to the step | 59.4 ns (12 settling cycles), 211 s | 43.4 ns (8 settling cycles), 155 s |
| Run after the step | 200 ns (50 cycles), 711 s | 312 ns (78 cycles), 1112 s |
| Block runs, offset deck and model | 160 s | 191 s |
| Whole bench (`cpu_s`) | 1270 s | 1649 s |

The run after the step is now two thirds of a corner. Its extra 28 cycles cost about 6.6
CPU-minutes at ff, and the settling, which ended at its first check this time, gave back about
one. Against that, the bench's ten code inverters were replaced by sources behind 3.5 kΩ, which is
their output resistance at tt (4.0 kΩ high and 2.9 kΩ low with 1 µA drawn, in a scratch deck). EN
keeps its inverter for the shape of its edge. Their 20 devices were about 6% of the deck's
devices, and the device loads set the deck's time, so we expected about 6% (estimate). The deck
ran at 3.19 to 3.56 s of CPU per simulated ns against 3.47 to 3.55 in the eighth CI run, on a
machine loaded by other runs, so the saving is within the host's spread and is not shown by these
runs. The band search read the same frequencies to 0.01% (band 16 at tt at 4.60077 GHz against
4.60086).

Other cuts were weighed and not taken.

| Cut | Saving, estimate | Why not |
|---|---|---|
| Block runs at TRIM 32 alone | about 45 s of the 191 | the other trims enter the fit of the integral gain and its memory, so the model would change; the middle codes 16, 32 and 48 were later taken instead (Integral gains of the paths run, Runs on the way) |
| Shorter band runs | about 20 s | band 16 at ss with doubled wire loads needs the 4 ns (L8) |
| One probe | about 50 s | the first probe leaves the ring 11 MHz off at tt, which the settling would then take up |
| A coarser time step | | at 5 ps TRACK's 6 ps fall is left to one or two points (A 4 ps step and shorter block runs) |


### Loop started twice

`make loop-twice CORNER=tt` runs the loop bench twice at one corner, side by side, with the step
after at least 8 and at least 16 settled cycles (`signoff sim ... --at settle_cycles=N`, which the
bench hands to the deck), and prints both runs' figures and whether they agree. The margins are
1 ps on lock_ps, the share of the lock row that the rule leaves to the model's tail, and 5 points
on model_error_pct, a quarter of its row. That figure is set near the end of the run by the few ps
between the model's lock point and the transistor loop's, and the state at the step moves it a
little. The target is outside CI, and it keeps its records in `build/loop-twice`, so the folder
must be deleted to run it again.

| Figure | At least 8 cycles | At least 16 cycles | Difference | Margin |
|---|---|---|---|---|
| Settling before the step, cycles | 8 | 16 | | |
| Phase error at the step, ps | 1.80 | 1.84 | | |
| Run after the step, cycles | 78 | 78 | | |
| lock_ps | 2.51 | 2.85 | 0.34 | 1 |
| model_error_pct | 7.72 | 7.90 | 0.18 | 5 |
| model_lock_ps | 0.99 | 0.99 | | |
| spur_dbc | -48.3 | -48.5 | | |
| power_mw | 0.612 | 0.612 | | |
| CPU of the bench, min | 24.7 | 26.5 | | |

The two runs agree within both margins (`make loop-twice CORNER=tt`, schematic, commit 9f7034a).
The second stepped 32 ns later and its settling took 1.8 CPU-minutes more. Both runs were made
before the settling check was mended (Failures and fixes of the run length), so they stepped after
exactly 8 and 16 cycles with no check of the spread. At tt the mended check ends at its first look
after 8 cycles, as the first run did, and the pair has not been run again.

### Failures and fixes of the run length

#### The settling check that never ran
The deck made the vector holding the least settling count after the band search's runs, so it
belonged to their plot and vanished with the closed run, and ngspice warned "vector least is not
available" and skipped the whole settling loop. Every loop bench run before this fix, the whole CI
runs and both runs of the loop started twice among them, stepped after exactly 8 cycles (16 in the
second run of the loop started twice) with no check of the spread, and at ss and ff the loop was
still moving there: the last four phase errors before the step read +4.3 ps and still falling at ss,
and -15.7 ps and still rising at ff. The vector is now made with the others at the top of the
control block. With the fix the check runs at every corner. At tt the last eight phase errors
spanned 2.5 ps at the first check and the step came after 8 cycles, at ss 5.5 and then 0.8 ps, and
at ff 12.8 and then 2.9 ps, so both stepped after 12 (loop bench, schematic).

#### A redirection on a shell line
A scratch deck ran the bench's after-step command by `shell ... > after_step.log 2>&1`. ngspice took
the redirection as its own, printed "ambiguous output redirect" and ran nothing. The command now
opens its own log.

#### A command file read back by source
A scratch deck read the count from a file of control lines through `source`. ngspice loaded that
file as a new, empty circuit, and the `resume` that followed ran nothing. The deck now reads the
count by backquote substitution (`` let after = `cat after_step.txt` ``).

#### The state at the step taken one sample early
The first whole runs at tt and ss started the model from the sample before the last one. The
after-step command read a record that ends 2 ns after the last sampling instant, and the phase error leaves
out an instant that comes after REF's last crossing, so a last sample with a positive phase error
(+1.8 ps at tt, +4.5 ps at ss) was dropped. The model then asked for 79 and 73 cycles where the
right state gives 78 and 74, and the comparison's model, which started from the right state, read
1.008 ps over the last 16 cycles at ss. The same rule would have dropped the last sample after
the step of a loop that settles at a positive phase error, and the bench would have failed on the
count. The loop report now takes instants up to half a period past REF's crossings. The ff run
was not touched, since its samples at both ends came before their crossings, and its figures are
the same with the fix (its folder run through the bench's comparison again). The two runs took
26.1 and 24.8 CPU-minutes and are not used.

#### The offset deck run from the loop's folder
The first runs of the new bench at tt, ss and ff stopped at the step, since the offset bench reads
the circuits by paths from the project's root (`spice/sisal.sp`) while the after-step command ran in
the deck's folder. The deck logged "no count of cycles after the step" and the bench failed. The
command now changes to the project's root once it has taken its folder. Each of those runs was
lost after its block runs, about 15 minutes of wall time on a loaded machine.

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

### Odd period counts in the ring bench
The ring bench's band segments count three periods (rising edges 1 to 4). The prescaler loads the
ring unequally on alternate cycles, and successive periods alternate by about 0.4% (Model bench
run time), so such a count can read about 0.13% off. range_high at ss has a 4% margin, so no row
is at risk, but Kvco comes from differences of these counts and carries the same error. The
proportional passes count eight periods and are not affected.

### Frequency error left by the start at ss
The loop bench starts VCTRL at a value interpolated between the ring's frequencies at the three
presets, each measured over eight ring cycles within 3 ns of power-up. At ss that estimate was
about 8 mV off, so the loop held a frequency error of about 18 MHz on its proportional path with
-54 ps of phase error before the step, and the integral path removed it over some 60 cycles
afterwards. The last 16 cycles then still moved by 5.4 ps (loop bench, ss, schematic), against
0.37 ps at tt, where the start was closer. Measuring the presets later in longer runs, or
settling longer before the step, should close ss. The refined start of the loop bench (two probes
of the whole loop, REF started at a zero crossing, settling by drift) closed it: 0.11 ps at ss in
the whole sign-off run of the merged design (loop bench, ss, schematic).

## Control logic

The logic bench (`signoff sim signoff/sisal.toml logic --corner tt`) ran the reset test and 16
co-simulated cases in about 60 s of CPU time, one Icarus process at a time, on the parameter set
measured at tt. A cold start takes 2 to 3 s and the six calibrations of the phase sweep about 13 s
together.

### Icarus and the enumerated state
Icarus 13 rejected `inside` expressions and an enumerated state assigned from a conditional
operator, which read_slang accepted. The state tests are plain comparisons, and the conditional
assignments are written as if and else.

### Writes in the read-only phase of cocotb
The co-simulation stopped with an attempt to write in the read-only phase. A divided edge just
after a reference edge rounded onto the same picosecond, after the harness had read the outputs
there. Such an edge is now applied one picosecond later.

### A narrow control window did not stop acquisition
The first form of the hop case narrowed the clamp of VCTRL to 10 mV, expecting no band to reach the
target at N = 18, which lay 0.8% above band 13 at the middle preset. The loop locked anyway,
because the proportional path holds up to about 3% of frequency at 4.5 GHz with a static phase
error (model at nominal parameters). The case then cut both path gains to a thousandth and put the
target midway between two bands, and it hopped from band 13 to 14 and back before CAL_FAIL.

### Paths left open in the hop case
On the measured parameters the same case locked at 8.1 µs. The measured model has more paths from
the sample to the ring than the two gains it cut: the integral path's carry-over of the previous
sample, and VCMR's motion, which VCTRL follows. The carry-over alone was 0.0018 against an integral
gain of 0.0089 at the trim chosen there, so the loop kept a fifth of its integral action. The case
now cuts every gain in the model's open-loop gain, and a unit test checks that the numerator of that
gain falls by the same factor. The proportional hold's carry-over acts through the proportional
gain, so its memory is left as measured. With the loop cut, the model has no equilibrium at 4.5 GHz
in any band, since the leak holds VCTRL within about 8 mV of its rest, and the case now checks that
as well. It hops from band 15 to 16 and back and ends in CAL_FAIL after 15.6 µs.

### Band choice across the phase sweep
On the measured parameters the phase sweep at N = 24 kept band 23 at four phases and band 24 at two,
so D was 47 or 49 and the sweep's spread of D over all runs failed. The middle-preset counts of the
two bands are 62.69 and 64.96, so band 24 is the nearer, but the unaligned 64-cycle windows read 63
and 65 at four phases. That is a tie, and the lower band is kept as the rule says. At the other two
phases they read 62 and 64 or 62 and 65. This is the tie that the design review foresaw for a target
in the overlap of two bands (R6), not a fault of the logic. Both bands hold 6 GHz, with VCTRL at
0.372 V in band 23 and 0.294 V in band 24 (model, measured set). The case now reads both search
counts from the sequencer and checks them against the model and the choice against the rule. D is
judged against its own band's ideal, 47.40 and 49.06, and the spread is taken among runs in the same
band.

### A warning of ABC in the synthesis
`synth` in Yosys prints "The network is combinational" from ABC. It comes from ABC's sequential
pass and shows on a four-flip-flop accumulator as well, so it is not a warning about this RTL;
read_slang itself reads the RTL with no warning.
## Logic through the stock flow

`flow/run.sh` takes the RTL through the kit's stock OpenROAD flow for asap7 to `make finish`, with
`flow/config.mk` and the SDC `flow/constraint.sdc`, and then times the routed layout with
`flow/timing.tcl`, once with the slow Liberty loaded and once with the fast one, on the flow's
extracted parasitics (6_final.spef). The derate is read back from the timer, as the worst path's
arrival with the SDC's derates over its arrival with none. The router's count comes from its own
report, 5_route_drc.rpt. The flow's `make lvs` fails as installed, so the flow stops at `finish`.

The logic maps to 1773 cells, 253 of them flip-flops with asynchronous reset, in 237 µm² (synthesis
at the slow corner), placed at 40% utilization in a 28.4 µm square die. Both clocks have wide
margins. In the bench's run the worst setup slack was +597.2 ps at the slow corner and +798.5 ps
at the fast one, both on the reference watchdog's count in the DIVCLK domain, and the worst hold
slack +63.7 and +19.7 ps (`signoff sim signoff/sisal.toml flow`, run folder
build/signoff/sisal.sim.flow/spec/flow/tt, routed layout, with the cells padded by a site). Before
the padding the same bench read +590.7, +795.4, +63.3 and +19.5 ps.

| Flow run | Setting | Router violations, first iteration | CPU time | Wall time |
|---|---|---|---|---|
| 1 | 40% utilization, density 0.60, 4 threads | 442 | 19.3 min | 9 min 45 s |
| 2 | 30% utilization, density 0.50, 1 thread | 418 | 17.6 min | 18 min 30 s |
| 3 | as run 1, 1 thread | 442 | 17.7 min | 18 min 28 s |
| 4 | as run 1, area mapping, no timing-driven passes after placement, 4 threads | 381 | 18.8 min | 10 min 9 s |
| 5 | as run 4, top routing layer M5, 2 threads | 386 | 18.3 min | 13 min 29 s |
| 6 | as run 4, 55% utilization, density 0.70, 2 threads | 353 | 18.6 min | 13 min 34 s |

Runs 1 to 3 were the stock flow's `make finish` by hand and runs 4 to 6 `flow/run.sh`, each in a
folder of its own, timed by `/usr/bin/time`. Every run ended with no violation and the same slacks
within 3 ps. The detailed router takes about ten of the eighteen CPU-minutes with its own pin
access, and global routing's pin access two more, whatever the density, the layers or the threads,
so the flow cost 16 to 18 CPU-minutes of CI. The bench keeps run 4's settings with at most two
threads. Under
`signoff sim signoff/sisal.toml flow` the script saw one processor, so the flow ran on one thread,
in 17.5 CPU-minutes and 17 min 55 s, with the figures of run 4 to the last digit. Since then the
detailed router takes its pin access from global routing and the cells are padded by a site, and
the same command takes 13.3 CPU-minutes (Run time of the sign-off run, above).

### Checks of the routed layout outside the flow
Two checks were run once by hand on run 1's layout and are not in CI. OpenROAD's `drt::check_drc`
on 5_2_route.odb and on 6_final.odb, with the router's own rules, gave 28 markers each where the
router had reported none: five M2 wire ends at y = 3.96 µm and one M3 end at x = 3.96 µm
(spacing and end-of-line keep-out), and one M3 minimum-width marker. The cause was not traced.
On the tenth CI run's 6_final.odb, with the cells padded, the same command gave 11 markers:
seven end-of-line keep-out, two metal spacing, one corner spacing and one minimum width, eight on
M2 and three on M3 (`drt::check_drc` in `openroad`, run by hand after that run).
KLayout's deck of the platform (`make drc`, 11 CPU-minutes) gave 79 markers on the GDS, most of them inside the kit's own cells
(LIG, LISD, GATE, V0 and M1 rules) and 16 of M4 spacing. The route_violations row holds the
router's count, which is what the specification's row names, and neither of these counts is judged.

### The layout fault
The planted fault (`tests/faults/router_one_pass.patch`) leaves the detailed router's last
iteration at 0 in `flow/config.mk`, the setting that shows the violations of the router's first
pass. The router stops after that pass with 384 violations, the flow still finishes and times the
layout with every other row met, and the route_violations row fails. On a patched copy,
`signoff sim signoff/sisal.toml flow` took 512.4 s of user CPU time and 9 min 18 s.

It replaced a fault that copied the DIVCLK clock from the REFCLK line of the SDC with its 4 ns
period left in. That fault was caught by the div_clock_period row, which read 4000 ps from the
timer, but it ran the whole flow again (16.1 CPU-minutes in the eighth CI run), and its run was
the longest of the fault stage. The period row is still judged in every run of the flow bench.

The first fault pasted the die of the flow's smoke-test example (16.2 µm square) in place of the
utilization. Global placement stopped with the cells at 134% of the core (GPL-0301) after 1.3
CPU-minutes, so the bench ended with no figure. The sign-off's fault check counts a row that
gives no value as an error, not as a row that went from pass to fail, and refused the fault in the
seventh whole CI run. A die that places but does not route needs the density raised with it, and
dies of 19.5 and 21 µm at densities of 0.90 and 0.80 (86% and 73% of the core) still routed
globally without overflow (flow runs to `make grt` by hand, 5.5 and 5.2 CPU-minutes), so such a
fault would show only in the detailed router, at the cost of a whole flow or more.

A router limit of 1 was tried first. The router counts its passes from 0 and stops only after
the pass past the limit, so it made two passes and left 24 violations, which saved only the last
two passes (558.3 s of user CPU time from the detailed router on, against 288.1 s with 0, both
rerun by hand from global routing's result).

## Divider on a fast, hot die at low supply

### Prescaler dividing by three with MC low
At 125 °C and 0.665 V on the fast process, the divider bench counted 38 errors (divider bench,
ff at 125 °C and 0.665 V, schematic). Every case at 3 GHz was wrong by 8 to 10 edges, while
6 GHz and the ring's top of 8.09 GHz were right, and at 1.2 times the top one case (N = 23) read 2.

A scratch run of the bench's 3 GHz, N = 12 case at the same crossing (schematic), with the
internal nodes saved, showed that the prescaler divided by 3 on every cycle although MC was
low, so each count took 18 ring cycles instead of 12. The fault is in the swallow flop. Its first
stage, a1, is a clocked PMOS latch that floats while CK is high. With MC low, a1 has no
pull-down once q1 has fallen, and q2 rises in the same half-cycle. In the old stack the q2 device
sat next to a1, so q2's edge lifted a1 from 0 to 0.26 V through the device's gate-drain
capacitance and the charge of the stack's inner node. On a fast die at 125 °C the evaluate device
conducts in subthreshold at that gate voltage, and over the 160 ps of a 3 GHz high half-cycle it
drained the precharged node b1 from 0.66 to 0.28 V. q1 then rose to 0.46 V, and the next state
was wrong. At 6 GHz the high half-cycle is too short for b1 to fall that far, and at tt, ss and
ff at their own supply and temperature the bench had counted no error with the old stack.

The two series devices of a1's swallow pull-down now run the other way, with the MC device next
to a1 and the q2 device at ground. With MC low, a1 is cut off from q2's edge and stays at
-0.03 V through the high half-cycle, and b1 holds 0.68 V (the same scratch run). When MC is high
the q2 device pulls a1 down as q2 rises, so the swallow cycle is unchanged. No device was added,
and the prescaler keeps 26 devices and the counter 130. The counter's own floating nodes sagged
by at most 75 mV at the end of a prescaler cycle in that run, so they needed no change.

Keepers were not needed once the cause was gone. A keeper on b1 would have added a device and
fought b1's evaluation in every cycle. The case at 1.2 times the top that read 2 cleared with the
same change. The scratch runs took 42 s and 48 s of CPU, before and after the change.

| Run (divider bench, schematic) | count_errors | count_errors_margin | TRACK delay, ps | prescaler delay, ps | PH1 gap, ps | PH2 offset, ps | CPU time |
|---|---|---|---|---|---|---|---|
| ff, 125 °C, 0.665 V, before the fix | 38 | 2 | 50.9 | 26.6 | 32.3 | 2027.1 | 9 min 54 s |
| ff, 125 °C, 0.665 V | 0 | 0 | 51.6 | 27.2 | 32.4 | 2027.1 | 9 min 15 s |
| tt (25 °C, 0.70 V) | 0 | 0 | 52.1 | 27.4 | 34.1 | 2027.1 | about 9 min 20 s |
| tt, 125 °C, 0.665 V | 0 | 0 | 59.5 | 31.5 | 40.6 | 2031.7 | about 10 min 40 s |
| ss (125 °C, 0.665 V) | 0 | 0 | 70.4 | 37.4 | 51.0 | 2037.8 | 10 min 50 s |
| ff (-40 °C, 0.735 V) | 0 | 0 | 40.1 | 20.9 | 23.3 | 2020.1 | 8 min 7 s |
| ss, -40 °C, 0.665 V | 0 | 0 | 61.0 | 32.0 | 43.1 | 2031.8 | 9 min 26 s |

Every row above is from the schematic with the fix unless it says otherwise. The timing columns
are the bench's figures at 6 GHz and N = 24: TRACK's fall after the ring edge that launches it,
the prescaler's share of that delay, the gap from TRACK's fall to PH1's rise, and PH2's rise after
the divided edge. At the failing crossing the fix moved them by under 1 ps, a small part of a ring
cycle, so the loop's update instants stay where they were. The CPU times are ngspice's user time
for one thread on the shared machine. The tt rows were one `signoff sim` run of 20 min 1 s of CPU,
since the new row carries its own temperature and supply to any corner that is asked for, and
their split follows the two runs' wall times. The other runs named the corner's own temperature
and supply with `--at`, so that each ran once. On the slow process at -40 °C the ring's top read
7.19 GHz, above the 6.25 GHz of ss at 125 °C, and the divider still counted right up to 1.2 times
that.

The closed loop at tt with the fix (loop bench, tt, schematic) gave lock_ps 0.094 ps against
0.37 ps before it, a supply power of 0.635 mW and a reference spur of -48.4 dBc, with a mean phase
error of -14.6 ps over the last 16 cycles. The run took 31 min 40 s of CPU, against 23 min 47 s
for the first timed run, with the same 322 transistors in the PLL. The machine carried a load of
10 to 11.5 on its 8 cores during the run, and we put the difference down to that. The
model_agreement row printed no value, since the model is not built yet.
## Loop model

The model in `sisal/model.py` is the state description of Asta and Green ("Analysis of a Hybrid
Analog/Switched-Capacitor Phase-Locked Loop", section III). The ring's phase is counted in ring
cycles, and every event of a reference period is a ring phase decoded by the counter: the sampling
instant, the proportional update at PH1, the integral update at PH2, DIVCLK and, where the
proportional path has one, its reset. Between events the ring's frequency is constant, so the next
sampling instant follows exactly from the ring's f(VCTRL) table, and the ring runs on the old
controls until each path's update and on the new ones after it. The linearised loop at a lock
point is written from the same pieces as a z-domain transfer, and a test holds the two to the same
step response.

The block runs showed three paths that the plan's two-path loop leaves out, and the model carries
all three. The proportional hold keeps part of the last sample, since XP shares charge with the
hold at each PH1 (memory 0.072). Part of each integral input returns over the next cycles
(-0.00101 per volt of sample, decaying by 0.14 a cycle, against a first step of 0.00784 at TRIM
32). VCMR moves with the reset charge of every cycle and the OTA's output follows it one for one,
which makes a lagging path of 0.0024 per volt of sample a cycle with a leak of 27% a cycle. All
three figures are from the model bench at tt (schematic, Integral gains of the paths run).

In the bench's first runs, at N = 24 and the trim that the logic chose there (28), the measured loop has K·Gp = 0.151 and
K·Gi = 0.0098 with the memory, where the plan sized 0.185 and 0.0072, and VCMR's path adds 0.039
once settled. At N = 12 the proportional path is weaker still (K·Gp = 0.106), since its gain per
band grows more slowly than Kvco. The loop is therefore less damped than planned. The peaking
reaches 1.98 dB at N = 12 with the trim mapping of the logic, against the plan's 1.2 dB, and
2.10 dB once the mapping is centred at 10 MHz (model bench, tt, schematic). Scaling the integral
gain to 0.6 of its present value, for example with Cint raised from 560 to about 930 fF, brings
the centred peaking to 1.32 dB with the trim numerator at 2225 (model, tt parameters, estimate).

### Model bench

`python3 -m sisal.bench model` measures the blocks at the corner with five short decks from
`benches/model/`, then runs the logic in Icarus with the model closing its loops and works out the
bandwidth and peaking at each N from the band and trim that the logic chose.

| Deck | Blocks | Gives |
|---|---|---|
| counter | prescaler, counter, from an ideal 6 GHz clock | PH1, PH2, TRACK and DIVCLK against the sampling instant at N = 24 |
| ota | OTA, bias | the output window where the OTA keeps half its peak gain, the model's clamp |
| paths | bias, refbuf, sampler, integrator, prop, with phases timed as the counter's | the held sample's amplitude and offset, XP's share and memory, the integral gain and memory at TRIM 0, 16, 32, 48 and 63 with one decay, VCMR's motion, the leak, the update instants, the presets and REFCLK's delay |
| ring_bands | bias, ring, prop, buffer, prescaler | every band at the middle preset, in one transient |
| ring_curves | the same | seven levels of VCTRL in every third band that the search may keep, 20 mV steps of XP at the middle preset in every other of those and at all three presets in the band of N = 24, and the trim's effect on the proportional gain there |

The figures below come from the bench's first run at each corner
(`signoff sim signoff/sisal.toml model --corner tt`, and ss and ff), made on a copy of the design
of that time with the control logic's RTL and co-simulation in place, at the logic's trim numerator
of 2236, before Cint and the numerator were set and before its block runs were corrected. The
design's own figures are in Integral gains of the paths run (The design on these runs). Each row is the worst over N = 12 to 24 (model with parameters from the schematic).

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| Cold start to LOCK, worst of N = 12, 18, 24 | at most 10 µs | 7.74 | 7.77 | 7.68 |
| Least bandwidth after trim | at least 8 MHz | 10.26 | 13.70 | 9.01 |
| Greatest bandwidth after trim | at most 12 MHz | 11.91 | 15.41 (unmet) | 12.21 (unmet) |
| Greatest peaking | at most 2 dB | 1.98 | 1.07 | 1.90 |
| Least hold-in margin of the target, % of f | none | 5.6 | 4.7 | 6.8 |
| Trim numerator that centres the bandwidth at 10 MHz | none | 1975 | 1210 | 2023 |
| CPU time of the bench, s | 480 (plan's estimate) | 431 | 467 | 454 |
| of which the block runs, s | | 396 | 432 | 413 |

At ss the bandwidth is 35% above tt's although the trim rose from 28 to 37 at N = 24. The trim's
count difference D sees Kvco across presets that are 6% closer together at ss, while the
proportional gain per volt of sample rises by 37% against tt's at the same trim, following the
transconductor's bias rather than Kvco. The proportional path of the changed plan, whose gain is
a ratio of fins and capacitors against Kvco, is what removes this. The ring curves take most of
the CPU time, each of 17 to 20 candidate bands being read at the three presets and at two XP
steps.

The cold starts also write a row for each reference cycle, which the cold-start plot draws
(Control logic, Sequence). With the trace the bench at tt (`signoff sim signoff/sisal.toml model
--corner tt`) printed every figure as in the eighth whole CI run and took 302 s of CPU by its own
cpu_s (302.1 s user and 2.9 s system by `/usr/bin/time`, 309 s wall), against 261 s there. The
block runs, which the trace does not touch, took 247.8 s against 213.5 s, and the co-simulation
54 s against 47.5 s, so both grew by about the same share on a machine that ran three loop benches
beside it. A single cold start at N = 24 on the parameter set in `tests/cases` took 3.0 to 4.9 s
of CPU in five runs with the trace and 3.5 to 4.1 s in five without, so its cost is lost in the
spread between runs.

### Failures and fixes

#### Time step at a jump of REF's phase
The paths run stopped with a vanishing time step on REF where the REF source's phase jumped in 10
ps. The phase now ramps over 200 ps while the sampler holds.

#### Integral gain read 2.7 times high
The first reading of the integral gain at TRIM 0 to 63 was 0.018 to 0.032 per volt of sample,
where the capacitor ratio gives about 0.008. VCTRL had been read from just before one PH2 to just
after it. It then took in VCMR's motion since the last update, which follows the sign of the
sample, and the hold switch's kick. VCTRL is now read against VCMR at the opening of the hold in
consecutive cycles, the gain and the memory are fitted together, and VCMR's motion is a path of
its own.

#### Presets slow to settle
VCTRL moves about 1 mV/ns towards a new preset through the ladder's pass switches, so it does not
reach the level within a cycle. The presets are read from the ladder's taps, which VCTRL settles
to.

#### Proportional gain erratic across the bands
The first gains per band ranged from 0.67 to 1.72 of the top band's with no order, because each
was one XP step read against the middle preset from another run, and two runs read the same
point a few tenths of a percent apart. Each band's curve and XP step now come from one run.

#### Leak read ten times high
The leak came out at 0.5% a cycle at tt and 5.5% at ss, from the drift at three levels of VCTRL.
The integrator was still settling in the first cycle after each preset's release, and that cycle
counted as drift. Leaving it out gives 0.04% at tt and 1.2% at ss (model bench, schematic).

#### Run time of the ring curves
With both bands of every N, three points of VCTRL, two XP steps and counting windows sized for the
slow corner, the ring curves took 285 s of CPU and the bench 539 s (model bench, tt, schematic).
The search's candidates now come from its counts, which leaves out the band that no count can
make it keep, and the windows are sized from the band's measured frequency. The ring curves now
take 227 to 294 s.

### Other observations
The transconductor's rest current follows TRIM, so the ring at rest moves by +1.04% at TRIM 0 and
-0.77% at TRIM 63 against TRIM 32 in band 24 at tt (model bench, schematic). The band search runs
before the trim, so the lock point moves by that much after the trim. The model's ring table is
read at TRIM 32 and leaves this out.

The model places the lock where the integral path's input nulls, which the paths run puts at a
phase error of +8.6 ps at tt. A trial run of the closed loop deck at tt (schematic) settles at
-14.6 ps after its step, so the model's phase-step sequence ends about 20 ps from the transistor's.
The first four cycles after the step agree within 4% of the step, as the split of each period at
both updates intends, and the largest difference over the run, 18% of the step, comes from the
offset at the end. The source of the 23 ps between the two nulls is not found yet.

#### The model's lock point in the loop bench
The whole CI run of the earlier design put the model 14, 9 and 26 ps away from the transistor
loop at the end of the run at tt, ss and ff, and model_error_pct (13.0, 9.2 and 26.6%) was set
by that offset, while the first ten cycles after the step agreed within 4, 8 and 7 ps. The paths
run reads the drift of VCTRL at zero phase over a few cycles after a preset, where each cycle
moves VCTRL by some tens of microvolts, and its three drifts also gave a leak of 0.0047 a cycle
at ss against 0.0003 at tt and ff. The offset bench's method is much finer: with the model's
offset taken from the offset bench without mismatch (+6.10, +2.80 and +3.45 ps) and no leak, the
same runs' step responses agreed within 7.1, 9.9 and 9.0% (loop bench folders of that CI run,
model rerun, schematic parameters).

The loop bench now runs the offset bench's deck once without mismatch at the loop's own VCTRL
and trim, and the model's offset is the sample that this static error gives, with the leak taken
about the same VCTRL. The model bench keeps the paths run's figures, because its rows do not
depend on the lock point. The offset deck read +6.02 ps at tt at 0.301 V and +3.44 ps at ff at
0.333 V, in 43 and 35 s of CPU, and model_error_pct became 6.8 and 9.7% (loop bench design runs,
`signoff sim signoff/sisal.toml loop`, tt and ff, schematic, REF's phase still stepped 1 ns after
a sampling instant). The transistor loop still settles 5 to 8 ps earlier than the offset deck puts it, as
it did before (Closed loop at tt with the fix).

The gap came from the phases' edges. The offset deck drove TRACK, PH1 and PH2 from ideal pulses
through small inverters, whose edges were up to three times faster than the counter's, and the
integrator's switches move a charge at PH2's edges that follows their slope. The deck now makes the
three phases with copies of the counter's last gates (spice/counter.sp), with the loads that the
counter's own gates see, driven by 20 ps ramps timed so that the outputs cross mid-supply at the
loop's instants at tt. The gate copies start in the state they hold before their first edges,
since from 0 V their outputs glitched and one seed stopped at ss with too small a time step. Scratch
runs of the deck at the loop's VCTRL and trim (tt unless named, schematic) showed what moves the
lock point.

| Offset deck at the loop's VCTRL | Static phase error, ps | CPU, s |
|---|---|---|
| The deck with inverter-driven phases | +6.03 | 38 |
| Its phases at the counter deck's instants | +4.91 | 31 |
| The transistor loop's own phase waveforms as sources, from its 4 ps record | -4.41 | 35 |
| The same from a rerun of the loop at 2 ps | -2.24 | 52 |
| The reference buffer on REF | +6.06 | 64 |
| The bias block in place of ideal 10 µA sources | +6.03 | 33 |
| 20 settling cycles in place of 5 | +6.18 | 53 |
| The counter's gate copies (the design) | +1.25 | 36 |
| The same at ss and ff | -6.04, +2.33 | 53, 52 |

At ss the transistor loop approaches about -6 ps from both sides, and the deck agrees within
0.4 ps. At tt the loop's lock point is defined only to about ±2 ps, because the loop runs on a 4 ps
time grid that locks to REF and holds it on flat stretches about 4 ps apart (-2.4 ps after the
step, +1.8 ps in a run with no step). At ff the deck still reads about 7 ps above the loop, which
was still acquiring at its step before the settling check was mended (Failures and fixes of the run
length). The loop's own 2 ps phases read -2.8 ps at ff, so most of that rest comes from edge detail
that the gate copies miss, chiefly PH2's fall. The model bench's counter deck also gives edges of
17 to 40 ps, against 9 to 14 ps in the loop, and its paths run drives the phases at its instants
through inverters, so its paths figures carry the same kind of error (key paths_phases in
`signoff/pending`).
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

### Integral step with the phase error's dummies
The merged circuit adds the hold dummy Ndn, the XI dummy Nxd and the summing node's dummies of 7
and 2 fins to the gain design. With Cint at 460 fF the integrator bench then gave 0.00936, 0.00906
and 0.00958 at tt, ss and ff (integrator bench, schematic, 149, 139 and 156 s of CPU), 0.8%, 0.6%
and 1.7% under the gain design's figures. With Ndup still at 8 and Ndum at 3 fins tt gave 0.00935
(103 s of CPU), so the summing node's dummies are not the cause. We did not isolate the rest
with a run of its own. Nxd's charge does not depend on the sample, since XI is reset to VCMR, but
Ndn's channel charge falls as the held sample rises, as the NMOS switch's does, so Ndn takes back
the part of the NMOS's charge that had raised the sampling gain. Cint was made 456 fF, which
restores the typical corner's step and leaves the spread across the corners as it was.

| Figure, integrator bench, schematic | tt | ss | ff |
|---|---|---|---|
| Integral step at trim 32, Cint 460 fF | 0.00936 | 0.00906 | 0.00958 |
| Integral step at trim 32, Cint 456 fF (integral_gain, 0.00897 to 0.00991) | 0.00945 | 0.00914 | 0.00967 |
| Against tt | | -3.3% | +2.4% |
| Trim range, trim 63 over trim 0 | 4.11 | 4.03 | 4.13 |
| Share of the sample on XP | 0.407 | 0.417 | 0.414 |
| Input offset, mV | 2.43 | -0.80 | 0.72 |

The Cint 456 fF runs took 135, 135 and 156 s of CPU at tt, ss and ff, with the machine under a
load of about six. The input offset is now within 2.5 mV at every corner, against 7 to 8 mV in
the gain design, whose sampler left the hold 7 mV low.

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

| Figure, ss | First sampler | Ndp, before the merge | Ndn, merged | Run |
|---|---|---|---|---|
| Charge on the hold after TRACK falls | 9.88 mV | 0.61 mV | 0.13 mV | sampler bench, ss, schematic |
| Sampling instant against the vdd/2 mark | 1.24 ps ahead | 0.78 ps ahead | 3.06 ps ahead | sampler bench, ss, schematic |
| VCMR against the source's mean | -0.12 mV | -0.15 mV | -0.15 mV | sampler bench, ss, schematic |
| XI against VCMR before each sample | -3.82 mV | -0.02 mV | -0.002 mV | sampler bench, ss, schematic |

At tt and ff the charge on the hold was 12.0 and 16.3 mV with the first sampler, 0.48 and 1.04 mV
before the merge, and is 0.03 and 1.08 mV in the merged circuit, whose instant is 0.76 and 0.07 ps
ahead of the mark.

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

### Merged circuit: the dummies re-sized
The static phase error's dummies were sized with a 32-fin tracking PMOS and an lvt reset switch,
and the integral gain's changes (a 16-fin PMOS, an slvt Nxr, Ntr of 16 fins with Ndup of 8) were
sized without them. The merge set Ndp to 3 fins and Nxd to 4 fins slvt. The sampler bench's XI
load is a copy of the integral input, so its Nxr and Nxd were made slvt as well. Every figure in
the table is from the schematic. The sampler bench runs are `signoff sim signoff/sisal.toml
sampler --corner X` or the same deck with one change, and took 23 to 40 s of CPU each. The offset
bench runs are design runs of `python3 -m sisal.offset --seeds 0` with the corner's header, which
read -2.77 ps at ss for the circuit before the merge, as the sign-off run did, and took 33 to
55 s of CPU each.

| Attempt | Run | tt | ss | ff |
|---|---|---|---|---|
| Merge as set, Ndp 3 fins | sampler bench, charge on the hold | -13.06 mV | -9.77 mV | -17.28 mV |
| Ndp removed | sampler bench, charge on the hold | -7.30 mV | -5.08 mV | |
| NMOS dummy Ndn of 4 fins on TRACKB in place of Ndp | sampler bench, charge on the hold | 0.30 mV | 0.37 mV | 1.51 mV |
| Ndn of 6 fins | sampler bench, charge on the hold | 3.98 mV | 3.03 mV | |
| Ndn of 4 fins, TRACKD's inverter removed | sampler bench, charge on the hold | 0.03 mV | 0.13 mV | 1.08 mV |
| The same | sampler bench, XI against VCMR before each sample | 0.008 mV | -0.002 mV | 0.064 mV |
| The same | sampler bench, sampling instant against the mark | 0.76 ps ahead | 3.06 ps ahead | 0.07 ps ahead |
| The same, Ndup 8 and Ndum 3 fins | offset bench, no mismatch | -15.40 ps | -13.67 ps | |
| Ndup 4 fins | offset bench, no mismatch | +28.62 ps | | |
| Ndup 7 fins | offset bench, no mismatch | -4.43 ps | -4.17 ps | -11.81 ps |
| Ndup 7 and Ndum 2 fins | offset bench, no mismatch | +6.10 ps | +2.81 ps | +3.45 ps |
| The same with Cint 456 fF | offset bench, no mismatch | +6.10 ps | +2.80 ps | +3.45 ps |

With half the PMOS, the PMOS's charge no longer outweighs what the NMOS leaves on the hold, so
the hold is low even without Ndp, and a PMOS dummy of any size only adds to that. Ndp and
TRACKD's inverter were therefore replaced by Ndn, an NMOS dummy on TRACKB, which turns on as the
PMOS turns off and takes back the NMOS's charge. Four fins leave 0.03, 0.13 and 1.08 mV at tt, ss
and ff, against 0.48, 0.61 and 1.04 mV before the merge. Nxd at 4 slvt fins is half of Nxr and
already leaves XI within 0.07 mV of VCMR, so it was kept.

With the sampler nulled, the offset bench still read -15.4 ps at tt, and Ndup moved it by 11 ps
a fin, so it is charge on the summing node that Ndup at half of Ntr does not take back. Ndup's 8
fins came from the gain design, which had neither of the phase error's dummies, so they were not
sized against a nulled sampler. One fin of Ndup or Ndum moves the error by 7 to 15 ps at trim 32, so they were set together to 7 and 2 fins, which leaves +6.1,
+2.8 and +3.4 ps at tt, ss and ff. At ss the error is +4.10 ps at TRIM 0 and +2.02 ps at TRIM 63
(offset bench, ss, `--trim 0` and `--trim 63`, no mismatch, design runs of 51 and 55 s of CPU).

The sampling instant at ss is 3.06 ps ahead of the mark, against 2.98 ps with the merge as set
and 0.78 ps before it. The 16-fin PMOS loads TRACKB less, so the PMOS opens sooner. Ntkp of 4
fins moved it to 2.56 ps ahead with 0.61 mV on the hold, and Ntkp of 3 fins with Ndn of 3 to
2.25 ps ahead with -0.28 mV (sampler bench, ss, design runs of 34 and 40 s of CPU). Neither was
kept, since each brought the instant back by under 1 ps and moved the hold, and the offset bench
counts the instant in its total.

### Mismatch
Before the merge, the offset bench at ss (`signoff sim signoff/sisal.toml offset --corner ss`,
schematic) gave spe_ps = 7.16 ps, from seed 7 at -7.16 ps, with spe_systematic_ps = -2.77 ps and
a spread of 3.19 ps rms over the sixteen seeds. The run took 609 s of CPU for its 17 simulations, and a
second run after the script's last edit gave the same draws and figures in 680 s. A run of
the same design with six, three and three cycles and 10 ps steps gave 7.20 ps from the same seed
and -2.67 ps without mismatch, in 1016 s.

The same bench at tt (`signoff sim signoff/sisal.toml offset --corner tt`, which runs the bench
and judges the row there too) gave spe_ps = 6.26 ps with -1.15 ps without mismatch and a spread
of 2.90 ps rms, in 587 s of CPU (worst seed 9 at -6.26 ps).

At TRIM 0 the same seeds gave spe_ps = 14.09 ps (seed 3 at -14.09 ps), with -7.73 ps without
mismatch and a spread of 5.01 ps rms (offset bench, ss, `--trim 0`, design run, 684 s of CPU).
Every offset that reaches the summing node as a fixed charge is worth more phase when the input
capacitor is small, so the row held at TRIM 32 and above but not at the bottom of the trim range.

Seed 7 with its draws on one block at a time gave -3.79 ps with the sampler's alone, -6.55 with
the OTA's, -2.51 with the integrator's and -2.77 with prop's (offset bench, ss, design runs), so
the OTA's offset after the correlated double sampling carries most of the spread. Seed 7's input
pair differs by 8.3 mV in threshold, and about 0.7 mV of it, referred to XI, survives the
correlated double sampling.

The merged circuit (offset bench at ss, `signoff sim signoff/sisal.toml offset --corner ss`,
schematic, Cint 460 fF) gives spe_ps = 6.00 ps, from seed 10 at +6.00 ps, with
spe_systematic_ps = +2.81 ps and a spread of 1.92 ps rms over the sixteen seeds, in 783 s of CPU
for its 17 simulations. Seed 7 now reads +1.85 ps, 1.0 ps from the systematic error against
4.4 ps before the merge. The OTA's gain, doubled by the cross-coupled loads, leaves a smaller
share of its input pair's offset after the correlated double sampling, which we take to be why
the spread fell, although no seed was split by block this time. With Cint at 456 fF the same
bench gave spe_ps = 5.99 ps from seed 10, +2.80 ps without mismatch and 1.92 ps rms, in 727 s of
CPU. At TRIM 0 it gives spe_ps = 9.50 ps (seed 10 at +9.50 ps), with +4.10 ps without mismatch
and a spread of 3.71 ps rms (offset bench, ss, `--trim 0`, design run, 726 s of CPU), so the row
now holds over the whole trim range, with little margin at the bottom.

The row is read at TRIM 32, while the logic picked codes 23 to 32 at ss in the eleventh CI run. At
TRIM 23 the sixteen seeds give 7.37 ps (seed 10, +3.59 ps without mismatch, 2.40 ps rms), against
6.27 ps at TRIM 32, so the row holds over the codes in use at ss (`python3 -m sisal.offset --trim
23` with the twelfth CI run's ss header and netlist, schematic, 531 s of CPU).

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

REF now crosses zero at the fourth sampling instant. That alone did not close ff: the settling
still ran its full 24 cycles with spans of 31 to 44 ps, and the first sample after REF's start
was already 23 ps early (loop bench, ff, schematic, Cint 600 fF). The ring's period-by-period
frequency in that run showed two causes. In the cycle before REF started, the ring ran 0.6 MHz
slow, as the last probe had read, but in the first three cycles after it ran 6, 18 and 18 MHz
fast. REF started at its rising zero crossing, and the first half cycle of a sine started there
has a mean, which put about 16 mV into the first pole of VCMR's filter (0.3 V over ωRC = 18.8
for 1 kΩ and 12 pF). VCMR followed over the next few cycles, and VCTRL followed VCMR through the
integrator. The early first sample came from the final start itself, which ran the ring 0.18%
faster than the last probe and so brought the counter's fourth edge 17 ps sooner.

REF now starts at its trough a quarter period before the crossing, reaching its full swing in
20 ps, so the started sine has no mean for the filter to take. The crossing is scaled by the last
probe's frequency over the target, so that it follows the earlier edge. The settling then ended
after eight cycles at tt and twelve at ff, with spans of 1.8 and 3.9 ps, and the phase error
before the step stayed within 1.4 ps of zero at tt and 11 ps at ff (loop bench, tt and ff,
schematic).

The phase step had the same fault on a smaller scale. It came 1 ns after a sampling instant, at
REF's peak, where the difference between the old and the new sinusoid, a 52 mV wave, starts at
its zero crossing and puts about 2.8 mV into the filter's first pole. The step now comes 2 ns
after the instant, where that wave starts at its trough. With 200 ns after the step, lock_ps at
ff went from 7.08 to 4.23 ps and at tt from 3.46 to 3.18 ps, and model_error_pct from 9.7 to
6.6% at ff (loop bench, tt and ff, schematic). The ss run with both changes gave 0.64 ps and
12.4% (loop bench, ss, schematic).

The post-step run was shortened from 290 to 200 ns to save CPU. The phase error still creeps back
from the step's undershoot over the last 16 cycles, by about 4 ps at ff, where the model, run on
from the same state, puts the peak-to-peak at 6.3, 3.4 and 1.6 ps over the last 16 of 50, 60 and
72 cycles (model, ff parameters of that loop run). The shorter run is harder on lock_ps, but it
also shortens the model comparison from 72 to 50 cycles, and the difference between the two grows
towards the end, where each approaches its own lock point. The model settles where the offset
deck puts the phase path (+6.0, +3.3 and +3.4 ps at tt, ss and ff in these runs), and the
transistor loop ended at -1.9, -5.8 and -1.5 ps in the longer runs of the whole CI run before
these changes, so over 72 cycles model_error_pct would be expected near 7, 8 and 5% at the end of
the run (estimate), under the 12.4% that the ss run reads now. No 72-cycle run of this design was
made to confirm it.

## Proportional path through the ring's control leg (not in the design)

The changed plan drives the proportional path through a replica of the ring's control leg, so
that the trim's count difference sees both gains (review case S3, finding L3). It was built twice
beside the design, and neither closed loop met lock_tt. The third attempt replaced the
transconductor in `prop` in a copy of the design as it stood before the damping change (Cint
456 fF), and locked within 5 ps at tt, ss and ff, but the model bench read the bandwidth past its
row at tt and ss, and the model missed model_agreement at every corner. The design therefore keeps
the transconductor, and review case S3 and the row bandwidth_high stay open after three recorded
attempts.

The leg became 83 fins of lvt at l = 57 nm: 20 fins always on VPROP and six binary units that TRIM
switches between VPROP and VCTRL, so the proportional gain follows 20 + TRIM like the integral
input, and the ring at rest does not depend on TRIM. A capacitor Cp from a bottom plate to VPROP is
reset at the start of each PH1 (bottom plate to VCMR, VPROP to VCTRL) and then takes the held
sample for the rest of PH1, which answers review finding C1 since the window no longer follows N.

| Attempt | Design | Run that judged it | lock_ps | CPU |
|---|---|---|---|---|
| 1 | Cp 100 fF, 8-fin reset switches, a PMOS on VPROP only, reset of about 40 ps | loop bench, tt, schematic | 24.6 ps | 34 min 55 s |
| 2 | Cp 30 fF, 16-fin NMOS and PMOS reset switches on both plates, reset of about 60 ps, 2-fin dummy on the transfer switch, 2-fin sampler gate onto XP | loop bench, tt, schematic | 9.61 ps | 40 min 54 s |
| 3 | attempt 2 in the design with 8-fin reset switches, started by the loop bench's probes with the path running | loop bench, tt, schematic | 1.83 ps | 29 min 6 s |

The first reset removed only about 5% of an error of Cp's charge in a cycle, because Cp through
two 8-fin switches in series had a time constant of about 180 ps against a 40 ps reset, and the
island of Cp and the leg's gates (about 110 fF, with 11 to 13 fF of gate for 52 fins against the
3.6 fF the review assumed) shares its charge with VCTRL's 26 fF hold at every reset. Each integral
step then reached the VPROP fins over some 20 cycles, and the proportional gain fell away at low
frequency (block deck of prop alone and a 20-cycle probe of the loop at tt, schematic). Attempt 2
made the reset complete and cancelled the transfer switch's charge and the plates' unequal
release, which left VPROP within 2 to 3 mV of VCTRL (block deck, tt, ss and ff). Its ring bench met
every range row and the ratio of proportional gain to the ring's gain at the same point, 0.538,
0.528 and 0.538 at tt, ss and ff (ring bench, schematic).

What is left is the loop bench's start. The starting VCTRL comes from runs with PRESET high, where
VPROP is held on VCTRL, while in operation VPROP floats, follows the ring's virtual ground by about
±5 mV and carries the reset's offset. In attempt 2 that was about 20 MHz of frequency error before
the step, and the error was still returning at 0.5 ps a cycle when the run ended. The loop also
took 41 CPU-minutes at tt with 346 transistors, over the 30 minutes a corner of the one-run form,
and the ring bench 9 to 13 CPU-minutes a corner. A start measured with the path running, and
fewer switch fins, are the next steps.

### Attempt 3
The path was brought into the copy of the design as attempt 2 left it, with the sampler's two-fin
gate onto XP beside the sampler's and integrator's dummies. The reset switches were then narrowed
with a block bench of the path in that copy, which drives PH1 and PH2 as the counter makes them, the held sample
through a copy of the sampler's gate, and VCTRL through a copy of the integrator's hold switch, and
loads VPROP with the ring in band 23 at TRIM 32. It reads VPROP against VCTRL averaged over the
ring's ripple, the share of an XP step on VPROP, the part of that step left after the next reset,
and the part of an integral step on VCTRL still missing from VPROP after one and two resets. The
runs at 16 and 8 fins at tt went through `signoff sim` (1 min 28 s and 1 min 10 s of CPU), and the
others are scratch runs of the same deck with the corner's header and the switches edited (schematic).

| Reset switches | Corner | VPROP against VCTRL | Share on VPROP | Step left after a reset | Integral step missing after 1 and 2 resets |
|---|---|---|---|---|---|
| 16 fins | tt | 2.96 mV | 0.791 | 0.019 | 0.66, 0.41 |
| 8 fins | tt | 2.92 mV | 0.824 | 0.027 | 0.68, 0.45 |
| 8 fins | ss | 2.60 mV | 0.850 | -0.002 | 0.68, 0.46 |
| 8 fins | ff | 2.39 mV | 0.842 | 0.002 | 0.61, 0.40 |
| 4 fins | tt | 2.01 mV | 0.847 | -0.014 | 0.71, 0.50 |
| 4 fins | ss | 2.13 mV | 0.837 | -0.040 | 0.73, 0.50 |
| 2 fins | tt | 1.59 mV | 0.845 | -0.076 | 0.78, 0.60 |

At 8 fins less than 3% of a step is left at every corner, and at 4 fins 4% at ss, so the switches
are 8 fins. The integral step's lag hardly depends on them, since it is the island's share with
VCTRL's hold, which floats in PH1. The ring bench (`signoff sim signoff/sisal.toml ring`, schematic)
met every range row and gave prop_over_kvco 0.545, 0.535 and 0.548 at tt, ss and ff, in 8 min 7 s,
8 min 3 s and 7 min 44 s of CPU. In that copy a row of the ring bench, prop_over_kvco, held the ratio within 5% of 0.545.

The loop bench, refining its start with the path running, met lock_tt's 5 ps at each corner
(`signoff sim signoff/sisal.toml loop`, schematic, 346 transistors in the PLL).

| Corner | lock_ps | model_error_pct | spur_dbc | power_mw | Phase error at the end | CPU of the command | CPU of the loop deck |
|---|---|---|---|---|---|---|---|
| tt | 1.83 | 30.0 | -55.3 | 0.576 | -14.9 ps | 29 min 6 s | 26 min 36 s |
| ss | 2.40 | 42.1 | -53.8 | 0.445 | -18.7 ps | 32 min 51 s | 29 min 40 s |
| ff | 3.15 | 43.4 | -51.0 | 0.760 | -16.9 ps | 27 min 21 s | 25 min 8 s |

The start is better but not settled. The probes moved the starting VCTRL from the presets' 0.340 V
to 0.330 V at tt, yet the phase error fell by about 8 ps a cycle once REF started, so the ring was
still about 12 MHz fast, and at ff about 25 MHz. The settling never got under 4 ps in its 24 cycles
(16.9 ps at tt, 21.1 ps at ff), so each step came while the loop was still pulling in. After the
step the error fell by about 0.18 of itself a cycle at tt, overshot to -27 ps and returned slowly,
and the last 16 cycles moved by 1.83 ps. A corner took 27 to 33 CPU-minutes with the model
comparison, under the 30 minutes of the one-run form only at tt and ff.

The model misses model_agreement at every corner, and most of the miss is the level that each
settles to. At tt the model ends at +17.4 ps and the transistors at -14.9 ps, 29% of the step
apart, against 30% at the largest gap and 21% over the first 20 cycles. At ff they end 40% apart
(+27.7 and -16.9 ps). With the transconductor the two ended 14 ps apart at tt (+12.1 and -2.4 ps,
loop bench of the whole CI run). The transistor loop's own level moved by about -13 ps with
the new path. The offset bench without mismatch reads -5.7 ps at ss, against +2.8 ps with the
transconductor (scratch run of `python3 -m sisal.offset --seeds 0`, ss, 35 s of CPU), so part of the
shift is the path's switch charge on XP, which the sampler's gate carries back to the hold and XI at
every PH1. The rest is seen only in the loop, and the ring's ripple on the plate, which the loop's
PH1 samples at a fixed phase, is the likely cause. The model takes its level from the paths run,
where it moved the other way. Its leak at ss grew from 0.0047 to 0.012 a cycle, which alone sets
the model's level near -65 ps there. The model also leaves out the integral step's lag on VPROP.

The model bench at ss (`signoff sim signoff/sisal.toml model --corner ss`, 13 min 23 s of CPU, model
with schematic parameters) reads bw_max_mhz 15.26 against 12, and 12.77 MHz at the least, with
peaking 1.81 dB. The logic counted D of 34 to 38 and chose trims 39 to 46, where the transconductor's
run gave D of 39 to 49, trims 26 to 37 and 14.61 MHz. The paths run reads the integral step at ss
as 0.0196 at TRIM 32 against 0.0135 at tt, as it read 0.0181 with the transconductor, while the
integrator bench reads 0.0091. With the model's integral steps scaled to tt's or to the integrator
bench's, the same trims still give 14.27 or 13.47 MHz (estimates from the model), so the integral
reading is only part of it.

The model bench at tt (`signoff sim ... model --corner tt`, 10 min 5 s of CPU, model with schematic
parameters) shows the larger part. It reads 13.83 to 15.86 MHz there too, against 11.47 MHz at the
most with the transconductor, so the miss is now the gain's level and no longer its corner spread.
The logic counted D of 43 to 50 at tt, and the bench's centring numerator is 1328 against the
RTL's 2236, which was set for the transconductor. With the D and bands that the logic chose,
numerators of 1400 and 1450 give these bandwidths (estimates from the model on the two runs'
parameters). The ff corner has not been run.

| TRIM_NUMERATOR | tt | ss |
|---|---|---|
| 2236 (RTL) | 13.83 to 15.86 MHz | 12.77 to 15.26 MHz |
| 1328 | 9.32 to 10.81 MHz | 7.88 to 9.11 MHz |
| 1400 | 9.67 to 11.12 MHz | 8.31 to 9.65 MHz |
| 1450 | 9.92 to 11.43 MHz | 8.59 to 10.18 MHz |

The model's gains themselves are in doubt, though. In the loop bench's comparison at tt the model's
error fell by 58.4 ps over the first three cycles after the step, against 40.1 ps on the
transistors, so the model bench may read the bandwidth high as well. A new numerator should wait
until the model follows the transistor loop.

The offset bench at tt stopped with too small a time step on REF at its phase jump with this path
(scratch run, seed 0). It ran at ss, its row's corner.

### Model bench's ring points overlapped
The model bench's ring deck needs PH1 for the new path. Its points had waited 0.35 ns, and
lengthening that wait to 0.55 ns moved each point's change into the last 0.2 ns of the window
before, since the gap between windows stayed at 0.35 ns. One PH1 also left about a fifth of a large
VCTRL step off VPROP, because the reset lasts only about 60 ps. A probe of band 23 at tt showed
VPROP 27 mV above VCTRL at the low preset and 38 mV below at the high one (scratch run, schematic).
The first loop run at tt gave model_error_pct 27.2% from those readings (27 min 5 s of CPU, the
same transistor figures), and the first model bench at ss stopped when the logic's calibration
ended in CAL_FAIL at N = 16. Each point now starts after the window before it,
holds PRESET for 0.35 ns and then gives one PH1, and its window opens 0.9 ns after the change. The
probe then read VPROP within 4 mV of VCTRL. The runs in the tables above were made after the fix.

### Attempt 4: a linear slvt leg and a model of the island
The fourth attempt rebuilt the third's path on the present design and changed two things. The
lvt leg bends across the window, so D, which counts the chord between the presets, and the loop,
which acts through the local gain, disagree by a factor that follows the corner. Ring runs of the
leg alone with every band at tt, ss and ff (scratch decks, schematic, XP legs on a separate gate)
put the local gain at 1.50, 1.26 and 1.74 times the chord in the 6 GHz bands for the lvt leg of
64 fins at 40 nm, and 1.04, 0.99 and 1.13 for 83 slvt fins at 60 nm, whose fins stay in triode
over the whole window. With 52 fins on a gate stepped alone beside a leg of 100, the ring moved by
0.504 to 0.511 of the leg's local gain at every corner and band. The transconductor, run the same way
with the bias block, reads 0.45, 0.62 and 0.32 of the local gain at tt, ss and ff, and a linear
leg does not help it (0.48, 0.68 and 0.32). The leg of the attempt was therefore slvt at 60 nm,
split into 20 fixed fins on VPROP and binary units steered by TRIM, with the switched-capacitor
network of the third attempt, dummies on the transfer switch and a break before make
of 13 to 26 ps between the reset and the transfer (scratch deck of prop at tt, ss and ff). The
model gained the island as a state. At each reset it moves toward VCTRL by a lag read from the
paths run, all of the leg sees it until PH2, and the linearised loop carries it as a pole. A
pytest case checks the state against its closed form, and the plant against the z-domain transfer.

The ring bench of the attempt (`signoff sim signoff/sisal.toml ring`, schematic, with PH1 driven
after each XP step) met every range and overlap row.

| Ring bench, band nearest 6 GHz | tt | ss | ff |
|---|---|---|---|
| Lowest band at 0.20 V, highest at 0.45 V | 2.44, 8.55 GHz | 1.97, 6.42 GHz | 2.94, 11.33 GHz |
| Least overlap | 52.4% | 30.4% | 57.9% |
| Local gain over the chord (kvco_mid_over_band) | 1.04 | 1.00 | 1.13 |
| Proportional gain over the local gain (prop_over_kvco) | 0.470 | 0.510 | 0.452 |
| Proportional gain, TRIM 63 over TRIM 0 | 3.40 | 3.56 | 3.18 |

The ratio missed its 5% at ss (+8.5%). VPROP takes Cp/(Cp + Cg) of the plate's step, and Cp
follows the passives while the gates of the units follow the transistors, so the share is 0.81
at ss and 0.72 at ff against 0.75 at tt. The same share falls from 0.93 at TRIM 0 to 0.76 at TRIM 63 (paths run
at tt), since each code moves more gates onto VPROP, so the proportional gain grows 3.4 times over
the codes where the integral gain grows 4.15 times.

The model bench (`signoff sim signoff/sisal.toml model`, model with schematic parameters, the
RTL's numerator of 2075) missed its rows.

| Model bench | tt | ss | ff |
|---|---|---|---|
| Bandwidth over N = 12 to 24 | 7.43 to 10.57 MHz | 8.11 to 10.04 MHz | calibration failed at N = 12 |
| Peaking | 3.70 dB | 2.77 dB | |
| Integral step at TRIM 32 from the paths run | 0.0130 | 0.0169 | 0.0152 |
| VPROP's share of XP, TRIM 0 to 63 | 0.93 to 0.76 | 0.95 to 0.83 | 0.91 to 0.66 |
| Island's lag per reset, TRIM 0 to 63 | 0.60 to 0.44 | 0.67 to 0.44 | 0.41 to 0.49 |
| CPU | 353 s | 355 s | |

Three faults showed. At ff the slvt leg's current at the middle preset put band 0 at 3.25 GHz,
so no band reached 3 GHz there and the logic's calibration failed at N = 12, though the ring bench
met range_low at 0.20 V (2.94 GHz). Peaking rose to 3.7 dB, because the paths run read an integral
step near twice the integrator bench's 0.0072. The island shares its charge with VCTRL's hold at
every reset while VCTRL floats, and the integrator restores VCTRL in PH2, so the run's VCTRL steps
carry the island's history and the fit of the integral step no longer separates them. Whether the
transistor loop sees the larger step too was not run. The bandwidth also spread by 1.42 over N at
tt, with its peaks at N = 16 and 22, where the lock point sits where the slvt curve flattens.

The attempt's other benches were brought onto the new blocks in a copy of the design and run
once (`signoff sim`, schematic). The offset bench at ss read -8.65 ps for the worst of its 16 seeds
and -6.07 ps without mismatch, within the 10 ps row. Of that, -6.7 ps is the path's own, since the
same deck with prop held at rest by PRESET reads +0.64 ps: the transfer switch leaves XP 9.0 mV
above VCMR when it opens, and the sampler's gate carries that charge back into the hold at the next
PH1. Dummies on XP made it worse (-8.30 ps with a 2-fin pair, -8.90 ps with a 4-fin PMOS). The same
runs show the plate taking about a third of the integral step (VCTRL's drift per picosecond of
phase error fell from 4.15 to 2.73 µV a cycle), which is the opposite of what the model bench's
paths run read, so that fit was confounded by the island and the attempt's peaking figures are in
doubt as well. The offset bench took 31 CPU-minutes, against 9 to 15, because its steps must be
1 ps over prop's edges. The drift bench held 13.9, 18.9 and 15.7% of the ranges at tt, ss and ff,
against 38.8, 28.0 and 19.2%, since the slvt leg's window is narrower. The divider bench met its
rows at tt and ff. The jitter bench was not run.

What the attempt leaves for a fifth: Cp as a MOS capacitor of the leg's own device, so VPROP's
share follows the gates; a dummy gate load steered opposite each unit, so that share and the lag no
longer follow the code; a VCTRL hold several times the island, which needs an OTA that settles it
in PH2; and a ring whose lowest band at the middle preset stays under 3 GHz at ff. A design review
of the attempt's plan (design review, review of the fourth attempt) found the same faults before
the runs and adds the reset switch's leakage at 125 °C and the code changes while running. The
attempt is not in the design. The ring bench took 7.3 minutes of one thread at tt and the model
bench 5.9 CPU-minutes at tt and ss, on a machine shared with four other benches.

### Where the path stands
At the same trim numerator the third attempt's widest bandwidth was 15.26 MHz at ss against 15.86
MHz at tt, a ratio of 0.96, where the transconductor gives 1.27 (14.61 against 11.47 MHz, whole CI
run with Cint 456 fF). The path therefore removes the corner spread that S3 describes, but neither
the third nor the fourth attempt met the rows that the transconductor meets. bandwidth_high and
the ratio row prop_over_kvco stand in `signoff/pending` with the transconductor's figures and four
recorded attempts.

### A linear leg and a difference buffer (being built)
The next form of the path keeps the fourth attempt's split slvt leg and drives VPROP from a
continuous-time difference buffer, VPROP = VCTRL + g·(XP − VCMR), so that there is no Cp, island,
reset or transfer switch (architecture page, A linear tuning leg and a proportional path through
it). Its plan was reviewed before any circuit was built, and three of the review's findings
changed it (design review, Review of the linear leg and the difference buffer). A short switch
from VPROP to VCTRL under PRESET keeps the presets at 0.22 and 0.43 V, the buffer's loop gain must
stay above 60, and the model takes the buffer's large-signal curve. None of it is in the design
yet, and the key `linear_leg` in `signoff/pending` lists what is left.

The first of the three block runs is one slvt fin at l = 60 nm with its drain at 60 mV, the
ring's virtual ground in the 6 GHz bands, and its gate swept from 0.15 to 0.50 V (`make leg-fin`,
`benches/leg_fin.sp`, schematic, about 1 s of CPU a run). The fin's gm peaks inside the window,
since at 60 mV of drain the fin leaves saturation for triode as its gate rises. Its gm at the
middle preset over the chord of the two pairs of presets is below.

| Corner, temperature | gm at 0.325 V, µS | over the 0.20/0.45 V chord | over the 0.255/0.395 V chord | gm at 0.20 V over the wide chord |
|---|---|---|---|---|
| tt, -40 °C | 27.3 | 1.22 | 1.06 | 0.31 |
| tt, 125 °C | 16.1 | 1.09 | 1.03 | 0.75 |
| ss, -40 °C | 21.9 | 1.23 | 1.07 | 0.25 |
| ss, 125 °C | 13.2 | 1.10 | 1.03 | 0.69 |
| ff, -40 °C | 34.6 | 1.22 | 1.06 | 0.36 |
| ff, 125 °C | 19.9 | 1.09 | 1.02 | 0.80 |

One fin therefore bends by 9 to 23% against the wide chord at the middle, most at -40 °C, where
it is nearly off at 0.20 V. The ring's own figure differs, since its virtual ground moves with
the leg's current and the frequency is not linear in the current; the fourth attempt's ring runs
read 1.04, 0.99 and 1.13 for the leg in the 6 GHz bands. The review showed that presets
symmetric about the middle give the chord of the local gain only where the bend is quadratic.
The fin's gm is concave rather than linear in the gate voltage, so the narrow pair does come 6 to
16% nearer here, but it halves D's resolution, and the plan keeps 0.22 and 0.43 V. A scratch DC
run of the whole leg against the lvt leg of 64 fins at 40 nm, both drains at 0.12 V, gave 324 µA
against 143 µA at 0.325 V at tt, and 1.9 to 2.7 times the current over the corners, so the ring's
always-on and band legs must give up about the difference. A longer slvt leg (100 to 200 nm)
carries less but bends as much or more, 0.75 to 1.15 of the narrow chord at tt against 0.82 to
1.09 at 60 nm (scratch runs, schematic).

The second block run is the ring with the split leg, `benches/ring_split.sp` (`make ring-split`,
schematic, TRIM 32, VPROP from a source), which keeps its ring as a cell of its own until the leg
enters the design. The always-on leg fell from 18 to 3 fins and the fixed loads from 110 to 85
fins, since the slvt leg carries about twice the lvt leg's current. For each N it takes the band
nearest the middle preset, finds the VCTRL of N·250 MHz there, and steps VCTRL and VPROP together,
then VPROP alone, by ±20 mV about it.

| Ring with the split leg | tt | ss | ff |
|---|---|---|---|
| Band 0 at 0.20 V, band 31 at 0.45 V, GHz | 1.45, 8.59 | 1.40, 6.39 | 1.56, 11.50 |
| Band 0 at 0.255 V, band 31 at 0.395 V, GHz | 1.94, 8.48 | 1.71, 6.32 | 2.14, 11.32 |
| Band 0 at the middle preset, GHz | 2.30 | 1.82 | 2.78 |
| Least overlap, 0.20/0.45 V and 0.255/0.395 V | 64.9%, 42.5% | 56.6%, 22.5% | 67.7%, 52.0% |
| Proportional gain over the local gain, TRIM 32, over N | 0.619 to 0.633 | 0.623 to 0.644 | 0.607 to 0.636 |
| The same at TRIM 0 and TRIM 63 | 0.236 to 0.245, 0.988 to 1.016 | 0.238 to 0.243, 0.997 to 1.012 | 0.231 to 0.242, 0.994 to 1.015 |
| Local gain at the lock point over the 0.20/0.45 V chord, over N | 0.49 to 1.19 | 0.53 to 1.07 | 0.38 to 1.32 |
| The same over the 0.255/0.395 V chord | 0.53 to 1.14 | 0.55 to 1.22 | 0.36 to 1.13 |

The fins hold the proportional gain where the plan puts it. At TRIM 32 it is 52/83 = 0.627 of the
local gain within 3.3% at every corner and N, and 20/83 and 83/83 at the trim's ends. The range
rows and the overlap hold at both pairs of presets, and band 0 now stays under 3 GHz at the middle
preset at ff, which the fourth attempt missed. The local gain at the lock point, though, is 0.38
to 1.32 times the chord that D counts, far outside the plan's 0.9 to 1.1. With three fins always
on, a lock point low in its band leaves the leg near its threshold, where the gain falls steeply,
so the band plan must keep the lock points where the leg conducts, or the leg's bias must rise.
This is the next step, before any loop run.

The third block run is the buffer alone, `benches/prop_buffer.sp` (`make prop-buffer`,
schematic), which also keeps its buffer as a cell of its own. The plain mirror-load form of the
plan gave a loop gain of about 10 and g of 0.90 at 125 °C against 0.95 at tt, as review R20-1
found, because the feedback device's drain sat on VPROP. The buffer is therefore two matched slvt
PMOS pairs of 12 fins in weak inversion, each on a 3.3 µA tail, into diode loads with a
cross-coupled pair at half their width, and the output comes from mirrors. Each tail's gate comes
from a replica whose drain sits on a copy of its pair's source, since the tails' current follows
their drain voltage by about 0.3% per 10 mV and the second tail moves with VCTRL. XP steps by
20 mV through 3 kΩ into a 10 fF hold, VCTRL sits on 30 fF behind 1 MΩ, IBPROP comes from a mirror
like the bias block's, and VPROP drives 20 or 83 fins of the leg with their drains at 0.12 V. The
crossings are plain ngspice copies of the deck at 0.665 V with the passives at 1.2 (ss, -40 °C)
and 0.8 (ff, 125 °C).

| Buffer | tt | ss | ff | ss, -40 °C | ff, 125 °C |
|---|---|---|---|---|---|
| g at VCTRL 0.325 V | 0.9864 | 0.9838 | 0.9867 | 0.9873 | 0.9825 |
| g at 0.255 and 0.395 V | 0.9874, 0.9870 | 0.9931, 0.9796 | 0.9851, 0.9890 | 0.9864, 0.9931 | 0.9825, 0.9811 |
| VPROP − VCTRL at rest, mV | 0.80 | 1.32 | 0.78 | -0.11 | 1.66 |
| VCTRL range holding g within 2%, V | 0.15 to 0.50 | 0.22 to 0.50 | 0.15 to 0.50 | 0.15 to 0.41 | 0.16 to 0.50 |
| Settling of a 20 mV step to 2%, 83 and 20 fins, ps | 227, 253 | 269, 297 | 224, 230 | 192, 205 | 368, 334 |
| g with PRESET high | -3.5e-8 | -1.3e-8 | -1.5e-8 | 6.5e-8 | 5.4e-8 |
| Current from VDD, µA | 11.7 | 11.7 | 11.8 | 11.0 | 12.3 |

g stays within 0.4% of tt's over the corners, the crossings and the window, against the plan's
3%, and the range reaches the lock window except at ss, -40 °C and 0.665 V, where it ends at
0.41 V. The buffer draws 11 to 12 µA from VDD plus the 10 µA of IBPROP that it sinks, 21 to 22 µA
in all against the plan's 20. It does not yet have the PRESET short of review R20-5, and it was
run without mismatch and without the ring's ripple on the leg's drains; one tt scratch run with a
15 mV, 5 GHz sine there put 9 mV peak to peak on VPROP with no shift of its mean. Each run took
3 to 4 s of CPU. The ring run took 8 min 33 s of CPU at tt on one thread (`make ring-split` at tt on this commit, which gave the tt column again).

The deck now holds the buffer's second form, and the table above describes the first. Three
things changed it. The leg's fins moved to l = 200 nm with their drains at 40 mV, which loads
VPROP with 20 to 35 fF, and the first form then took about 1 ns to settle (review R21-5). Its
current was over the plan's 20 µA. And it had no PRESET short, so VPROP sat up to 4.9 mV off
VCTRL during the count of D (review R21-10). The second form has 11-fin slvt pairs at 30 nm on
lvt tails of 3.4 µA, slvt loads with a cross-coupled pair at two thirds of their width, and an
output stage at three times the loads' current. A transmission gate passes the output stage's
node to VPROP and is opened while PRESET is high, when a second gate shorts VPROP to VCTRL and
the buffer's loop stays closed on an 8 fF capacitor. Turning the output stage off instead let its
nodes fall to the rails and kicked VPROP by about 6 mV when PRESET fell. The feedback is taken
inside the gate, whose resistance isolates the leg's gates, and a 6 fF capacitor on VPROP damps
the 20-fin case. The loop gain is read from a 1 kHz ac run through a 0 V source in the loop.

| Buffer, second form | tt | ss | ff | ss, -40 °C | ff, 125 °C |
|---|---|---|---|---|---|
| g at VCTRL 0.22, 0.325 and 0.43 V | 0.9888, 0.9918, 0.9899 | 0.9926, 0.9882, 0.9819 | 0.9872, 0.9925, 0.9938 | 0.9917, 0.9930, 1.0144 | 0.9756, 0.9865, 0.9858 |
| VPROP − VCTRL at 0.325 V, mV | 0.19 | 0.20 | 0.25 | -0.26 | 0.40 |
| VCTRL range holding g within 2%, V | 0.152 to 0.499 | 0.155 to 0.497 | 0.152 to 0.499 | 0.151 to 0.424 | 0.154 to 0.498 |
| Loop gain at 0.22, 0.325 and 0.43 V | 106, 131, 121 | 63, 81, 64 | 138, 165, 167 | 135, 159, 139 | 70, 86, 72 |
| Settling of a 20 mV step to 2%, 83 and 20 fins, ps | 365, 356 | 304, 417 | 224, 308 | 221, 304 | 370, 426 |
| Settling after PRESET falls, 83 and 20 fins, ps | 401, 382 | 449, 465 | 360, 410 | 346, 339 | 369, 451 |
| VPROP − VCTRL with PRESET high at 0.22, 0.325 and 0.43 V, µV | -0.02, -0.13, -0.48 | 0.00, -0.41, -1.55 | -0.01, -0.06, -0.20 | -0.01, -0.09, -0.36 | 0.07, -0.28, -1.02 |
| Current from VDD and from IBPROP, µA | 16.2 and 1.2 | 17.5 in all | 17.7 in all | 16.4 in all | 18.5 in all |

g stays within -1.6% and +2.3% of tt's over the lock window at every corner and crossing, the loop
gain stays above 60, and every step settles within 0.5 ns, so the buffer meets its budgets in
this run. The margins are thin in two places, the loop gain of 63 at ss and 465 ps after PRESET
falls at ss with 20 fins, where the 20-fin response overshoots by 15 to 20%. The deck takes 1.25
µA of IBPROP through an 8:1 mirror, so the bias block's IBPROP output must shrink to one fin
before the buffer enters the design. It was run without mismatch, and its 30 nm pairs match worse
than the first form's 40 nm ones. Each run took about 8 s of CPU (`make prop-buffer`, one thread;
the crossings as plain ngspice copies of the generated deck).

The ports change to `ring VDD VSS EN VCTRL VPROP TRIM[5:0] BAND[4:0] OUT` and `prop VDD VSS XP
VCMR VCTRL PRESET IBPROP VPROP`. With them the ring's virtual ground becomes an internal node, the
jitter bench's kicks and held nodes move onto it, the offset deck's stand-ins load VPROP and VCTRL
with the leg's gates, and the paths run reads the proportional update at VPROP's half step, which
takes the buffer's settling. These changes were made beside the design and are not in it.

#### Why the split leg bent, and the regulated drain
The ring with the split leg bent because the leg drains into the ring's virtual ground. As VCTRL
rises the leg's conductance grows and pulls that node down, from 149 to 34 mV across the window
in band 6 at tt. A fin in triode has a gain of its conductance's slope times its drain voltage,
so the gain falls with the node, and the frequency flattens above the middle preset. The
attempts below were scratch runs of the ring cell at tt (schematic, 9 points of VCTRL, gain of
each step over the chord between 0.22 and 0.43 V). None of them is in the design.

| Attempt | Gain over the chord, from 0.20 to 0.45 V | Result |
|---|---|---|
| Split leg as run above, band 6 | 1.68, 2.15, 1.64, 0.90, 0.56, 0.35, 0.21, 0.15 | bends by 14:1 |
| Supply legs three times as strong | 1.62 to 0.23 | faster, same bend |
| Leg at l = 120 nm | 1.62 to 0.24 | same bend |
| Always-on leg of 10, 18 or 30 fins, with or without supply legs twice as strong | 2.35 to 0.15 at worst | same bend |
| Leg's drain held at 60 mV by an ideal amplifier through a cascode | 1.1 to 1.5 until the cascode leaves saturation, then under 0.2 | flat until vg meets the cascode |
| Held at 40 mV, supply legs three times as strong, leg at 120 nm | 0.71 to 1.10 in band 16 | the fin's own bend |
| The same with a leg at 200 nm | 0.87 to 1.09 in band 16 from 0.22 V | kept |
| The same at 400 nm with each unit twice as wide | 0.85 to 1.09 in band 16 from 0.22 V, flatter at the top | four times the gate area on VPROP |
| The same at 300 nm | 0.83 to 1.09 in band 16 from 0.22 V | a smaller span |
| An lvt part beside each slvt fin | up to 1.46 and down to 0.14 | worse at the top |

So the ground legs now drain into a node held at VREG = 40 mV by a cascode and a small amplifier
(architecture page, The leg's drain held at a fixed voltage). The amplifier took several tries,
all scratch runs of the ring cell in bands 0 and 31 at tt, ss and ff, with a step run in band 31
at ss. Its inputs sit at 40 mV while its output, the cascode's gate, moves by about 0.2 V over
the bands and corners, so the pair and the loads run out of headroom at one end or the other.

| Amplifier | rd over bands 0 and 31, tt/ss/ff, mV | 98% of a 20 mV step at ss, ns | Result |
|---|---|---|---|
| slvt PMOS pair into rvt loads, slvt cascode | 54 to 90 (band 16, tt) | | pair without headroom |
| rvt pair into slvt loads, weak tail, slvt cascode of 512 fins | 40.0 to 46.2 | 1.9 (band 16) | ring deck's first run |
| The same with about four times the tail current | 45 to 65 | 0.7 to 0.8 | loads and pair leave saturation |
| rvt pair and loads at 160 and 320 nm | 47 to 82 | 2.0 to 2.1 | worse |
| sram pair, slvt cascode | 43.7 to 61.4 | 1.1 to 2.2 | cascode's gate too low at band 0 |
| sram pair, rvt cascode | 29.8 to 38.8 | 1.7 | pair without headroom at the top |
| sram pair, lvt cascode, loads of 8 to 48 fins at 40 to 160 nm | 31.6 to 47.0 | 0.9 to 1.5 | the loads' size sets the offset's sign |
| sram pair at 80 nm, slvt loads of 24 fins at 160 nm, lvt cascode | 37.2 to 43.1 | 1.0 | in the deck |

The block run is `benches/ring_regulated.sp` (`make ring-regulated`, schematic, VREG and VPROP
from sources, TRIM 32 unless stated). It takes the same steps as the split-leg run, adds a sixth
point at 0.24 V for a raised pair of presets, and waits 1 ns before each count at the lock
points, since the regulation settles more slowly than the leg alone. It has 16 always-on fins,
supply legs three times the ground weights, a 512-fin lvt cascode and 48 fins of fixed load.

| Ring with the regulated drain | tt | ss | ff |
|---|---|---|---|
| Band 0 at 0.20 V, band 31 at 0.45 V, GHz | 1.72, 8.17 | 1.47, 6.28 | 1.96, 10.19 |
| Band 0 at the middle preset, GHz | 2.23 | 1.84 | 2.64 |
| Least overlap over the window and between the presets | 81.2%, 78.4% | 78.2%, 73.1% | 82.7%, 80.9% |
| Proportional gain over the local gain, TRIM 32, over N | 0.626 to 0.627 | 0.621 to 0.627 | 0.626 to 0.627 |
| The same at TRIM 0 and TRIM 63 | 0.241, 1.000 | 0.239 to 0.241, 0.999 to 1.001 | 0.241, 1.000 |
| Local gain at the lock point over the chord between 0.22 and 0.43 V, over N | 1.066 to 1.110 | 0.989 to 1.128 | 1.091 to 1.131 |
| The same over the chord between 0.24 and 0.43 V | 1.035 to 1.101 | 1.045 to 1.246 | 1.061 to 1.096 |
| CPU time of the run, s | 980 | 961 | 986 |

The fins now hold the proportional gain at 52/83 = 0.6265 within 1% at every corner and N, and at
20/83 and 83/83 at the trim's ends. The local gain at the lock points is 0.99 to 1.13 of the
chord between the presets, against 0.38 to 1.32 on the split leg alone and 0.9 to 1.1 in the
plan. The range rows hold, but band 31 at ss reaches only 6.28 GHz at 0.45 V, and at N = 24 the
lock point at ss sits at 0.40 V in band 31. The raised pair helps at tt and ff and hurts at ss,
where the fin's gain between 0.22 and 0.24 V is above its mean, so the presets stay.

The review of this change (design review, Review of the regulated drain under the leg) then found
three faults that stop it as it stands. The amplifier's noise at rd reaches the ring's current
share for share, 19 to 31 ps of jitter against 5 ps by the reviewer's estimate. The ring's gain
between the presets is about three times the earlier ring's, so the trim would sit at code 0.
And a proportional step reaches the frequency late by a different amount at each corner. The
regulated drain is therefore a recorded attempt with the split leg, and none of it is in the
design. The ways out that the review names are a quieter regulation (far more current in the
amplifier, a higher VREG, or a regulation much slower than the loop with a cascode that carries
the steps), a leg with a smaller share of the ring's current, and a proportional row read as the
phase a step delivers within one period.

A noise run of the regulation alone at its operating point in band 31 (VCTRL 0.34 V, vg held at
0.15 V by a source, `.noise` at rd from 100 kHz to 1 GHz, scratch deck, schematic) puts numbers on
the first of these ways for the amplifier now in the deck. None of them comes near the 1.7 nV/√Hz
at ss, about 4.4e-8 of VREG, that the review asks for.

| Regulation at rd | tt, nV/√Hz at 1 MHz, share of rd | ss, nV/√Hz at 1 MHz, share of rd |
|---|---|---|
| The deck's amplifier, VREG 40 mV | 12.3, 3.2e-7 | 18.5, 4.8e-7 |
| Four times its tail | 9.2, 2.1e-7 | 13.9, 2.9e-7 |
| VREG 80 mV | 12.7, 1.7e-7 | 18.9, 2.7e-7 |

A regulation much slower than the loop would leave only the cascode's and the legs' own noise in the
loop's band, but a fast step of the legs' current then passes the cascode only in part, about 1/(1 +
n·kT/q/VREG). With the cascode's gate held at the regulated run's level in band 16 (scratch runs,
schematic, a 20 mV step of VCTRL and VPROP from 0.315 V) the share was 0.563, 0.537 and 0.594 at tt,
ss and ff with VREG at 40 mV. With VREG in proportion to absolute temperature, 40 mV at 25 °C (53.4
mV at ss, 125 °C and 31.3 mV at ff, -40 °C), it was 0.563, 0.561 and 0.548, within 2.7%, so the trim
could follow it, while such a VREG overcorrects the drift (review R21-9). The count of D would then
have to see the same share, that is, the regulation would have to stay slower than the count's
window too, and its settling after each band and preset change would bound the start. Another way
leaves the ring's bend alone and counts the proportional path's own gain at the lock point, with
VCTRL held and the buffer's reference input stepped by a known amount, since that gain is (20 +
TRIM)/83 times g times the local gain. Its count is short, though. A step of ±37 mV, the pairs'
linear range, moves the divided clock by only about 18 edges in 512 reference cycles at N = 12, with
all 83 fins on VPROP and the split leg's local gain of 1.4 GHz/V there (estimate from the split-leg
run), against the 43 of today's count.

## Model bench on the merged design

### Bench stopped on its own advice
After the integral gain's repair, the model bench at ss stopped with an error before printing any
row: the search for the trim numerator that centres the bandwidth tried every trim at code 0, where
the linearised loop is unstable at N = 12 (model bench, ss, model). That search only advises the
RTL's constant and judges nothing, so the bench now prints the rows' figures first and logs a
numerator it cannot find instead of stopping. A loop that is unstable at the trims the logic
actually chose still stops the bench.

### Circuit fault that the sign-off cannot count yet
The half-width proportional mirror (tests/faults/prop_mirror_half.patch) raised peaking to 3.32 dB
at tt against 1.93 dB without it (model bench, tt, model with schematic parameters). The fault
check of the whole CI run refused it, because the peaking row already misses at ff (2.007 dB), so
the fault stands in `signoff/pending` until that row is met.


## Damping: Cint and the trim numerator

With Cint at 456 fF the model bench gave 1.93, 1.24 and 2.007 dB of peaking at tt, ss and ff, so
the loop was less damped than planned. Peaking falls as the integral step shrinks against the
proportional one, and Cint sets the integral step alone. The bandwidth falls with it, though,
since the integral path carries part of the loop gain near the crossover. We scaled the integral
step of the last CI run's model parameters by 456 fF over the new Cint and ran the z-domain loop
with the trims that the logic had chosen in that run (model, schematic parameters of that run).

| Cint | TRIM_NUMERATOR | tt, MHz and dB | ss | ff |
|---|---|---|---|---|
| 456 fF | 2236 | 9.81 to 11.47, 1.93 | 12.72 to 14.61, 1.24 | 8.59 to 11.69, 2.01 |
| 600 fF | 2236 | 9.32 to 11.01, 1.57 | 12.14 to 13.98, 0.87 | 8.12 to 11.09, 1.63 |
| 700 fF | 2236 | 9.09 to 10.80, 1.40 | 11.87 to 13.69, 0.70 | 7.90 to 10.80, 1.45 |
| 950 fF | 2236 | 8.71 to 10.46, 1.12 | 11.42 to 13.22, 0.41 | 7.54 to 10.34, 1.14 |

From 700 fF up the least bandwidth at ff falls under 8 MHz, so Cint is now 600 fF. The logic's
cold start did not move with it (7.60 to 7.74 µs at N = 12, 18 and 24 in co-simulation with those
scaled parameters at every corner, model). The integrator bench with 600 fF gives 0.007185,
0.006975 and 0.007357 at tt, ss and ff, -2.9% and +2.4% about tt (integrator bench, schematic),
so the integral_gain row is now 5% either side of 0.007185. Cint should not move the static
phase error, because the switch charge on the summing node and the sample's own step both reach
VCTRL through Cint. The offset bench at ss gives 6.30 ps for the worst seed and +3.16 ps without
mismatch, against 5.99 and +2.80 ps with 456 fF (offset bench, ss, schematic, 600 s of CPU).

The ring measurement's correction (below) raised the gains that the model reads at the trims in
use, and with the numerator of 2350 that the old gains had suggested, the model bench gave 11.99
MHz at tt and 12.35 MHz at ff (model bench, tt and ff, schematic parameters). The same runs'
parameters, with the trims recomputed for each numerator, give ff the most margin to both
bandwidth rows at 2075 (7% above 8 MHz and 4% under 12 MHz).

| TRIM_NUMERATOR | tt, MHz and dB | ss | ff |
|---|---|---|---|
| 2000 | 10.04 to 10.65, 1.28 | 11.50 to 13.01, 0.81 | 8.23 to 11.26, 1.64 |
| 2075 | 10.26 to 11.04, 1.26 | 11.77 to 13.51, 0.85 | 8.57 to 11.48, 1.63 |
| 2150 | 10.54 to 11.23, 1.25 | 12.30 to 13.96, 0.89 | 8.74 to 11.70, 1.61 |
| 2350 | 11.25 to 11.99, 1.21 | 13.35 to 15.07, 0.97 | 9.23 to 12.35, 1.56 |

The model bench with 2075 in the RTL gives 10.26 to 11.04 MHz and 1.26 dB at tt, 11.77 to 13.51
MHz and 0.85 dB at ss, and 8.57 to 11.48 MHz and 1.63 dB at ff (model bench, model with schematic
parameters, 210 to 216 s of CPU each). Peaking is met at every corner. No numerator brings ss under
12 MHz while ff stays over 8 MHz, because the transconductor's gain over the ring's rises at ss
(review case S3). At ff the widest bandwidth is N = 12's, whose band has the highest proportional
gain over the ring's.

## Trim steps

The proportional gain follows the transconductor's tail, 16 fixed fins and a binary weight of 1 to
32, and the integral step follows 20 fixed and 63 trimmed units of the input capacitor. The block
bench `benches/prop_trim.sp` holds XP 5 mV either side of VCMR at each of the 64 codes, with the
ring's source node held at 50 mV, and reads the transconductance from two operating points a code
(`signoff sim signoff/sisal.toml prop_trim --corner X`, schematic, 4.7 s of CPU at tt). With that
node at 20, 100 or 200 mV the largest steps move by under 0.03% (design runs of the same deck, tt).

| Figure (prop_trim bench, schematic) | tt | ss | ff |
|---|---|---|---|
| Transconductance at code 0, µS | 267 | 204 | 340 |
| Transconductance at code 63, µS | 958 | 649 | 1246 |
| Range, code 63 over code 0 | 3.59 | 3.18 | 3.67 |
| Largest step to a code from 1 to 10, % | 5.19 | 5.04 | 5.23 |
| Largest step from code 10 up, % | 3.18 | 3.04 | 3.20 |

The steps fall smoothly with the code, about as 1/(18.5 + code) at tt, so from code 10 up only
the steps to codes 11 and 12 exceed 3% (3.18 and 3.05% at tt, 3.20 and 3.08% at ff). The integral step's capacitor law
gives 3.33, 3.23, 3.13 and 3.03% for the steps to codes 11 to 14. The logic picked codes 15 to 24
at tt, 23 to 32 at ss and 10 to 18 at ff in the eleventh CI run (model bench, co-simulation), so at
ff the low end of the used range steps by up to 3.3%, over the plan's 3%. Half a step is the
bandwidth's quantisation error, about 1.7% there against the budget's 1.5%. A larger fixed part
shrinks the steps and the range together, and the range is already only 3.18:1 at ss against the
3:1 that the plan asks for, so a binary 6-bit trim cannot meet both at ff's codes. A finer trim
(a seventh bit) would, and is not made. The earlier reading, that codes 9 and up meet 3%, came
from the ring bench's proportional gain before its run-time change and is replaced by this one.

## Model bench run time

### What changed
The model bench took about 8.5 CPU-minutes a corner, of which the ring took 350 to 420 s. We now
read the ring more carefully and in fewer, shorter points.

The prescaler loads the ring unequally on alternate cycles, so successive periods alternate by
about 0.4%. The old reading counted an odd number of periods in most windows and was off by up to
±0.15% a point. On the ±50 mV XP step, whose two points lie only 1.4 to 2.4% apart, that made the
XP gain at trim 16 read 0.82 GHz/V against 1.00 GHz/V when the same waveform of the last CI run at
tt is read over whole prescaler cycles, and it scattered the per-band gain by up to 8%. Each point
is now read over pairs of periods. After a step the pairs approach their end value geometrically,
with a time constant of about 0.2 ns in band 8 and 0.05 ns in band 24 at tt, and the last three
overlapping pairs give that end value by Aitken's extrapolation. Against 9-period windows with a
2 ps step, this agreed within 0.015% from 0.15 ns after the change, including a jump from band 24
to band 8 (ring experiment, tt, schematic). A carry through several band bits kicks the ring by up
to 7% (band 15 to 16), so every code bit that changes adds 0.15 ns of settling.

The other changes are these.

| Change | Comparison behind it |
|---|---|
| Ring runs at a 4 ps step instead of 2 ps | frequencies 0.02 to 0.09% lower, XP gain within 0.2% (bands 8, 16 and 24, tt, schematic) |
| Curves keep the band sweep's middle point instead of measuring it again | both runs now read the same point within a few hundredths of a percent |
| Low and high presets at every other band in use, XP gain at every other of those, both ends and the reference band always | linear interpolation over the band code misses the curve's span by at most 0.9% and the XP gain by 1.4% (old run's waveforms at tt, read over whole cycles; 0.15% and 0.6% at ss) |
| Each band's points run from one preset to the other, the next band starting where the last ended | steps of 1.4 to 7% instead of up to 45% |
| Only the vectors written out are saved | |

KLU was slower than the default solver on the ring deck (62 s against 51 s, tt), and a 6 ps
step moved the frequencies by 0.05 to 0.28% with 0.1% of scatter, so neither is used. A 10 ps
step in the paths run moved the integral gain by 2 to 4%, so that run keeps its 5 ps step.

### Figures before and after
The old figures come from the last CI run (model bench, commit 5157fda); the new ones from
`signoff sim` runs of this change. All are model figures with schematic parameters.

| Figure | tt old | tt new | ss old | ss new |
|---|---|---|---|---|
| lock_time_us | 7.736 | 7.688 | 7.764 | 7.740 |
| bw_min_mhz | 9.805 | 11.06 | 12.72 | 13.07 |
| bw_max_mhz | 11.47 | 11.77 | 14.61 | 14.62 |
| peaking_db | 1.930 | 1.488 | 1.241 | 1.086 |
| hold_in_margin_pct | 5.99 | 5.96 | 4.55 | 4.45 |
| XP gain at trim 32, reference band (GHz/V) | 1.436 | 1.434 | 1.594 | 1.677 |

The counter, OTA and paths figures are unchanged, since those runs are the same. The band table
moved by at most 0.1% at tt, except where the old reading was off by its odd count. The bandwidth
and peaking moved because the logic trims to codes 17 to 28, between the gains measured at codes
16 and 32, and the old gain at code 16 was 18% low. The narrower bandwidth spread and lower peaking
are the ring's, not a new margin.

### CPU time

| Run | Block measurement | Whole bench |
|---|---|---|
| model bench, tt, last CI run | 465.6 s | 503.5 s |
| model bench, ss, last CI run | 487.5 s | 525.9 s |
| model bench, tt, this change | 179.8 s | 214.2 s |
| model bench, ss, this change | 210.9 s | 242.9 s |

The ss run is 3 s over four minutes. It was made while other benches shared the machine, which
raised the paths run from 61 s in CI to 70 s, so the same code should take about 234 s in CI. The loop bench measures its one
band through the same code and was not rerun here.

### Offset bench
The offset bench is unchanged. Its steps are 86% at 1 ps around the phase edges. A 2 ps fine step
took the 17 runs from 720 s to 394 s of CPU, but moved the figures: worst seed 6.42 ps against
5.99, systematic part 2.44 ps against 2.80, sigma 3.85 ps against 1.92 (offset bench, ss,
schematic). A fine window of -5 to 20 ps stopped on a singular matrix. Fewer settling cycles are no cheaper route,
because the first phase's drift still moves by about 25 µV a cycle after its five cycles.
## Run time of the divider and ring benches

### Divider bench
Each case of the divider bench used to start from power-up with every node at zero, idle for
1.2 N clock periods and then count over 3.1 N more, all with a 2 ps step. The counter needs about
one count to settle from power-up, so most of each case was idle time or a partial fourth count.
Each N now starts from a settled state that sisal/divider_start.py takes from a typical run at
3 GHz (benches/divider_start.sp, generated), four clock periods before a divided edge. The three
divided edges that are judged then fall near 4.4, N + 4.4 and 2N + 4.4 periods, and the run stops at
2N + 9 periods, after the last PH1 check of the third edge. Every case, edge and count that the old
bench judged is still judged. Only the PH2 checks after the third edge are left out, which the old
bench made only when that edge happened to fall early in its window, and which belong to a fourth
count that neither bench counts.

The step is 3 ps, with 2 ps kept for the timing case at 6 GHz and N = 24. At ff the clock's first
inverter stalled Newton ("timestep too small" at node ck1) with steps of 4 and 5 ps at 3 and 6 GHz,
and a wire load on that node did not help. At 3 ps the timing case read the 6 ps fall of TRACK
0.5 ps long, so it keeps 2 ps. KLU was not used, since the bench's ring run at ff stopped at 0.2 ns
with it. The bench saves only the vectors it measures, and the run is now void when its ring run
finds no top frequency, where before the margin cases ran at 0 Hz and counted nothing.

| Figure (divider bench, schematic) | tt before | tt after | ff before | ff after | ff, 125 °C, 0.665 V before | after | ss before | after |
|---|---|---|---|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| count_errors_margin | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| f_top_ghz | 8.349 | 8.349 | 11.015 | 11.015 | 8.094 | 8.094 | 6.248 | 6.248 |
| power_mw | 0.013674 | 0.013678 | 0.016149 | 0.016155 | 0.013817 | 0.013818 | 0.012056 | 0.012058 |
| track_delay_ps | 52.06 | 52.08 | 40.07 | 40.08 | 51.57 | 51.58 | 70.38 | 70.39 |
| prescaler_delay_ps | 27.38 | 27.38 | 20.93 | 20.93 | 27.24 | 27.24 | 37.39 | 37.39 |
| track_fall_ps | 6.04 | 6.04 | 5.00 | 5.00 | 6.16 | 6.16 | 8.34 | 8.34 |
| ph1_gap_ps | 34.10 | 34.15 | 23.27 | 23.57 | 32.36 | 32.36 | 50.97 | 50.97 |
| ph2_offset_ps | 2027.1 | 2027.2 | 2020.1 | 2020.2 | 2027.1 | 2027.2 | 2037.8 | 2037.9 |

The figures before are from the last whole CI run, the figures after from one `signoff sim` run of
the changed bench at each corner. ff at 125 °C and 0.665 V is the crossing with the least margin,
where the prescaler had failed before its fix. With that old prescaler put back in a scratch copy,
the changed bench counted 40 errors there (divider bench, ff at 125 °C and 0.665 V, schematic),
10 in each case at 3 GHz, against 38 from the old bench. The old bench also read 2 in one case at
1.2 times the top frequency, which the changed bench reads as 0. The cause of that difference was
not traced. The margin cases are printed as count_errors_margin and judge no row, but the changed
bench is that much less sensitive there, and the power-up of each case, which the old bench
simulated from every node at zero, is no longer part of the divider bench.

### Ring bench
The ring bench sized every band's three segments for the slow corner's curve and ran them at a
2 ps step. From band 1 on, a segment now lasts the settling time plus 4.2 periods at the band
below's lowest frequency, where that is shorter than the old bound. The maximum step gives
50 steps a cycle at 1.1 of the band below's highest frequency, held between 2 and 3 ps, and band 0
runs at 3 ps. At ff, steps of 4 to 7 ps stalled Newton at the EN inverter in the first nanosecond
(ring bench, ff, schematic), and breakpoints every 3 ps over that nanosecond did not help. The
four passes for the proportional gain size their segments from 0.95 of the chosen band's middle
frequency and run at 3 ps instead of 1 ps. The bench saves only VDD and the clock, and uses KLU.
Each count is now checked to end inside its own segment, so a band that runs slower than the one
below voids the run instead of reading the next segment.

In the first segment of each band the ring starts the same way in both benches, and there the
frequencies moved by at most 0.035% (ring bench, tt, ss and ff, schematic), except 0.18% in band 24
at tt. That is the step's own effect. The middle and high segments moved by up to 0.38% either way,
in runs of neighbouring bands with the same sign. A shorter segment changes the ring's phase at
the VCTRL step, and 0.35 ns of settling leaves a few tenths of a per cent, so the old figures carry
the same scatter. Kvco, a difference of two such frequencies over a quarter of a volt, moves by
several per cent for that reason alone (2.683 and 2.754 GHz/V from two variants of the changed
bench at ff, schematic), and the least overlap by up to 3.4 points of a per cent at ss.

| Figure (ring bench, schematic) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_ghz | 2.3127 | 2.3125 | 1.8252 | 1.8252 | 2.8421 | 2.8420 |
| f_high_ghz | 8.3630 | 8.3618 | 6.2387 | 6.2553 | 11.038 | 10.998 |
| overlap_pct | 59.22 | 57.16 | 57.76 | 54.37 | 56.43 | 56.36 |
| band_step_pct | 4.435 | 4.420 | 4.232 | 4.212 | 4.685 | 4.700 |
| kvco_ghz_per_v | 2.474 | 2.506 | 2.117 | 2.191 | 2.690 | 2.754 |
| band_6g | 24 | 24 | 31 | 31 | 17 | 17 |
| prop_ghz_per_v | 1.403 | 1.402 | 1.503 | 1.514 | 1.169 | 1.168 |
| prop_trim_ratio | 4.014 | 4.012 | 3.449 | 3.440 | 4.245 | 4.211 |
| preset_prop_ghz_per_v | 0.00125 | 0.00183 | 0.00167 | 0.00315 | 0.00052 | 0.00180 |

The figures before are from the last whole CI run, the figures after from one `signoff sim` run of
the changed bench at each corner. ss is the corner with the least margin, on range_high (6.24 GHz
against at least 6.0 GHz).

A fifth pass now steps VCTRL by 85 mV about the middle of the window in the chosen band, which
gives the ring's local gain (kvco_mid_ghz_per_v), the proportional gain over it (row
prop_over_kvco) and the bend against the band-end chord (kvco_mid_over_band). With the
transconductor they read 3.486, 2.685 and 4.243 GHz/V, 0.402, 0.564 and 0.275, and 1.391, 1.225
and 1.541 at tt, ss and ff, every other figure the same to the printed digit (`signoff sim
signoff/sisal.toml ring` at each corner, schematic). The three runs took 467, 480 and 445 s of one
thread, beside seven other runs on the eight cores.

### CPU time
| Run (schematic) | Before | After |
|---|---|---|
| divider bench at tt, with tt at 125 °C and 0.665 V | 1311 s | 465 s |
| divider bench at ff, with ff at 125 °C and 0.665 V | | 449 s |
| divider bench at ss, with ss at 125 °C and 0.665 V | | 445 s |
| divider bench at ff, 125 °C and 0.665 V, with the old prescaler | | 244 s |
| ring bench at tt | 506 s | 205 s and 233 s |
| ring bench at ss | | 221 s |
| ring bench at ff | | 203 s |

Each time is the `/usr/bin/time` user time of one `signoff sim` command on the shared machine,
which runs two ngspice runs at once for the divider (one for the crossing alone), so a divider run
is half its row. Before and after at tt were run on the same day, and two runs of the same ring
deck at tt read 205 and 233 s, which is the spread the machine's load gives. A divider run now
takes about 3.7 to 3.9 CPU-minutes against 10.9, and a ring run 3.4 to 3.9 against 8.4. With
four divider runs and three ring runs, one whole CI run should take about 43 CPU-minutes less,
an estimate from these runs.

## Random jitter

The jitter bench (`python3 -m sisal.jitter`, `make jitter`) estimates the random jitter of CLKOUT
at 6 GHz (N = 24), integrated from 100 kHz to 100 MHz, for the rows jitter and jitter_stretch.
ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
in this section is an estimate from simulated sensitivities and device noise. The device noise is
BSIM-CMG's with its default noise parameters, because the kit's cards set none.

### Method

The bench finds its own operating point first. A ring run at the middle preset reads bands 0, 8,
16, 24 and 31, and the band is the one that the logic's search would keep on the curve
interpolated geometrically between them. The loop bench's block runs follow for that band alone
(counter, OTA, paths and the ring's curve), and the trim is the one that the logic's count
difference gives on that curve with the RTL's numerator. The model's lock point then gives
VCTRL, Kvco and Kd, and its linearised loop gives the transfers below.

The ring's impulse sensitivity function (ISF) comes from one transient of the ring with its bias,
transconductor, buffer and prescaler, VCTRL held at its lock value, trap at 200 steps a 6 GHz
cycle. It carries 100 triangular kicks of 0.25 fC, 4 ps wide, 20 on each of n1, n2, n3, the
supply-side rail vp and the ground-side rail IPROP. The kicks go to the nodes in turn, one a
period, and each node's kicks step through the cycle in twentieths. We read the rising and
falling crossings of the three stage nodes at vdd/2 and fit each as a fixed offset of its kind,
a whole number of periods, a slow drift and the shift accumulated since the first kick, leaving
out half a period after each kick. The step of that shift at a kick, over its charge, is the ISF
in rad/C at the kick's phase.

The device noise comes from `.noise` with the ring frozen at 24 instants of the last cycle before
the first kick. n1, n2, n3, vp, s1 and IPROP are held by voltage sources at their values there.
The output is the sum of the held sources' currents with weights 1, 2, 4, 8, 32 and 16, so each
ring device's drain-source generators reach it with a known factor, the difference of the
weights at its drain and source. ngspice lists every generator's share, and each share is split
into A/f + B from 0.1, 1 and 10 MHz. The transconductor's and the bias's generators reach the
output through IPROP alone.

We combine the two as in Hajimiri and Lee's theory ("A General Theory of Phase Noise in
Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998, the sections on the impulse
sensitivity function, on cyclostationary noise sources and on the upconversion of 1/f noise). A
device between held nodes a and b sees W = Γa - Γb. Its white part adds W²·B, averaged over the
cycle, to the density of dφ/dt, and its flicker adds (mean of W·sqrt(A))²/f, since one device's
slow fluctuation is the same at every instant of the cycle. s1 takes IPROP's ISF, because the
enable switch ties it to IPROP. The ring's phase noise S_φ is that density over (2πf)², and
reaches CLKOUT through the loop's high pass 1/(1 + L). The ring's share is printed apart from the
transconductor's and the bias's, which come through IPROP.

The sampled sources are white, one value a reference period, and go through the jitter transfer
of the path that they enter. Kd is the slope of the held sample against time, 2π·f_ref·A·cos θ
at the lock point.

| Source | Variance a period | Path to CLKOUT |
|---|---|---|
| hold | kT/C of the 10 fF hold and its wire, over Kd² | both paths, L/(1 + L) |
| integral | 2kT/Cin of the integral input at the trim (charged in PH1, reset in PH2), taken back to the hold through Cin/Cint over the integral gain | integral path alone |
| ota | the OTA's output noise from half the reference up, in unity feedback with its PH2 loads, doubled by correlated double sampling and taken back to the hold in the same way | integral path alone |
| xp | kT/C of XP, whose whole capacitance follows from how PH1 shares the hold with XP's last value (share and memory of the paths run) | proportional path alone |
| edge | ten stages from the ring's output through the divider to TRACKB, each with kT/C of 1 fF, over TRACK's falling slew | both paths |
| vctrl | the OTA's noise and the hold switch's own kT/C on the 20 fF VCTRL hold, from half the reference up | a step of VCTRL for one period, Kv/f·((T - d_i) + d_i/z)/((z - 1)(1 + L)) |

The reference buffer has no share. REFCLK clocks only the logic, and the sampler takes REF
itself. The kT/C figures use the corner's temperature and its cscale and cwire. The ota and vctrl
rows both take the OTA's noise at the end of PH2, and are added as if they were independent.

### Results

Each column is one run of `signoff sim signoff/sisal.toml jitter --corner X` (schematic, BSIM-CMG
default noise parameters, estimate), on the block runs that read the loop as it is (Integral gains
of the paths run). The figures are rms jitter of CLKOUT in ps over 100 kHz to 100 MHz, each source
alone, and rj_ps is their root sum of squares. The last row gives the bench's figure on the old
block runs, with the ring's curve through the three presets.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, trim (from D), VCTRL at 6 GHz | 24, 23, 0.301 V | 31, 31, 0.331 V | 17, 17, 0.331 V |
| Kvco at the lock point, GHz/V | 3.74 | 2.73 | 4.79 |
| Free-running ring at 1 MHz, its own devices, dBc/Hz | -84.3 | -81.6 | -86.5 |
| rj_ring_ps | 1.02 | 1.33 | 0.85 |
| rj_prop_ps | 0.43 | 0.52 | 0.34 |
| rj_bias_ps | 0.48 | 0.53 | 0.37 |
| rj_vctrl_ps | 2.64 | 1.71 | 4.28 |
| rj_hold_ps | 0.46 | 0.52 | 0.42 |
| rj_integral_ps | 0.58 | 0.23 | 0.95 |
| rj_ota_ps | 0.82 | 0.31 | 1.33 |
| rj_xp_ps | 2.55 | 2.73 | 1.91 |
| rj_edge_ps | 0.04 | 0.07 | 0.02 |
| rj_ps (row jitter at most 5, jitter_stretch at most 4) | 4.02 | 3.62 | 5.08 (unmet) |
| CPU of the bench, s | 106 | 103 | 111 |
| rj_ps on the old block runs | 3.25 | 3.30 | 3.52 |

The worst corner is ff, at 5.08 ps, so the jitter row misses there, and the stretch row misses at
tt and ff. The old block runs met both rows, but they read Kvco from the curve through the three
presets, 2.70, 2.36 and 3.06 GHz/V at the lock point, where the seven-level curve reads 3.74, 2.73
and 4.79. The noise of the VCTRL hold dominates at tt and ff and the kT/C of XP at ss. Both are
small holds. VCTRL floats on 20 fF between updates, so the switch's kT/C and the OTA's noise (0.62
to 0.70 mV rms) move the ring by Kvco times that for a whole period, and the loop only partly
takes it back. So the VCTRL share follows the local Kvco, and at ff it is 1.5 times the chord
between the presets that the trim counts. XP holds the proportional sample on about 3 fF, 1.1 to
1.3 mV rms. The ring itself gives 0.9 to 1.3 ps, above the plan's estimate of 0.7 ps at every
corner. The plan's budget put the in-band sources at 0.9 ps in all, and left out these two holds.
A tuning leg whose local gain stays near its chord, or a larger VCTRL hold, would pay first:
VCTRL's share falls as the square root of its capacitance, and four times the hold would bring
rj_ps at ff to about 3.5 ps (estimate, the VCTRL share halved and the rest as above). More ring
power, which the plan allows up to 4 mW, would buy at most the ring's share.

![Phase noise of CLKOUT by source at ff](phase_noise.png)

The plot is drawn by `make phase-noise JITTER_RUN=...` (`sisal/plots.py`) from the phase_noise.csv
of the ff corner of the fifteenth whole CI run, which gave the figures above again. The CPU times
are the user and system time of each `signoff sim` command (`/usr/bin/time`), with the three
corners side by side beside the same bench of commit c67992e (Integral gains of the paths run, CPU
time).

### Checks of the method

The kicks are small enough to be linear. Two runs of the ISF transient at ff, one with 0.25 fC
and one with 0.125 fC kicks, gave ISFs whose rms agreed within 1% on every node and whose
points differed by 2 to 7% of the rms, and rj_ring_ps of 0.882 and 0.878 ps (jitter bench, ff,
schematic, design runs). A kick of 0.25 fC shifts the ring by up to 30 mrad, against a crossing
residual of 2 to 3 fs, about 0.1 mrad.

Kicks one period apart leave the ring a little short of settled. A design run at ff with kicks
two periods apart gave rj_ring_ps of 0.873 ps with half a period left out after each kick and
0.869 ps with a whole period, against 0.882 ps with kicks one period apart. With kicks a period
apart, a check kick of twice the charge, repeated a period after its kick at the same phase,
read up to 23% of the node's rms ISF away from it at ff, and we traced that to the earlier
kick's unfinished settling, not to the kick's size, since it did not change when both charges
were halved. The check kicks were left out of the bench.

The generators that the bench does not assign are the gate generators of the ring's devices,
the band inverters inside the ring and the bench's own code inverters, which stand for the
logic's outputs. Together they gave 1.5, 2.0 and 0.8% of the weighted output density at tt,
ss and ff (jitter bench, schematic). Every noise run is also checked to add up its generators
to its own output density within 2%.

The lean paths run leaves out the drifts at the high and low presets, which only the leak and
VCMR's path use. At tt that moved VCTRL's VCMR path from a gain of 0.0150 and a leak of 0.32 a
cycle to 0.0131 and 0.52, and rj_ps from 3.213 to 3.262 ps (the paths run of the loop bench
against this bench's, same transfers otherwise, estimate). The leak itself, 0.00026 a cycle at
tt, puts a pole near 10 kHz, below the band.

### Failures and fixes

#### DC operating point of the kick deck
The ISF transient first started from a DC point with one stage node forced low, to save the
settling of the bias. The operating point failed with singular varactor nodes and the TSPC
divider's nodes. The deck now starts with `uic` from a supply ramp and an EN edge, as the ring
decks do. The ring has settled to 1e-4 of its frequency 0.7 ns after the edge, and the first
kick comes at 1.2 ns.

#### Noise densities read as their square roots
ngspice lists each generator's output noise as its square root, like onoise_spectrum. The first
trial of the noise deck took them as densities, which gave single devices current densities
near 1e-10 A²/Hz. The bench squares them and checks their sum against the output's own density.

#### An edge counted twice at ss
At ss a kick on n2 during a slow edge carried the node back over vdd/2 for 2.7 ps, so the ring
seemed to have an extra edge and the fit refused the run. The crossings now count only once the
node has left a band of 5% of the supply about vdd/2.

#### Noise operating point at ff
At ff and -40 °C the operating point of the held ring gave NaN at two of the 24 instants, with
the shunt of 1 Tohm that the other decks use. A shunt of 1 Gohm on every node lets all 24
converge. Its noise current is about 1e-29 A²/Hz, against 1e-22 for a ring device.

#### The OTA's noise bandwidth
The OTA was first run as a follower into the VCTRL hold through its switch, which left its output
with little more than the wire load. It read 3.5 mV rms from 125 MHz up, and rj_ota_ps 2.93 ps at
tt. In PH2 the output drives Cint into the summing node, so the deck now also loads it with Cint
in series with Coff and the integral input, and it reads 0.97 mV and 0.79 ps.

#### A leaner paths run that moved the gains
The first lean paths run also left out the gain cycles at TRIM 0 and 63. The integral gain at
TRIM 32 then read 0.00884 against 0.00969, and 0.00521 against 0.00653 at TRIM 16, since the
first gain cycle after the release then fell on a code in use while the integrator still settled.
The paths run keeps every gain code.

#### CPU time
The first whole run at tt had used 279 s of CPU when it reached the OTA's deck, over the 240 s
that a corner may take. The band sweep went from nine bands to five, the paths run lost its ten
leak cycles, the kicks came a period apart instead of 1.2 to 1.25, and the first kick moved from
2 to 1.2 ns. The final runs took 213 to 238 s.
## Ring drift over supply and temperature

Once the logic has calibrated, BAND stays fixed while the supply and the temperature move, and
only VCTRL can follow them. The ring runs from VDD through its legs, so a drift that moves the ring
by more than the control window reaches leaves the loop at the window's edge with LOCK still high
(review case S2).

### The drift bench
The drift bench (`python3 -m sisal.drift`, run as `signoff sim signoff/sisal.toml drift --corner
tt`) calibrates at the corner's own supply and temperature. It searches the band for N = 24
(6 GHz) at the middle preset by the logic's rule, the highest band at or below the target or the
next one up where that one is nearer. It then keeps that band and reads the ring at VCTRL of 0.22
and 0.43 V at supplies of 0.665, 0.6825, 0.70, 0.7175 and 0.735 V at the corner's temperature, and
at -40, 0, 25, 75 and 125 °C at the corner's supply. The ring carries the proportional path at
rest (XP on VCMR, PRESET low), the bias block, the buffer into 50 fF and the prescaler, with every
code driven from an inverter, as in the model bench's ring deck. Each condition is a deck of its
own (`benches/drift_ring.sp`) that includes a `.temp` and a `.param vdd` after the corner's
header. Two runs go at once, each on one thread.

A drift is held while the model's lock point (`lock_point` at N = 24 and TRIM 32, with the band's
curve at that condition) keeps VCTRL 20 mV inside the control window of 0.20 to 0.45 V, which is
between the trim's presets of 0.22 and 0.43 V, and keeps its phase error under 45°. The first test
is made on the loop's frequency at the margin's edges against N·f_ref, since that moves in step
with the drift and can be interpolated between conditions, where VCTRL itself bends with the ring's
curve. The bench does not measure the paths, so the model takes the plan's path gains with no
leak and no offset. Its phase error at a lock point inside the window is then zero, and the window
alone decides. The row `drift_held` takes the least share of the range held, over each direction
from the calibration point that has a range at all (at ss the supply cannot fall and the
temperature cannot rise), and asks for 100%.

Each run is checked for the condition it was given. The bench reads back VDD at the end, the
temperature from a behavioural source on `temper`, and the current of a subthreshold probe
device (0.1 V on its gate), which must rise with temperature across the runs at one supply. By
hand, the probe carried 0.22 nA at 25 °C and 4.46 nA once a second `.temp 125` and `.param
vdd=0.665` followed the first pair (ngspice, tt cards), so the later lines take, and the devices
see them. A deck bench cannot do the same. signoff appends the corner's parameters after the
deck's `.endc`, so a `.param vdd` of the deck's own is overwritten, while its `.temp` takes.
We met this in the hand runs of the probe deck at ss below, where a run meant for 0.735 V read
back 0.665 V until the appended line was changed too.

### Results
Figures from `signoff sim signoff/sisal.toml drift` at each corner (schematic, judged with the
model). The frequency change is the mean of the two VCTRL points against the calibration point.

| Figure | tt | ss | ff |
|---|---|---|---|
| Calibration point | 0.70 V, 25 °C | 0.665 V, 125 °C | 0.735 V, -40 °C |
| Band kept (band) | 24 | 31 | 17 |
| VCTRL at lock (vctrl_cal_v) | 0.291 V | 0.334 V | 0.325 V |
| Supply drift held downwards (supply_down_mv) | 25.0 of 35 mV | no range | 27.1 of 70 mV |
| Supply drift held upwards (supply_up_mv) | 13.9 of 35 mV | 19.6 of 70 mV | no range |
| Cooling held (temp_down_c) | 25.2 of 65 °C | 96.9 of 165 °C | no range |
| Heating held (temp_up_c) | 64.5 of 100 °C | no range | 31.7 of 165 °C |
| Least share held (held_share_pct) | 38.8% | 28.0% | 19.2% |
| Frequency change at 0.665 V and 0.735 V | -8.45%, +8.08% | 0, +17.38% | -14.06%, 0 |
| Frequency change at -40 °C and 125 °C | +10.37%, -7.93% | +14.97%, 0 | 0, -17.55% |

At tt the ring moves by -8.4% and +8.1% over the supply range and by +10.4% and -7.9% over the
temperature range, close to the one-off run behind review case S2 (band 23 at 0.325 V). From its
calibration point the loop holds about a third of either range at tt. At ss and ff the
calibration sits at one end of both ranges, so the whole of each range lies on one side and the
ring moves by 14 to 17.5% across it. ss keeps the top band, whose lock point sits at 0.334 V, and
holds 19.6 mV and 97 °C. The loop at tt locks at 0.291 V in band 24, nearer the low edge, because the
search keeps band 24 (6.09 GHz at the middle preset) over band 23 (5.86 GHz). Its margin is
therefore smallest for a rising supply and for cooling, the two drifts that speed the ring up.

### Where the drift comes from
The probe deck `benches/drift_probe.sp` (analysis only, run by `signoff sim signoff/sisal.toml
drift_probe --corner tt` with `--at` for each condition) holds two copies of the ring, band 23 at
VCTRL 0.325 V, each with its own proportional path at rest, buffer and prescaler. Ring A has
ammeters in its legs' rails. Ring B is the same ring with each rail's legs replaced by an ideal
current source at ring A's mean current at tt, 0.70 V and 25 °C (388 µA to ground and 348 µA
from the supply), so that ring B drifts only through its stages' swing and loads.

| Condition (tt cards) | Ring A, GHz | Change | Ground legs, µA | Change | Ring B, GHz | Change |
|---|---|---|---|---|---|---|
| 0.70 V, 25 °C | 5.855 | | 388.1 | | 5.578 | |
| 0.665 V, 25 °C | 5.376 | -8.2% | 336.0 | -13.4% | 5.814 | +4.2% |
| 0.735 V, 25 °C | 6.322 | +8.0% | 442.2 | +13.9% | 5.374 | -3.7% |
| 0.70 V, -40 °C | 6.398 | +9.3% | 421.6 | +8.6% | 5.707 | +2.3% |
| 0.70 V, 125 °C | 5.462 | -6.7% | 361.6 | -6.8% | 5.439 | -2.5% |

Ring B runs 4.7% slower than ring A at the same mean current, because a transistor leg gives
more current while a stage pulls its rail further, and an ideal source does not. The changes are
what matter here. With the legs held, the ring moves against the supply, by +4.2% and -3.7%, so
the legs' currents give about one and a half times the whole supply drift and the stages take
back half of it. With temperature, the legs give about three quarters of the drift when cooling
(+9.3% against +2.3%) and about two thirds when heating (-6.7% against -2.5%). The rest is the
stages' own devices and loads.

The legs are not current sources. The virtual ground sits 56 mV above ground and the virtual
supply 99 mV below VDD on average at tt, against gate drives of about 0.45 V, so every leg works in
triode, as a conductance that VDD sets through its gate. A 5% rise in VDD raises the legs' current
by 14%, and both rails move out by about 7 mV with it. Ring B's rails, by contrast, stayed
542 mV apart at every supply (drift_probe, tt), so once the current is fixed the stages set their
own swing, and what is left of the drift comes from their devices and loads. The same probe at ss (band 31 at 0.325 V,
ring B at ring A's 268.7 and 229.4 µA) and at ff (band 17, 570.6 and 530.3 µA), run by hand from
the bench's own deck with the condition put in, showed the same split over the whole range: ring
B moved by -13.2% from 0.665 to 0.735 V at ss and by +7.8% from 0.735 to 0.665 V at ff, against
+17.3% and -13.6% for ring A, and by -2.6% from -40 to 125 °C at ff against -15.5%. Ring B at ss
and -40 °C gave no reading.

A leg current that stays constant therefore over-corrects the supply, and even the temperature
drift left by the stages alone (about 2.5% each way at tt) takes up most of the window's margin once
the calibration sits at one end of the range. Holding the whole range from a calibration at ss or ff
takes a ring whose frequency moves by less than about 3% over either range. That needs a ring
current that rises with VDD at about half the present rate and carries a small compensating
temperature slope, from a reference the ring does not have today, or a loop that follows the drift
by changing band in lock.

### Attempt: resistors for the always-on legs (not in the design)
The always-on legs (Nnon, 18 fins, and Npon, 20 fins, gates at VDD and at ground) carry about a
third of the ground current and half of the supply current at band 23. In a copy of the ring we
replaced them with resistors of the same conductance at tt, 475 Ω from the virtual ground to
ground and 610 Ω from VDD to the virtual supply (each `{value*rscale}`), so that their current
follows the voltage across them and no longer the gate drive. Nothing else changed. The copy was
judged by the drift bench and the ring bench through a scratch configuration that points the ring
cell at the copy (schematic, every figure below).

| Figure | tt before | tt attempt | ss before | ss attempt | ff before | ff attempt |
|---|---|---|---|---|---|---|
| range_low, GHz (at most 3.0) | 2.313 | 2.349 | 1.825 | 2.192 | 2.842 | 2.505 |
| range_high, GHz (at least 6.0) | 8.362 | 8.344 | 6.255 | 6.485 | 10.998 | 10.714 |
| band_overlap, % (at least 10) | 57.2 | 58.5 | 54.4 | 54.2 | 56.4 | 59.3 |
| preset_holds_prop, GHz/V (within ±0.05) | 0.0018 | 0.0010 | 0.0032 | 0.0019 | 0.0018 | -0.0001 |
| Worst band step, % (at most 5, plan) | 4.42 | 4.17 | 4.21 | 3.64 | 4.70 | 5.23 |
| Kvco, GHz/V | 2.51 | 2.56 | 2.19 | 2.09 | 2.75 | 3.00 |
| held_share_pct (drift_held, at least 100) | 38.8 | 52.7 | 28.0 | 29.3 | 19.2 | 21.8 |
| Supply drift held, mV | 25.0, 13.9 | 27.9, 18.5 | 19.6 | 20.5 | 27.1 | 25.1 |
| Temperature drift held, °C | 25.2, 64.5 | 38.5, 100 | 96.9 | 125.7 | 31.7 | 36.0 |
| Change over the supply range | -8.45%, +8.08% | -7.39%, +7.06% | +17.38% | +15.17% | -14.06% | -12.15% |
| Change over the temperature range | +10.37%, -7.93% | +7.40%, -5.00% | +14.97% | +10.00% | -17.55% | -11.49% |

The figures before are the ring bench's after its run-time change (above) and the drift bench's
results. The resistors cut the ring's temperature drift by a third and its supply drift by an
eighth, and they also narrow the ring's spread over the corners, since a resistor loses nothing
at the slow, hot corner. Every ring row still holds at every corner, but the worst band step at
ff grows to 5.23%, past the 5% that the band search was planned for (review finding R6), and the
drift row stays far from its goal at every corner. The ring's gain rises by 9% at ff, which the
trim sees. The model bench with the copy gave 11.73 to 13.48 MHz and 0.95 dB at ss and 9.09 to
10.44 MHz and 1.46 dB at ff, against 11.77 to 13.51 MHz and 0.85 dB, and 8.57 to 11.48 MHz and
1.63 dB for the design in the last whole CI run (model bench, model with schematic parameters,
293 s of CPU each), so the bandwidth and peaking rows are no worse.

The loop bench with the copy, however, misses the lock row at ff.

| Figure (loop bench, schematic) | tt design | tt attempt | ss design | ss attempt | ff design | ff attempt |
|---|---|---|---|---|---|---|
| lock_ps (at most 5) | 3.18 | 3.00 | 0.64 | 1.19 | 4.23 | 6.08 |
| model_error_pct (at most 20) | 6.9 | 7.1 | 12.4 | 11.3 | 6.6 | 7.2 |
| spur_dbc (at most -35 at ss) | -48.3 | -48.1 | -55.3 | -56.1 | -41.7 | -43.3 |
| power_mw (at most 12 at tt) | 0.61 | 0.61 | 0.49 | 0.50 | 0.81 | 0.80 |

The design's figures are from the last whole CI run. At ff the model, started from the loop's own
state, also ends at 6.45 ps over the last 16 cycles, so the loop with the copy is still returning
from the step when the run ends. The copy therefore stays out of `spice/ring.sp`,
and review case S2 stays open. The ring bench runs took 217, 232 and 304 s, the drift bench 54, 66
and 69 s, and the loop bench 1223, 1444 and 1334 s of CPU at tt, ss and ff (`time` user time of
each `signoff sim` on the shared machine).

### Failures and fixes of the drift bench
The first version read VCTRL at each condition from a curve through 0.20, 0.325 and 0.45 V and
interpolated it between conditions. VCTRL bends with the ring's curve and with the drift, so the
held supply drift upwards at tt came out as 11.5 mV with three points and 14.0 mV with two (drift
bench, tt, schematic). The bench now interpolates the loop's frequency at the margin's edges,
which are measured at every condition and move almost linearly with the supply (5.312, 5.563,
5.809, 6.049 and 6.285 GHz at 0.22 V over the five supplies at tt), and gives 13.9 mV.

That first version took 121 s of CPU at tt, with three VCTRL points, a 1.5 ns start and three
bands in the first search run. Two points at the margin's edges, a 1.0 ns start and two bands in
the first search run brought it to 76 s. The calibration's middle-preset frequency moved by 0.01%
with the shorter start (6.0919 against 6.0925 GHz, band 24 at tt).

In the probe deck, ring B with both sources at 400 µA did not oscillate within the run (drift_probe,
tt). With the sources at ring A's own currents it does.

### CPU time
| Run (schematic) | `cpu_s` of the bench | `time` user time of `signoff sim` |
|---|---|---|
| drift bench, tt | 76.1 s | 78.1 s |
| drift bench, ss | 71.0 s | 73.2 s |
| drift bench, ff | 74.0 s | 75.6 s |
| drift_probe deck, tt, each condition | | about 22 s |

The drift bench makes two search runs and nine condition runs, two at a time, so it finishes in
about 50 s. Earlier runs of the same code took 64 to 74 s, which is the machine's load.
## Integral gains of the paths run

The model bench's block runs misread the loop until the runs of this section replaced them (review
M8). The paths run took the trim switches' kicks for integral gain and REF's stepped mean for
VCMR's path, the proportional gain came from XP steps too large for the transconductor, and the
ring's curves through the three presets missed its gain at the loop's VCTRL. The subsections
follow the order in which we found the faults, and each says which runs it rests on. The last
three give the design as it now is.

### Failure
With every wire load at 0.3 fF the model bench read bandwidth_low at 7.11 MHz at ff. Its paths run
read the integral gain at trim 32 lower by 22% at tt and 33% at ff than at 0.15 fF, and at ff code
63 read below code 48, while the integrator bench moved by under 1% (0.007185 and 0.007192 at tt).
The gains at ss also rose about fourfold from code 0 to code 63, against 1.6-fold at tt and ff
(model bench runs of commit 93cd47a at both loads, schematic).

### Cause
The paths run alternated the sign of REF's phase every cycle and changed the trim every second
cycle. Samples that alternate give only the difference of the gain and its memory, g - m. The sum g
+ m, the step of a steady sample, rested on two cycles, the first after the release and the first
after the trim returned from 63 to 32, and every cycle with a positive sample followed a change of
the trim. A change of the trim kicks the next update by up to 0.4 mV against a step of about 0.7 mV
at trim 32, and the kick changes size and sign with the wire loads, so the fit read it as gain and
memory. The difference g - m at trim 32 moved by only 1%, from 0.00913 to 0.00904 at tt, between the
two loads. The integral path itself does not lose gain.

| Kick of the first update after the trim changes, mV | 0 to 16 | 16 to 32 | 32 to 48 | 48 to 63 | 63 to 32 |
|---|---|---|---|---|---|
| tt, 0.15 fF | +0.036 | +0.111 | +0.130 | +0.175 | -0.307 |
| tt, 0.3 fF | -0.042 | +0.087 | +0.080 | -0.167 | +0.068 |
| ff, 0.15 fF | -0.024 | +0.119 | +0.151 | +0.074 | -0.197 |
| ff, 0.3 fF | -0.124 | +0.083 | +0.069 | -0.373 | +0.315 |

The kicks are the residuals of the new fit on the cycles that it leaves out (model bench runs of
this change, schematic). Replacing the transconductor on XP with 2 fF moved them by at most 0.011 mV
at tt (paths deck, scratch copy), so they come from the integrator's own trim switches, which we
have not traced further. The trim changes once a calibration, so the loop never sees them.

Two more faults lay in the same run. At ss the update overshoots, and part of it returns over the
next cycles, a share 0.18 of the last each cycle, so the memory is not one cycle long. Replacing the
ring's control leg on VCTRL with 3 fF did not change it (paths deck at ss, scratch copy). And REF's
phase ramps were centred between PH2 and TRACK's rise, where the old and the new sinusoid do not
cross with the same slope, so REF's mean stepped at every change of phase. VCMR then moved by 2 to 5
mV a cycle at tt and ff, against 0.4 to 1 mV from the circuits' own charge, and through the OTA's
finite gain part of that motion reached the steps. With the new cycles but the old ramps, the steady
step at trim 32 read 0.00696, 0.00696 and 0.00643 at tt, ss and ff and the trim range 3.82, 3.41 and
4.93, against 4.11, 4.03 and 4.13 in the integrator bench (paths deck, scratch copy, schematic).

### The paths run
Each code runs three cycles of a positive sample and three of a negative one, and four cycles at
zero phase follow the last code, 48 cycles in all (38 in the jitter bench, which leaves out the
drifts at the high and low presets). The fit leaves out the first two cycles at each code and fits
a gain and a memory for each code with one decay r for all, where the memory returns over the
following cycles as m, m·r, m·r² and so on. The step of a steady sample is then g + m/(1 - r), the
same quantity as the integrator bench's gi_per_cycle. The model carries one memory of one cycle, so
it takes trim 32's m/(1 - r) as that memory, and each code's gain is its steady step less that
memory.

REF's phase moves in a 200 ps ramp centred where the old and the new sinusoid have the same slope.
That is on REF's falling side, 1.78 to 2.22 ns after the sample for the run's phases of 0 and ±20°,
and there the running integrals of the two waves are equal, so REF's mean holds and VCMR moves only
with the circuits' own charge. The codes still change halfway between PH2's fall and TRACK's rise.
The drifts for the leak and the offset leave out the cycles just after a release or a change of
trim, and the offset is read against the ideal sample A·sin of each cycle, so it holds the hold's
own offset too.

Pytest cases fit a made-up run of the whole plan with chosen gains, memories, decay and kicks and
recover them, check that runs of one sign alone, a level that is not a number and cycles outside
the run fail, and check that REF's running integral holds across every ramp of the plan and moves
when the ramps sit at the codes' change point.

### First runs of the fit
The first runs of the new fit kept the 50 mV steps of XP and the ring curves through the three
presets, as the design then had them. All figures are from the model bench (`signoff sim
signoff/sisal.toml model --corner C`, with `--at cwire=3e-16` for 0.3 fF), model with schematic
parameters. The old figures are those of commit 93cd47a.

| Figure | tt 0.15 | tt 0.3 | ss 0.15 | ss 0.3 | ff 0.15 | ff 0.3 |
|---|---|---|---|---|---|---|
| bw_min_mhz, old | 10.27 | 9.17 | 11.78 | 11.27 | 8.58 | 7.11 |
| bw_min_mhz, new | 7.60 | 7.56 | 10.16 | 10.17 | 5.99 | 5.97 |
| bw_max_mhz, old | 11.04 | 10.13 | 13.52 | 13.17 | 11.49 | 9.28 |
| bw_max_mhz, new | 8.29 | 8.30 | 11.50 | 11.53 | 6.90 | 6.82 |
| peaking_db, old | 1.264 | 0.645 | 0.852 | 0.622 | 1.622 | 0.255 |
| peaking_db, new | 1.184 | 1.204 | 0.692 | 0.666 | 2.474 | 2.434 |
| lock_time_us, old | 7.696 | 7.648 | 7.732 | 7.700 | 7.672 | 7.876 |
| lock_time_us, new | 7.700 | 7.700 | 7.748 | 7.756 | 7.944 | 7.784 |
| trim_numerator_centred, old | 1898 | 2138 | none | none | 2070 | 2678 |
| trim_numerator_centred, new | 2684 | 2712 | 1896 | 1896 | 3605 | 3585 |

| Integral step per cycle | tt 0.15 | tt 0.3 | ss 0.15 | ss 0.3 | ff 0.15 | ff 0.3 |
|---|---|---|---|---|---|---|
| old fit, gi at trim 32 | 0.00969 | 0.00750 | 0.01653 | 0.01517 | 0.00883 | 0.00588 |
| old fit, one-cycle memory | 0.00057 | -0.00153 | -0.00501 | -0.00662 | 0.00028 | -0.00234 |
| new fit, g at trim 32 | 0.00784 | 0.00790 | 0.01651 | 0.01702 | 0.00664 | 0.00661 |
| new fit, m at trim 32 | -0.00101 | -0.00101 | -0.00829 | -0.00850 | 0.00023 | 0.00028 |
| new fit, decay r | 0.138 | 0.146 | 0.178 | 0.196 | 0.000 | 0.031 |
| new fit, steady step at trim 32 | 0.00667 | 0.00671 | 0.00643 | 0.00645 | 0.00687 | 0.00690 |
| new fit, steady steps at trims 0, 16, 48, 63 | 0.00254, 0.00461, 0.00873, 0.01072 | 0.00256, 0.00464, 0.00878, 0.01078 | 0.00255, 0.00453, 0.00828, 0.01016 | 0.00259, 0.00456, 0.00828, 0.01013 | 0.00266, 0.00476, 0.00897, 0.01087 | 0.00268, 0.00480, 0.00898, 0.01090 |
| integrator bench, gi_per_cycle | 0.007185 | 0.007192 | 0.006975 | | 0.007357 | |

The steady step now moves by under 0.7% with the doubled loads at every corner, as the integrator
bench's does, and its trim range is 4.22, 3.98 and 4.09 at tt, ss and ff. It stays 7.2, 7.8 and 6.6%
under the integrator bench at tt, ss and ff, or 5.9, 8.1 and 3.3% per volt of REF, since the held
sample's amplitude is 0.304, 0.299 and 0.311 V. The transconductor and the ring's control leg, which
that bench replaces with 2 and 3 fF, account for none of it (0.00668 at tt with both replaced, paths
deck, scratch copy), and the rest of the difference is not traced.

### VCMR's path and the loop
The centred ramps moved VCMR's path more than the integral gains. Its gain per volt of sample fell
from 0.0150, 0.0082 and 0.0289 a cycle at tt, ss and ff to 0.0024, 0.0015 and 0.0050, with leaks of
0.27, 0.16 and 0.50. With the old ramps and the new cycles it read 0.0129, 0.0072 and 0.0256, so the
old figure followed the order of REF's phases and not the circuit. The bandwidth fell mostly through
this path. Taking into the old parameters the new integral gains alone gives 9.79 to 10.51 MHz and
0.86 dB at tt and 8.14 to 10.91 MHz and 1.24 dB at ff, and the new VCMR path alone gives 8.35 to
9.10 MHz and 1.66 dB at tt and 6.69 to 7.84 MHz and 2.97 dB at ff (model, old trims). No trim
numerator now meets bandwidth_low and peaking at ff while ss stays under 12 MHz. At ff 3200 gives
8.64 MHz and 1.96 dB, where ss reads 14.69 to 15.99 MHz (model, this change's parameters).

The loop bench measures its band through the same code, so its model moves too. On the tenth CI
run's recorded transistor loops at 0.15 fF, the model with the new integral gains alone gives
model_error_pct 6.0, 14.7 and 7.6% at tt, ss and ff against 7.7, 13.1 and 8.0%, and with the new
VCMR path as well 11.4, 14.0 and 18.3% (estimate). On the recorded loops at 0.3 fF the model's tail
after the step falls from 124 to 85 cycles at ff and from 99 to 95 at tt, which is still past the
cap (estimate). The loop bench runs of this change at 0.15 fF gave the following
(`signoff sim signoff/sisal.toml loop --corner C`, schematic, the ff run from a copy of the loop
deck that also saved VCMR).

| Figure, loop bench | tt, old | tt, new | ss, old | ss, new | ff, old | ff, new |
|---|---|---|---|---|---|---|
| model_error_pct | 7.72 | 10.97 | 13.07 | 14.84 | 8.00 | 18.30 |
| model_lock_ps | 0.99 | 1.07 | 0.96 | 1.00 | 0.99 | 0.96 |
| cycles after the step, needed and run | 78, 78 | 90, 88 | 74, 74 | 87, 87 | 79, 79 | 83, 83 |
| lock_ps | 2.51 | 0.05 | 0.15 | 0.10 | 2.35 | 2.29 |
| spur_dbc | -48.3 | -47.3 | -55.0 | -54.9 | -41.5 | -40.9 |
| power_mw | 0.612 | 0.612 | 0.516 | 0.516 | 0.775 | 0.775 |

At tt the model from the loop's state needed 90 cycles after the step against the cap of 88, so
that run printed its figures and failed, and gave the rows lock_tt, lock, model_agreement, spur and
power no figure at tt. The transistor figures move only with the length of the run. After the
step at ff, VCMR moved by 0.0026 per volt of sample a cycle with a leak of 0.21, about 0.012 V per
volt once settled, against 0.010 from the new paths run and 0.054 from the old one, so the
transistor loop bears out the new VCMR path. The loop still falls from 95.7 to 12.7 ps in the first
five cycles after its step, where the new model reads 31.1 ps and the old one 18.8 ps, so the loop
has a fast path that neither model holds, and the old VCMR path had stood in for part of it. The
ring decks hold VCTRL with a source, while in the loop VCTRL is held on its capacitor between
updates, and its mean there moved by up to 1.4 mV from one cycle to the next after the step,
against integral steps under 0.3 mV. The next two subsections trace the path.

The jitter bench measures its band through the same code with the lean paths run. With the
corrected run it reads
rj_ps 3.54, 3.50 and 4.01 ps at tt, ss and ff against 3.25, 3.30 and 3.52 ps (`signoff sim
signoff/sisal.toml jitter --corner C`, schematic), so jitter holds its 5 ps at every corner and the
stretch row jitter_stretch, 4 ps, is missed at ff.

### The proportional gain read from 50 mV steps
The loop's fast path was looked for first in VCTRL's float between updates, since VCTRL sits on the
20 fF hold and the gate of the ring's control leg, whose drain is the virtual ground where the
transconductor's current lands. Scratch decks of the ring, transconductor, bias, buffer and
prescaler in band 24 at trim 32 stepped XP at the proportional update and read the ring between
updates (tt, schematic).

| Scratch deck, tt, band 24 | XP step | Gain per volt of XP |
|---|---|---|
| VCTRL from a source at 0.326 V, the middle preset | ±50 mV | 1.436 GHz/V |
| VCTRL from a source at 0.326 V | ±20 mV | 1.626 GHz/V |
| VCTRL from a source at 0.302 V, the loop's level | ±50 mV | 1.559 GHz/V |
| VCTRL from a source at 0.302 V | ±20 mV | 1.783 GHz/V |
| VCTRL held at 0.302 V, refreshed in PH2 | ±20 mV | 1.791 GHz/V |

The held deck agrees with the source within 0.5%, and a 20 mV step of XP moved the held VCTRL by
under 0.2 mV, so the float is ruled out (1.433 and 1.431 GHz/V at ff). The cause is the model
bench's own step. It read the gain from XP 50 mV either side of VCMR at the middle preset, while the
weak-inversion pair bends within 50 mV and the ring's virtual ground moves further at a lower VCTRL.
The loop works near the fourth line, 24% above the bench's reading at tt (1.424 GHz/V in the tenth
CI run). Stepping XP by 20 mV and reading the step at the low and high presets as well, with the
model taking the gain's share by VCTRL, gave 1.679, 1.822 and 1.374 GHz/V at the middle preset at
tt, ss and ff against 1.424, 1.677 and 1.105, with shares of 1.19 to 1.27 at the low preset and 0.61
to 0.73 at the high one (model bench, schematic).

With the corrected paths run and these steps the model bench read 8.07 to 9.90 MHz and 1.09 dB at
tt, 9.93 to 12.32 MHz and 0.66 dB at ss and 6.37 to 8.02 MHz and 1.66 dB at ff (RTL numerator
2075, model with schematic parameters, 222 to 233 s of CPU). The loop bench at tt read
model_error_pct 5.72% against 7.72% with the design's run, in 86 cycles after the step, and met
every row it judges there (`signoff sim signoff/sisal.toml loop --corner tt`, schematic, 1684 s of
CPU on a busy machine). On the tenth CI run's recorded loops the model would read 14.2 and 9.7% at
ss and ff, and its tail would need 88 and 90 cycles after the step against the 88 left (estimate).
At ff the transistor loop is still at 12.7 ps five cycles after the step where the model reads
22.0 ps, so a path that lags the sample by a few cycles is still missing. A deck of the sampler,
integrator and transconductor driving the ring, which would show it, stopped on a vanishing time
step in its first 2.3 ns in seven tries (ff, scratch).

A 20 mV step moves the ring by only about 1%, 64 MHz at 6 GHz, while one pair of periods reads a
settled point within about ±1 MHz. Two runs of the same band 24 at tt, read from the last pair of
each window, gave 1.591 and 1.671 GHz/V (model and loop bench, schematic). Each XP point now counts
twice as long as a curve point and reads the mean frequency over its last six periods, and the
same two runs read 1.645 and 1.649 GHz/V. The curve points keep their last pair, carried on by
Aitken's extrapolation where the ring is still settling.

### The corrected measurements together
These runs were made with the integrator's local phases, a circuit change that is not in the
design (review M3), and they are kept as the record of that combination.
With the corrected paths run, the 20 mV steps and the integrator's local phases together, the model
bench reads as below (`signoff sim signoff/sisal.toml model --corner C`, model with schematic
parameters, 296 to 308 s of CPU, beside a whole CI run). The other numerators are the same runs'
parameters with the trims that each numerator gives (model, estimate of what the logic would pick).

| TRIM_NUMERATOR | tt, MHz and dB | ss | ff |
|---|---|---|---|
| 2075 (RTL), bench | 8.06 to 9.91, 1.07 | 10.01 to 12.37, 0.62 | 6.24 to 7.84, 1.68 |
| 2400 | 9.22 to 11.41, 0.98 | 11.24 to 13.98, 0.59 | 7.00 to 8.90, 1.52 |
| 2700 | 10.17 to 12.58, 0.95 | 12.23 to 15.31, 0.58 | 7.79 to 9.78, 1.41 |
| 2900 | 10.86 to 13.32, 0.92 | 12.93 to 16.25, 0.57 | 8.28 to 10.47, 1.34 |

The centring numerators are 2328, 1827 and 3119 at tt, ss and ff. Over the corners the bandwidth
after trim spans about 2:1 against the row's 1.5:1, so no numerator meets both bandwidth rows. ff
reaches 8 MHz from about 2850, where tt reads up to 13.1 MHz and ss up to 16.1 MHz. The design's
own figures (8.58 to 13.52 MHz over the corners) rest on two errors of its block runs that partly
cancel, VCMR's path inflated by REF's stepped mean and the proportional gain read 18 to 24% low,
so bandwidth_low and peaking are met there only through them.

The loop bench on the same combination (`signoff sim signoff/sisal.toml loop --corner C`,
schematic; its trim is 32 at every corner, so the numerator does not enter) agrees with its model
far better than the design's does, and stops at its cap at ff.

| Figure, loop bench | tt | ss | ff |
|---|---|---|---|
| model_error_pct, design (twelfth CI run) | 7.72 | 13.07 | 8.00 |
| model_error_pct, corrected runs | 2.29 | 9.13 | 12.64, at the cap |
| cycles after the step, the model's count | 88 | 78 | 95, run 88 |
| lock_ps | 0.02 | 0.57 | 0.63, at the cap |
| spur_dbc | -52.5 | -57.2 | |
| power_mw | 0.612 | 0.516 | |
| CPU of the bench, s | 1201 | 1086 | 1253 |

The offset bench on the same combination read 4.37 ps at ss (seed 9, -1.49 ps without mismatch,
1.71 ps rms). These runs shared the machine with up to four others.

### The ring's gain at the loop's VCTRL
The path that the loop still had at ff, beyond the corrected model, is the ring's own gain at the
loop's VCTRL. A scratch copy of the tenth CI run's ff loop deck, stepped and not stepped and saving
XP, the hold, VCMR, XI, VCTRL, OUT and the virtual ground, followed the recorded phase errors within
0.02 ps before the step and 1.7 ps in the six cycles after. Cycle by cycle XP's held value fits
0.340 of the hold plus 0.103 of its last value, close to the paths run's 0.355 and 0.084, so the
proportional hold is not the cause. The ring's frequency fits 1.448 GHz/V of XP, as the model has,
but 4.81 GHz/V of VCTRL against the model's 3.07. The model bench reads each band's curve at the
three presets only, and a scratch ring deck in band 17 at ff reads 0.43 GHz/V at the low preset,
4.69 near the middle one and 1.50 at the high one, so the curve through the presets is 28 to 33%
low between 0.31 and 0.36 V. The integral and VCMR paths act through that gain and lag the sample,
which is why the loop settled faster than the model.

Reading each curve at seven levels of VCTRL, the presets and two between each pair, put at the end
of each band's run since levels among the other points moved the XP gain by 8% through the ring's
settling, brought the model's own step response within 2.1 ps of the loop's over ten cycles, against
5.6 ps before (ff, scratch). On top of the corrected runs and the integrator's local phases the
model bench then read 8.23 to 9.93 MHz and 1.37 dB at tt, 10.44 to 12.73 MHz and 0.68 dB at ss and
7.08 to 8.53 MHz and 2.22 dB at ff (RTL numerator 2075, model with schematic parameters, 310 to 334 s
of CPU), so peaking misses at ff as well, since the integral path that Cint damps is about 1.5
times stronger than the damping was sized for. The centring numerators are 2278, 1701 and 2764. The
loop bench read lock_ps 0.45 and 1.68 ps and model_error_pct 3.05 and 13.6% at ss and ff, 75 cycles
after the step at both, within the cap (1053 and 1302 s of CPU). At ff most of the 13.6% is the
model's lock point, where the offset deck reads +13.5 ps with the integrator's local phases while
the loop ends near -2 ps, and at tt the same kind of gap (+6.0 against -2.4 ps) sets the largest
difference. VCTRL's mean also moves by 0.40 mV rms from cycle to cycle at ff through OUT in PH2,
with or without the step, which the model's start from one period's frequency takes in and whose
source is not traced.

In the design the model bench reads the seven levels in every third band that the search may keep,
with both ends and the band nearest the target of N = 24 always, and the XP gain in every other of
those. The shape and the gain of the bands between are interpolated over the band code, since
both change by under 1% from one band to the next. The loop and jitter benches read their own band
alone. The XP steps come first in each band's run and the curve after them, and the reference
band's XP is stepped at all three presets for the gain's share by VCTRL. The model takes that
share linearly between the presets and holds it beyond them.

| Figure, model bench | tt | ss | ff |
|---|---|---|---|
| Reference band | 24 | 31 | 17 |
| XP gain at the middle preset, GHz/V | 1.645 | 1.813 | 1.359 |
| Its share at the low and the high preset | 1.23, 0.67 | 1.21, 0.74 | 1.30, 0.61 |
| Local gain over the chord between the presets, the six steps from low to high | 0.59, 1.08, 1.35, 1.27, 0.97, 0.75 | 0.76, 1.08, 1.21, 1.16, 0.99, 0.81 | 0.49, 1.14, 1.51, 1.31, 0.92, 0.64 |

The local gain reads the same shape in every band and at every corner, low in subthreshold at the
low preset, highest a third of the way up and falling as the stages limit at the high preset. The
figures are from `signoff sim signoff/sisal.toml model --corner C` (schematic).

### The design on these runs
The model, loop and jitter benches run on the paths run, the 20 mV steps and the seven-level curves
above, and the loop bench's lock point comes from the offset deck with the counter's gate copies
(The model's lock point in the loop bench). The loop and jitter benches measure the trim's middle
codes, 16, 32 and 48, since the loop runs at TRIM 32 and the jitter bench's trims lie between them.
No circuit, Cint or trim numerator changed. Every figure below is from `signoff sim
signoff/sisal.toml BENCH --corner C` on the schematic, model with schematic parameters. The old
figures are those of the same benches at commit c67992e, run beside the new ones, and they equal
the README's figures of the tenth whole CI run to the last digit.

| Row | Limit | tt, old and new | ss, old and new | ff, old and new | Bench |
|---|---|---|---|---|---|
| bandwidth_low, MHz | at least 8 | 10.27, 8.75 | 11.78, 10.34 | 8.58, 7.52 (unmet) | model |
| bandwidth_high, MHz | at most 12 | 11.04, 10.23 | 13.52, 12.76 (unmet) | 11.49, 9.00 | model |
| peaking, dB | at most 2 | 1.26, 1.29 | 0.85, 0.71 | 1.62, 1.96 | model |
| cold_start, µs | at most 10 | 7.70, 7.70 | 7.73, 7.65 | 7.67, 7.69 | model |
| lock_tt and lock, ps | at most 5 | 2.51, 2.51 | 0.15, 0.72 | 2.35, 2.59 | loop |
| model_agreement, % of the step | at most 20 | 7.72, 3.65 | 13.07, 1.20 | 8.00, 8.06 | loop |
| model_error_vctrl_pct, % of the step | none | 58.4, 4.85 | 23.5, 1.69 | 37.1, 8.78 | loop |
| spur, dBc | at most -35 at ss | -48.3, -48.3 | -55.0, -55.4 | -41.5, -42.1 | loop |
| power, mW | at most 12 at tt | 0.612, 0.612 | 0.516, 0.516 | 0.775, 0.775 | loop |
| jitter, ps | at most 5 | 3.25, 4.02 | 3.30, 3.62 | 3.52, 5.08 (unmet) | jitter |
| static_phase_error, ps | at most 10 at ss | | 6.27, 8.39 | | offset |

bandwidth_low at ff and jitter at ff met only on the old runs, so they were never met, and they
now stand in `signoff/pending` with both figures and review M8. bandwidth_high at ss comes closer
but stays unmet. Over the corners the bandwidth after trim spans 7.52 to 12.76 MHz, 1.70:1
against the rows' 1.5:1, which is the spread that the trim cannot see (review S3). The centring
numerators are 2219, 1743 and 2695 at tt, ss and ff (model bench). Peaking at ff reads 1.96 dB and
rose by a third of a dB, since the integral path acts through the ring's local gain, which at the
loop's VCTRL is about 1.5 times the chord at ff. The jitter at ff rose for the same reason: the
VCTRL hold's kT/C reaches the output through that gain and is 4.3 ps of the total there.

The model now follows the transistor loop. model_error_vctrl_pct, the model started from the
loop's measured VCTRL rather than from the frequency of its last period, fell from 58, 24 and 37%
to 4.9, 1.7 and 8.8%, so the ring's curve in the model is the ring's. In the first ten cycles after
the step the model stays within 2.2, 0.5 and 2.7 ps of the loop. The largest difference at tt and
ff comes at the end of the run, where the model settles at its lock point, -0.4 and +1.7 ps over
the last 16 cycles, against the loop's -2.7 and -6.2 ps. At ss the two agree within 1.4 ps. At tt
that gap is within the 4 ps grid on which the loop holds its lock point, and at ff it is the part
of PH2's edge that the offset deck's gate copies miss (The model's lock point in the loop bench).

The static phase error at ss reads 8.39 ps at seed 9, with -6.12 ps and 1.47 ps rms of it without
mismatch, against 6.27 ps at seed 10 with +3.12 ps before. The offset deck's slower phases moved
its part without mismatch, and the row is still met with 1.6 ps to spare.

### Runs on the way
These runs came before the design's settings and are not in it. Each is `signoff sim
signoff/sisal.toml BENCH --corner C` on the schematic (model with schematic parameters, jitter an
estimate), with the offset deck's inverter-driven phases unless named.

| Run | tt | ss | ff |
|---|---|---|---|
| Model bench, curves in every other band, XP read from the last pair: bandwidth, MHz, and peaking, dB | 9.03 to 10.33, 1.21 | 10.40 to 12.61, 0.71 | 7.39 to 8.89, 2.04 |
| The same, XP counted three times as long and read over its last eight periods, curves in every third band | 8.72 to 9.99, 1.30 | 10.42 to 12.78, 0.71 | 7.37 to 8.87, 2.04 |
| Loop bench with XP from the last pair and the settling check not running: model_error_pct, model_error_vctrl_pct | 7.55, 7.53 | 9.18, 10.21 | 9.80, 9.79 |
| Loop bench with the gate copies and the settling check, all five codes: model_error_pct, model_error_vctrl_pct | 3.67, 4.32 | 1.20, 1.99 | 8.06, 8.28 |
| Jitter bench with all five codes, rj_ps | 4.02 | 3.61 | 5.11 |

Peaking at ff reads 2.04 dB in both model rows and 1.96 dB in the design, whose XP points count
twice as long and read six periods. So the figure lies within the XP reading's scatter of its row,
and the design's passes by 0.04 dB. Three times as long cost about 25 s a corner more than twice,
which the CPU limit of these changes did not leave.
The loop bench's second row against the design's (3.65, 1.20 and 8.06%, 4.85, 1.69 and 8.78%) and
the jitter's last row against the design's (4.02, 3.62 and 5.08 ps) show what measuring the middle
codes alone changed in those benches, which run at TRIM 32 and at the logic's trims 17 to 31.

### CPU time
Each figure is the user and system time of one `signoff sim` command by `/usr/bin/time`, with the
same bench of commit c67992e and of this design run side by side on the machine: the three model
benches of each, then the three loop benches of each followed by the three jitter benches of each,
and the two offset benches beside an earlier pair of loop runs.

| Bench | c67992e, s (tt, ss, ff) | This design, s (tt, ss, ff) | Difference, s |
|---|---|---|---|
| model | 136, 147, 147 | 200, 218, 216 | +204 |
| loop | 685, 660, 714 | 690, 600, 734 | -35 |
| jitter | 83, 80, 85 | 106, 103, 111 | +72 |
| offset, ss alone | 373 | 646 | +272 |
| All together | | | +513, 8.6 min |

In the model bench the paths run grew from 34 to 35 s to 59 to 65 s with its 21 more cycles, and
the ring curves from 34 to 42 s to 77 to 89 s with seven levels a band and the longer XP points,
although the curves now come from every third band (the benches' own block logs of the same
runs). The loop bench gives back more than its own block runs
cost, because at ss the settled loop needs 53 cycles after the step where the old one needed 74.
The offset deck's gate copies and their longer fine time steps nearly double each seed's run; with
the fine window cut from 80 to 60 ps after each gate input the deck read -17.2 ps at ss where 80,
100 and 130 ps read -6.04, -5.92 and -5.95 ps, so the window stays at 80 ps (scratch runs of the
deck without mismatch, 29 to 48 s each).

## Wire loads, crossings and the swallow-order fault

### Doubled wire loads
Nothing analog is drawn, so every bench that holds a row was run again with every wire load at
0.3 fF (`make margins`, one `signoff sim` run a bench and corner), and the generated page
"Wire-load margins" sets each row against the whole CI run of commit e239478 at 0.15 fF. Four rows
miss with the doubled loads.

| Row | Corner | 0.15 fF | 0.3 fF | Limit | Run at 0.3 fF |
|---|---|---|---|---|---|
| lock | ff | 4.31 ps | 7.96 ps | at most 5 ps | loop bench, ff, schematic |
| bandwidth_low | ff | 8.57 MHz | 7.11 MHz | at least 8 MHz | model bench, ff, model with schematic parameters |
| bandwidth_high | ss | 13.51 MHz | 13.15 MHz | at most 12 MHz | model bench, ss, model with schematic parameters |
| static_phase_error | ss | 6.30 ps | 12.38 ps | at most 10 ps | offset bench, ss, schematic |

The ring hardly moves. Its highest frequency at ss falls from 6.255 to 6.216 GHz, which keeps
range_high, the row with the least margin of the ring, 3.6% above its limit (ring margin run, ss,
schematic). The divider counts right at every corner and at ff at 125 °C and 0.665 V, while its
power rises from 0.0137 to 0.0190 mW and its TRACK delay from 52.1 to 63.6 ps at tt (divider margin
run, schematic).

The model bench's paths run reads the integral step at trim 32 lower by 22% at tt, 8% at ss and 33%
at ff with the doubled loads (its parameter files, against those of the CI run). That lowers the
bandwidth and the peaking at every corner, and takes the least bandwidth at ff under 8 MHz. The
integrator bench, though, moves by under 1% (integral_gain 0.007185 and 0.007192 at tt, schematic),
so the two benches disagree on how the integral path follows its wire loads, and the cause has not
been traced. The transistor loop at ff spans 7.96 ps over its last 16 cycles against 4.31 ps, and
model_agreement at ss rises from 11.7 to 19.1% against its 20%. The offset bench's systematic part
grows from 3.16 to 9.29 ps (offset bench, ss, schematic), so the sampler's and integrator's charge
balance depends on the wire loads, and the layout will set it. These rows stand under the key
wire_loads in the pending list.

### Doubled wire loads against the tenth CI run
`python3 -m sisal.margins run --jobs 6` was run against the tenth CI run's report (commit 93cd47a,
schematic and model with schematic parameters). The loop bench at 0.3 fF stopped at its cap at tt
and ff: the model from the loop's state needed 99 and 124 cycles after the step to move by under
1 ps over 16, against the 88 that the cap left after eight cycles of settling, so the bench printed
its figures (lock_ps 0.12 and 4.99 ps, model_error_pct 7.5 and 10.7%) and failed. At ss it ran 86
cycles and read lock_ps 0.12 ps and model_agreement 21.9%, past its row. The model bench read
bandwidth_low 7.11 MHz at ff and bandwidth_high 13.17 MHz at ss, and the offset bench 12.39 ps at
ss. The doubled loads lengthen the model's tail after the step (99 and 124 cycles against 78 and 79
at 0.15 fF), so the rule asks for more cycles than the cap allows. The paths run's integral gains
move with the wire loads only because its fit reads the trim switches' kicks as gain (Integral
gains of the paths run), and a corrected fit, not in the design, moves under 3% at 0.3 fF.

The page's generator then stopped with a Python error instead of its own report, because a row of
one point (lock_tt) whose figure at 0.3 fF was missing left its list of old figures empty. It now
gathers the old figures first and refuses the page with the missing figures named, and a pytest
case covers a row of one point. The runs took 25.3, 25.5 and 25.8 CPU-minutes for the loop at tt,
ss and ff, 4.7 to 5.2 for the model bench, 11.9 for the offset bench, 3.9 to 4.8 for the ring
bench, 19.0 for the divider bench and about 1 for each integrator run.

### Band search of the loop bench at ss
The first loop run at ss with doubled loads stopped on its own error check (loop margin run, ss,
schematic, first run). The band search runs each trial band for 3 ns and counts from the fourth to
the twelfth rising edge, which needs about 3.9 GHz. Band 16, the first trial, ran at 3.52 GHz and
its measure failed. The deck then went on as if the band were slow, which it was, but the failed
measure voided the run. Each band run now lasts 4 ns, which counts down to about 2.9 GHz. The runs
are made from uic, so the first 3 ns are the same run as before and every band that fitted in 3 ns
reads the same. The second run at ss read every other band to the last printed digit of the first.
The loop bench at tt with doubled loads gave the same lock_ps, spur_dbc, power_mw and
model_error_pct to every printed digit with 4 ns band runs as with 3 ns ones (loop bench, tt,
schematic, two runs).

### Crossings
Each block's shortest bench was run once at ss at -40 °C and 0.665 V, at ff at 125 °C and
0.665 V, and with the passives against the transistors (`make crossings`, generated page
"Crossings"). Every row met at every crossing where it was measured.

The integrator bench stopped at ss at -40 °C because the DC operating point failed, with singular
matrices at the internal nodes of the dummy switches, and the integrator swing bench stopped the
same way at ff, at its own corner as well as with the passives at 1.2. Started from uic, the
integrator at ss at -40 °C gives an integral step of 0.007025, and at tt, ss and ff 0.007176,
0.006980 and 0.007353 against 0.007185, 0.006975 and 0.007357 from the operating point (integrator
bench with uic, scratch copy, schematic). The swing bench at ff then gives 0.100 to 0.581 V. The
integrator benches now start from uic, and the crossing runs of both benches were made again with
that start.

The model bench was run once at ss at -40 °C, since the integrator bench had failed there. It gives
10.52 to 12.60 MHz and 1.18 dB (model bench, ss at -40 °C and 0.665 V, model with schematic
parameters), so bandwidth_high misses there as it does at ss, by less. The ring bench feeds the
proportional path from an ideal 10 µA and reads 2.14 GHz/V at ss at -40 °C against 1.51 at ss (ring
bench, schematic),
while the bias block gives 6.6 µA there against 10.3 µA at ss and 15.7 µA at ff at 125 °C (bias
bench, schematic). The model bench, which takes the bias from the block, is the figure to read.

The passives crossing reaches only the decks that name rscale or cscale. The bias, reference buffer
and sampler decks name neither, so signoff refuses both parameters there, although their blocks
hold R and C, and those runs were not made. The ring and divider decks name only cscale, on their
50 fF output loads, which changed no figure. The buffer and the OTA hold no R or C.

REFCLK leads REF by 276.7 ps at ff and by 227.9 ps at ff at 125 °C, against 17.7 ps at ss and a lag
of 0.8 ps at ss at -40 °C (refbuf bench, schematic). No row holds it, since the sampler takes its
instant from REF itself, but the logic's reference edge moves by that much over the corners.

### Prescaler with its swallow pull-down in the old order
The fault tests/faults/prescaler_swallow_order.patch puts the two series devices of the swallow
pull-down back in the order they had before the fix of review finding L6. On a patched copy,
`signoff sim signoff/sisal.toml divider --corner ff --at temp=125 --at vdd=0.665` counted 40 errors,
10 in each of the four cases at 3 GHz and none at 6 GHz or above (divider bench, schematic), so
divider_hot_low_supply fails. Its [[fault]] entry names that row, whose only point is ff at 125 °C
and 0.665 V, so the fault costs one divider run, 295 s of CPU here.

### CPU time
Each time is the user and system time of one `signoff sim` command and the processes it waited
for, with up to three commands at once beside other runs on the machine.

| Run | Conditions | CPU time, min |
|---|---|---|
| loop bench, margin runs | tt, ss, ff at 0.3 fF | 18.6, 21.3, 21.9 |
| loop bench, first margin run at ss, 3 ns band runs | ss at 0.3 fF | 18.3, stopped |
| loop bench with 4 ns band runs, check | tt at 0.3 fF | 24.5 |
| model bench, margin runs | tt, ss, ff at 0.3 fF | 5.1, 4.7, 4.2 |
| model bench | ss, -40 °C, 0.665 V | 5.2 |
| offset bench, margin run | ss at 0.3 fF | 13.3 |
| divider bench, margin run of all four points | tt, ss, ff, ff at 125 °C and 0.665 V, 0.3 fF | 21.0 |
| ring bench, margin runs | tt, ss, ff at 0.3 fF | 4.5, 5.9, 5.4 |
| integrator bench, margin runs | tt, ss, ff at 0.3 fF | 1.0, 1.1, 1.4 |
| ring bench, crossings | four crossings | 4.4 to 4.9 each |
| divider bench, crossings | four crossings | 3.9 to 5.4 each |
| integrator bench, crossings from uic | four crossings | 1.3 to 1.5 each |
| integrator bench, crossings from the operating point | four crossings | 0.4 (stopped) to 1.1 |
| integrator bench from uic, scratch copy | ss at -40 °C, tt, ss, ff | 1.3, 1.0, 1.0, 1.4 |
| integrator swing bench, crossings and corners from uic | six runs | 3.6 to 3.8 each |
| integrator swing bench, from the operating point | six runs | 2.7 to 3.4, and 0.1 for the two that stopped |
| integrator swing bench from uic, scratch copy | ff | 3.2 |
| bias, sampler benches, crossings and corners | four runs each | 0.4 to 0.8 each |
| reference buffer, output buffer and OTA benches, crossings and corners | four runs each | under 0.1 each |
| passives runs that signoff refused | six | under 0.1 each |
| divider bench on the patched copy | ff at 125 °C and 0.665 V | 4.9 |

These runs took about 276 CPU-minutes together. The margin runs that the wire-load page uses took
129 of them and the crossing runs that the crossings page uses 70.

### Passives against transistors where signoff refuses them
signoff sim refuses `--at rscale` and `--at cscale` on the bias, refbuf and sampler benches, since
their decks do not name the parameters, although the blocks that they instantiate hold every R and
C. `python3 -m sisal.passives` stands in. It runs each of those benches at ss and ff through
signoff, then runs the same deck again in plain ngspice with rscale and cscale at 0.8 at ss and at
1.2 at ff, the passives against the transistors. Every figure below is from the schematic
(`python3 -m sisal.passives --out /work/runs/passives`, one run of each).

| Figure | ss | ss, passives 0.8 | ff | ff, passives 1.2 |
|---|---|---|---|---|
| Bias current to the OTA and prop, µA | 10.32 | 14.91 | 10.31 | 6.12 |
| Preset tap VPM, V | 0.307 | 0.304 | 0.342 | 0.343 |
| REFCLK against REF's crossing, ps | -17.7 | -177.1 | -276.7 | -87.7 |
| Sampler pedestal on the hold, mV | 0.13 | 2.30 | 1.08 | -1.74 |
| Sampler's share of the phase error at the hold, ps | -0.27 | -4.88 | -2.28 | 3.69 |

The bias current follows its resistor, so the proportional and OTA currents move by -41% to +45%
across this crossing, which is review case S3's spread made larger. The sampler's pedestal moves
by 2 to 3 mV, since the switch charge is fixed while the hold shrinks or grows. The offset bench
at ss with both scales at 0.8 (`signoff sim signoff/sisal.toml offset --corner ss --at rscale=0.8
--at cscale=0.8`, schematic, 583 s of CPU for 17 runs) read spe_ps = 12.24 ps from seed 12, with
-6.77 ps without mismatch and 2.99 ps rms, against 6.30, +3.16 and 2.03 ps at ss itself. The
static phase error row therefore misses at this crossing, and the case stands under the key
crossings in `signoff/pending`. The stand-in's runs took under a minute of CPU each.


## Static phase error with the passives 20% low

### Failure
At ss with rscale and cscale at 0.8 the offset bench read spe_ps = 12.24 ps (seed 12) against the
row's 10 ps, with -6.77 ps without mismatch, where the ss corner reads +3.16 ps without mismatch.
The case is not mended. Every change below that held the loop's gains left it over 10 ps, and the
one that met it moved the loop at ff.

### Where the shift comes from
Design runs of the offset bench without mismatch (`python3 -m sisal.offset --seeds 0` with the
corner's header on scratch copies of `spice/`, 46 to 56 s of CPU each) moved one group of passives
at a time, the rest at ss's 1.2.

| Passives at 0.8 | Without mismatch, ps |
|---|---|
| None (ss corner) | +3.16 |
| Resistors alone | +2.34 |
| Capacitors alone | -4.74 |
| Integrator's capacitors alone | +1.81 |
| Every capacitor but the integrator's | -2.78 |
| Every R and C, VCMR's filter held at the ss values | -4.01 |
| Every R and C | -6.77 |

The sampler bench at ss reads the sampler's own part. Its charge at XI and its sampling instant
add to +3.13 ps at cscale 1.2 and -2.45 ps at 0.8, so the sampler gives -5.6 ps of the 9.9 ps
shift, VCMR's filter about -2.8 ps and the integrator's capacitors -1.4 ps.

The sampler's charge does not go as 1/C. A sweep of cscale at ss (`signoff sim signoff/sisal.toml
sampler --corner ss --at cscale=0.6,0.8,1.0,1.2,1.6,2.0,2.4`, 283 s of CPU for seven runs) gives:

| cscale | 0.6 | 0.8 | 1.0 | 1.2 | 1.6 | 2.0 | 2.4 |
|---|---|---|---|---|---|---|---|
| Charge on the hold, mV | 4.94 | 2.28 | 0.90 | 0.13 | -0.60 | -0.87 | -0.97 |
| Held value ahead of the mark, ps | 1.17 | 1.70 | 2.26 | 3.06 | 6.20 | 8.54 | 10.13 |
| Sampler's share at XI, ps | -9.41 | -3.87 | -1.11 | +0.40 | +1.77 | +2.24 | +2.37 |

Without the dummy Ndn the hold keeps -5.63 and -5.34 mV at cscale 0.8 and 1.2, nearly the same,
while the dummy's charge and each added PMOS fin go as 1/C. The NMOS opens while the PMOS still
conducts, and the share of its charge that leaks back to REF in that gap grows as the hold
shrinks. Nine sizings of the PMOS (4 to 24 fins) and the dummy (0 to 6 fins) in the sampler bench
at ss lie on one line: the shift between cscale 0.8 and 1.2 moves by about 0.44 ps for every
picosecond that the error at 1.2 moves, so no sizing nulls both ends.

### Attempts
A 20 fF hold, with the bench's XI load raised to keep the hold's share, put the held value 10.15 ps
ahead of the mark at ss and 6.24 ps at cscale 0.8, and the sampler's share still moved by 4.5 ps
between them (sampler bench, scratch copy). The tracking lag grows with the hold as fast as the
charge per farad falls, and switches scaled with the hold leave both as they were.

A wider TRACKB inverter shortens the gap between the two openings and moves the whole error up.
It centres the two ends but hardly narrows the shift (offset bench, schematic):

| TRACKB inverter | ss, without mismatch | Passives at 0.8, without mismatch | Worst of 16 seeds, ss and at 0.8 |
|---|---|---|---|
| 6 and 4 fins (design) | +3.16 ps | -6.77 ps | 6.30 and 12.24 ps |
| 12 and 8 fins | +4.19 ps | -5.32 ps | |
| 24 and 16 fins | +5.17 ps | -4.62 ps | 8.11 (seed 10) and 10.59 ps (seed 15) |

VCMR's capacitors at 24 pF each, with the 12 and 8 fin inverter, met the case: 7.66 ps at ss (seed
10, +4.68 ps without mismatch) and 8.19 ps with the passives at 0.8 (seed 15, -2.92 ps), in `signoff
sim signoff/sisal.toml offset --corner ss`, with and without `--at rscale=0.8 --at cscale=0.8`. The
integrator bench's integral step and XP share moved by under 0.6% at tt, ss and ff, and the loop
bench at tt gave lock_ps 1.86 ps, model_error_pct 7.37%, spur_dbc -53.9 dBc and 0.612 mW. The model
bench at ff, though, read 8.02 to 10.05 MHz and 2.20 dB, against 8.57 to 11.48 MHz and 1.63 dB for
the design (model bench, ff, model with schematic parameters), so peaking failed there, and at ss it
read 10.77 to 12.63 MHz and 0.91 dB against 11.77 to 13.51 MHz and 0.85 dB. The paths run explains
it. VCMR follows the integrator's reset charge, and the OTA's output follows VCMR, so VCMR's motion
is part of the loop's gain. At ff the fitted VCMR gain fell from 0.0289 to 0.0093 a cycle and its
leak from 0.53 to 0.23, and the model's centring numerator rose from 2070 to 2490. With 36 pF on the
first pole alone it read 7.99 to 9.96 MHz and 2.10 dB. The 12 and 8 fin inverter alone read 8.68 to
11.61 MHz and 1.59 dB, so the inverter is not the cause. A third pole split from the first resistor
(500 Ω, 4 pF, 500 Ω) gave +3.45 and -5.31 ps without mismatch, no better than the inverter alone, so
REF's ripple through the filter is not what moves the error. The capacitance on VCMR's node is.

The design keeps the 12 pF filter and the 6 and 4 fin inverter. Closing the case needs VCMR's
motion out of the loop's gain, with the trim numerator set again for the loop that is left, or a
sampler whose charge does not depend on the hold's size.

### The design as it stands
The offset bench now runs at the two slow crossings of `make crossings` (generated page
"Crossings"), with the bench loads that follow the corner. With the passives at 0.8 it reads
12.20 ps (seed 12, -6.72 ps without mismatch, 2.99 ps rms), and at ss itself 6.27 ps (seed 10,
+3.12 ps, 2.03 ps rms; `signoff sim signoff/sisal.toml offset --corner ss`). At ss, -40 °C and
0.665 V, a crossing at which the bench had not been run before, it reads 18.27 ps (seed 10,
+14.57 ps without mismatch, 2.70 ps rms), so the row misses there as well. The integrator bench's
own reading of the input offset at that crossing is +12.3 ps, which points at the integral path,
where the next section traces it. Both cases stand under the key crossings in `signoff/pending`.

The crossing runs of the ring, divider, bias, reference buffer, output buffer and OTA benches were
made on commit 24a299c, which held the 24 pF filter, and the others on 8c0eedd. None of those six
benches instances the sampler, and their decks and cells are the same in both commits.

### Attempt: local non-overlapping phases in the integrator (not in the design)
At ss at -40 °C and 0.665 V the offset bench read +14.57 ps without mismatch against +3.12 ps at
ss itself. The design runs below are `python3 -m sisal.offset --seeds 0` on scratch copies of
`spice/` with the corner's header, the crossing's temperature and supply, and the stated passives
and wire loads. They took 28 to 50 s of CPU each and reproduce the sign-off figures (+14.57, +3.12
and -6.72 ps at ss at -40 °C, ss and ss with the passives at 0.8, and +9.28 ps at 0.3 fF).

#### Where the shift comes from
The sampler bench gives the sampler's part (`signoff sim signoff/sisal.toml sampler --corner ss`,
with and without `--at temp=-40 --at vdd=0.665`, schematic, 25 s of CPU each).

| Figure, sampler bench | ss | ss at -40 °C |
|---|---|---|
| Charge on the hold after TRACK falls | 0.13 mV | -1.17 mV |
| Charge at XI after the transfer | -0.07 mV | -0.52 mV |
| Share of the charge at XI | +0.40 ps | +2.92 ps |
| Share of the sampling instant | +3.06 ps | +2.74 ps |
| Share of VCMR against REF's mean | -0.33 ps | -0.33 ps |
| Sampler in all | +3.13 ps | +5.32 ps |

The sampler therefore gives +2.2 ps of the +11.45 ps shift, all of it from the tracking switches'
charge, and VCMR's filter gives nothing. The OTA's own offset is not the cause either. Its input
sits 0.06 and 0.12 mV from VCMR in PH1 at ss and at -40 °C (offset deck's waveforms), under
0.5 ps, and although its gain at mid-window rises from 46 to 115 at -40 °C (OTA bench, schematic),
its cross-coupled loads at 3 and 2 fins in place of 4 left the error at +14.70 and +14.40 ps.

The integral path was split by the charge that reaches Cint in one cycle, read from the offset
deck's waveforms in the first phase of the run, with the summing node's nets saved.
During PH2, Cin, Coff and Cint hold a fixed charge on TOP and LEFT except for what the switches add.

| Charge, one cycle at the first phase | ss | ss at -40 °C |
|---|---|---|
| Sample on Cin before PH2 | 39.3 aC | 43.9 aC |
| Added by the switches at PH2's rise | 52.1 aC | 71.5 aC |
| Change of Cint at PH2's fall | -66.5 aC | -59.5 aC |
| Net change of Cint | 26.9 aC | 61.0 aC |

At 2.4 aC a picosecond, the slope of the drift at -40 °C, PH2's rise gives about +8 ps of the
shift, PH2's fall about +3 ps and the sample about +2 ps. The three add to 12.8 ps against the
11.45 ps measured, since the slope differs between the two temperatures.

So the integral path has two large switch charges that cancel at 125 °C, as the first sampler had.
Every switch on the summing node turns with its source near 0.35 V. An NMOS has 0.315 V of gate
drive less its threshold and a PMOS 0.35 V less its own, about 0.1 V at ss at -40 °C, so the
channel charge there is less than half of that at 125 °C. With the local phases described below,
one fin of Ndup moved the error by -7.1 ps at -40 °C and -10.5 ps at ss, while 0.2 fF from a clock
onto TOP, whose charge does not depend on the thresholds, moved it by -95 and -62 ps. The dummies were
sized at 125 °C against the main switches' channel charge and their overlap charge together, so
at -40 °C the part that does not follow the thresholds is left over.

The timing of the edges adds to it. Ndum, Ndup, Nxd and the output hold are driven from PH2B, an
inverter after PH2, and which of them switch while Nlt still joins LEFT to TOP depends on the
thresholds and on that inverter's delay. The PH2B inverter at 3 fins moved the error by -1.0 and
-3.7 ps at -40 °C and at ss, and at l = 40 nm by -4.3 and -0.6 ps, but by -38.2 ps with the wire
loads at 0.3 fF, where its edge slows the most. Moving Ntr's turn-on after PH2's fall alone took
6 ps of the shift away (Ntr on PH2 or PH2D in the table below).

#### Attempts
Each row is one change to the design, read without mismatch. Dashes mark runs that were not made,
and "failed" a run that stopped with a time step too small on REF, which the bench would count as
a failure.

| Change | ss at -40 °C | ss | Passives at 0.8 | 0.3 fF |
|---|---|---|---|---|
| Design | +14.57 | +3.12 | -6.72 | +9.28 |
| Ndup 8 fins | +6.71 | -5.05 | - | - |
| Ndum 3 fins | +7.36 | -3.63 | - | - |
| Nlt 4 fins | +7.77 | -3.41 | - | - |
| Ntr 12 fins | +3.41 | -6.72 | -20.29 | -2.67 |
| OTA cross-coupled loads at 3 fins | +14.70 | +2.86 | - | - |
| Output hold at 2 fF, to test its share | +15.47 | +5.46 | - | - |
| PH2B inverter at 3 fins | +13.54 | -0.56 | - | - |
| PH2B inverter at l = 40 nm | +10.29 | +2.54 | -4.47 | -28.88 |
| PH2B inverter at l = 80 nm | +10.29 | -2.69 | - | - |
| PH2B two inverters later | +13.94 | +9.78 | - | -0.26 |
| Nxr and Nxd two inverters later | +11.82 | +1.81 | - | - |
| Ndum and Ndup on the inverse of PH2 or PH2D, PH2D two inverters after PH2 | +13.56 | -1.85 | - | - |
| Ntr on PH2 or PH2D | +13.00 | +7.70 | - | - |
| The same with Ndup 8 fins | +6.18 | -0.20 | -10.31 | - |
| Ntr on PH2 or PH2D, the dummies one inverter after it | +1.44 | -5.58 | -20.13 | - |
| Local phases, described below, Nxr on PH2, Ndup 7 fins | +12.40 | +9.38 | +0.34 | failed |
| Local phases with Nxr on PH2NARROW, Ndup 7 fins | +23.54 | +12.96 | +10.28 | - |
| The same, Ndup 6 fins, Cbalance 60 aF | +8.92 | +1.71 | +2.94 | - |
| The same, Ndup 4 fins, Cbalance 110 aF | +6.98 | +1.94 | +11.77 | - |
| The same, Ndup 6 fins, Cbalance 70 aF (the change) | +5.33 | -1.49 | -0.39 | -1.17 |

Every change to the dummies or the main switches alone moved all four cases together, and the
changes to PH2B's edge traded the case at -40 °C against the one at 0.3 fF. With Ntr on PH2 or
PH2D and Ndup at 8 fins, -40 °C came to +6.18 ps, but with the passives at 0.8 the error fell to
-10.31 ps, and with mismatch seed 10 read +12.63 ps at -40 °C (the run was stopped after eleven
seeds). Across those attempts the case with the passives at 0.8 followed ss as about 1.5 times ss
less 9.3 ps, since a switch's fixed charge is worth more phase with the capacitors small. It
needed ss at +1.7 ps or more, and the case at -40 °C would then have had to sit within about
4.6 ps of ss.

#### The change
The changed integrator derived its own phases from PH2. PH2LATE was an inverter after PH2B. Ntr and Nlf
were driven by PH2WIDE, the OR of PH2 and PH2LATE, and Nlt and Nxr by PH2NARROW, their AND, each
through a gate and an inverter. Ndup and Ndum were driven by an inverter after PH2WIDE and Nxd by
one after PH2NARROW. At both edges of PH2 each switch on the summing node then opened before the
next one closed by PH2LATE's delay, whatever the thresholds, and the dummies acted after their main
switches, so at PH2's fall their charge goes to VCMR. The same phases with Nxr still on PH2 lost
24% of the drift slope at ss, since Nxr then moved XI's charge onto TOP while Ntr still held it.

With the dummies switching after Ntr, one fin of Ndup moves the error by -7.1 ps at -40 °C,
-10.5 ps at ss and about -15.5 ps at ff, while a capacitor from the dummies' phase onto TOP moves
it further at -40 °C than at ss and, since it scales with Cin, no further with the passives at 0.8.
Ndup was cut from 7 to 6 fins and Cbalance, 70 aF from that phase onto TOP, took the rest. It is
about the coupling of two neighbouring wires under a micrometre long (estimate), so the layout
will set it together with the summing node's extracted coupling, at about 3 ps for 10 aF.

The offset bench runs in the table are `signoff sim signoff/sisal.toml offset --corner ss` with
the options shown (schematic), before on the design as it was and after on this one. Design runs
of the same script, made before the new devices were renamed and so with other draws for them,
gave 8.74, 4.34 and 4.96 ps at the first three.

| Figure | Before | After | Run |
|---|---|---|---|
| ss at -40 °C, worst of 16 seeds, without mismatch, spread | 18.27 ps (seed 10), +14.57 ps, 2.70 ps rms | 8.85 ps (seed 10), +5.33 ps, 2.65 ps rms | offset bench, `--at temp=-40 --at vdd=0.665` |
| ss, the same | 6.27 ps (seed 10), +3.12 ps, 2.03 ps rms | 4.37 ps (seed 9), -1.49 ps, 1.71 ps rms | offset bench |
| Passives at 0.8, the same | 12.20 ps (seed 12), -6.72 ps, 2.99 ps rms | 5.00 ps (seed 9), -0.39 ps, 2.46 ps rms | offset bench, `--at rscale=0.8 --at cscale=0.8` |
| Wire loads at 0.3 fF, the same | 12.39 ps, +9.29 ps | 3.52 ps (seed 12), -1.17 ps, 2.05 ps rms | offset bench, `--at cwire=3e-16` |
| Without mismatch, ss at -40 °C and 0.3 fF | - | +7.87 ps | design run |
| Without mismatch, tt | +6.06 ps | +7.03 ps | design run |
| Without mismatch, ff | +3.44 ps | +13.49 ps | design run |
| Integral step at tt, ss and ff | 0.0071764, 0.0069939, 0.0073587 | 0.0070997, 0.0069754, 0.0073240 | integrator bench |
| XP share at tt, ss and ff | 0.40715, 0.41828, 0.41442 | 0.40721, 0.41923, 0.41453 | integrator bench |
| Integral step at ss at -40 °C | 0.0070313 | 0.0069832 | integrator bench |
| Integrator bench's input offset at tt, ss and ff | +5.02, -1.48, +1.61 ps | +0.91, -3.45, +25.79 ps | integrator bench |
| Integrator bench's input offset at ss at -40 °C | +12.31 ps | +8.21 ps | integrator bench |

The integrator bench runs are `signoff sim signoff/sisal.toml integrator --corner X` (schematic).
The integral step stays inside the integral_gain row at every corner and the XP share within 0.3%.

With the passives at 0.8 the error sat 1.1 ps above ss, where it sits 9.8 ps below in the design. The fin of
Ndup that Cbalance replaced leaves a switch charge that is worth more phase with the capacitors
small, and that offsets the sampler's shift at this crossing.

The static phase error at ff rose from +3.44 to +13.49 ps without mismatch, and six seeds read
+7.9 to +15.4 ps (design run, stopped after six seeds). The integrator bench reads +25.8 ps there.
The row holds the slow corner alone, so nothing would fail, but the fast corner would have the largest
error. Its switches have the most gate
drive, so the channel charge that Ndup at 6 fins leaves is largest there. One fin more brings ff
down by about 15 ps and ss by 10 ps, and the case at -40 °C back over its row unless Cbalance
shrinks, so ff was left. With Ndum at 3 fins and Ndup at 5 it read +12.33 ps at ff and -0.38 ps at
ss, and a 2-fin PH2LATE inverter +13.14 ps at ff.

The sampler bench keeps its copy of the integral input's reset switch on PH2 and its inverter,
since the sampler's figures are read before PH2. The loop and jitter benches were not run with
the changed integrator, and the model bench's runs follow.

#### Wire loads at 0.3 fF
With every wire load at 0.3 fF the design read +9.28 ps without mismatch against +3.12 ps at ss.
The sampler's shares hardly move (+2.93 against +3.13 ps in all, with the hold at 0.21 mV, from the
sampler deck of `signoff sim signoff/sisal.toml sampler --corner ss` run again in plain ngspice with
cwire at 0.3 fF, since signoff refuses `--at cwire` on a deck that does not name it). The waveforms
put the rest on the integral path, with 7.0 aC more added at PH2's rise, but that accounts for only
about 3 ps and the remainder was not traced. With the local phases, whose switch order no longer
follows the edges' slopes, the case reads -1.17 ps without mismatch and 3.52 ps over the seeds.

#### Why it is not in the design
The model bench could not measure the changed integrator. Its paths run, whose fit of the integral
gains reads the kicks of the trim switches as gain (Integral gains of the paths run, above), read
the integral step at trim 32 as 0.00739, 0.0132 and 0.00642 at tt, ss and ff against 0.00969,
0.0165 and 0.00883 before, and an offset of 45.3 mV at ss, while the integrator bench moved by
under 1%. At ss the bench then stopped with "N = 12 (3 GHz) has no lock point in band 11 inside
the clamp", and it stopped the same way with the offset taken from the offset deck at the middle
preset (0.70 mV, -1.49 ps), so the cause is the fit's gains and leak, not the offset. At tt and ff
it read 9.37 to 10.17 MHz and 0.65 dB, and 8.13 to 10.95 MHz and 1.27 dB (model bench, model with
schematic parameters, `signoff sim signoff/sisal.toml model --corner X`, 244 to 291 s of CPU). A
bench that fails at a corner fails the sign-off, so the integrator stays as it was until the paths
run measures the loop correctly. The change is kept on its own branch as the fourth recorded
attempt at the passives crossing and the first at the cold one.

#### CPU time
Each time is the user and system time of one command and the processes it waited for, with at
most three of ours at once beside other runs on the machine.

| Run | Conditions | CPU time, min |
|---|---|---|
| offset bench, design runs without mismatch | 109 runs, four of them stopped by the time step on REF | 0.5 to 0.8 each, 63 in all |
| offset bench, sign-off runs of the fix | ss, ss at -40 °C, passives at 0.8, 0.3 fF | 9.8, 9.9, 9.8, 10.0 |
| offset bench, design runs of the fix with mismatch | ss, ss at -40 °C, passives at 0.8 | 10.6, 10.7, 10.5 |
| offset bench, design runs with mismatch that were stopped | the fix at 0.3 fF and at ff, six seeds each | 3.8, 3.7 |
| offset bench, design runs with mismatch that were stopped | Ntr on PH2 or PH2D with Ndup 8 fins, at -40 °C and with the passives at 0.8 | 6.9, 2.3 |
| offset deck with the summing node's nets saved | four runs | 0.5 each |
| sampler deck at 0.3 fF in plain ngspice | ss | 0.4 |
| sampler bench | ss, ss at -40 °C | 0.4 each |
| integrator bench, design | tt, ss, ff, ss at -40 °C | 0.7 each |
| integrator bench, the fix | tt, ss, ff, ss at -40 °C, on a scratch copy and again here | 0.9 to 1.1 each |
| OTA bench | ss, ss at -40 °C | under 0.1 each |

## Bench loads that did not follow the corner

### Failure and fix
The sampler bench's copy of the integral input (16.6 fF, and 2 fF on XP), the reference buffer
bench's 20 fF and 5 fF, the other next-stage loads of the bias, buffer, divider, OTA, integrator,
loop and model decks, and the offset bench's ring stand-ins were written as plain values. At ss and
ff each block's own capacitors moved while its load did not, and signoff sim refused `--at cscale`
on the bias, refbuf and sampler decks, which named no cscale at all. The sampler bench at ss read a
share of 0.421 from the hold to XI, where the load that follows the corner gives 0.377 (sampler
bench, ss, schematic). Every on-chip load in the bench decks is now written `{value*cscale}`, and
signoff sim takes `--at cscale` on those three decks. The behavioural loop deck keeps its values,
since it runs at no corner.

signoff sim still refuses `--at rscale` on the bias, refbuf and sampler decks. Their only resistors
are inside the blocks (the bias resistor, refbuf's feedback resistor and the sampler's VCMR filter),
and the 50 Ω of REF's source is off the chip and keeps its value. `python3 -m sisal.passives` now
runs each of them through signoff with cscale moved, and then moves rscale alone in the same deck in
plain ngspice. It had found signoff's `.spiceinit` by a path relative to the project, which ngspice,
running inside the run folder, could not follow, so every deck lost its device models when the
output folder was given as a relative path. The path is now made absolute.

The stand-in's figures, each with the capacitors moved by signoff and then with the resistors too
(`python3 -m sisal.passives`, schematic, 5.2 CPU-minutes for the twelve runs):

| Figure | ss, C at 0.8 | ss, R and C at 0.8 | ff, C at 1.2 | ff, R and C at 1.2 |
|---|---|---|---|---|
| Bias current to the OTA and prop, µA | 10.32 | 14.91 | 10.31 | 6.12 |
| Preset tap VPM, V | 0.307 | 0.304 | 0.342 | 0.343 |
| REFCLK against REF's crossing, ps | -88.8 | -179.5 | -161.6 | -86.7 |
| Sampler's charge on the hold, mV | 2.28 | 2.30 | -1.70 | -1.74 |
| Sampler's share at XI, ps | -3.87 | -3.99 | +3.47 | +3.53 |

The resistors set the bias current, which moves by +45% and -41%, and the reference buffer's
edge, while the sampler's figures hardly follow them.

At tt, where cscale is 1, no figure moves. The model bench read 11.78 to 13.53 MHz and 0.85 dB at ss
and 8.58 to 11.49 MHz and 1.62 dB at ff, against 11.77 to 13.51 MHz and 0.85 dB and 8.57 to 11.48 MHz
and 1.63 dB before (model with schematic parameters).

### CPU time
Each time is the user and system time of one command and the processes it waited for, with at most
two commands of ours at once beside other runs on the machine. Runs marked 24 pF are of the filter
that was not kept.

| Run | Conditions | CPU time, min |
|---|---|---|
| offset bench | ss | 12.3 |
| offset bench, crossings | ss at -40 °C and 0.665 V, ss with the passives at 0.8 | 12.8, 13.5 |
| offset bench, 24 pF | ss, ss with the passives at 0.8 | 13.3, 13.3 |
| offset bench, 24 and 16 fin inverter, scratch copy | ss, ss with the passives at 0.8 | 12.7, 13.5 (the bench's own sum) |
| offset bench, design runs without mismatch | 20 runs | 0.8 to 0.9 each |
| offset bench, design runs with mismatch on one block | 12 seeds | 0.7 to 0.8 each |
| model bench | ss, ff | 4.9, 4.4 |
| model bench, 24 pF | ss, ff | 4.4, 4.9 |
| model bench, design runs at ff | before the change, 36 pF, inverter alone | 5.5, 5.1, 4.5 |
| loop bench, 24 pF | tt | 20.2 |
| integrator bench | tt, ss, ff in one command | 3.8 |
| integrator bench, 24 pF | tt, ss, ff in one command | 3.3 |
| sampler bench, cscale sweep | seven runs in one command | 4.7 |
| sampler bench, design runs | 33 runs | 0.5 to 0.7 each |
| crossings, ring and divider benches | four crossings each | 4.2 to 5.3 each |
| crossings, integrator and integrator swing benches | four and six runs | 1.0 to 1.1 and 2.4 to 2.9 each |
| crossings, bias and sampler benches | six runs each | 0.5 to 0.7 each |
| crossings, reference buffer, output buffer and OTA benches | 16 runs | under 0.1 each |
| passives stand-in | twelve runs | 5.2 in all |
