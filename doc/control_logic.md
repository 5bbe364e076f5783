# Control logic

The control logic brings the loop up, picks the band, trims the loop gain and watches the lock. It
is synthesisable SystemVerilog under `rtl/`, one module a file, with `sisal_logic` at the top and
an asynchronous active-low reset. Everything runs on REFCLK except a 4-bit counter of divided
edges, its Gray encoder and the reference watchdog, which run on DIVCLK, since the divided clock
can reach 750 MHz during the band search.

| Module | Clock | Function |
|---|---|---|
| `sisal_logic` | both | Top level, wiring and the two status outputs that the watchdog drives |
| `reset_sync` | each | Asynchronous assertion, release after two edges of its own clock |
| `divided_counter` | DIVCLK | Edge counter with a registered Gray output, reference watchdog |
| `edge_tracker` | REFCLK | Gray count taken on the falling edge, divided edges per reference cycle, watchdog handshake |
| `sequencer` | REFCLK | Bias wait, band search, trim, acquisition, band hops |
| `trim_divider` | REFCLK | TRIM from the count difference by restoring division |
| `lock_detector` | REFCLK | Running edge difference, LOCK and the sticky LOL |
| `registers` | REFCLK | Register block |

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| `refclk` | input | 1 | Squared reference from the analog macro |
| `divclk` | input | 1 | Divided clock from the analog macro |
| `rst_n` | input | 1 | Asynchronous reset, active low |
| `address` | input | 3 | Register address |
| `write_data` | input | 16 | Data to write |
| `write` | input | 1 | Write strobe, taken on the rising edge of REFCLK |
| `read_data` | output | 16 | Register at `address`, combinational |
| `en` | output | 1 | EN of the macro: bias and ring on |
| `preset` | output | 1 | PRESET of the macro: VCTRL held at the level chosen by PSEL, proportional path at rest |
| `psel` | output | 2 | PSEL: 00 middle, 01 low, 10 high |
| `band` | output | 5 | BAND |
| `trim` | output | 6 | TRIM |
| `ndiv` | output | 5 | NDIV |
| `lock` | output | 1 | LOCK |
| `lol` | output | 1 | LOL, sticky |
| `cal_fail` | output | 1 | The sequencer stopped without lock |

EN, PRESET and PSEL come straight from flip-flops, so they cannot glitch into the macro.

## Registers

The register interface is synchronous to REFCLK. A write takes `address` and `write_data` on the
rising edge of REFCLK at which `write` is high. A read is combinational from `address`, and an
address with no register reads zero.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | read, write | 0 | Enable. Setting it starts the sequence from the bias wait, clearing it stops the macro |
| | | 1 | read, write | 0 | Auto relock after a loss of lock |
| | | 2 | read, write | 0 | Manual codes: skip the search and the trim and use BAND and TRIM as written |
| | | 3 | write | | Restart: writing 1 reruns the sequence from the band search |
| 1 | NDIV | 4:0 | read, write | 24 | N. A write of 12 to 24 applies N, drops LOCK and restarts the sequence |
| | | 15 | read | 0 | Error: the last write held a value outside 12 to 24 and was not applied |
| 2 | BAND | 4:0 | read, write | 16 | Write sets the manual band, read gives the band in use |
| 3 | TRIM | 5:0 | read, write | 32 | Write sets the manual trim, read gives the trim in use |
| 4 | STATUS | 0 | read | 0 | LOCK |
| | | 1 | read, write 1 to clear | 0 | LOL, sticky |
| | | 2 | read | 0 | CAL_FAIL |
| | | 3 | read | 0 | Busy: bias wait, search, trim or acquisition |
| | | 7:4 | read | 0 | Sequencer state, as in the table below |
| 5 | COUNT | 15:0 | read | 0 | Last count difference D of the trim, signed |

The manual band and trim are taken when the sequence starts, so a change takes effect at the next
restart. The NDIV error flag clears at the next write of a valid N.

