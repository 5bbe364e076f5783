# SISAL

SISAL is a 3.0 to 6.0 GHz core-clock PLL for a many-core accelerator die, delivered as
transistor-level IP on the ASAP7 FinFET kit. It multiplies a 250 MHz sinusoidal reference by
N = 12 to 24. The design is pre-layout, in hand-written SPICE, for a 0.7 V ±5% supply over
-40 to 125 °C.

The loop is a hybrid analog/switched-capacitor PLL after Asta and Green ("Analysis of a Hybrid
Analog/Switched-Capacitor Phase-Locked Loop", IEEE Transactions on Circuits and Systems, 1990,
sections II and III). A transmission-gate sampler, clocked by the divided ring edge, samples the
reference itself, so the held sample goes as A·sin of the phase error and no phase-frequency
detector or charge pump is needed. The sample feeds two paths. A switched-capacitor integrator
with correlated double sampling around one single-stage OTA gives the integral path and drives
the ring's control voltage VCTRL. A transconductor gives the proportional path straight into the
ring's virtual ground. A banded three-stage ring closes the loop through a TSPC 2/3 prescaler
and a programmable counter.

```
 REF ──┬──────────────────────────────────► refbuf ──► REFCLK
       ▼
   sampler ──XI──► integrator (OTA) ──VCTRL──┐
     ▲   └───XP──► prop ──────────IPROP──────┴► ring ──► buffer ──► CLKOUT
     │ TRACK, PH1, PH2                           │
     └──────────────── counter ◄── prescaler ◄───┘
                          └──► DIVCLK                bias ──► every block
```

## Results

Every figure below comes from one whole `signoff run signoff/sisal.toml` of this design (the run
that CI repeats), in ngspice with the kit's BSIM-CMG cards. Figures marked schematic are from the
pre-layout transistors with ideal R and C and 0.15 fF on each local net. Figures marked model are
from the Python model with its parameters measured on the schematic at the same corner, and with
the control logic's RTL choosing the band and the trim in co-simulation. The corners are tt
(0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C, passives -20%).
The figures are those of the fifteenth whole CI run (commit aa2ba84, doc/design_notes.md, Run time
of the sign-off run).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band at VCTRL 0.20 V (range_low) | at most 3.0 GHz | 2.31 | 1.83 | 2.84 | ring bench, schematic |
| Highest band at VCTRL 0.45 V (range_high) | at least 6.0 GHz | 8.36 | 6.26 | 11.00 | ring bench, schematic |
| Least overlap of adjacent bands (band_overlap) | at least 10% of a span | 57.2 | 54.4 | 56.4 | ring bench, schematic |
| Worst step between adjacent bands | at most 5% of f (plan) | 4.42 | 4.21 | 4.70 | ring bench, schematic |
| Divider miscounts, N = 12, 13, 23, 24 at 3, 6 GHz, the ring's top and 1.2 times it (divider_count) | 0 | 0 | 0 | 0 | divider bench, schematic |
| Divider miscounts at ff, 125 °C, 0.665 V (divider_hot_low_supply) | 0 | | | 0 | divider bench, schematic |
| Cold start to lock, worst of N = 12, 18, 24 (cold_start) | at most 10 µs | 7.70 | 7.65 | 7.69 | model bench, model |
| Least bandwidth over N = 12 to 24 (bandwidth_low) | at least 8 MHz | 8.75 | 10.34 | 7.52 (unmet) | model bench, model |
| Greatest bandwidth over N = 12 to 24 (bandwidth_high) | at most 12 MHz | 10.23 | 12.76 (unmet) | 9.00 | model bench, model |
| Greatest peaking over N = 12 to 24 (peaking) | at most 2 dB | 1.29 | 0.71 | 1.96 | model bench, model |
| Phase error peak-to-peak, last 16 cycles, N = 24 (lock_tt, lock) | at most 5 ps | 2.51 | 0.72 | 2.59 | loop bench, schematic |
| Largest model error after the phase step (model_agreement) | at most 20% of the step | 3.6 | 1.2 | 8.1 | loop bench, schematic against model |
| The same with the model started from the loop's VCTRL (model_error_vctrl_pct) | none; it shows whether the model's ring curve is the ring's | 4.9 | 1.7 | 8.8 | loop bench, schematic against model |
| Reference spur at 6 GHz (spur) | at most -35 dBc at ss | -48.3 | -55.4 | -42.1 | loop bench, schematic |
| Supply power at 6 GHz (power) | at most 12 mW at tt | 0.61 mW | 0.52 mW | 0.78 mW | loop bench, schematic |
| Static phase error, worst of 16 mismatch seeds (static_phase_error) | at most 10 ps at ss | | 8.39 | | offset bench, schematic |
| Random jitter at 6 GHz, 100 kHz to 100 MHz (jitter; jitter_stretch at 4 ps) | at most 5 ps | 4.02 | 3.62 | 5.08 (unmet) | jitter bench, estimate from the schematic |
| Failed cases of the logic bench (logic_failures), cases run (logic_cases) | 0, at least 8 | 0 of 16 | | | logic bench, RTL against the model at tt |
| Output bits unknown after reset (logic_reset) | 0 | 0 | | | logic bench, Icarus |
| Integral step per volt of sample at TRIM 32 (integral_gain) | 0.006826 to 0.007544 (tt ±5%) | 0.007176 | 0.006994 | 0.007359 | integrator bench, schematic |
| Ring frequency change per volt of XP with PRESET high (preset_holds_prop) | within ±0.05 GHz/V | 0.0018 | 0.0031 | 0.0018 | ring bench, schematic |
| Proportional gain over the ring's local gain, TRIM 32 (prop_over_kvco) | 0.382 to 0.422 (tt ±5%) | 0.402 | 0.564 (unmet) | 0.275 (unmet) | ring bench, schematic |
| Share of the supply and temperature ranges held from the corner's calibration (drift_held) | 100% | 38.8 (unmet) | 28.0 (unmet) | 19.2 (unmet) | drift bench, schematic with the model's lock point |

