# Changes to the loop's architecture

The first loop on transistors locked at every corner, but its readings showed three faults of the
plan itself. The static phase error is two to three times its row before any mismatch, the trim's
count difference D sees only the integral path's gain, and the integral gain moves with the corner
by more than the bandwidth budget allows. This page gives the changes that answer them. Everything
not named here stays as the plan of the first loop has it (blocks, ports, phases, the control
logic and the model).

## Static phase error nulled at the sampler and the integral input

The held sample is compared with VCMR, the mean of REF through a two-pole RC. Every charge that
the sampler leaves on its hold when TRACK falls therefore reads as phase error, and so does any
part of the integrator's switch charge that its dummies do not null. REF's slope is about
0.47 mV/ps, so each millivolt at the hold is about 2 ps.

We measured the shares at their causes with one-block runs before changing anything. The
sampler's PMOS opens an inverter delay after its NMOS. That delay happens to balance the NMOS
opening ahead of the vdd/2 mark, so the pair samples within about 1 ps of the mark, but the PMOS's
channel charge and TRACKB's feedthrough then land on the hold alone and leave it 9.9 mV high at
ss. On the integral side, the PH2 reset switch leaves XI 3.8 mV below VCMR, and the next sample
shares XI's old charge, which carries about 0.6 of that into the sample. The two errors have
opposite signs and cancelled to -9.9 ps at ss, but neither is small, and they follow the corner
differently.

The replica of the first change page was not built. Its held value was to become the reference
of both paths, but the integrator's input capacitor moves its full charge onto that reference in
every PH2, so a held node of about 10 fF becomes a second proportional path and a memory. A
replica also cannot cancel a shift of the sampling instant, since its input is DC. We tried the
replica inside the sampler instead, as a second gate on the bottom plate of the hold. It cancelled
the charge on the hold to 0.07 mV, but the common-mode jump of the floating pair reached XI
through the hold's parasitic capacitance (2.8 to 3.8 mV), and with complementary gates from
matched paths the pair opened 11 ps ahead of the mark, because each device opens a threshold
away from mid-supply.

Each charge is now taken back where it is made. A 4-fin NMOS dummy on the hold, driven by
TRACKB, turns on as the tracking PMOS turns off and takes back the charge that the NMOS leaves
on the hold. The PMOS is half the NMOS so that the sampling gain does not follow the corner, and
at that size its own charge no longer outweighs the NMOS's. A 4-fin NMOS dummy on XI, driven by
PH2B, takes back half of the reset switch's charge. The integrator's dummies on the summing node
are 2 fins on the NMOS side and 7 on the PMOS side, set with the offset bench at TRIM 32. VCMR
stays the reference of both paths and no port changes.

| Block | Ports | Change |
|---|---|---|
| sampler | unchanged | hold dummy Ndn on TRACKB |
| integrator | unchanged | dummy Nxd on XI, on PH2B, and the summing node's dummies re-sized |
| prop | unchanged | its reference stays VCMR |

The shares at ss, before and after, are below. The sampler's shares come from the sampler bench
(`signoff sim signoff/sisal.toml sampler --corner ss`, schematic), which holds PH1 off for 200 ps
so the hold can be read alone, and reads the instant from a sine against a DC input. The total
comes from the offset bench without mismatch, and the integral-path share is what the total
leaves after the sampler's shares.

| Share at ss | First design | Now | Run |
|---|---|---|---|
| Sampler's turn-off charge on the hold | 9.88 mV, -21.0 ps | 0.13 mV, -0.3 ps | sampler bench |
| Sampling instant against the vdd/2 mark | 1.24 ps ahead, +1.2 ps | 3.06 ps ahead, +3.1 ps | sampler bench |
| VCMR against REF's mean at the pin | -0.12 mV, -0.3 ps | -0.15 mV, -0.3 ps | sampler bench |
| Integral path's switch charge | +10.1 ps | +0.3 ps | offset bench less the above |
| Total without mismatch, TRIM 32 | -9.9 ps | +2.8 ps | offset bench |
| Total without mismatch, TRIM 0 and 63 | | +4.1 and +2.0 ps | offset bench |
| Worst of 16 mismatch seeds at TRIM 0 | | 9.50 ps (seed 10, +9.50 ps) | offset bench, `--trim 0` |
| Worst of 16 mismatch seeds (spe_ps) | | 5.99 ps (seed 10, +5.99 ps) | offset bench |

