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

## Proportional path through a replica of the ring's control leg

The ring's frequency follows VCTRL through one NMOS leg (64 fins, lvt, l = 40 nm) on its virtual
ground. The first proportional path was a weak-inversion transconductor whose current was
injected into that virtual ground. Its gain followed the bias resistor, the temperature through
the thermal voltage, and the ring's sensitivity to injected current, none of which the trim's
count difference D sees, so a trim that corrects Kvco can leave the proportional gain 25% high at
ss.

The control leg is split in two devices of the same flavour and length. One, of Wc fins, keeps
its gate on VCTRL. The other, of Wp fins, has its gate on VPROP, which rests at VCTRL. With the
proportional path at rest the ring is unchanged, since Wc + Wp = 64, so Kvco and the bands stay
as they are. The proportional path moves VPROP away from VCTRL by a capacitor ratio of the held
sample's excess over VREFH, and the ring's frequency then moves by Kvco·(Wp/64)·ΔVPROP. The
proportional gain over Kvco is a ratio of fins and capacitors, so D measures both paths and one
trim code holds both.

The proportional network is switched-capacitor. A capacitor Cp, built from the same 0.2 fF units
and trim code as the integrator's input capacitor (a fixed part and 63 trimmed units), sits
between XP and VPROP, with a hold on VPROP. While TRACK is high (the last prescaler cycle before
the sampling instant), VPROP is reset to VCTRL and XP to VREFH. At PH1 the sample moves onto XP
and VPROP steps by Cp/(Cp + Chold + Cgate) of it, and holds until the next TRACK. While PRESET is
high the reset stays closed, so the proportional path rests during the band search and the trim.

Two limits bound the sizes. The trim must scale the proportional gain in proportion, as it does
the integral gain (a fixed part and 63 units), but VPROP's step is Cp/(Cp + Chold + Cgate), which
is linear in Cp only while Cp is small against the rest, and a small ratio costs gain that the
first path had (1.40 GHz per volt of XP at tt, 0.57 of Kvco). Where the capacitor ratio cannot
give both, the trim moves to the leg instead: Wp is split in binary units whose gates are switched
between VPROP and VCTRL by TRIM, so the proportional gain follows the units while the width at rest
stays Wc + Wp, and Cp with its hold stay fixed and can be sized for gain. The hold must then be
large against the gate capacitance that TRIM switches onto VPROP.

The proportional update is therefore applied from PH1 to the next rise of TRACK, about 80% of the
reference period at N = 24 and less at N = 12, where TRACK is a larger share of the period. The
model takes the update instant and the reset instant from the counter's phases at each N.

| Block | Ports | Change |
|---|---|---|
| prop | VDD VSS XP VREFH VCTRL TRACK PH1 PRESET TRIM[5:0] VPROP | switched-capacitor network of Cp and the VPROP hold; the transconductor and IBPROP are gone |
| ring | VDD VSS EN VCTRL VPROP BAND[4:0] OUT | control leg split into Wc fins on VCTRL and Wp fins on VPROP |
| bias | IBPROP unused | left unconnected, or removed with its mirror |

The project holds the ratio with a row of its own, read from the ring bench: the proportional gain
over Kvco within ±5% of its value at tt, at every corner.

## Integral gain as a capacitor ratio

The integral step per cycle, gi, is the share of the held sample that reaches the integral input
times Cin/Cint. The integrator bench gives 0.0094, 0.0081 and 0.0106 at tt, ss and ff (-15% and
+12%), which is more than the ratio of capacitors that scale together. The shares that do not
scale are found at their cause (device and wire capacitance on the hold, XI and the summing node,
the OTA's settling in PH2 at ss, its finite gain and leak) and removed until gi at ss and ff is
within ±5% of tt's. The project holds this with a row of its own, read from the integrator bench,
which then runs in CI at every corner.

## Bandwidth budget after trim

With both gains a ratio of the same Kvco, the trim's residual error is D's count error (2.3%), the
presets' ±5% with VDD, the trim step (1.5%), the ring's curvature between the presets (5%), and
what remains of the corner spread of the two ratios (±5% each). The worst sum is within the ±17%
that keeps the bandwidth between 8.4 and 11.7 MHz.