Every row that is not met or not built stands in `signoff/pending` with its reason and best
figure.

The model's parameters come from short block runs at each corner. The paths run fits each trim
code's integral gain and memory from runs of samples of one sign, with REF's phase moved where its
mean holds. The proportional gain comes from 20 mV steps of XP, the size of the loop's own samples,
at all three presets, and the ring's curve is read at seven levels of VCTRL. On these runs the
model follows the transistor loop within 3.6, 1.2 and 8.1% of the step at tt, ss and ff. The
earlier runs misread the loop, and on them bandwidth_low and jitter seemed met at ff (8.58 MHz,
model, and 3.52 ps, estimate, in the tenth CI run; review case M8, design notes, Integral gains of
the paths run).

The control logic goes through the kit's stock OpenROAD flow (flow bench, `flow/run.sh`), placed,
routed and then timed on its extracted parasitics with the kit's slow and fast Liberty, one corner
loaded at a time. These rows come from the routed layout of one flow bench run
(`signoff sim signoff/sisal.toml flow`) after its cells were padded by a site, not from the
schematic corners above.

| Row | Limit | Slow | Fast | Run |
|---|---|---|---|---|
| Worst setup slack, 5% derate (setup_slack_slow, setup_slack_fast) | at least 0 ps | +597.2 | +798.5 | flow bench, routed layout |
| Worst hold slack, 5% derate (hold_slack_slow, hold_slack_fast) | at least 0 ps | +63.7 | +19.7 | flow bench, routed layout |
| Derate read back from the timer (flow_derate) | at least 5% | 5.00 | 5.00 | flow bench, routed layout |
| REFCLK and DIVCLK periods in the SDC (ref_clock_period, div_clock_period) | at most 4000 and 1000 ps | 4000, 1000 | 4000, 1000 | flow bench, routed layout |
| Violations left by the detailed router (route_violations) | 0 | 0 | | flow bench, routed layout |