Without mismatch the total is now +6.1, +2.8 and +3.4 ps at tt, ss and ff, against -10.3, -9.9
and -16.1 ps before (offset bench, schematic). The integral path's share still grows as TRIM
falls, since a fixed charge on the summing node is worth more phase when the input capacitor is
small, and the integrator's dummies on TOP were sized at TRIM 32. One fin of either dummy moves
the error by 7 to 15 ps at TRIM 32, so a finer null would need smaller steps than a fin.

The offset bench adds mismatch on every device of the sampler, OTA, integrator and prop over 16
fixed seeds. The row is at most 10 ps and the plan's budget stays at 8 ps. The measured instant
includes the tracking lag, so the first three shares together (+2.5 ps) stand against the plan's
5 ps for lag, early opening and common mode. The spread over the seeds is 1.9 ps rms, against
3.2 ps before the OTA's gain was doubled and 1.5 ps in the plan. Before the merge most of it was
the OTA's offset left after the correlated double sampling, and the doubled gain leaves less of it.

The sampling instant at ss is 3.1 ps ahead of the mark, where it was 0.8 ps before the PMOS was
halved, because the smaller PMOS loads TRACKB less and opens sooner. It is part of the total above,
and a weaker TRACKB inverter brought it back by under 1 ps.

## Proportional path through a replica of the ring's control leg (attempts, not in the design)

This path is not in the design, which keeps the transconductor in `prop`. Two attempts beside the
design reached 24.6 and 9.61 ps of lock_ps at tt, and the third, built into a copy of the design
with the loop bench's refined start, met lock_tt with 1.83 ps, but its model missed
model_agreement and its bandwidth needs a new trim numerator (loop and model benches, schematic;
design notes). A fourth made the leg linear (83 slvt fins at 60 nm) and gave the model the island
as a state, and missed peaking at tt and ss and the calibration at ff (below). The sizes below are
those of the third attempt.

The ring's frequency follows VCTRL through one NMOS leg on its virtual ground. The first
proportional path was a weak-inversion transconductor whose current was injected into that virtual
ground. Its gain followed the bias resistor, the temperature through the thermal voltage, and the
ring's sensitivity to injected current, none of which the trim's count difference D sees, so a trim
that corrects Kvco could leave the proportional gain 25% high at ss.

The control leg becomes 83 fins of lvt at l = 57 nm in seven devices: a fixed part of 20 fins
whose gate is always on VPROP, and six binary units of 1 to 32 fins whose gates TRIM steers to
VPROP when its bit is set and to VCTRL when it is clear. VPROP rests at VCTRL, so at rest the ring
sees one leg of 83 fins whatever the code, and Kvco and the bands do not depend on TRIM. The
proportional path moves VPROP by the held sample's excess over VCMR, and the ring's frequency then
moves by (20 + TRIM)/83 of its gain to VCTRL. That is the integrator's law of 20 fixed and 63
trimmed units, so one code scales both paths, and D, which counts the whole leg, measures both.
The earlier leg was 64 fins at 40 nm. With 20 + 63 one-fin units it had to grow, and 83 fins at
57 nm carry its current within 1% at 0.325 V at every corner, with 3 to 7% more slope (DC runs of
the two legs alone, schematic).

The network in `prop` is switched-capacitor. A 30 fF capacitor Cp sits between a bottom plate
and VPROP. Each PH1 opens with a reset of about 60 ps, timed by four inverters on PH1, which puts
the bottom plate on VCMR and VPROP on VCTRL. The bottom plate then joins XP for the rest of PH1,
and VPROP steps by about 0.86 of XP's excess over VCMR and holds it until the next PH1. The
proportional step therefore lasts the whole reference period less the reset at every N, as the
first path's did, and no part of the window follows TRACK or the count. While PRESET is high the
reset stays closed and the transfer stays open, so VPROP sits on VCTRL during the band search and
the trim.