| State | Code | Outputs |
|---|---|---|
| IDLE | 0 | EN low, PRESET high |
| BIAS | 1 | EN high, PRESET high, middle preset |
| SEARCH | 2 | PRESET high, middle preset, trial band |
| CHOOSE_LOWER, CHOOSE_UPPER | 3, 4 | PRESET high, middle preset, the searched band and the one above |
| TRIM_LOW, TRIM_HIGH | 5, 6 | PRESET high, PSEL 01 then 10 |
| DIVIDE | 7 | PRESET high |
| ACQUIRE | 8 | Middle preset for 8 cycles, then PRESET low |
| LOCKED | 9 | PRESET low |
| HOLD | 10 | PRESET low, LOCK low, after a loss of lock without auto relock |
| FAIL | 11 | PRESET high, middle preset, CAL_FAIL high |

## Sequence

Setting the enable bit raises EN, and the sequencer waits 75 reference cycles (0.3 µs) for the
bias, since the macro gives no ready signal. It then searches the band by successive approximation
from the top bit down. For each bit it sets the bit, presets VCTRL to the middle level, waits 8
reference cycles and counts divided edges over 64 reference cycles. A count above 64 means the ring
is too fast and clears the bit again. After the fifth bit it counts the band found and the band
above it once more, and keeps the one whose count is nearer 64, the lower band on a tie. The
search takes seven counts of 72 cycles, about 2.0 µs.

These windows are not aligned, so each count lands on either whole number next to its exact value,
depending on where the window falls against the divided clock. When the target lies near the middle
between the two bands, for instance at 62.7 and 65.0 counts, the pair can read 63 and 65, which ties
and keeps the lower band, or 62 and 64, which keeps the upper one. The band kept then follows the
phase of the divided clock. Either band holds the target, and the trim measures the band that was
kept, so its D and TRIM follow that band.

The trim presets VCTRL low (PSEL 01) and then high (PSEL 10) and counts divided edges over 512
reference cycles at each. During the trim the divided clock runs within a few percent of the
reference, so its phase against the reference slides slowly and a plain window would be off by one
count at either end depending on where it opens. Each window therefore opens on a divided edge. We
wait, after the 8 settling cycles, for the first reference cycle with no divided edge or with two,
which is where the phase wraps, and open the window at the sample that follows a divided edge most
closely. A cycle with no edge means the previous sample was that one, and a cycle with two means
the present one is. Both windows then round the same way, and D is within one count of its exact
value. The wait is cut off after 64 cycles, which only happens when a preset lands within about
1.5% of the reference, where each count is off by at most one anyway.

D is the high count less the low count, about 43 at the nominal design. Both loop gains scale as
(20 + TRIM), so the trim is the mapped inverse of D:

TRIM = round(TRIM_NUMERATOR / D) - 20

with halves rounded up. TRIM_NUMERATOR is a parameter of `sisal_logic`, which ships with 2075, the
value that gives the model bench's bandwidth the most margin to both of its rows at ff (model with
schematic parameters, design notes, Damping: Cint and the trim numerator). `sisal_logic` passes it
to `trim_divider`, so the divider's own default of 2236 is not used. The divider finds
q = floor((2·TRIM_NUMERATOR + D) / 2D) one bit a cycle. A q outside 20 to 83, or a D below 16, is
outside what the trim can hold and ends the sequence in CAL_FAIL. By that arithmetic, 2075 lets
the trim hold D from 25 (TRIM 63) to 106 (TRIM 0), and D = 43 gives TRIM 28.

Acquisition presets VCTRL to the middle level for 8 cycles and then drops PRESET, which closes the
loop. From that moment the lock detector keeps the running difference between divided and
reference edges. LOCK rises once the difference has held for 256 reference cycles, and the value is
stored then. The acquisition window lasts 750 reference cycles (3 µs) from the loop closing, and
the sequencer enters LOCKED at its end if LOCK is high.

