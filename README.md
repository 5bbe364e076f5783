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

Every figure below is from the schematic (pre-layout transistors, ideal R and C, 0.15 fF on each
local net), simulated by one whole `signoff run signoff/sisal.toml` of this design (the run that CI
repeats) in ngspice with the kit's BSIM-CMG cards.
The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C,
passives -20%).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band at VCTRL 0.20 V (range_low) | at most 3.0 GHz | 2.31 | 1.82 | 2.84 | ring bench, schematic |
| Highest band at VCTRL 0.45 V (range_high) | at least 6.0 GHz | 8.36 | 6.24 | 11.04 | ring bench, schematic |
| Least overlap of adjacent bands (band_overlap) | at least 10% of a span | 59.2 | 57.8 | 56.4 | ring bench, schematic |
| Worst step between adjacent bands | at most 5% of f (plan) | 4.43 | 4.32 | 4.68 | ring bench, schematic |
| Divider miscounts, N = 12, 13, 23, 24 at 3, 6 GHz and the ring's top (divider_count) | 0 | 0 | 0 | 0 | divider bench, schematic |
| Divider miscounts at 1.2 times the ring's top | 0 (plan) | 0 | 0 | 0 | divider bench, schematic |
| Phase error peak-to-peak, last 16 cycles, N = 24 (lock_tt, lock) | at most 5 ps | 0.37 | 5.37 (unmet) | 1.11 | loop bench, schematic |
| Reference spur at 6 GHz (spur) | at most -35 dBc at ss | -48.7 | -61.6 | -43.2 | loop bench, schematic |
| Supply power at 6 GHz (power) | at most 12 mW at tt | 0.63 mW | 0.51 mW | 0.84 mW | loop bench, schematic |
| Ring frequency change per volt of XP with PRESET high (preset_holds_prop) | within ±0.05 GHz/V | 0.0013 | 0.0017 | 0.0006 | ring bench, schematic |

The loop bench searches the band at the middle preset as the control logic will, starts VCTRL at
a value interpolated between the presets, aligns the reference to the first samples, settles
eight reference cycles and then steps REF's phase by 10° behind its 50 Ω. At ss the start left
VCTRL about 8 mV from lock, and the integral path was still removing that frequency error at the
end of the run, so the lock row stays open there. The mean phase error over the last 16 cycles
was -14.6, -29.2 and -21.8 ps at tt, ss and ff (sampling ahead of REF's zero crossing); the
static phase error row is judged later by the offset bench with mismatch.

![Lock transient at tt](doc/lock_transient.png)

![Ring tuning at tt](doc/tuning_curves.png)

The ring bench also gives the ring's gain and the proportional path's gain in the band nearest
6 GHz, which size the loop:

| Figure | tt | ss | ff |
|---|---|---|---|
| Band nearest 6 GHz at the middle preset | 24 | 31 | 17 |
| Kvco, GHz/V | 2.47 | 2.12 | 2.69 |
| Proportional gain, GHz per volt of XP at TRIM 32 | 1.40 | 1.50 | 1.17 |
| Proportional gain, TRIM 63 over TRIM 0 | 4.01 | 3.45 | 4.24 |
| Proportional gain with PRESET high, GHz/V (row preset_holds_prop, within ±0.05) | 0.0013 | 0.0017 | 0.0006 |

Rows that are not yet met or not yet built stand in `signoff/pending`, with their reasons. The
model rows (cold start, bandwidth, peaking), the jitter estimate, the static phase error and the
logic's rows have no bench yet.

## Blocks

| Block | File | Devices | Function |
|---|---|---|---|
| bias | `spice/bias.sp` | 13 | Beta-multiplier reference, 10 µA to the OTA and to prop, and the preset ladder (0.22, 0.325, 0.43 V at 0.7 V) |
| refbuf | `spice/refbuf.sp` | 8 | AC-coupled self-biased squarer from REF to REFCLK |
| sampler | `spice/sampler.sp` | 11 | Transmission gate tracking REF onto a 10 fF hold while TRACK is high, with an NMOS dummy that takes back the switch charge; PH1 passes the sample to XI and XP; VCMR from a two-pole RC |
| ota | `spice/ota.sp` | 12 | Current-mirror OTA with an NMOS pair, 60 µA tail, cross-coupled loads for gain |
| integrator | `spice/integrator.sp` | 43 + ota | SC integrator with correlated double sampling, 456 fF integrating capacitor, input capacitor of 0.2 fF units trimmed by TRIM, presets selected by PSEL |
| prop | `spice/prop.sp` | 24 | Weak-inversion transconductor from XP against VCMR into the ring's virtual ground, trimmed by TRIM; PRESET puts VCMR on its input |
| ring | `spice/ring.sp` | 51 | Three-stage ring starved on both rails, 32 bands of current legs and PMOS varactors, VCTRL leg on the virtual ground |
| buffer | `spice/buffer.sp` | 8 | Four inverters into 50 fF |
| prescaler | `spice/prescaler.sp` | 26 | TSPC 2/3 prescaler, MC high divides by 3 |
| counter | `spice/counter.sp` | 130 | Twisted-ring counter of TSPC flops with pulse swallowing; TRACK, PH1, PH2 and DIVCLK decoded from it |
| sisal | `spice/sisal.sp` | 0 | Top level, wiring only |
| logic | `rtl/*.sv` | about 1550 cells | Start-up sequencer, band search, trim, lock detection and register block (doc/control_logic.md) |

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
corner (`CORNER=ss make ring`), `make offset` runs the mismatch seeds at ss, `make logic` runs
the logic bench, `make blocks` runs every block bench at every corner, `make behavioural` closes
the loop on ideal blocks in plain ngspice, and `make plots` redraws the plots in `doc/` from the
last whole sign-off run (they are generated by `sisal/plots.py`). The figures of every run land
in `build/signoff/`, with each bench's deck and log. The CPU time of each bench is in
doc/design_notes.md.

The logic bench needs Icarus Verilog (`iverilog`, version 13) and cocotb, which
`requirements.txt` installs. The Yosys test needs `yosys` with its built-in `read_slang`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block |
| `rtl/` | Control logic, one SystemVerilog module a file |
| `benches/` | ngspice decks (ring, divider, loop template, block benches, the model bench's block decks) and the logic's reset test |
| `sisal/` | The loop model (`model.py`), block measurements (`blocks.py`), the model and loop benches (`bench.py`), the loop runner, the offset bench, the co-simulation of the logic, measurements and the plot generator |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Design notes, the design review table, the changed architecture, the control logic's description and the plots |
