Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan by hand and with small numeric scripts and ran no circuit. A second reading
of the plan added cases S1 to S4. The table keeps each finding with the fix taken and the test or
run that covers it. Where that test belongs to a part that is not built yet, the entry says so, and
the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop gains sized in continuous time (Gp 0.3, Gi 0.015, K 0.75) give 12.6 MHz in the
       z-domain, and 14.6 MHz once the control update lands half a period late, so the
       bandwidth's upper limit fails at every corner.
     - serious
     - Gains sized in the z-domain with both update delays: K·Gp = 0.185, K·Gi = 0.0072, with
       PH2 decoded at half the count so that its delay does not follow N. Centre 10.0 MHz.
     - Model bench rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` over N = 12 to
       24 at every corner, with both update instants measured at the corner. The behavioural
       loop deck ``benches/loop_behavioural.sp`` checks the gains in the time domain.
   * - R2
     - A model that applies the new control at the sampling instant reads the bandwidth 6 to
       13% low and differs from the circuit by 12% of the step in the first cycle.
     - serious
     - The model splits each period at the measured update instants of both paths.
     - ``sisal/model.py`` splits the period at both instants (pytest cases against a hand-worked
       period and the z-domain transfer against the plant). The loop bench's
       ``model_error_pct`` judges it against the transistors.
   * - R3
     - Stopping the loop run when the model predicts 2% of a 20° step leaves 7.7 ps
       peak-to-peak over the last 16 cycles, and a run long enough to pass takes 25 to 32
       minutes a corner.
     - serious
     - 10° step, run about 290 ns after it, netlist held near 300 devices, two-run form at any
       corner over 30 minutes.
     - Loop bench at tt, ss and ff at a 4 ps step, run after the step for as long as M4 sets
       (78, 74 and 78 cycles), 23.6 to 27.5 CPU-minutes a corner with the model comparison; rows
       ``lock_tt`` and ``lock`` (2.51, 0.15 and 4.60 ps). The 3.3 ps step was checked against
       2 ps at tt, and the 4 ps step against 3.3 ps at every corner (design notes).
   * - R4
     - A loop run that starts with the filter memory undefined gives two readings of the same
       deck 76% of the step apart.
     - serious
     - The loop bench searches the band, refines the starting VCTRL with two probes of the whole
       loop with REF at its common mode (a Newton and a secant step), starts REF at a rising
       zero crossing, settles until the last eight phase errors span less than 4 ps, and then
       steps the REF source's phase behind its 50 Ω. The model starts from the loop's state at
       the step.
     - Loop bench, ``model_error_pct`` (7.7, 13.1 and 9.1% at tt, ss and ff). ``make loop-twice``
       runs the bench at tt with the step after at least 8 and at least 16 settled cycles:
       lock_ps 2.51 and 2.85 ps and ``model_error_pct`` 7.72 and 7.90%, within the margins of
       1 ps and 5 points (design notes, Loop started twice). Both runs came before the settling
       check was mended (M9), so they stepped after exactly 8 and 16 cycles.
   * - R5
     - Each 512-cycle trim count is off by up to one and the presets follow VDD, so the trim
       is off by ±11.5% before curvature.
     - serious with R1
     - Windows open on a DIVCLK edge, presets widened to 0.22 and 0.43 V (D about 43), ±5% of
       VDD carried in the bandwidth budget.
     - Logic bench case ``trim_phase_sweep``: each count and D within one of the model's ideal
       for the band kept, over six DIVCLK phases. Model bench bandwidth rows at ss and ff use the
       D that the RTL counts in co-simulation.
   * - R6
     - With 10% band overlap a 64-cycle count cannot resolve the target in the overlap, and a
       tie at ff leaves the target 15 MHz past the clamp.
     - serious
     - Band steps of at most 5% of f, the nearer of two counted bands kept (the lower on a
       tie), a band hop when acquisition fails.
     - Ring bench prints the worst band step (``band_step_pct``). Logic bench case
       ``band_overlap`` (targets at a quarter, half and three quarters of an overlap) and the
       tie rule checked from the RTL's own counts in ``trim_phase_sweep``. The 0.1% sweep with
       presets at 0.665 and 0.735 V is not built.
   * - R7
     - A frequency-count lock detector cannot see a loop clamped 0.25% off frequency.
     - serious
     - Lock judged by phase from the running edge difference.
     - Logic bench cases ``single_slip``, ``harmonic_lock``, ``subharmonic_lock`` and
       ``clean_lock_hold`` (20 µs). A loop clamped 0.25% short is not a case, because the
       proportional path holds such a loop in true phase lock.
   * - R8
     - With every register on REFCLK, a lost reference freezes the logic with LOCK high.
     - serious
     - A watchdog in the DIVCLK domain clears LOCK and sets LOL.
     - Logic bench case ``reference_stop``: LOL 72 ns after REFCLK stops, relock 1.1 µs after
       it returns.
   * - R9
     - A dead band leg, a misread count or a rejected lock reruns the same search for ever.
     - serious
     - Acquisition time-out, at most two band hops, then CAL_FAIL with LOCK low.
     - Logic bench cases ``dead_band_leg``, ``target_outside_bands`` and ``acquisition_hops``,
       each ending in CAL_FAIL with LOCK low within 20 µs.
   * - R10
     - A single-OTA PI filter puts the integral input capacitor below 1 fF, and its switch
       charge alone gives about 20 ps of static phase error at the slow corner.
     - serious
     - Integral and proportional paths split: SC integrator with an input capacitor of at
       least 10 fF drives VCTRL, a transconductor drives the ring's proportional input, and
       neither sees REF while the sampler tracks.
     - ``spice/integrator.sp`` and ``spice/prop.sp``. The offset bench over 16 seeds is not
       built yet.
   * - R11
     - The in-band jitter budget left out kT/C of the filter capacitors (5.3 ps with the old
       filter).
     - serious with the old filter
     - Sizes of R10, and the estimate includes kT/C of the hold and the integral input and
       the OTA noise doubled by CDS.
     - Jitter bench (``python3 -m sisal.jitter``) at tt, ss (125 °C) and ff: rj_ps 3.25, 3.30
       and 3.52 ps (estimate). The hold's kT/C gives 0.45, 0.55 and 0.41 ps, the integral
       input's 0.56, 0.29 and 0.71 ps and the OTA doubled by CDS 0.79, 0.39 and 0.99 ps. The
       largest shares come from two holds the finding did not name, VCTRL's 20 fF hold (2.00,
       1.47 and 2.82 ps) and XP (1.95, 2.43 and 1.32 ps).
   * - S1
     - The proportional path stays closed while PRESET holds VCTRL, so during the band search
       and the trim it pulls the ring by up to 2.9% of f and corrupts the counts; in a centred
       band the trim then reads D about 31 instead of 43.
     - serious
     - While PRESET is high, ``prop`` takes its pair's input from VCMR through a multiplexer in
       place of XP, so the proportional path rests at its zero while VCTRL is preset. A plain
       switch from XP to VCMR was tried first and did not hold, since the sampler still drives
       XP at every PH1. The model must keep the path active whenever PRESET is low.
     - Row ``preset_holds_prop`` of the sign-off configuration: the ring bench's frequency
       change per volt of XP with PRESET high, within ±0.05 GHz/V at every corner. The model's
       ``Plant`` runs the proportional path whenever PRESET is low.
   * - S2
     - A band locked at one supply and temperature cannot follow the allowed changes: the ring
       runs from VDD through its legs, so its frequency moves about as fast as the supply, and
       VCTRL reaches the window's edge while LOCK stays high.
     - serious
     - None in the design. The drift bench holds 38.8, 28.0 and 19.2% of the ranges from each
       corner's own calibration (at tt -25.0/+13.9 mV of supply and -25.2/+64.5 °C). A probe
       deck shows that the ring's legs, in triode with their gates at the rails, give about 1.5
       times the supply drift and two thirds to three quarters of the temperature drift, while
       the stages take back part of it. Resistors for the always-on legs reached 52.7, 29.3 and
       21.8% and kept every ring row, but the loop then missed ``lock`` at ff (6.08 ps), so they
       stay out. A ring current from a supply- and temperature-stable reference, or band changes
       in lock driven by VCTRL's window, is needed, and either changes the architecture.
     - Row ``drift_held`` (drift bench at tt, ss and ff), in ``signoff/pending``.
   * - S3
     - The trim's count difference D measures only the integral path's ring gain, while the
       proportional path's gain follows the bias resistor and the ring's sensitivity to IPROP,
       neither of which D sees. The ±20% resistor spread moves K·Gp by -17% to +25% with D
       unchanged.
     - serious
     - None yet. Driving the proportional path through a scaled replica of the ring's VCTRL
       device would let D measure both gains.
     - Open, in ``signoff/pending``.
   * - S4
     - A single cycle slip moves the running edge difference by one, not two, so a loss-of-lock
       threshold of two misses it while the core clock gains or loses N cycles.
     - serious
     - The divided count is sampled half a reference period from its in-lock edge, the
       difference is stored when LOCK is asserted, and LOL is set on any change of one. The
       rule stands in the control logic's description.
     - Logic bench case ``single_slip`` (LOL 16 ns after the slip). The fault
       ``tests/faults/lol_on_two.patch`` (LOL on a change of two) makes it fail.

Review of the first loop
------------------------

The netlists and the waveforms of a whole sign-off run of the first loop on transistors (ring,
divider and loop at tt, ss and ff), the integrator bench at the three corners, and ring and
divider runs at the crossings were read for faults. Each finding is kept here with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The mean phase error in lock was -14.6 ps at tt and -21.8 ps at ff before any mismatch.
       At ss the charge left on the hold gave -21.0 ps and the XI reset switch's residue
       +10.1 ps, two errors of opposite sign that followed the corner differently.
     - serious
     - Each charge is taken back where it is made: an NMOS dummy on the hold driven by TRACKB,
       a dummy on XI driven by PH2B, and the summing node's dummies re-sized. The replica
       reference of the changed plan was not built (C3).
     - Offset bench at ss over 16 seeds (row ``static_phase_error``), sampler bench at tt, ss
       and ff.
   * - L2
     - At ss the last 16 cycles still moved by 5.37 ps, because the interpolated start left the
       ring about 28 MHz off in the loop's own state.
     - serious
     - Two probes of the whole loop with REF at its common mode refine the start by a Newton and
       a secant step. REF crosses zero at the fourth sampling instant, starting at its trough a
       quarter period before so that VCMR's filter takes no mean, and the loop settles until the
       last eight phase errors span less than 4 ps. The phase step comes 2 ns after a sampling
       instant for the same reason.
     - Loop bench at tt, ss and ff (rows ``lock_tt`` and ``lock``).
   * - L3
     - The trim's count difference sees only Kvco, while the proportional gain over Kvco was
       0.567, 0.709 and 0.434 at tt, ss and ff, so a trim that corrects Kvco at ss leaves the
       bandwidth at 12.7 MHz.
     - serious
     - A proportional path through a replica of the ring's control leg was built three times
       outside the main design. The third locked at every corner and removed the spread, but its
       model missed model_agreement (design notes). The transconductor stays.
     - Open, in ``signoff/pending`` (``review_S3``). The model bench's ``bandwidth_high`` row
       shows the effect at ss.
   * - L4
     - The integral step per cycle read 0.0094, 0.0081 and 0.0106 at tt, ss and ff. Part of it
       was the bench, which read VCMR's motion as gain. The circuit's own spread was -8% and +7%
       from the OTA's gain of 13 at ss, slow switch settling and the tracking PMOS's charge.
     - serious
     - OTA gain raised by a cross-coupled load, faster reset and transfer switches, the
       tracking PMOS halved, and the bench reads VCTRL against VCMR. Cint was later raised from
       456 to 600 fF for damping (peaking 2.007 dB at ff), and the row moved with it.
     - Row ``integral_gain`` on the integrator bench at tt, ss and ff (within 5% of tt's).
   * - L5
     - The range at ss rests on the top band (range_high 6.24 GHz at ss).
     - minor
     - No change made to the ring or its loads here.
     - Row ``range_high`` at ss.
   * - L6
     - The divider counted 38 errors at ff with 125 °C and 0.665 V, every N at 3 GHz. The
       prescaler divided by 3 with MC low, because q2's edge lifted the floating latch node and
       the evaluate device then drained the precharged node over the half-cycle.
     - serious
     - The swallow pull-down's series devices were swapped, so the MC device sits next to the
       floating node. No device was added.
     - Row ``divider_hot_low_supply`` (divider bench, ff at 125 °C and 0.665 V), and
       ``divider_count`` at tt, ss and ff.
   * - L7
     - A whole CI run took 196 CPU-minutes and each loop corner about 40.
     - serious
     - Loop bench at a 4 ps step with six saved vectors, KLU, fewer search runs, a start that
       leaves little to settle and 200 ns after the step. The model bench reads the ring over
       pairs of periods in fewer points, and its counter run takes 3 ps steps. The divider bench
       starts each N from a settled state, so the counter's recovery from power-up is now covered
       by the loop bench's start alone. The ring bench sizes its segments and steps from the band
       below. The integrator bench reads its row alone, and the trim sweep runs by ``make
       blocks``.
     - CPU times in the design notes. Three whole CI runs of the same design took 129.9, 161.3 and
       181.7 CPU-minutes, and a fourth, with the cuts, 156.1 on a host that ran the same offset
       bench 33% slower than in the first. With the jitter and drift benches and three faults,
       two more runs took 129.8 and 158.4. Each loop corner took 15 to 30 CPU-minutes. The budget
       is not held on a loaded host (``signoff/pending``).
   * - L8
     - With every wire load doubled, band 16 ran at 3.52 GHz at ss, and the loop bench's 3 ns
       band runs, which need about 3.9 GHz to reach their twelfth edge, voided the run.
     - minor
     - Band runs of 4 ns. A loop run at tt gave every figure the same to the last digit.
     - Loop bench at ss with 0.3 fF (``make margins``) and the whole CI run.
   * - L9
     - The integrator and integrator_swing benches failed their DC operating point at ss and
       -40 °C and at ff, on the dummy switches' singular nodes.
     - minor
     - Both start from ``uic`` after their presets. The integral step moved by under 0.13% at
       tt, ss and ff.
     - Integrator crossings (``make crossings``) and the whole CI run.
   * - L10
     - With every wire load at 0.3 fF, lock at ff reads 7.96 ps, bandwidth_low at ff 7.11 MHz
       and static_phase_error at ss 12.38 ps, and model_agreement at ss 19.07% of 20.
     - serious
     - None yet.
     - doc/margins.md, key ``wire_loads`` in ``signoff/pending``.
   * - L11
     - With the passives 20% low at ss, the sampler's fixed switch charge lands on a smaller
       hold, and the static phase error reads 12.24 ps against its 10 ps row (offset bench at ss
       with rscale and cscale at 0.8, -6.77 ps with no mismatch).
     - serious
     - None yet.
     - Offset bench with ``--at rscale=0.8 --at cscale=0.8``, key ``crossings`` in
       ``signoff/pending``.

Review of the changed plan
--------------------------

The changes for L1, L3 and L4 were reviewed before they were built by a reviewer who had no part
in them and got only the specification, the first plan and the change page.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With VPROP reset while TRACK is high, the proportional window is 0.82 T at N = 24 and
       0.73 T at N = 12, which D cannot see, and the bandwidth falls to 7.5 MHz at N = 12.
     - serious
     - The replica-leg path resets VPROP at the start of PH1, so the window does not follow N.
     - Applies to the replica-leg path, which is not in the main design (L3).
   * - C2
     - With the 10 fF hold, neither sizing of the replica-leg path reaches the proportional gain
       of the first path, and a trimmed Cp scales 1.2:1 where the integral path scales 1.9:1.
     - serious
     - The trim moves to the replica leg's units (20 + TRIM fins), with a fixed Cp.
     - Applies to the replica-leg path (L3).
   * - C3
     - A held replica value of about 10 fF as the reference of capacitors of 4 to 17 fF becomes
       a second, delayed proportional path and a memory, and the loop goes to 15 to 21 MHz.
     - serious
     - The replica reference was not built. VCMR stays the reference of both paths.
     - Offset bench, which uses the top level's wiring.
   * - C4
     - A replica cannot cancel the PMOS's late opening, which is a shift of the sampling instant.
     - serious
     - Measured first: the pair samples within about 1 ps of the vdd/2 mark at tt and ff, and
       3.1 ps ahead at ss after the PMOS was halved. The offset bench counts the instant in its
       total.
     - Sampler bench (``sample_delay_ps``) at tt, ss and ff, offset bench at ss.

Review of the calibrated loop
-----------------------------

The netlists under ``spice/`` and the figures and waveforms of a whole sign-off run of the
calibrated loop on a clean clone, with the crossing and fit runs named below, were read for
faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The trim counts one of the loop's two gains. The transconductor's gain over Kvco was
       0.559, 0.691 and 0.424 at tt, ss and ff (ring bench of the whole CI run), and the model
       bench read bandwidth_high 13.51 MHz at ss, 12.60 MHz at ss and -40 °C, and 13.09 MHz at
       ff, 125 °C and 0.665 V, so the spread follows temperature as much as process.
     - serious
     - A fourth attempt at the path through the ring's control leg made the leg linear (83 slvt
       fins at 60 nm, local gain within 13% of the chord that D counts, against 26 to 74% for
       the lvt leg) and gave the model the island as a state. Its ring bench met every range
       row, but the ratio read 8.5% high at ss, the model bench read 3.70 dB of peaking at tt
       and 2.77 dB at ss, and the calibration failed at ff at N = 12 (design notes). The
       transconductor stays. The ring bench now reads the proportional gain over the ring's
       local gain and the bend as figures.
     - Rows ``prop_over_kvco`` (ring bench) and ``bandwidth_high`` (model bench), both in
       ``signoff/pending`` with four recorded attempts.
   * - M2
     - With every wire load at 0.3 fF, lock at ff read 7.96 ps, bandwidth_low at ff 7.11 MHz,
       bandwidth_high at ss 13.15 MHz, static_phase_error at ss 12.38 ps and model_agreement at
       ss 19.07% (runs against the whole sign-off run of e239478).
     - serious
     - None yet. Run again against the tenth CI run: bandwidth_low at ff 7.11 MHz,
       bandwidth_high at ss 13.17 MHz, static_phase_error at ss 12.39 ps and model_agreement at
       ss 21.9% miss, and at tt and ff the loop bench stops at its cap, since the model from the
       loop's state needs 99 and 124 cycles after the step to settle against the 88 left. The
       bandwidth rows wait for a proportional path that the trim sees (M1). A corrected fit of
       the model bench's paths run showed that its integral gains moved with the wire loads only
       because it read the trim switches' kicks as gain (under 0.7% at 0.3 fF once corrected).
       That fit, with the proportional and ring gains read at the loop's own levels, is now the
       design's (M8), and the runs at 0.3 fF have not been made again on it. The integrator's
       local phases gave the static phase error 3.52 ps at 0.3 fF and are not in the design
       (M3).
     - ``make margins`` (runs in the design notes); ``doc/margins.md`` cannot be drawn while
       figures are missing, so key ``wire_loads`` in ``signoff/pending`` holds the figures.
   * - M3
     - At ss with the passives 20% low the static phase error read 12.24 ps against its 10 ps
       row (offset bench, seed 12, -6.77 ps with no mismatch against +3.16 ps at ss). Of the
       9.9 ps shift, the sampler's switch charge and tracking lag gave -5.6 ps, VCMR's filter
       about -2.8 ps and the integrator's capacitors -1.4 ps. A larger hold does not
       help, since the tracking lag grows as the charge per farad falls (a 20 fF hold samples
       10.2 ps ahead of the mark at ss), and no sizing of PMOS and dummy nulls both ends.
     - serious
     - None in the design yet. A TRACKB inverter of 24 and 16 fins centres the two ends (10.59 ps
       here, 8.11 ps at ss). VCMR's capacitors at 24 pF met the case (8.19 ps) with the integral
       step and XP's share within 0.6%, but VCMR's motion is part of the loop's gain, and the
       model bench at ff then read 2.20 dB of peaking and 8.02 MHz, so it was not kept. The cause
       was then traced to the summing node's switches, whose order at PH2's edges follows the
       thresholds. Local non-overlapping phases in the integrator met both crossings (5.00 and
       8.85 ps) and ss (4.37 ps), while the static error at ff rose to +13.5 ps with no
       mismatch, but the model bench's paths run then stopped at ss, so they are not in the
       design (fourth recorded attempt at the passives case, first at the cold one).
     - Offset bench at ss with rscale and cscale at 0.8 (12.20 ps) and at ss, -40 °C and
       0.665 V (18.27 ps, a second miss), runs of ``make crossings``. Key ``crossings`` in
       ``signoff/pending``.
   * - M4
     - At ff the last 16 cycles after the step moved by 4.31 ps against the lock row's 5 ps, and
       by 7.96 ps with every wire load at 0.3 fF, while the model started from the loop's state
       at the step put 5.87 ps on the same cycles. The 200 ns run ended inside the slow return of
       the step's undershoot, the doublet of an integral gain about a thirtieth of the
       proportional one, so the row read the tail and not the held loop.
     - serious
     - The bench runs the model from the loop's state at the step and runs the transistor loop on
       until every later 16 cycles of the model move by less than a fifth of the lock row (1 ps).
       Settling and the run after the step take at most 96 cycles together, and a loop that
       needs more fails. The bench's code drivers became sources behind the inverters' 3.5 kΩ.
     - Loop bench at tt, ss and ff (rows ``lock_tt``, ``lock``, ``model_agreement``, ``spur`` and
       ``power``): 78, 74 and 78 cycles after the step, the model's last 16 cycles within 0.99,
       0.96 and 0.94 ps, lock_ps 2.51, 0.15 and 4.60 ps, ``model_error_pct`` 7.7, 13.1 and 9.1%,
       24.7, 23.6 and 27.5 CPU-minutes (design notes, Run length after the step).
   * - M5
     - One whole CI run on a clean clone took 44 min 17 s and 192.6 CPU-minutes of user time
       (eighth CI run), against the specification's aim of 30 minutes and the 150 CPU-minutes
       that a 2-core machine affords within CI's 120 minutes. Each loop corner took 20 to 21
       CPU-minutes. The flow bench took 16.1, its layout fault reran the whole flow for 16.1
       more, and the circuit fault reran the model bench at every corner for 13.1.
     - serious
     - The detailed router reads the pin access that global routing has found instead of
       searching again, and a site of padding either side of each cell makes global routing's
       own search three times faster. The flow bench now takes 13.3 CPU-minutes. The layout
       fault leaves the router's last iteration at 0 and is caught by ``route_violations`` after
       one pass of the router, in 8.5 CPU-minutes, in place of the copied DIVCLK period, whose
       fault ran the whole flow. The block runs that the model, loop and jitter benches repeat
       at one corner cannot be shared, since each bench runs in its own folder beside the
       others. A trim divider that shifts its remainder would save a third of that module's
       cells and is proposed, not made. The whole run is estimated at 180.9 CPU-minutes and
       about 37 minutes. The loop bench's run until the model has settled (M4) added about 16.
       The eleventh CI run took 206.9 CPU-minutes, and the twelfth to fourteenth, of the same
       design a day later, 169.0, 152.6 and 153.3, the last in 31 min 26 s alone on the machine. The same benches
       alone took 1.5 to 1.7 times less than in the eleventh run, so the host moves the figure
       as much as the work does.
     - Whole CI runs, with the CPU times in the design notes. Key ``ci_cpu`` stays in
       ``signoff/pending``.
   * - M6
     - The only lock transient in the documents (``doc/lock_transient.png``) is the transistor
       loop's answer to a 10° step of REF from lock. A reader of the datasheet expects
       acquisition from power-up, through the band search and the trim, which the cold_start
       row judges but no figure showed.
     - minor
     - The co-simulated cold start writes a row at each REFCLK edge (the ring's mean frequency
       over the cycle, VCTRL, BAND, TRIM, the sequencer state and LOCK), and ``make
       cold-start`` draws N = 12, 18 and 24 beside the step response as
       ``doc/cold_start.png``. At tt LOCK rises 7.62 to 7.69 µs after EN, and the trim takes
       4.3 µs of it.
     - Model bench at tt (``signoff sim signoff/sisal.toml model --corner tt``, model with
       parameters from the schematic), every figure as in the whole CI run. pytest cases read
       and draw a made-up trace, fail on a missing or garbled one, and hold a co-simulated
       trace to the model's ring table.
   * - M7
     - The next-stage loads of the bench decks (the sampler bench's 16.6 fF integral input and
       2 fF on XP, the reference buffer bench's 20 fF and 5 fF, and those of the other block,
       loop and model decks) were plain values, so at ss and ff they stayed nominal while each
       block's own capacitors moved. signoff sim refused ``--at cscale`` on the bias, refbuf and
       sampler decks, which named no cscale, and the pending list blamed the tool. The sampler
       bench at ss read the hold's share to XI as 0.421 where 0.377 is right.
     - minor
     - Every on-chip load in the bench decks and the offset bench's stand-ins written
       ``{value*cscale}``. signoff sim now runs those three decks with the capacitors moved. It
       still refuses ``--at rscale`` there, since their only resistors are inside the blocks, and
       ``python3 -m sisal.passives`` moves rscale alone on them.
     - Crossings page (``make crossings``): the bias, refbuf and sampler runs with the passives
       moved are made through signoff sim, with rscale left out. Key ``crossings_passives`` in
       ``signoff/pending`` for rscale.
   * - M8
     - The model bench's block runs misread the loop. The paths run took the trim switches'
       kicks for integral gain and REF's stepped mean for VCMR's path, the proportional gain
       came from 50 mV steps of XP, 18 to 24% under the gain at the loop's 20 mV, and the ring's
       curve, read at the three presets, was 28 to 33% under the ring's gain at the loop's VCTRL
       at ff. The rows that the sign-off showed as met rested on errors that partly cancelled.
     - serious
     - The corrected runs are the design's: each code's gain and memory from runs of one sign
       with one decay, REF's phase moved where its mean holds, 20 mV steps of XP at the three
       presets with the gain's share by VCTRL, and ring curves at seven levels. The offset
       deck's phases come from copies of the counter's last gates, which bring its lock point to
       the loop's at ss and within 4 ps at tt. No circuit, Cint or numerator changed.
       bandwidth_low at ff (7.52 against 8.58 MHz) and jitter at ff (5.08 against 3.52 ps) were
       met only on the old runs and stand in ``signoff/pending``.
     - Model, loop, jitter and offset benches at tt, ss and ff in the fifteenth whole CI run:
       ``model_error_pct`` 3.65, 1.20 and 8.06% against 7.72, 13.07 and 8.00%, and the model
       started from the loop's VCTRL 4.9, 1.7 and 8.8% against 58, 24 and 37% (design notes,
       Integral gains of the paths run, The design on these runs). Pytest cases with known
       answers for the fit, the ramps, the curves, the XP steps and the share.
   * - M9
     - The loop bench's settling check never ran. Its count was made after the band search's
       runs and vanished with the closed run, so every run stepped after exactly 8 cycles, and
       at ss and ff the loop was still moving there (+4.3 ps and falling, -15.7 ps and rising).
     - serious
     - The count is made with the other carried values at the top of the control block. The
       check now steps after 8 cycles at tt and 12 at ss and ff.
     - Loop bench at tt, ss and ff (design notes, Failures and fixes of the run length). The
       loop started twice (R4) was run before the fix and has not been run again.

Review of the fourth attempt's plan
-----------------------------------

The fourth attempt's change page was reviewed before it was built by a reviewer who had no part
in it and got only the specification, the first plan and the change page. The attempt is not in
the design, so each fix below says what was done in the attempt or what a fifth one needs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The bandwidth budget does not close: the bend still spreads 16% from ss to ff, one count
       of D is 3.2% at ss, and with the presets, the trim step and the ratio the worst sum is
       22 to 25% against 17%.
     - serious
     - Not built. A map from D and N to TRIM with a fitted bend, or a leg without the bend.
     - Model bench at ss and ff (the attempt read 7.43 to 10.57 MHz at tt).
   * - P2
     - VPROP's load grows with the code, so its share of XP falls from about 0.9 at TRIM 0 to
       0.7 at TRIM 63 and the proportional gain does not follow 20 + TRIM.
     - serious
     - Measured in the attempt: 0.93 to 0.76 at tt (paths run), 3.40 times over the codes
       against 4.15 (ring bench). A dummy gate steered opposite each unit would hold the load.
     - Ring bench's ``prop_trim_ratio``, model bench's paths run.
   * - P3
     - The transfer switch's charge on XP, the plate's reset and the wider XP gate reach the
       sample, and the static phase error at TRIM 0 is already 0.5 ps inside its row.
     - serious
     - The offset bench with the attempt's prop, with dummies on the plate side alone, read
       -8.65 ps at ss (row met), of which -6.7 ps is the path's. Dummies on XP made it worse.
     - Offset bench at ss.
   * - P4
     - No break before make between the reset and the transfer; at ss and low supply the reset
       may leave 10 to 20% of the step; PH1 leaves little time for the plate at N = 12.
     - serious
     - Two more inverters before the transfer: a gap of 18, 26 and 13 ps and a reset of 58, 96
       and 35 ps at tt, ss and ff (scratch deck of prop). The slow, cold crossing was not run.
     - Block deck of prop at the corners.
   * - P5
     - The lag needs more than one state: VCTRL itself dips until PH2, the lag follows the code,
       and far from lock the slvt fins leave triode.
     - moderate
     - The attempt's model carries the dip and a lag per code read from the paths run (0.60 to
       0.44 at tt). The paths run then read the integral step at about twice the integrator
       bench's, and peaking at 3.70 dB.
     - Model bench, loop bench.
   * - P6
     - The island's reset charge reaches the floating VCTRL hold at every PH1.
     - moderate
     - Not built. A VCTRL hold several times the island, with an OTA that settles it in PH2.
     - Loop bench's spur.
   * - P7
     - The plate loads the sampler's hold in PH1, which moves both paths' share of the sample.
     - moderate
     - Measured in the attempt's paths run (XP share 0.31 against 0.36).
     - Integrator and model benches.
   * - P8
     - The slvt reset switch on VPROP leaks at 125 °C across the proportional step.
     - moderate
     - Not built. lvt or longer switches on VPROP.
     - Hold test of prop at ff and 125 °C.
   * - P9
     - The slvt leg moves the range: the top band at ff reaches 11.3 GHz and the lowest band at
       ss only just clears 6 GHz.
     - moderate
     - Seen in the attempt's model bench at ff, where band 0 at the middle preset ran at
       3.25 GHz and the calibration failed at N = 12.
     - Model bench at ff, ring bench.
   * - P10
     - The plate's reset returns its charge into VCMR.
     - moderate
     - Not built. A separate low-impedance tap, or a larger last capacitor on VCMR.
     - Sampler and offset benches.
   * - P11
     - A ratio bench that steps XP from a source skips the sampler, the counter's phases and
       the chord that D counts.
     - moderate
     - The attempt's ring bench drove PH1 after each step and printed the bend as well. REF
       through the sampler was not built into it.
     - Ring bench.
   * - P12
     - A TRIM write while running, a PRESET release against PH1, the ring stopped with PRESET
       low, and REF lost leave VPROP off VCTRL.
     - moderate
     - Not built. TRIM and NDIV only with PRESET high, the reset forced while EN is low.
     - Logic bench cases.
   * - P13
     - The kT/C of Cp's reset and the leg's own noise are missing from the noise budget.
     - minor
     - Not built in the jitter bench of the design, whose path is the transconductor.
     - Jitter bench.
   * - P14
     - The loop's CPU time grows with the path's devices and its short reset.
     - minor
     - Not run on the attempt.
     - Loop bench's CPU time.

Review of the integrator's local phases
---------------------------------------

The change page for the integrator's local non-overlapping phases (the static phase error at the
slow crossings, review M3) was reviewed by a reviewer who had no part in it and got only the
specification and the plan with the change. The review came after the change was built on its own
branch and measured, not before. The change is not in the design, since the model bench stopped at
ss with it (design notes), so the entries on the change say what it needs when it is taken up.
The others concern the plan as a whole.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The plan's bandwidth budget after trim called a worst sum of 23.8% "within ±17%". Only
       the root-sum-square, 10.4%, fits.
     - serious
     - The budget now states both sums and that it holds only for independent errors. The
       model bench judges the bandwidth at every corner, so the budget decides nothing alone.
     - Rows ``bandwidth_low`` and ``bandwidth_high`` (model bench).
   * - Q2
     - The design keeps the transconductor, so the trim still cannot see the proportional gain,
       and the ring's bend makes the count D misjudge both gains.
     - serious
     - Review M1 and S3, four recorded attempts.
     - Rows ``prop_over_kvco`` and ``bandwidth_high``, pending.
   * - Q3
     - The change's tables still held the 7-fin PMOS dummy, and no figure after the change was
       given at -40 °C and 125 °C.
     - serious
     - The change's figures at ss, ss at -40 °C, the passives at 0.8 and 0.3 fF are in the
       design notes, with the integrator bench at every corner.
     - Offset and integrator benches on the branch.
   * - Q4
     - A 70 aF balancing capacitor is below one wire load, follows the passives while the charge
       it balances follows the transistors, and will be set by the layout's coupling.
     - serious
     - Not taken up. A replica half with the same switches and phases would make the
       cancellation structural, and the layout must then be extracted.
     - Offset bench at the passives crossing and at 0.3 fF.
   * - Q5
     - The XI dummy Nxd stays on PH2B while its switch Nxr moved to the local AND, so Nxd may
       close before Nxr opens and leave Nxr's charge on XI.
     - serious
     - The change drove Nxd from an inverter after the AND. Its offset runs include it.
     - Offset bench on the branch.
   * - Q6
     - The static phase error is read at TRIM 32, while the loop at ss uses codes from 23 up at
       N = 12 (eleventh CI run), and the worst seed at TRIM 0 was 9.50 ps.
     - minor
     - The row is read at TRIM 32 as the plan fixed it. At TRIM 23, the lowest code that the
       logic picked at ss in the eleventh CI run, the worst of the 16 seeds reads 7.37 ps (seed
       10, +3.59 ps with no mismatch, 2.40 ps rms) against 6.27 ps at TRIM 32, under the row.
     - ``python3 -m sisal.offset --trim 23`` with the twelfth CI run's ss header and netlist
       (schematic, 531 s of CPU).
   * - Q7
     - The gaps of the local phases and the hold's sample against the OTA's loop could not be
       checked from the plan, which gives no phase widths.
     - minor
     - The divider bench prints the phases' widths and gaps. The change was checked by the
       offset and integrator benches, not by a timing bench of its own.
     - Divider, offset and integrator benches.
   * - Q8
     - The port tables of the replica-leg path read as if they were the design.
     - minor
     - The section's heading now says that it holds attempts that are not in the design.
     - Reading.
   * - Q9
     - The plan gives no device count or CPU time for the loop bench.
     - minor
     - The design notes give both (Run time of the closed loop). The change would add 18
       devices to the loop's 326.
     - Loop bench's CPU time.

Review of the linear leg and the difference buffer
--------------------------------------------------

The plan for a linear slvt leg with a proportional path through a difference buffer (architecture
page, A linear tuning leg and a proportional path through it) was reviewed before it was built by
a reviewer who had no part in it and got only the specification, the first plan and the change
page. The reviewer sized a single-stage buffer of its own in scratch decks (slvt PMOS pairs of 88
fins at 60 nm, two 8.8 µA tails, a mirror load) and ran it with the kit's cards. It read no
netlist of the project and ran none of its benches. The plan was changed for R20-1, R20-4 and
R20-5 before any circuit was built. None of these fixes is in the design yet, so each stays with
the part that is listed in ``signoff/pending`` under ``linear_leg``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20-1
     - g = (gm1/gm2)·A/(1 + A), and a single stage with a mirror load gives A of about 8 at
       125 °C and 22 at tt. At VCTRL = 0.325 V, g reads 0.956 at tt and 0.891 at ss, 7.8% low
       against the plan's 3%. VPROP also follows VCTRL by only 0.90 between the presets at ss,
       and by 0.68 near a lock point at 0.40 to 0.425 V.
     - serious
     - The buffer's loop gain must stay above 60 at every corner, by a cross-coupled load or a
       second stage (plan changed).
     - The buffer's bench sweeping g and VPROP − VCTRL over VCTRL at tt, ss, ff and both
       crossings, and the row on the buffer's gain. Not built.
   * - R20-2
     - The band search can leave the lock point anywhere from about 0.225 to 0.425 V, while the
       PMOS pairs keep their gain to about 0.40 V at ss, -40 °C and 0.665 V. There, g moves from
       0.926 at 0.225 V to 1.064 at 0.425 V.
     - serious
     - Keep the buffer's gain over the whole lock window, or move the bands and the middle
       preset down by about 25 mV. The plan states the lock window.
     - The buffer's bench at ss, -40 °C and 0.665 V up to the window's top. Not built.
   * - R20-3
     - The pairs are linear over about ±20 to 37 mV, and a 10° step puts about 50 mV on XP.
       The large-signal g at ss is 0.818 and 0.926 for the two signs of a 52 mV step against
       0.891 small-signal, which would take 8 to 25% of model_agreement's 20%.
     - moderate
     - The model takes the buffer's measured large-signal curve at the lock point (plan
       changed).
     - Model bench against the loop bench at every corner. Not built.
   * - R20-4
     - Presets symmetric about the middle give the same chord whatever their spacing where the
       bend is quadratic, so narrowing them does not bring the chord to the local gain, and a
       lock point ±0.10 V from the middle spreads the ratio further.
     - moderate
     - The narrower presets are dropped (plan changed). The local gain at the lock point over
       D's gain gets its own row over N = 12 to 24; a correction of D by the search's last
       count stays open if that row misses.
     - Model bench, from the seven-level curves. Not built.
   * - R20-5
     - With presets at about 0.255 and 0.395 V, D is about 24 at 0.665 V, so one count is 4.2%
       against the budget's 2.3% and coarser than the trim's step. The budget's worst sum
       becomes 26.3% against ±17%.
     - moderate
     - While PRESET is high a switch shorts VPROP to VCTRL and the buffer's output is off, so
       the presets stay at 0.22 and 0.43 V and D near 43 (plan changed).
     - Logic bench with the model, and the model bench's bandwidth spread. Not built.
   * - R20-6
     - The buffer's input gate (about 5 fF) joins the hold's passive share, which moves by
       -4.0% and +2.9% as the passives spread and is not seen by D.
     - minor
     - The budget carries 4% for it, or both pairs are halved.
     - Integrator and model benches with the passives at 0.8 and 1.2. Not built.
   * - R20-7
     - The plan did not say which TRIM runs while D is counted; a count at 32 for a result of 10
       weighs the follow loss 2.7% wrong at ss.
     - minor
     - D is counted at TRIM 32, which the sequencer holds, and the PRESET short of R20-5 takes
       the buffer out of the count.
     - Reading of the sequencer; logic bench.

The reviewer worked five more cases and found no fault. A trim code written in lock moves up to
31 fins between VPROP and VCTRL at up to 50 mV apart, about 5 mV on a hold of 35 fF for one period
and under 10 ps of phase. At PRESET's falling edge the first sample can put VPROP 0.25 V above
VCTRL for one period, which is ordinary acquisition. With every wire at 0.3 fF the buffer settles
a 20 mV step to 2% in 215 to 280 ps with 83 fins of load. The buffer's noise at VPROP, 16 to
24 nV/√Hz, gives 0.3 to 0.75 ps rms through the loop against the 5 ps row, and the buffer draws
about 0.02 mW. These figures come from the reviewer's own sizing, not from the design.

Review of the regulated drain under the leg
-------------------------------------------

The ring run with the split leg bent by 0.38 to 1.32 at the lock points, so the plan gained a
drain node held at VREG by a cascode and an amplifier (architecture page, The leg's drain held at a
fixed voltage). A reviewer who got only the specification and that plan reviewed it, with the
block-run decks of the ring and the buffer for reference, in about 105 scratch runs of its own
(29 CPU-minutes, schematic). The reviewer ran the first form of the ring deck, with an rvt pair,
an slvt cascode and a tail of a few µA; the amplifier was changed while the review ran (design
notes, Why the split leg bent, and the regulated drain). Its figures below are the reviewer's,
and none of the fixes is built. R21-1 and R21-3 stop the plan as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21-1
     - The ring's frequency goes as about rd^0.68, so the amplifier's noise at rd reaches the
       output. A noise run at the operating point gave 17.4, 25.8 and 11.1 nV/√Hz at rd at tt,
       ss and ff, flat to 300 MHz, with the four amplifier devices in equal shares. Through a
       type-II loop of 8 to 12 MHz that is 19 to 31 ps of jitter against the 5 ps row (estimate
       from the runs). A filter on VREG does not help, since the noise adds after it.
     - serious
     - A noise budget at rd, about 1.7 nV/√Hz at ss for a 2 ps share. Far more amplifier
       current, a higher VREG (the relative noise goes as 1/VREG), or a regulation loop far
       slower than the loop's bandwidth with a cascode that carries the fast steps.
     - A noise bench of the regulation and of ``prop`` at each corner, feeding the jitter
       estimate with the ring's sensitivities. Not built.
   * - R21-2
     - A filtered VREG must settle to about 0.2% before D is counted, since D is a difference
       across a 1.25:1 span. A 100 kHz filter of 80 kΩ and 20 pF takes about 10 µs, the whole
       cold start (estimate).
     - serious
     - Bypass the filter's resistor from power-up until just before the band search, or sample
       VREG. The plan states the corner, the capacitor and the settling.
     - A bias and ring start-up run to the count of D at ss and ff. Not built.
   * - R21-3
     - The ring's gain between the presets is 7.01, 5.20 and 9.06 GHz/V at tt, ss and ff in the
       bands near 6 GHz, about three times the earlier ring's. With the other gains unchanged the
       trim asks for 20 + TRIM of about 15, below the 20 fixed fins, so TRIM sits at 0 and the
       bandwidth is no longer trimmed. D rises to 120 to 170 counts, and every noise on VCTRL,
       VPROP and XP reaches the output three times stronger.
     - serious
     - Cut the leg's share of the ring current until the top band's span is about 1.1:1, or
       scale g and the integrator's ratio to about a third and re-centre the numerator. Check
       the counter's and the divider's widths at the largest D.
     - The ring bench's gains against a stated target, the model bench's bandwidth after trim,
       and a logic case at the largest D. Not built.
   * - R21-4
     - A 20 mV step of VPROP from a source delivers 0.916, 0.835 and 0.953 of its phase within
       one reference period at tt, ss and ff; through the buffer, 0.861, 0.776 and 0.897. That
       is -9.9% at ss against tt, from timing alone, which neither D nor the settled ring
       readings see.
     - serious
     - An amplifier bandwidth of about 1 GHz at ss. The proportional row reads the phase share
       within one period, within 3% of tt's.
     - An XP-step bench through ``prop`` into the ring at every corner, its figure passed to the
       model. Not built.
   * - R21-5
     - With 83 slvt fins at l = 200 nm (26.4 fF at tt against 9.3 fF at 60 nm) the buffer
       settles a 20 mV step to 2% in 0.99, 1.03 and 0.71 ns at tt, ss and ss at -40 °C, against
       0.5 ns. The ring's kick puts 7 to 9 mV peak to peak on VPROP, and VCTRL gains up to 20 fF
       at TRIM 0.
     - moderate
     - About twice the output stage's current, and the integrator's settling checked at TRIM 0.
     - The buffer's block run with the 200 nm leg at 40 mV: its second form settles within 221
       to 426 ps. The integrator bench at TRIM 0 is not built.
   * - R21-6
     - The local gain over the chord is 0.68 to 0.91 at 0.22 to 0.24 V, 1.06 to 1.13 at 0.30
       to 0.35 V and 0.88 to 0.94 at 0.41 to 0.43 V. A lock point near a window's edge puts the
       loop gains 32% below what D implies at ff. At ss, -40 °C the buffer's g rises from 1.008
       at 0.42 V to 1.43 at 0.46 V.
     - moderate
     - The band search keeps the lock point within about ±30 mV of the middle preset, which a
       nearer band always allows.
     - The ring bench's local gain at the lock points and a logic case with the target at a
       band's edge. The ring's block run reads 0.99 to 1.13 at the lock points the search
       chooses.
   * - R21-7
     - The first amplifier's loop gain is about 3 at ss and 8 at tt. rd reads 45.9 mV in band 0
       at ss against 40 mV. At ss, -40 °C the cascode's drain sits only 16 to 70 mV above rd at
       the top band. The tail's current follows the corner, 6.8 to 22.1 µA.
     - moderate
     - Bias the tail from the bias block, a gain of at least 30, and headroom for the cascode's
       drain at the top band.
     - The ring bench printing rd against VREG in every band at both presets, at every corner
       and crossing, with the amplifier's current. The second amplifier, now in the ring's
       deck, held 37.2 to 43.1 mV in scratch runs. The deck does not print rd yet.
   * - R21-8
     - VREG is free of R only while the beta multiplier runs in weak inversion. In strong
       inversion it goes as 1/R, and at ff, 125 °C, 0.665 V with VREG at 66.8 mV the top band
       loses its regulation. With R 20% high at ss, -40 °C the top band falls below 6 GHz
       (estimate).
     - moderate
     - Show the multiplier's inversion level, or take VREG from a weak-inversion ΔVGS.
     - The bias bench at rscale 0.8 and 1.2 and the ring bench at the resulting VREG. Not
       built.
   * - R21-9
     - With a PTAT VREG the frequency moves by +3.0 to +5.7 MHz/°C at 0.325 V, with a fixed
       VREG by -2.4 to -10.6 MHz/°C, so PTAT overcorrects about twice. The lock point then moves
       about 100 mV over the temperature range (estimate).
     - minor
     - VREG with about half the PTAT slope, and a stated drift that lock must hold.
     - The ring bench at both ends of the temperature range with the band held. Not built.
   * - R21-10
     - The plan shorts VPROP to VCTRL under PRESET, while the buffer's deck only switches the
       first pair's input to VCMR. That leaves VPROP − VCTRL at +2.3 and -0.4 mV at the presets
       at tt and up to +4.9 mV at ff, 125 °C, which makes D 0.65 to 1.1% low.
     - minor
     - Build the short of the plan and bench VPROP − VCTRL at both presets and PRESET's fall.
     - The buffer's block run with the short: VPROP − VCTRL under 1.6 µV at both presets at
       every corner and crossing, and 339 to 465 ps to settle after PRESET falls (design
       notes). Not in the design.

The reviewer found no fault in these cases. At ss, -40 °C and 0.665 V the amplifier's tail keeps
0.26 V across it and rd stays within 0.7 mV of VREG. When EN rises the first cycles run 25 to 40%
fast and settle within 1% in 1.4 to 3 ns, so counts in the first 10 ns must be ignored, which
the bias wait does. A trim code written in lock moves the frequency by at most 0.5%. With every
wire at 0.3 fF the top band at ss drops 0.7% and the prescaler divides. The stages' low level is
0.03 to 0.22 V, and the output inverter still gives the prescaler a full swing with a 42 to 48%
duty from 2.15 to 10.3 GHz at every corner and crossing. The regulation shows no peaking.