The plot below shows a whole cold start at N = 12, 18 and 24, from the model bench's co-simulation
at tt (`signoff sim signoff/sisal.toml model --corner tt`, model with parameters from the
schematic). The bias wait takes 0.3 µs, the band search 2.0 µs and the trim 4.3 µs, so the two
512-cycle counts are more than half of the time to lock. Once PRESET falls the ring is within 0.1%
of N·f_ref in 90 to 140 ns, and LOCK follows 256 cycles after the loop closed, 7.62 to 7.69 µs
after EN. The time axis starts at EN, which rises two reference cycles after the write to CTRL from
which the model bench counts its cold_start figure (7.63 to 7.70 µs in the same run). VCTRL is
drawn at its preset level while PRESET is high. The plot was drawn by `make cold-start
MODEL_RUN=build/signoff/sisal.sim.model/spec/model/tt` (`sisal/plots.py`), and `make plots` draws it
from the last whole sign-off run.

![Cold start at tt from the model bench](cold_start.png)

## Lock detection

In lock the divided and reference edges follow the same zero crossing of REF, so a count taken at
the reference's rising edge could dither by one. The Gray count is therefore taken on the falling
edge of REFCLK, half a period away, and again on the following rising edge, which gives the first
flip-flop 2 ns to settle. The number of divided edges in each reference cycle is the difference of
two successive binary counts, so the 4-bit counter holds up to 15 edges a cycle.

Once LOCK is high, any move of the difference by one from the stored value clears LOCK and sets
LOL. A single cycle slip moves the difference by exactly one, and a harmonic or subharmonic lock,
which the sampler holds as readily as the right one, moves it by one every reference cycle or two
and never lets LOCK rise. LOL stays set until it is cleared through STATUS or by reset.

On a loss of lock in LOCKED the sequencer starts a new acquisition in the same band and trim when
auto relock is set, and otherwise waits in HOLD with the loop closed and LOCK low until it is
restarted.

## Reference watchdog

Every register on REFCLK stops with the reference, so a lost reference would leave LOCK high. A
3-bit Gray heartbeat counts reference cycles, and the DIVCLK domain raises `ref_missing` when it
has not changed for 16 divided cycles. The flag acts on the outputs directly: LOCK is the detector's
lock with `ref_missing` low, and LOL is also high while `ref_missing` is high with the detector
locked. The flag holds until the REFCLK domain has seen it through its synchroniser and answered,
so it cannot be missed when the reference returns, however many divided edges passed while it was
away. The REFCLK domain then clears its lock, sets its sticky LOL and relocks as for a slip. A
missing reference during the search or the trim restarts the calibration, and during acquisition
it restarts the acquisition.

## Failure paths

Every path ends in LOCKED or FAIL, and FAIL holds CAL_FAIL high and LOCK low with VCTRL parked at
the middle preset.

| Condition | Action |
|---|---|
| The chosen band's count is more than 3 from 64 | FAIL, the target lies outside every band |
| D below 16, or a trim outside 0 to 63 | FAIL |
| No LOCK within 3 µs of the loop closing, or LOCK lost within that time | Hop one band against the drift and acquire again |
| A third hop needed, a hop past band 0 or 31, or any hop in manual mode | FAIL |

The drift is the sign of the running difference, against zero before lock and against the stored
value after it. A divided clock that fell behind hops one band up, and one that ran ahead hops one
band down.

## Parameters

| Parameter | Module | Value | Meaning |
|---|---|---|---|
| TRIM_NUMERATOR | `sisal_logic` | 2075 | Numerator of the trim, which then holds D from 25 to 106. It must stay below 8176 |
| NUMERATOR | `trim_divider` | 2236 | Default only, not used, since `sisal_logic` sets it to TRIM_NUMERATOR |
| BIAS_CYCLES | `sequencer` | 75 | Bias wait |
| SETTLE_CYCLES | `sequencer` | 8 | Wait after each preset |
| SEARCH_CYCLES | `sequencer` | 64 | Search window and its target count |
| TRIM_CYCLES | `sequencer` | 512 | Trim window |
| ALIGN_CYCLES | `sequencer` | 64 | Longest wait for a phase wrap before a trim window |
| ACQUIRE_CYCLES | `sequencer` | 750 | Acquisition window |
| BAND_REACH | `sequencer` | 3 | Largest distance from 64 of a usable band's count |
| MAX_HOPS | `sequencer` | 2 | Band hops before FAIL |
| HOLD_CYCLES | `lock_detector` | 256 | Cycles the difference must hold before LOCK |
| WATCHDOG_CYCLES | `divided_counter` | 16 | Divided cycles without a reference edge before `ref_missing` |