The reset must set Cp's charge completely in each cycle, or the path keeps a memory. Cp's charge
passes the two reset switches in series, so Cp times their resistance must be a few times shorter
than the reset, and both plates are released on the same edges, since a plate released while the
other is held changes Cp's charge. The island of Cp and the leg's gates (about 41 fF, of which the
52 gates at TRIM 32 are 11 to 13 fF) then shares with VCTRL's hold of about 26 fF, and the
integrator restores VCTRL in PH2 but not VPROP. An integral step therefore reaches the fins on
VPROP only over the following resets, while the fins on VCTRL take it at once. After one reset 0.68
of it is still missing from VPROP and after two 0.45 (prop bench, tt, schematic). A larger Cp raises
the share of the step on VPROP but lengthens that lag, which is why Cp is not larger.

| Part | Size | Reason |
|---|---|---|
| Cp | 30 fF | VPROP takes about 0.86 of the step, and an integral step reaches VPROP over the following resets (prop bench, tt, schematic) |
| Reset switches | 8 fins slvt NMOS and PMOS on each plate | the proportional step is gone after one reset (under 3% of it left at every corner, prop bench); the PMOS switches carry the top of the window and open together |
| Transfer switch | 4 fins lvt and a 2-fin dummy on the plate | low leakage of the floating plate while it holds; the dummy takes back its charge |
| Delay | four one-fin inverters, 1 fF on two nodes | a reset of about 60 ps at tt leaves most of PH1 for the transfer |
| Sampler's gate onto XP | 2 fins lvt, NMOS and PMOS | the plate loads XP by about 9 fF and must settle after the reset |
| Leg units | 20 + 1, 2, 4, 8, 16, 32 fins, lvt, l = 57 nm | 83 equal fins, so the gain follows 20 + TRIM; one-fin steering switches, two for the 32-fin unit |

The reset was first placed on TRACK. That made the window end at TRACK, a share of the period that
doubles from N = 24 to N = 12, and left only TRACK's 0.3 ns for Cp's two plates, which settled to
82% there (scratch ring runs, tt, schematic). Resetting at the start of PH1 fixes both. A Cp of
100 fF with 8-fin switches then removed only about 5% of an error of its charge each cycle, and
the first closed loop with this path did not lock (design notes).

The ring's tuning curve is not straight. Over the interval that VPROP covers in the bench's
proportional pass, about 0.28 to 0.37 V, the ring's gain to VCTRL is 3.12 GHz/V at tt, 1.41 times
the Kvco of the band ends (0.20 to 0.45 V) that the ring bench prints and that D sees between the
presets, 1.22 times at ss and 1.55 times at ff (ring bench, schematic). The first ring's leg shows the
same, 3.44 against 2.47 GHz/V (scratch runs of the first ring at tt, schematic). Both paths drive
the same leg, so both see the local slope, and the ratio of the two gains is set by fins and
capacitors. The ring bench therefore compares the proportional gain with the ring's gain to VCTRL
over the same interval (kvco_mid_ghz_per_v), and prints the bend itself as kvco_mid_over_band.
The bend is common to both paths, so it does not move their ratio, but it moves both loop gains
against D. The trim's budget holds 5% for it, and the bench shows 22 to 55% over the corners, so
that line of the budget must be rewritten, or D taken over a narrower interval about the lock
point.

The ring bench gives these figures in the band nearest 6 GHz at TRIM 32 (ring bench, schematic,
third attempt, `signoff sim signoff/sisal.toml ring` at each corner).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band nearest 6 GHz | 23 | 30 | 17 |
| Kvco between the band ends, GHz/V | 2.21 | 1.85 | 2.67 |
| Ring gain over the proportional step's interval, GHz/V | 3.12 | 2.26 | 4.15 |
| Proportional gain, GHz per volt of XP | 1.70 | 1.21 | 2.27 |
| Share of the XP step on VPROP | 0.860 | 0.858 | 0.848 |
| Proportional gain over the ring's gain at the same point (prop_over_kvco) | 0.545 | 0.535 | 0.548 |
| Proportional gain, TRIM 63 over TRIM 0 | 3.23 | 2.96 | 2.90 |
| Step from TRIM 31 to 32 | 4.1% | 5.0% | 4.4% |
| Proportional gain with PRESET high, GHz/V | -0.0001 | 0.0000 | 0.0001 |

The ratio is 1.8% low at ss and 0.6% high at ff, inside the row's 5%. The share on VPROP is nearly
the same at every corner, so the ratio follows the fins. The 20 + TRIM law gives 4.15 between the
trim's ends and 1.9% from code 31 to 32, and the bench reads less and more. A probe traced most of the difference to the bench's PH1, which is not
locked to the ring, so each transfer ends at a different point of the ripple that the ring's
virtual ground puts on the bottom plate. The bench's readings of the trim are good to about 2%
until its phases come from the counter, and the row of the trim's steps stays open until then.

