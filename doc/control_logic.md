# Control logic

The control logic is not built yet. This page holds the rules that its RTL, its cocotb bench and
the model must follow, so that they are in place when the logic is written. The logic is
synthesisable SystemVerilog with an asynchronous reset, clocked by REFCLK, with a small counter in
the DIVCLK domain whose count crosses over in Gray code.

## Sequence

The start-up sequencer waits for the bias, then runs the band search, the trim and the
acquisition. The band search is binary over the five band bits. Each step presets VCTRL to the
middle level, waits 8 reference cycles and counts divided edges over 64 reference cycles against
64. The search then counts its result and the next band up and keeps the one whose count is nearer
64, the lower band on a tie. The loop bench does the same search at the middle preset before it
closes the loop.

The trim presets VCTRL low (0.22 V) and then high (0.43 V) and counts divided edges over 512
reference cycles each time, each window opening on a DIVCLK edge. The difference D, about 43,
measures the loop gain, and TRIM is its mapped inverse. PRESET also holds the proportional
transconductor's input at VCMR, so that the proportional path cannot pull the ring during the
band search and the trim. The model must keep the proportional path active whenever PRESET is low.

## Lock detection

From the moment the loop closes, the logic keeps the running difference between divided and
reference edges. The divided count is sampled about half a reference period away from its in-lock
edge, because in lock the DIVCLK and REFCLK edges follow the same zero crossing and a count sampled
at that edge can dither by one. The difference is stored when LOCK is asserted, and LOL is set on
any change of one from the stored value. A single cycle slip changes the difference by exactly one,
so a threshold of two would miss it.

LOCK is asserted once the difference has held for 256 reference cycles. A watchdog in the DIVCLK
domain clears LOCK and sets LOL when no reference edge arrives for 16 divided cycles. A write to
NDIV drops LOCK and restarts the sequence.

## Failure paths

Every path ends in LOCK or CAL_FAIL. Acquisition that has not locked within 3 µs, or loses lock
while settling, hops one band in the sign of the drift, at most twice. The sequencer then stops
with CAL_FAIL set and LOCK low, and it does the same when the target lies outside every band or D
falls outside the trim's range.