## Clock domains and timing

The crossings are the Gray count from DIVCLK into the falling-edge flip-flops of REFCLK, the Gray
heartbeat into DIVCLK, and the `ref_missing` request and its acknowledgement. Each is a Gray code
or a single level through two flip-flops, and each is an asynchronous path for timing. LOCK and
LOL mix `ref_missing` with REFCLK flip-flops in one gate, which is a status output and not a
clock or a reset. Each domain has its own reset synchroniser, so the DIVCLK domain stays in reset
until the divided clock runs. Yosys reads the RTL through `read_slang` with no warning and
synthesises it to about 1550 generic cells (`TMPDIR=/tmp yosys -p "read_slang rtl/*.sv; hierarchy
-top sisal_logic; synth"`).

## Verification

The logic bench (`signoff sim signoff/sisal.toml logic --corner tt`, `sisal/logic_bench.py`) runs
the reset test and 16 co-simulated cases once, as no process corner bears on them. The reset test
(`benches/logic_reset.sv`, Icarus) drives random and unknown values on the address, write data
and write strobe while reset is held and random or unknown data with the strobe low just after its
release, over 24 trials with the divided clock stopped or running at random rates. It counts every
output bit that is ever unknown from the assertion of reset on.

The cases run the RTL in Icarus under cocotb (`sisal/cosim.py`, `sisal/cosim_cases.py`) with the
model's `Plant` closing the loop. cocotb drives REFCLK from the plant's reference edges and DIVCLK
from `Plant.advance`, and passes the outputs to `Plant.set_controls` at each rising edge of REFCLK
where they change. Each case checks itself against the model. The bench uses the parameter set
measured at tt, `tests/cases/params_tt.json`, and falls back to `LoopParams.nominal()` only where
that file is missing. The table gives the results of the logic bench run on the measured set.