The bottom plate loads XP by about 9 fF in series through Cp, mostly the leg's gates, against
about 2 fF for the first path's input pair, so the hold's share that reaches XP and XI falls (block
deck, tt). Its reset also puts about 9 fF times XP's excess onto VCMR once a cycle. VCMR is 12 pF and takes it,
but a reference of about 10 fF would move by half the sample, so `prop` keeps its reference on
VCMR. Its own offset only moves VCTRL, which the integrator removes, so it needs no replica.

| Block | Ports | Change |
|---|---|---|
| prop | VDD VSS XP VCMR VCTRL PH1 PRESET VPROP | switched-capacitor network of Cp with its reset, transfer and delay; the transconductor, TRIM and IBPROP are gone |
| ring | VDD VSS EN VCTRL VPROP TRIM[5:0] BAND[4:0] OUT | control leg split into 20 fixed fins on VPROP and 63 fins in binary units steered by TRIM |
| bias | IBPROP unused | left unconnected at the top level |

With the path, the project would hold the ratio with a row of its own, prop_over_kvco, read from
the ring bench: the proportional gain over the ring's gain at the same point, within ±5% of its
value at tt (0.545 in the third attempt's copy), at every corner.

### The fourth attempt

The lvt leg bends. Its local gain in the 6 GHz bands is 1.50, 1.26 and 1.74 times the chord
between VCTRL = 0.20 and 0.45 V at tt, ss and ff, so D, which counts the chord, misjudges both
loop gains by a factor that follows the corner. An slvt leg of 83 fins at 60 nm stays in triode
over the window and gives 1.04, 0.99 and 1.13 (ring runs of the leg alone, schematic). The fourth
attempt used that leg with the network above, dummies on the transfer switch and a
break before make between the reset and the transfer. Its ring bench met every range row and read
prop_over_kvco 0.470, 0.510 and 0.452, 8.5% high at ss, because Cp follows the passives while the
units' gates follow the transistors. The model bench read 7.43 to 10.57 MHz and 3.70 dB at tt and
8.11 to 10.04 MHz and 2.77 dB at ss, and the calibration failed at ff, where band 0 ran at 3.25 GHz
at the middle preset (design notes). A path of this kind needs Cp made of the leg's own device, a
load on VPROP that does not follow the code, a VCTRL hold several times the island, and the ring's
lowest band moved down at ff.

## Integral gain as a capacitor ratio

The integral step per cycle, gi, is the share of the held sample that reaches the integral input
times Cin/Cint. The first integrator bench read 0.0094, 0.0081 and 0.0106 at tt, ss and ff, but
part of that spread was the bench, which read VCMR's motion as gain. The circuit's own spread was
-8% and +7%, from the OTA's gain of 13 at ss, slow switch settling at ss and the tracking PMOS's
charge on the hold. A cross-coupled load doubles the OTA's gain, the reset and transfer switches
are faster, the tracking PMOS is half the NMOS, and Cint is 456 fF, which gives 0.00945, 0.00914
and 0.00967 (integrator bench, schematic). The row integral_gain holds gi within ±5% of tt's at
every corner.

## Bandwidth budget after trim

Once both gains are a ratio of the same Kvco, the trim's residual error is D's count error (2.3%), the
presets' ±5% with VDD, the trim step (1.5%), the ring's curvature between the presets (5%), and
what remains of the corner spread of the two ratios (±5% each). Their worst sum is 23.8% and
their root-sum-square 10.4%, against the ±17% that keeps the bandwidth between 8.4 and 11.7 MHz,
so the budget holds only if the terms add as independent errors. The trim's half step is also
1.7% rather than 1.5% at the low end of the codes in use at ff (design notes, Trim steps).

With the transconductor the model bench read 14.6 MHz at ss, past the row (model bench, model).
With the replica-leg path it reads 15.26 MHz at ss and 15.86 MHz at tt, at the trim numerator that
was set for the transconductor, so the bandwidth now misses its row by the gain's level rather than
by its corner spread (model bench, tt and ss, model with schematic parameters). The loop bench's
comparison also shows the model's proportional response faster than the transistors', so these
readings may be high. The ring's bend between the presets is also larger
than the 5% above, 22 to 55% over the corners in the ring bench, so that line must be rewritten, or
D taken over a narrower interval about the lock point. The ring bench now prints the bend as
kvco_mid_over_band with the transconductor too, and an slvt leg would bring it to within 13%.

## A linear tuning leg and a proportional path through it

The trim sets one code from one count, D, the divided edges gained between two VCTRL presets. D
holds the bandwidth only if both loop gains are the chord's gain times a ratio of fins or
capacitors. Today neither is. The lvt control leg bends from subthreshold to the stages' limit
across the window (local gain 0.59 to 1.48 times the chord in band 23 at tt), and the
transconductor's gain over the ring's local gain is 0.402, 0.564 and 0.275 at tt, ss and ff (ring
bench, schematic). This change makes the leg linear and drives the proportional path through it.

The control leg becomes 83 slvt fins at l = 60 nm, whose gain bends less than the lvt leg's. It is
split into a fixed part of 20 fins whose gate is always on VPROP, and six binary units of 1 to 32
fins whose gates TRIM steers to VPROP when its bit is set and to VCTRL when it is clear. A
continuous-time difference buffer in `prop` drives VPROP = VCTRL + g·(XP − VCMR). It is a
differential difference amplifier in unity gain with two matched PMOS pairs in weak inversion, one
on XP and VCMR and one on VCTRL and VPROP, so g is set by matched pairs and the buffer's own loop
gain. Both sets of fins sit at the same bias, so the proportional gain over the ring's local gain
is (20 + TRIM)/83 times g, the integrator's law of 20 fixed and 63 trimmed units. D counts the
whole leg, so the chord that D counts is the local gain within the leg's residual bend.

There is no Cp, no island, no reset and no transfer switch on XP. The ring's rest current does not
change with TRIM, because VPROP rests on VCTRL. The buffer's offset moves VPROP against VCTRL by a
few millivolts, which the integrator removes in lock.

While PRESET is high, a switch shorts VPROP to VCTRL, and a gate parts the buffer's output stage
from VPROP while its loop stays closed on a small capacitor, so that it is ready when PRESET falls.
The presets, the band search and the count of D then see one leg of 83 fins on VCTRL whatever
the code, the buffer's input range and gain leave D alone, and the presets stay at 0.22 and
0.43 V with D near 43. D is counted at TRIM 32, the code that the sequencer holds until the trim
is written. An earlier form of this plan narrowed the presets to about 0.255 and 0.395 V so that
the buffer could follow VCTRL through them. The review showed that this halves D's resolution
(one count is 4.2% at 0.665 V), and that presets symmetric about the middle do not bring the
chord nearer the local gain where the bend is quadratic, so the short replaced it.

The PMOS pairs need their tail above the highest input by a weak-inversion VSG. At 0.665 V and ss,
-40 °C, the inputs reach about 0.40 V, while the band search can leave the lock point anywhere
from about 0.225 to 0.425 V. The buffer must therefore keep its gain over the whole lock window,
or the bands and the middle preset move down by about 25 mV. Its own loop gain must stay above
about 60 at every corner, since g = (gm1/gm2)·A/(1 + A), and a single stage with a mirror load
gives A of about 8 at 125 °C. A cross-coupled load, as in the OTA, or a second stage brings it
there. The pairs are linear over about ±20 to 37 mV only, while a 10° step puts about 50 mV on XP,
so the model takes the buffer's measured large-signal curve at the lock point and not one
small-signal gain.

| Block | Ports | Change |
|---|---|---|
| ring | VDD VSS EN VCTRL VPROP TRIM[5:0] BAND[4:0] OUT | 83-fin slvt leg, 20 fixed fins on VPROP and binary units steered by TRIM; the always-on leg is narrowed so that band 0 stays under 3 GHz at the middle preset at ff |
| prop | VDD VSS XP VCMR VCTRL PRESET IBPROP VPROP | difference buffer in place of the transconductor, with the PRESET short from VPROP to VCTRL; TRIM leaves the block |
| bias | IBPROP at an eighth | IBPROP biases the buffer with 1.25 µA |

| Budget | Plan |
|---|---|
| Buffer gain g over the corners and the lock window | within 3% of tt's |
| Buffer loop gain A | above 60 at every corner |
| Buffer settling of a 20 mV XP step, 20 to 83 fins of load | within 0.5 ns to 2% |
| Local gain at the lock point over the gain that D counts | 0.9 to 1.1 over N = 12 to 24 |
| Proportional gain over the local gain (prop_over_kvco) | within 5% of tt's |
| Share of the held sample lost to the buffer's input gate over the passives' spread | 4% |
| Buffer current | under 20 µA |

The weighed alternatives were a proportional leg gated by a PMOS follower of XP (its fins sit at
0.55 to 0.6 V against VCTRL's 0.3 V, so their mobility follows temperature differently, and the
follower has no headroom at ss, -40 °C and 0.665 V), Asta and Green's filter on the one OTA (its
proportional step needs 6 to 12 times the charge that the 10 fF hold carries, so it needs a
buffered sample whose offset is phase error) and the switched-capacitor network of the third and
fourth attempts above (the island, the reset and the transfer switch's charge).

### The leg's drain held at a fixed voltage
The ring run with the split leg showed that a linear fin is not enough. The leg drains into the
ring's virtual ground, and as VCTRL rises the leg's conductance grows until that node falls from
about 150 to 35 mV (band 6, tt). The leg's gain is its conductance's slope times that drain
voltage, so it falls with it, and the frequency flattens out above the middle preset. At the lock
points the local gain was 0.38 to 1.32 times the chord that D counts. Stronger supply legs, a
wider always-on leg or a longer leg only moved the bend (design notes).

Every ground leg therefore drains into its own node, which a cascode and a small amplifier hold at
VREG = 40 mV. The ring's virtual ground is the cascode's drain. Each leg then works as a
conductance at a fixed drain voltage, the ring's current is VREG times the sum of the
conductances, and the ground side sets the rate because the supply legs are three times as
strong. At 40 mV the slvt fin is in triode over the window, and at l = 200 nm its gain bends
least. The split, the steering and the buffer stay as above, so the proportional gain over the
local gain is still (20 + TRIM)/83 times g.

The amplifier's inputs sit at 40 mV and its output, the cascode's gate, moves by about 0.2 V over
the bands and corners. It has a high-threshold PMOS pair, which lifts the tail far enough for the
pair to stay saturated at the top of that range, into wide slvt loads, and the cascode is lvt so
that its gate stays high enough at band 0 for the loads to stay saturated too. It must be fast,
because a cascode with a fixed gate passes only about half of a step of the leg's current at first.
With the amplifier the ring follows a 20 mV step of VCTRL to 98% within about 1 ns at tt, and 2 ns
at ss, where its tail runs at its least current (scratch runs, schematic). VREG comes from the bias
block, as a copy of its reference current in a resistor matched to the beta multiplier's, so it is a
PTAT voltage that offsets part of the legs' fall in conductance with temperature. Every part of
VREG's noise moves the ring's current by the same share, so VREG is filtered inside the ring.

| Block | Ports | Change |
|---|---|---|
| ring | VDD VSS EN VCTRL VPROP VREG TRIM[5:0] BAND[4:0] OUT | the ground legs drain into a node held at VREG by a cascode and an amplifier; the control leg is 83 slvt fins at l = 200 nm; supply legs three times the ground weights |
| bias | adds VREG | 40 mV from a copy of the reference current in a matched resistor |

| Budget | Plan |
|---|---|
| Regulated node against VREG over the bands, the window and the corners | within ±3 mV |
| Ring's response to a 20 mV step of VPROP | within one cycle to 90% |
| Span of the top band between the presets | about 1.1:1, today's ring's, so the gains and the jitter stay near today's |
| Noise at rd | about 1.7 nV/√Hz at ss, a 2 ps share of the jitter |
| Amplifier current | under 10 µA |

The block run of the ring with its drain held this way gave the fins' ratio within 1% at every
corner and a local gain of 0.99 to 1.13 of the chord at the lock points. Its review then found
that the amplifier's noise at rd reaches the output as 19 to 31 ps of jitter, that the ring's gain
between the presets came out about three times today's (a span of 1.27:1 at the top), and that a
proportional step reaches the frequency late by a different amount at each corner (design review,
Review of the regulated drain under the leg). So this form is an attempt, and the plan must
change on those three points before the ring is built.