![The control logic routed on asap7](doc/logic_layout.png)

The jitter is an estimate, since ngspice's devices are silent in a transient. The jitter bench
reads the ring's impulse sensitivity from small charge kicks on its nodes and the device noise
from .noise at instants of its cycle, with BSIM-CMG's default noise parameters (the kit's cards
set none), and takes the sampled sources (kT/C of the holds, the OTA doubled by correlated
double sampling, clock edges) through the model's linearised loop at the same corner. The
holds on VCTRL and XP give the largest shares (design notes, Random jitter).

![Phase noise by source at ff](doc/phase_noise.png)

The band is chosen at start-up and then stays fixed, so VCTRL alone follows slow changes of supply
and temperature. From a calibration at 0.70 V and 25 °C the loop holds a supply change of -25 to
+14 mV or a temperature change of -25 to +64 °C at 6 GHz (drift bench, schematic, VCTRL kept 20 mV
inside its window), far from the whole ranges (review case S2). Past that the first cycle slip
clears LOCK and sets LOL. With auto relock the sequencer presets VCTRL and closes the loop again in
the same band and trim, moving at most two bands before it stops with CAL_FAIL. A restart or a
write of NDIV recalibrates at the new supply and temperature.

Nothing analog is drawn, so the margins are read with every local wire load doubled to 0.3 fF,
in runs of their own outside the sign-off (`make margins`). In the runs made against the tenth CI
run, on the block runs that misread the loop and with the offset deck's earlier phases,
bandwidth_low at ff reads 7.11 MHz and bandwidth_high at ss 13.17 MHz (model bench, model), the
static phase error at ss 12.39 ps (offset bench, schematic) and model_agreement at ss 21.9%
(loop bench, schematic), all past their rows. At tt and ff the loop bench stopped at its cap of
cycles after the step, since the model needed 99 and 124, so its rows have no figure there.
doc/margins.md, which refuses a page with figures missing, still shows the earlier run of
e239478, where lock at ff read 7.96 ps and the range at ss held at 6.22 GHz (ring bench,
schematic). At the crossings of the ranges
(doc/crossings.md, `make crossings`) every row held where it was measured, except the static phase
error at the two slow crossings: 12.20 ps with the passives 20% low and 18.27 ps at -40 °C and
0.665 V (offset bench, schematic, with the offset deck's earlier inverter-driven phases). Both
stand in `signoff/pending`.

The loop bench searches the band at the middle preset as the control logic does, refines the
starting VCTRL with two short probes of the whole loop, and starts REF at its trough a quarter
period before a rising zero crossing at the fourth sampling instant. It settles until the last
eight phase errors span less than 4 ps, all at a 4 ps maximum step. At the step the transistor
run waits while the bench measures the ring's curve in the chosen band, the update instants and the
gains at the trim's middle codes, runs the offset bench's deck at the loop's VCTRL for the model's
lock point, and runs the model from the loop's state. The transistor loop then steps REF's phase
by 10° behind
its 50 Ω, 2 ns after a sampling instant, and runs on until every later 16 cycles of the model move
by less than a fifth of the lock row (1 ps), with the settling and the run after the step at most
96 cycles together. The settling took 8, 12 and 12 cycles and the run after the step 78, 53 and
73 at tt, ss and ff, and the mean phase error over the last 16 cycles was -2.7, -7.2 and -6.2 ps
(loop bench, schematic). The static phase error row is judged by the offset bench, which finds for
each mismatch seed the reference phase at which VCTRL stops moving. Each of its 16 seeds draws a
threshold offset for every device of the sampler, the integrator, the integrator's OTA and the
proportional path, with a sigma of 1.0 mV·µm over the square root of the gate area, taken as the
fin count times 70.5 nm times L. On the netlists under spice/ that gives 3.3 to 26.6 mV over
their 90 devices, 26.6 mV for one fin at 20 nm (the bench's draw code, no simulation). Its TRACK,
PH1 and PH2 come from copies of the counter's last gates, since the switches' charge follows the
phases' edges. Its part with no mismatch is -6.12 ps at ss, against the loop's -7.2 ps (offset
bench, schematic).

The integrating capacitor is 600 fF and the trim numerator 2075, which hold peaking under 2 dB at
every corner. The trim sets the loop gain from the chord of the ring's curve between two presets,
which the count difference measures. The transconductor's gain over the ring's local gain is about
two fifths higher at ss than at tt and a third lower at ff, and the local gain at the loop's VCTRL is
up to 1.5 times the chord, so the bandwidth after trim spans 7.52 to 12.76 MHz over the corners and
misses at ss and ff (review case S3). A proportional path through the ring's own control leg
removed that spread in its third
attempt, and a fourth made the leg linear, but neither met the rows that the transconductor
meets, so neither is in the design (doc/design_notes.md).

![Lock transient at tt](doc/lock_transient.png)

The lock transient above is the transistor loop's answer to a 10° step of REF from lock (loop bench
at tt in the fifteenth CI run, schematic, `make plots`). A start
from power-up runs in the model bench's co-simulation, where the logic's RTL searches the band,
trims the gain and closes the loop around the model. At tt LOCK rises 7.65 to 7.70 µs after EN at
N = 12, 18 and 24, and the trim's two counts take 4.3 µs of that (model bench,
`signoff sim signoff/sisal.toml model --corner tt`, model with parameters from the schematic).