| Case | What it checks | Result |
|---|---|---|
| registers | Reset values of every address, read-back of CTRL, BAND and TRIM, manual codes applied at the start, enable cleared | pass |
| cold_start_n12, n18, n24 | Lock within 10 µs, LOCK high, no LOL, no CAL_FAIL, ring at N·f_ref, band one of the two around the target, D within one count of the model's, TRIM from the mapping | pass, lock in 7.60, 7.71 and 7.74 µs |
| band_overlap | Target a quarter, a half and three quarters of the way between the middle-preset frequencies of two bands at N = 18, lock in one of them | pass, bands 15, 15 and 16, lock in 7.66, 7.59 and 7.70 µs |
| trim_phase_sweep | Calibration at N = 24 over six starting phases of the divided clock. Both search counts within one of the model's, the band kept by the rule above, D within one count of the model's for the band kept, and D within one of each other among the runs that kept the same band | pass, band 23 with D = 47 (model 47.40) at four phases and band 24 with D = 49 (model 49.06) at two |
| clean_lock_hold | Lock at N = 12 held for 20 µs with no LOL | pass |
| single_slip | One cycle slip in lock sets LOL and clears LOCK, and writing 1 to STATUS bit 1 clears LOL | pass, LOL 16 ns after the slip |
| harmonic_lock | Manual band with the ring at twice N·f_ref at N = 12, LOCK never high, CAL_FAIL at the time-out | pass |
| subharmonic_lock | Manual band with the ring at half N·f_ref at N = 24, which the model holds in lock, LOCK never high, CAL_FAIL | pass |
| reference_stop | Reference stopped for 1 µs in lock, LOL and LOCK low within 100 ns, relock within 10 µs of its return with auto relock | pass, LOL after 72 ns, relock after 1.08 µs |
| dead_band_leg | The band that the search keeps at N = 18 barely follows VCTRL, CAL_FAIL within 20 µs with LOCK never high | pass, CAL_FAIL after 6.54 µs with D = 0 |
| target_outside_bands | Every band at half its frequency, N = 24, CAL_FAIL with LOCK never high | pass, CAL_FAIL after 2.03 µs in band 31 |
| acquisition_hops | Every gain from the sample to the ring cut to a thousandth (the integral path and its carry-over, the proportional path with its held charge, and VCMR's motion) and the target midway between two bands at N = 18, so that the model holds N·f_ref in no band. Two hops, then CAL_FAIL within 20 µs with LOCK never high | pass, bands 15, 16, 15, CAL_FAIL after 15.63 µs |
| ndiv_write_in_lock | N from 18 to 20 in lock, LOCK low within 50 ns, relock at N = 20 within 10 µs | pass, relock after 7.38 µs |
| ndiv_out_of_range | Writes of 25, 11 and 0 in lock set the error flag, leave N and LOCK as they were and set no LOL | pass |

With each window opened straight after its settling cycles instead of at a phase wrap, the same
sweep over twelve phases gave D from 42 to 44 (a scratch run of the calibration case on a copy of
the RTL, model at nominal parameters), which is the error that the alignment removes.

A planted fault (`tests/faults/lol_on_two.patch`) sets LOL only on a move of two. The single-slip
case fails with it and every other case passes, so the sign-off row of failed logic cases catches
it.

`sisal.cosim.cold_start(params_path, ndiv, workdir)` runs the cold start for the model bench and
returns the lock time and the band, trim and D that the logic chose, and
`sisal.cosim.calibrate(params_path, ndiv, workdir)` stops once the trim is written. Both build the
Icarus binary once in `workdir` and raise when the run does not reach lock or the trim. The cold
start also writes `cold_start_N_trace.csv` in `workdir`, a row at each rising edge of REFCLK, and
raises when the file is missing.

| Column | Unit | Value at the edge |
|---|---|---|
| time_s | s | Time of the edge |
| ring_hz | Hz | The ring's mean frequency over the reference cycle that ends at the edge |
| vctrl_v | V | VCTRL in the model, the preset level while PRESET is high |
| en, preset, band, trim, ndiv | | Controls to the macro, as the model takes them at the edge |
| state | | Sequencer state code |
| lock, lol, cal_fail | | Status outputs |

## Layout

The logic is placed and routed by the kit's stock OpenROAD flow for asap7 (`flow/run.sh`), with
synthesis at the slow corner and repair at the slow and fast corners. The SDC (`flow/constraint.sdc`,
in ps) clocks REFCLK at 4 ns and DIVCLK at 1 ns, since the divided clock reaches 750 MHz during
the band search, and applies a 5% derate either way with 20 ps of clock uncertainty. The two
clocks are asynchronous to each other, because the count crosses as a Gray code and the watchdog
by a two-flop handshake. The register bus and the codes to the macro get 800 ps of input and
output budget against REFCLK, and the reset input is a false path, since reset_sync releases it in
each domain.

Each cell is padded by a site either side, and the detailed router takes its pin access points
from global routing instead of searching again. Both are there to shorten the flow (design notes,
run time of the sign-off run).

The flow bench times the routed layout on its extracted parasitics with one corner's Liberty loaded
at a time and prints the worst setup and hold slack at each, the derate as the timer applies it,
both periods and the detailed router's count of violations. Its figures are in the README and the
run notes in doc/design_notes.md.

A planted fault (`tests/faults/router_one_pass.patch`) leaves the detailed router's last iteration
at 0, as set to look at its first pass. The router stops with 384 violations, the flow still
times the layout, and the route_violations row catches it.
