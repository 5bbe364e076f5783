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

(filled from the runs below)

## Blocks

| Block | File | Devices | Function |
|---|---|---|---|