![Cold start at tt](doc/cold_start.png)

![Ring tuning at tt](doc/tuning_curves.png)

The ring bench also gives the ring's gain and the proportional path's gain in the band nearest
6 GHz:

| Figure | tt | ss | ff |
|---|---|---|---|
| Band nearest 6 GHz at the middle preset | 24 | 31 | 17 |
| Kvco, GHz/V | 2.51 | 2.19 | 2.75 |
| Proportional gain, GHz per volt of XP at TRIM 32 | 1.40 | 1.51 | 1.17 |
| Proportional gain, TRIM 63 over TRIM 0 | 4.01 | 3.44 | 4.21 |

## Blocks

| Block | File | Devices | Function |
|---|---|---|---|
| bias | `spice/bias.sp` | 13 | Beta-multiplier reference, 10 µA to the OTA and to prop, and the preset ladder (0.22, 0.325, 0.43 V at 0.7 V) |
| refbuf | `spice/refbuf.sp` | 8 | AC-coupled self-biased squarer from REF to REFCLK |
| sampler | `spice/sampler.sp` | 11 | Transmission gate tracking REF onto a 10 fF hold while TRACK is high, with an NMOS dummy that takes back the switch charge; PH1 passes the sample to XI and XP; VCMR from a two-pole RC |
| ota | `spice/ota.sp` | 12 | Current-mirror OTA with an NMOS pair, 60 µA tail, cross-coupled loads for gain |
| integrator | `spice/integrator.sp` | 43 + ota | SC integrator with correlated double sampling, 600 fF integrating capacitor, input capacitor of 0.2 fF units trimmed by TRIM, presets selected by PSEL |
| prop | `spice/prop.sp` | 24 | Weak-inversion transconductor from XP against VCMR into the ring's virtual ground, trimmed by TRIM; PRESET puts VCMR on its input |
| ring | `spice/ring.sp` | 51 | Three-stage ring starved on both rails, 32 bands of current legs and PMOS varactors, VCTRL leg on the virtual ground |
| buffer | `spice/buffer.sp` | 8 | Four inverters into 50 fF |
| prescaler | `spice/prescaler.sp` | 26 | TSPC 2/3 prescaler, MC high divides by 3 |
| counter | `spice/counter.sp` | 130 | Twisted-ring counter of TSPC flops with pulse swallowing; TRACK, PH1, PH2 and DIVCLK decoded from it |
| sisal | `spice/sisal.sp` | 0 | Top level, wiring only |
| logic | `rtl/*.sv` | 1773 cells (flow bench, synthesis) | Start-up sequencer, band search, trim, lock detection and register block (doc/control_logic.md) |

The loop locks at the rising zero crossing of REF. The sampling instant is the falling edge of
TRACK, which ends the last prescaler cycle of each count. PH1 follows it and passes the held
sample to both paths, and PH2, decoded at half the count, moves the integrator's charge onto
VCTRL, so the proportional update lands about a tenth of a period after the sample and the
integral update about half a period after it. A sample above VCMR means the divided edge is late,
and both paths then raise the ring's frequency.

## Ports of `sisal`

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 0.7 V ±5% |
| REF | input | Reference sinusoid, 300 mV peak at 0.35 V, from a 50 Ω source |
| CLKOUT | output | Core clock into 50 fF |
| REFCLK, DIVCLK | output | Squared reference and divided clock, to the logic |
| EN | input | Bias and ring on |
| PRESET | input | Holds VCTRL at the level chosen by PSEL and the proportional path at rest |
| PSEL[1:0] | input | Preset level: 00 and 11 middle, 01 low, 10 high |
| BAND[4:0] | input | Ring band, higher codes run faster |
| TRIM[5:0] | input | Loop gain, 32 nominal; both paths scale together |
| NDIV[4:0] | input | Division ratio N, 12 to 24 |

## Running

The project needs the `signoff` command, which is installed on the machine and is not part of
this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows
stand in `signoff/pending`, a run that fails only on those rows ends in SIGNOFF OPEN.

```
make          # the closed loop on transistors at tt; prints lock_ps, power_mw and spur_dbc
make test     # pytest, then signoff run on every configuration in signoff/
```

`make ring`, `make divider`, `make model` and the other block targets run one bench at one
corner (`CORNER=ss make ring`), `make offset` runs the mismatch seeds at ss, `make jitter` the
jitter estimate at ss, `make phase-noise` redraws its plot from a jitter run, `make logic` runs
the logic bench, `make flow` takes the logic through the OpenROAD flow into `build/flow`,
`make blocks` runs every block bench at every corner, `make loop-twice` runs the loop bench twice
at one corner with the step after different numbers of settled cycles, `make behavioural` closes
the loop on ideal blocks in plain ngspice, `make margins` and `make crossings` run the benches
with doubled wire loads and at the crossings of the ranges and write doc/margins.md and
doc/crossings.md, and `make plots` redraws the plots in `doc/` from the
last whole sign-off run (they are generated by `sisal/plots.py`). `make cold-start
MODEL_RUN=build/signoff/sisal.sim.model/spec/model/tt` draws the cold start from a single model
run, which is how the plot in `doc/` was made. The figures of every run land
in `build/signoff/`, with each bench's deck and log. The CPU time of each bench is in
doc/design_notes.md.

The logic bench needs Icarus Verilog (`iverilog`, version 13) and cocotb, which
`requirements.txt` installs. The Yosys test needs `yosys` with its built-in `read_slang`. The flow
bench needs OpenROAD and the OpenROAD flow scripts with their asap7 platform under `$FLOW_HOME`,
and KLayout for the flow's GDS. The flow's own `make lvs` fails as installed, so the flow stops
at `make finish`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block |
| `rtl/` | Control logic, one SystemVerilog module a file |
| `flow/` | The logic's flow script, its configuration for the stock flow, the SDC and the timing script |
| `benches/` | ngspice decks (ring, divider, loop template, block benches, the model bench's block decks) and the logic's reset test |
| `sisal/` | The loop model (`model.py`), block measurements (`blocks.py`), the model and loop benches (`bench.py`), the loop runner, the offset bench, the co-simulation of the logic, measurements and the plot generator |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Design notes, the design review table, the changed architecture, the control logic's description and the plots |
