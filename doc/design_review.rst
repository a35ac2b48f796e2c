==================================
gadrix design review: the findings
==================================

Every finding of the reviews of the plan and of the landed channel, with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it with its latest
result. The reviews are those of the plan (D1 to D13), the second review of the plan (cases S1 to
S3), the review of the first landed channel (R1 to R7), the review of its change (F1 to F4 and
the open point), what the model found (M1), the review of the channel in its application (A1 to
A5), the review of the plan beyond the first channel (B1 to B7), what the discriminator's design
found (H1 to H7), the review of the application's design change (L1 to L5), what the control
logic's design found (K1 to K5) and the review of the landed discriminator and servo (E1, E2). Results name the run that made them; "CI" is
``signoff run`` in CI's run of ``.ci/run`` on a clean clone (section 1 of the README names it), and
a ``make`` target's record is the file that it writes in ``runs/``. Every figure is from the
schematic unless it says extracted.

The results of D1 to M1 come from runs of the channel before its change for the application
(the detector returned to VDD, the leakage servo, Rf at 1 nA, the load without its cascode and the
smaller ota pairs); they were not rewritten. The rows of the changed channel, with their figures,
are in section 4 of the datasheet, and the review runs were all made again after the change. The
"signoff run of 19:08 UTC" of rows A1 to L5 is ``signoff run signoff/gadrix.toml`` on the working
tree; CI's run on a clean clone (commit 24d3c54, ended 22:12 UTC) gave the same table. "CI (00:14
UTC)" in rows B2, B3 and H1 to H7 is CI's run on a clean clone of commit 406f6f9. "CI (06:14
UTC)" in rows B4, B5, B7 and K1 to K5 is CI's run on a clean clone of commit bf9495e (2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 4 14 20 6 20 16 20

   * - #
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - latest result
   * - D1
     - The undershoot bench counted the pulse's own tail.
     - An ideal CR-RC^2 at tau = 0.605 us is still 3.3% of its peak at 5 us.
     - high
     - Undershoot is the excursion opposite to the pulse, 5 to 30 us after the hit, floored at 0;
       the same-side tail is printed as tail_pct and judged by no row.
     - pytest on tests/cases/crrc2_ideal.sp and the analytic pulse; the undershoot bench.
     - pytest: undershoot 0, tails 0.84% (tau = 0.5 us) and 3.3% (0.605 us). CI (13:43 UTC), extracted core: undershoot 0 at every corner; tail_pct 1.72% at ss_hot, 0.40% at tt.
   * - D2
     - A MOS Rf cannot carry 1 nA at 150 Mohm.
     - Isat = Ut/R = 0.17 nA is below the leakage.
     - high
     - The replica sets Isat near 2 nA from a current at every corner (Isat - Ileak near 1 nA, case
       S3). The test's "below 60 mV up to 3 nA" cannot hold with that Isat; the leakage window is
       measured and stated instead.
     - ``make leak-window`` (runs/leak-window.txt); ``make leak-sweep`` (runs/leak_sweep.txt).
     - ``make leak-window`` (13:20 UTC), window (CSAIN - CSAOUT under 60 mV, extracted core): 1.79 nA at ff_cold to 2.00 nA at ss_hot, 1.88 nA at tt; 1.71 to 2.04 nA over 10 seeds at tt. Beyond it the DC continuation finds latched points. The 60 mV to 3 nA of the test is not met, as stated in the fix.
   * - D3
     - Rp's far end did not sit at the CSA input level.
     - 2.6% of charge lost at 40 fC, 4.2% at 10 fC, ~0.5% undershoot.
     - high
     - Rp runs from CSAOUT straight to SUM1, held at VREF1; Cp in series with Rin1.
     - The undershoot bench's prints at 50 fC; ``make d3-runs`` (10 fC, VREF1 +-5 mV);
       undershoot_mismatch.
     - ``make d3-runs`` (13:22 UTC), schematic, tt: I(Rp)/(8 I(Rf)) at 0, 1, 5, 10 us is 0.90, 1.02, 0.99, 0.99 at 50 fC and 0.96, 0.99, 0.98, 0.98 at 10 fC. VREF1 moved by -5 and +5 mV: undershoot 0 both ways, tail 0.42% and 0.41% against 0.42%, so far less than the plan's 0.3% per mV. CI (13:43 UTC), extracted core: undershoot_mismatch 0 in all 10 samples.
   * - D4
     - The shaper loads CSAOUT in band.
     - K = 0.12 with Cp = 4 pF costs 3.7% of peak and a model without K misses its row.
     - high
     - Cp ~2 pF, Rin1 ~230 kohm (3.86 pF and 111 kohm since Cf was doubled, M1); the model carries K.
     - ``make d4-model`` (runs/d4-model.txt): the pulse bench and the model bench at Cd = 0, 10 and
       30 pF, the model bench with its own transistor run and CSAOUT/Iin with and without the
       shaper; the model_peak row in CI.
     - Extracted core, tt, Cd = 0, 10, 30 pF (``make d4-model``, 13:29 UTC): gain 20.00, 19.62,
       18.89 mV/fC on the transistors against 19.93, 19.56, 18.82 from the model; CSAOUT/Iin lost
       to the shaper at 1/(2 pi Rsh1 Csh1) 0.68, 3.44, 8.79% on the transistors against 0.66, 3.42,
       8.77% in the model; K = 1.2, 6.4, 16.7%. CI (13:43 UTC): model_peak 0.07 to 0.67%, worst at
       ff_hot.
   * - D5
     - The gain window was centred too high.
     - A typical of 20.4 mV/fC leaves under 1% at ff_cold.
     - high
     - The typical is centred at 19.6 mV/fC +-2%.
     - The pulse bench at every corner (CI).
     - CI (13:43 UTC), extracted core: 19.62 mV/fC at tt; 17.62 (ss_hot) to 21.98 mV/fC (ff_cold).
   * - D6
     - Peaking closed with 1% at ss_hot.
     - 1.05 us typical gives 1.29 to 1.31 us at ss_hot.
     - high
     - The typical is centred at 0.99 us.
     - The pulse bench at every corner (CI).
     - CI (13:43 UTC), extracted core: 0.980 us at tt; 0.797 us (ff_cold) to 1.191 us (ss_hot).
   * - D7
     - SH1's peak and SH2's rest are tightest at ff_hot.
     - 0.2 to 0.3 V left for the otas' output devices at ff_hot.
     - high
     - VREF2 from a divider between VREF1 and 0.8 VDD; G1 = 3 (6 since Cf was doubled, M1).
     - ``make d7-headroom`` (runs/d7-headroom.txt); linearity at ff_hot (CI).
     - ``make d7-headroom`` (13:23 UTC), extracted core: at ff_hot ota #1's output device keeps 0.125 V of Vsd - Vdsat at SH1's 50 fC peak (3.32 V) and ota #2's 0.605 V at SH2's rest (PSP's vsat quantity). CI (13:43 UTC): linearity at ff_hot 99.54%.
   * - D8
     - Gate filters with a 10 kHz corner undo the degeneration.
     - 4kT fc/(2 pi C f^2) on M3's gate is 1.4 to 7 times Rs's own noise.
     - high
     - Filters of 10 Mohm rhigh with 2 to 40 pF (corners 0.4 to 8 kHz), their noise share held by
       a row.
     - The enc bench (csrc_noise, filter_noise in CI); ``make d8-caps`` (filter capacitors x10).
     - CI (13:43 UTC) at tt, extracted core: degenerated sources 1.93% (stretch limit 10%); filters and references 1.72% (limit 3%). ``make d8-caps`` (14:01 UTC, extracted core): ENC 325.6 e as drawn, 323.2 e with the filter capacitors x10 (-0.74%, under 2%).
   * - D9
     - CI time did not fit, and linearity hits piled up.
     - 35 to 130 min of serial transients; 0.24 V left on CSAOUT before the 50 fC hit.
     - high
     - Transients of at most 20 us (the undershoot bench 33 us for its window), linearity as
       separate runs, long sweeps as make targets.
     - CI prints each bench's wall time (tools/wall_times.py).
     - CI (13:43 UTC): the whole of .ci/run took 24 min 48 s on eight cores, while the make targets' records ran on the same machine; gadrix's spec check 1278 s of wall time, 9200.6 s of runs side by side, the longest run 391.9 s (linearity, nine hits).
   * - D10
     - A failed operating point would be silently replaced by a transient.
     - The 10 us transient from zero leaves ms nodes unsettled: power reads low, .noise is wrong.
     - high
     - The decks cut the transient fallback to 20 ps, so such a run cannot settle; measure.py gives
       no value for a run whose log shows the fallback or whose OUT drifts over 0.05 mV/us.
     - Every bench prints its drift; pytest checks the guard.
     - CI (13:43 UTC): none of gadrix's 91 run logs shows the transient fallback (each one's gmin stepping completed); the largest drift of OUT before a hit was 0.0021 mV/us (undershoot, ff_hot).
   * - D11
     - The enc bench took its gain from the wrong signal.
     - .noise sees the small-signal Rf, a 40 fC transient the large-signal one: up to 13% off.
     - high
     - The signal per electron comes from a 1 fC transient in the same deck.
     - The enc bench prints the 1 fC and 40 fC gains (CI).
     - CI (13:43 UTC) at tt, extracted core: 20.29 mV/fC at 1 fC, 19.62 mV/fC at 40 fC; ENC 325.6 e.
   * - D12
     - IBIAS sets two limits that no bench moves.
     - Isat follows IB_REP while the leakage is fixed; the Rs drop grows with IBIAS.
     - low
     - The IBIAS window is measured over +-30% and stated.
     - ``make d12-ibias`` (runs/d12-ibias.txt).
     - ``make d12-ibias`` (13:51 UTC, extracted core): at -30% (7 uA) and +30% (13 uA) gain, peaking, undershoot and linearity hold at all five corners (gain 17.29 mV/fC at worst, at 7 uA and ss_hot); linearity at ss_hot reads 99.31% at 13 uA, 99.35% at 12 uA and 99.39% at 11 uA. No point misses, and the IBIAS window is the range run, 7 to 13 uA.
   * - D13
     - The pedestal is set by the far plate's float time and by coupling.
     - 0.14 fF from a TEST_EN net to CSAIN at 3.6 V is the whole 0.5 fC.
     - low
     - Break-before-make gap of ~2.5 ns; CSAIN kept away from GQ, GT and TEST_IN in the layout.
     - The pedestal bench on the extracted core, with its gaps and couplings (CI).
     - CI (13:43 UTC): pedestal 0.0100 fC at worst (ff_hot); gaps 2.49 and 2.46 ns at tt, 3.37 ns at ss_hot. Extracted core: C(GQ, CSAIN) 0.0042 fF and C(GT, CSAIN) 0.0038 fF.
   * - S1
     - A dead test path would meet every row.
     - A switch that never closed passed every row.
     - high
     - The pedestal bench steps TEST_IN by 0.4 V with TEST_EN high and low; rows test_injection and
       test_isolation. The planted fault driver_phase crosses the drivers' enables.
     - CI, and the fault driver_phase.
     - CI (13:43 UTC), extracted core: test_injection 0.910 to 1.102, test_isolation 0.0027% at worst. The fault driver_phase fails test_isolation (91.0 to 110.2%, worst at ss_cold) and is caught by signoff's faults check.
   * - S2
     - The CSA loop could not be opened at CSAOUT.
     - Cf and Rf closed the loop inside the cell.
     - high
     - The CSAFB port; the csa_loop bench opens only the CSAOUT-CSAFB joint.
     - The csa_loop bench at Cd = 0, 10, 30 pF (CI).
     - CI (13:43 UTC), extracted core: 66.7 deg at worst (ss_cold, Cd = 0), the thinnest phase margin of the channel.
   * - S3
     - A saturating Rf bends the gain, and Isat had no upper limit.
     - The gain falls from ~21 mV/fC at 1 fC to ~19.7 at 40 fC.
     - medium
     - Isat near 2 nA from a current; row linearity_mismatch.
     - The linearity bench at every corner and seed (CI).
     - CI (13:43 UTC), extracted core: linearity 99.43% at worst (ss_hot), linearity_mismatch 99.49% at worst.
   * - R1
     - Gigaohm filters left no DC operating point.
     - A plain deck fell back to the transient operating point at all five corners.
     - high
     - 10 Mohm rhigh filters sized by kT/C; ``gshunt=1e-15`` for the last Newton solve of ngspice's
       gmin stepping (the failure log, section 5); every bench a plain deck, with the user's deck
       of the README as one of them.
     - Every bench at every corner and seed (CI); the user_deck row; ``make power-up``.
     - CI (13:43 UTC): every bench of gadrix, the user's deck among them, reached its operating point by ngspice's own iteration at all five corners and ten seeds. ``make power-up`` (13:18 UTC, extracted core): 4.48 ms at tt, 6.45 ms at ss_cold, 2.77 ms at ff_hot.
   * - R2
     - The cell to be drawn held far more than the specified core.
     - csa held ~100 devices, three 2 pF caps and 28 driver transistors.
     - high
     - Split into csa_core (drawn) and csa_bias; csa is the level.
     - LVS of csa_core; every bench on its extracted netlist (CI).
     - CI (13:43 UTC): csa_core passes DRC (0 errors), LVS (38 devices, 11 ports) and its fold_noise row (1.040 to 1.052); the layout fault (a shorted reference resistor) is caught by LVS; every gadrix bench ran the extracted core.
   * - R3
     - The linearity margin was thinnest at ss_hot, with no point below 10 fC.
     - 99.405% at tt with 1, 2 and 5 fC added; 99.14% at ss_hot.
     - medium
     - Points at 0, 1, 2, 5, 10 ... 50 fC; the compression is attributed by node (the failure log).
     - The linearity bench at every corner and seed (CI); ``make linearity-nodes``.
     - CI (13:43 UTC), extracted core: 99.43% at ss_hot. ``make linearity-nodes`` (13:25 UTC, extracted core, tt): the gain per fC at 1 and 40 fC is 1.882 and 1.918 mV/fC at CSAOUT, 4.366 and 4.272 at SH1, 24.22 and 23.69 at SH2, and 20.29 and 19.62 at OUT. The margin was raised by doubling Cf (M1).
   * - R4
     - A third of the output noise was called low-frequency wander after the CR.
     - The follower's flicker was read as 21% of the output noise power.
     - low
     - The 21% came from ngspice's device lines of the OSDI models, which are not the sums of their
       parts (the failure log, section 5); from the parts the buffer takes 0.09%.
     - The enc bench's noise shares (CI); ``make plots`` (the enc bench at tt, by block).
     - ``make plots`` (13:41 UTC, extracted core, tt), by block: the buffer 0.09% of the output noise power, the replica 1.36%, the CSA core 44.92%, the two shaper networks 33.41%.
   * - R5
     - CI re-judged signoff's verdict.
     - tools/ci_signoff.py parsed the verdict line.
     - medium
     - The Makefile runs ``signoff run`` on each configuration and keeps its exit status.
     - CI.
     - Removed; the Makefile's signoff target.
   * - R6
     - Two review documents and two doc folders.
     - docs/ and doc/ differed in form.
     - low
     - This one table; docs/ merged into doc/.
     - Read at review.
     - Done.
   * - R7
     - Dead code.
     - tools/nodeset.py named a target that no longer existed.
     - low
     - Removed, with benches/run.py.
     - Read at review.
     - Done.
   * - F1
     - NG3 leaves the drawn core as a high-impedance port beside the switch gates.
     - Each fF of unbalanced GQ or GT coupling to NG3 is ~0.7 fC of pedestal.
     - medium
     - NG3 routed away from GQ, GT and TEST_IN, its port on the far side of the core.
     - Extracted C(GQ, NG3) and C(GT, NG3) printed by the pedestal bench (CI).
     - CI (13:43 UTC), extracted core: C(GQ, NG3) and C(GT, NG3) are 0 (no coupling extracted); NG3 never crosses GQ or GT.
   * - F2
     - The VREF2 divider could pull VREF1 above CSAIN.
     - A 1 Mohm-scale divider would shift VREF1 by 3.5 mV.
     - low
     - None needed: the divider is 8.2 Mohm, at most 15 nA.
     - ``make f2-vref1`` (runs/f2-vref1.txt); undershoot at ss_cold (CI).
     - ``make f2-vref1`` (13:24 UTC, extracted core): V(VREF1) - V(CSAIN) is -0.30 to -0.47 mV at the five corners; -1.85 to +1.39 mV over 10 seeds at tt (sigma 1.06 mV). CI (13:43 UTC): undershoot 0 at ss_cold.
   * - F3
     - The exact pole-zero option breaks the power row and SH2's levels.
     - G2 of 15 to 20 needs 1.63 to 1.73 mW.
     - medium
     - Struck from the plan; the compression is attributed and reduced where largest.
     - The linearity bench (CI).
     - Not built, as planned.
   * - F4
     - VREF1's and VREF2's filter noise is set by C, not by the corner.
     - 2 pF gave ~100 e; 5.3 pF still 3.2% for VREF2.
     - low
     - VREF1 40 pF, VREF2 30 pF.
     - The enc bench's filter_noise (CI).
     - CI (13:43 UTC) at tt, extracted core: 1.72% for the six filters and their references, 1.59% for the filters' resistors alone.
   * - open
     - Pseudo-resistors are not linear resistors for Newton.
     - Erratic convergence of the landed channel's plain decks.
     - high
     - Linear rhigh filters and gshunt (R1).
     - Every bench at every corner and seed (CI).
     - As R1.
   * - M1
     - The model's full linearity record missed the specification at ss_hot.
     - Over 0 to 50 fC in 1 fC steps the model read 98.91% at ss_hot with Cf = 0.25 pF; CI's nine
       charges read 99.25%.
     - high
     - Cf doubled to 0.5 pF in the drawn core, with G1 doubled and Cp and Rin1 for the same tau
       and tau_f, so Rp's share tau/tau_f halves; G2 to 7.552 to centre the gain (the failure log,
       section 7, item 4).
     - ``make model-linearity`` (runs/model-linearity.txt); ``make model-whatif``
       (runs/model-whatif.txt); the linearity bench (CI).
     - Model, extracted core (13:18 UTC): 99.35% at ss_hot, 99.38% at ss_cold, 99.42% at tt,
       99.45% at ff_hot, 99.49% at ff_cold. CI (13:43 UTC): linearity 99.43% at worst (ss_hot).

   * - A1
     - The supply entered the input as a 10.9 pF capacitor.
     - M1's source is on VDD and the detector returned to VSS: 11.4 fC per mV of VDD step at tt.
     - high
     - The detector returns to VDD; QREF (FP's quiet level, 10 Mohm to VSS and 5 pF to VDD), VREF1,
       VREF2, VGF, VB4 and Cc follow VDD in band; the shaper's resistors and SUM wires over VDD; the
       otas' input pairs to 40/5 (failure log, section 8, items 1 and 2).
     - The supply bench: rows supply_step (the IP's own capacitance at CSAIN), supply_step_budget
       (with 38.6 fF of pad to VSS) and supply_noise; the VSS return printed.
     - Signoff run of 19:08 UTC, extracted core: supply_step 0.166 to 0.186 fC (met);
       supply_step_budget 0.538 to 0.564 fC (missed, pending); supply_noise 0.057 to 0.100%; with
       the detector on VSS a 10 mV step reads 28 fC with OUT clipped.
   * - A2
     - The leakage window and the IBIAS window contradicted each other.
     - At IBIAS 7 uA and ff_cold the CSA latched at 1.4 nA.
     - high
     - The servo lcomp senses SH1 against VREF1 and sinks the detector's DC current off CSAIN;
       Rf's Isat halved to 1 nA, so at zero current it keeps 26 Mohm and tau_f 13 us.
     - Rows gain_leak and peaking_leak (10 nA, IBIAS 7, 10 and 13 uA, five corners) and their
       mismatch rows; enc_leak; ``make leak-window``, ``make leak-sweep``.
     - Signoff run of 19:08 UTC, extracted core: gain 17.30 to 22.06 mV/fC and peaking 0.788 to
       1.238 us with 10 nA; over 10 seeds 19.46 to 19.60 mV/fC; ENC 533.7 e at 10 nA (ss_hot),
       363.0 e at 1 nA. ``make leak-window`` (19:12 UTC): a DC point up to 40 nA at every corner and
       seed; CSAIN - CSAOUT at rest -7.8 to +12.8 mV over the seeds (failure log, section 8, item 7).
   * - A3
     - One sign of pole-zero error was invisible.
     - Undershoot is floored at 0, so an under-compensated tail passed at any size.
     - high
     - OUT's residual 5 to 30 us after 50 fC against an ideal CR-RC^2 fitted to the measured pulse,
       either side (benches/measure.py ``pz_residual``, with tests).
     - Rows pz_residual, pz_residual_leak, pz_residual_mismatch, and pz_residual_small and
       pz_residual_small_mismatch after 10 fC, where Rf is small-signal; the planted fault
       shaper_rp_missing, judged on pz_residual_small.
     - CI of 5a65e66 (10:56 UTC), extracted core: 0.327% at worst (ss_hot), 0.493% with 10 nA and
       IBIAS 7 uA, 0.306% over 10 seeds; after 10 fC 0.275% (ss_hot) and 0.470% over the seeds. The
       fault (one Rp copy of eight out) read 0.23 to 0.84% at 50 fC, where Rf saturates, and 1.27%
       at ss_hot after 10 fC: caught (CI's faults check, 5 of 5).
   * - A4
     - The replica's loop had no stability bench.
     - G to the M1 copy, D and the cascode is a feedback amplifier.
     - medium
     - A loop bench for it and for the leakage servo; the replica's loop opened at a port pair (G,
       GD) joined one level up.
     - Rows replica_pm and leak_pm (1 and 10 nA).
     - Signoff run of 19:08 UTC, extracted core: replica 72.3 deg at worst (ff_cold); servo 85.3
       deg at worst (ff_cold, 10 nA), crossing near 120 Hz at 10 nA and 16 Hz at 1 nA.
   * - A5
     - The pedestal assumed an idle level, wiring and headroom that the application won't give.
     - 0.1 fC per mV of tester idle level; no coupling on the wires between csa_bias and the core;
       M6 had 37 mV of Vsd - Vdsat at ff_hot.
     - medium
     - The datasheet states the idle level; estimated couplings of GQ, GT and TEST_EN to NG3 and
       CSAIN in ip/csa.spice; M6 removed (L3).
     - The pedestal rows; row load_headroom (the csa_headroom bench, 0.4 V tester step).
     - Signoff run of 19:08 UTC, extracted core: pedestal 0.0384 fC at worst (ff_hot); M5 keeps
       221.5 mV at ff_hot across the step.
   * - B1
     - M1's drain stayed on VSS, so the supply still entered the input as charge.
     - FOLD = VB4 - Vgs4 with VB4 filtered to VSS: about 2.7 fC for 10 mV.
     - high
     - VB4's filter capacitor to VDD (10 pF, its rhigh over VDD); CSAIN's VSS capacitance budgeted.
     - Rows supply_step and supply_step_budget.
     - As A1. FOLD still follows VDD only 87%, through M4's body effect (failure log, section 8,
       item 2), so the 40 fF budget is missed.
   * - B2
     - The threshold cannot follow OUT by following a rail, and OUT's rest spreads too far.
     - OUT moves +0.40 V against VSS over 3.0 to 3.6 V; sigma 5.5 mV at OUT.
     - high
     - VTH from VREST, a 1/10 copy of the follower on its own 0.8 VDD divider filtered to VDD; a
       5-bit trim of 1.8 mV steps; 7 bits of 5 mV.
     - Rows threshold_supply, threshold_trimmed (10 seeds), trim_step, trim_range, dac_range_high.
     - CI (00:14 UTC): 0.130 fC at worst from 3.0 to 3.6 V (ss_cold); sigma 0.024 fC
       after trim against 0.322 fC before; trim steps up to 1.85 mV over +-27.4 mV.
   * - B3
     - Hits at random cannot all be counted, and the servo moves the baseline with hit rate.
     - 10 fC at 100 kHz is 1 nA of mean current, which the servo takes for leakage.
     - medium
     - Counting judged on a periodic train; dead time and baseline shift stated.
     - Rows pulse_pair and one_hit; the model's loss and baseline shift (datasheet, section 9.5).
     - Two 20 fC hits are resolved from 2.83 to 3.95 us apart; the model loses 27% of random hits at
       100 kHz at tt and moves the baseline 1.74 fC for 10 fC hits at 100 kHz (model only).
   * - B4
     - A 1 MHz synchroniser drops short HIT pulses.
     - 24 to 72% of near-threshold hits lost.
     - high
     - A 4-bit Gray counter clocked by HIT, two flops into clk, the difference added to the count.
     - Row ctrl_failures (HIT widths 0.1 to 10 us at every phase against 1 us and 100 ns clk); row
       count_train (six hits 10 us apart on the transistors, the logic in d_cosim); the planted
       fault hit_sync_dropped (a two-flop synchroniser in place of the Gray counter).
     - CI (06:14 UTC): no failure in 16 867 reads over 37 738 hits; 4 counted of 4 above threshold
       at tt, ss_hot and ff_cold (and at ss_cold and ff_hot in ``signoff sim``, 04:29 UTC); the
       fault caught with 3177 failures.
   * - B5
     - Saturation, clear-on-read and capture lose or tear counts.
     - 16 bits saturate in 0.66 s at 100 kHz.
     - high
     - A CAPTURE command toggles into clk, both counts are captured and cleared in one clk cycle,
       a read waits 4 clk periods or PENDING; 24 bits with a sticky overflow.
     - Row ctrl_failures (reads while hits arrive, 1172 captures at random phases); row
       count_flags; saturation on a 6-bit copy of the counter.
     - CI (06:14 UTC): no failure; 24 saturation checks on the 6-bit copy pass; FLAGS 0 at every
       corner of the counting run. The 24-bit saturation itself was not run.
   * - B6
     - Shared VREF1 and VREF2 carry one channel's overload to the other.
     - 21 to 28 mV at OUT_B from a 500 fC hit in channel A.
     - high
     - Each channel its own filters from the replica's unfiltered nodes.
     - The crosstalk bench, not built.
     - Not built (signoff/pending, second_channel).
   * - B7
     - The logic pins and the shifters' power-up.
     - A TEST_EN that comes up high injects up to 300 fC.
     - high
     - 1.2 V pins with stated ratings (datasheet, section 10.2); a VDDD-good detector in the VDD
       domain and hold gates that give D = 127, T = 16 and TEST_EN = 0 while VDDD or ready is low.
     - Rows power_order_testen, power_order_safe, power_order_release, power_order_fp,
       vddd_good_rise, vddd_good_off.
     - CI (06:14 UTC): TEST_EN at most 0.028 V in either order at every corner; D and T never off
       the safe code; 0.00016 fC on CSAIN at tt (0.0009 fC at ff_hot in ``signoff sim``, 04:38 UTC).
   * - E1
     - The threshold's scale rests on a host reference that a bench current does not give.
     - With an ideal IBIAS the LSB is 5.21 mV at tt and 5.72 mV at ss_hot (dac_slope +14.5%
       against 10%); code 36 reads 5.65 to 15.65 fC over IBIAS 7 to 13 uA (the review's runs).
     - high
     - ip/bandgap.spice: a current-mode bandgap on pnpMPA whose resistors are rppd of the ladder's
       kind, 1.25 uA to the DAC from each of two outputs; the DAC's follower takes IBIAS's share
       only (a PMOS copy returns the sources' current to VREST). The benches feed IBIAS as the
       bench's ideal current; the host model is gone.
     - Rows ref_lsb, ref_power, ref_startup (1 us and 1 ms ramps, every corner), ref_spread,
       ref_step, ref_line, ref_pm (the reference's loop by Tian's method); every hit row with the bench's IBIAS, and dac_*_ibias, hit_confirm_ibias,
       threshold_supply_ibias, threshold_trimmed_ibias, one_hit_ibias, pulse_pair_ibias at 7 and 13
       uA; make trim-ibias (the spread after trim at 7 and 13 uA, not run in CI).
     - CI of 5a65e66 (10:56 UTC): LSB 4.986 to 5.020 mV from the reference; dac_slope -0.33 to
       +0.45% at 7, 10 and 13 uA; 15.57 uW; start-up 0.0069% at worst; sigma 0.77% over 10 seeds
       (pnpMPA has no mismatch model); every hit row met at 7, 10 and 13 uA. ref_pm 67.9 to 74.8
       deg (``signoff sim``, 14:43 UTC).
   * - E2
     - At low leakage the servo's one-way sink turns off and the trimmed threshold moves.
     - From 1 to 0.1 nA OUT's rest moves +16 to +17 mV in 3 of 10 seeds at tt, +18.6 mV at
       ss_cold, +19.7 mV at 0 nA: 0.8 to 1.05 fC (the review's runs).
     - high
     - A standing current of about 1.2 nA into CSAIN from a PMOS mirror in lcomp, which the sink
       always takes back; PMOS cascodes on the servo's copies against GIDL at ff_hot.
     - Rows leak_rest (OUT at 0, 0.1 and 10 nA against 1 nA, 10 seeds at tt, ss_cold, ff_cold),
       gain_leak0, peaking_leak0, leak_pm at 0, 1 and 10 nA; ENC at 1 nA (enc, stretch 450 e).
     - CI of 5a65e66 (10:56 UTC): 0.0023 fC at worst (0.54 fC before); gain 17.58 to 21.86 mV/fC
       and peaking 0.804 to 1.201 us at 0 nA; margin 84.8 to 89.4 deg; ENC 395.5 e at ss_hot
       (363.0 before).
   * - H1
     - The DAC's LSB is a bias current times a poly resistance.
     - With a fixed IBIAS, IB times R follows rppd's sheet: -10% at bcs and +11% at wcs, outside the
       slope row's 10%.
     - high
     - First a host reference asked of the user (superseded, review E1); now the DAC's own
       reference on the die, VBG over rppd of the ladder's kind.
     - Row dac_slope at every corner, and dac_slope_ibias at 7 and 13 uA.
     - CI of 5a65e66 (10:56 UTC): -0.33 to +0.45% (+1.9 to +3.1% with the host model before).
   * - H2
     - A trim made of pull-down currents cannot move VTH up.
     - With the trim at mid, code 0 would sit 16 trim steps (29 mV, 1.4 fC) below VREST.
     - medium
     - A PMOS copy pushes 16 trim steps into VTH: code 0 sits one LSB below VREST at mid trim.
     - Rows dac_range_low and trim_range.
     - CI (00:14 UTC): 0.222 fC at 23 mV/fC; half-ranges of at least 27.4 mV.
   * - H3
     - The plan's 1/20 copy of the follower cannot carry the DAC's steered currents.
     - 2.6 uA against 1.5 uA (failure log, section 9, item 1).
     - medium
     - A 1/10 copy at 3.15 uA, with the sources steered between VTH and VREST.
     - The DAC's scratch decks; row threshold_supply.
     - VREST within 4 mV of OUT's rest at every corner (scratch, without mismatch).
   * - H4
     - Hysteresis from the ratio of small cross-coupled loads does not survive mismatch.
     - 0.1 to 9.6 mV over 10 seeds, and failed operating points (failure log, section 9, item 3).
     - high
     - A switched current of about 0.1 IB on diode loads, Ih/gm of the pair.
     - Rows hysteresis and hysteresis_mismatch.
     - CI (00:14 UTC): 4.34 to 5.46 mV at the corners, 4.62 to 5.03 mV over 10 seeds at tt;
       4.21 to 5.73 mV over 10 seeds at each corner (signoff sim, 23:14 UTC).
   * - H5
     - A hit near threshold can give two HITs.
     - At 1.16 to 1.19 times the threshold the switch's charge kicked NB and HIT glitched (failure
       log, section 9, item 4).
     - high
     - A dummy switch on NCB cancels the charge.
     - Row one_hit (1.2 times the threshold to 500 fC); scratch decks from 1.085 to 1.25 times.
     - CI (00:14 UTC): no extra edge at any corner.
   * - H6
     - The discriminator fires past its DC trip on a 1 us pulse.
     - About 2 mV (0.1 fC) at small overdrive; a hit at 1.1 times the DC threshold at code 4 did not
       fire at ff_cold (failure log, section 9, item 5).
     - low
     - The second stage's copies 1:1; the confirmation allows 0.2 fC.
     - Row hit_confirm.
     - CI (00:14 UTC): no error at codes 4, 36 and 100 at any corner.
   * - H7
     - Operating points taken near the discriminator's trip sometimes fail.
     - Up to 3 of 10 seeds in the dac bench (failure log, section 9, item 6).
     - medium
     - ``itl1=500``; every DC sweep starts far from the trip. A user's deck needs the same
       option (datasheet, section 9.6).
     - Every bench of the discriminator; transient fallbacks void a run.
     - CI (00:14 UTC): no fallback in any run; 55 runs of the dac bench over seeds at every corner
       (signoff sim, 23:14 UTC) had none.
   * - L1
     - A fast servo leaves a slow tail on every hit.
     - With a 1.6 kHz crossover at 10 nA the servo's 84 us term left 1.3 to 3.1% of the peak.
     - high
     - The servo crosses over near 120 Hz at 10 nA (20 pF, a 0.9 nA tail), so that it takes a
       500 fC hit back below Rf's Isat.
     - Row pz_residual_leak; the leak_loop bench.
     - Signoff run of 19:08 UTC, extracted core: residual 0.494% at worst with 10 nA.
   * - L2
     - CSAIN's 40 fF budget to VSS cannot include a real pad.
     - The kit's analog pad puts about 92 fF on VSS and its DCN diode 42 fF: 1.15 fC for 10 mV.
     - high
     - None in this change. The datasheet states 0.0098 fC per fF for a 10 mV step and an
       allowance of 32.1 fF; M4's body effect (failure log, section 8, item 2) keeps even 40 fF out
       of reach.
     - Rows supply_step and supply_step_budget.
     - As A1: 0.564 fC with 38.6 fF at ss_cold, pending.
   * - L3
     - The load and its cascode cannot both keep 100 mV at ff_hot.
     - Vsg(M1) is 0.52 V at ff_hot, and two Vdsat of 0.14 V plus 100 mV each do not fit.
     - medium
     - M6 and its bias branch removed; M5 alone.
     - Row load_headroom.
     - As A5: 221.5 mV at ff_hot.
   * - L4
     - A 500 fC overload winds up a servo that senses CSAOUT.
     - CSAOUT sits up to 1 V off for 500 us while Rf discharges at Isat.
     - medium
     - The servo senses SH1, which stays within 8*Isat*Rsh1 of VREF1 while Rf and Rp saturate, so
       it integrates charge and not CSAOUT's excursion.
     - ``make overload``: 10 fC probes 0.1 to 2 ms after 500 fC, at 1 and 10 nA.
     - ``make overload`` (19:16 UTC), extracted core: OUT's rest within 0.16 fC of its level 0.1 to
       2 ms after the overload at 1 and 10 nA; a 10 fC probe reads 2 to 3% low until 0.3 ms.
   * - L5
     - k from a ramp can hide part of a supply fault.
     - A capacitance to VSS injects a steady current while VDD ramps.
     - low
     - k is read 4 to 5 us after the ramp has ended, when that current has stopped.
     - The supply bench with 0 and 38.6 fF at CSAIN.
     - Signoff run of 19:08 UTC: the 38.6 fF raised the figure by 0.0096 to 0.0098 fC per fF at
       every corner, against 0.01 for its charge through Cf.
   * - K1
     - An unpowered up-shifter's hold gate follows its couplings up with VDD.
     - TEST_EN rose to 0.37 V at 0.63 V of VDD through the channel's input PMOS (failure log,
       section 10, item 2).
     - medium
     - The and-or-invert node coupled to VDD (37 fF) and the output to VSS (24 fF).
     - Row power_order_testen.
     - CI (06:14 UTC): at most 0.028 V.
   * - K2
     - A detector whose sense node lags a fast VDD ramp reads VDDD as present.
     - With 0.1 pF to VDD a 1 us ramp raised GOOD, which its hysteresis then held (failure log,
       section 10, item 3).
     - high
     - 0.3 pF from the sense node to VDD.
     - Row vddd_good_off (VDD ramps of 1 and 10 us with VDDD at 0).
     - CI (06:14 UTC): GOOD at most 0.051 V.
   * - K3
     - A bench input set in its declaration gives the asynchronous resets no edge.
     - The first frame's bit count started unknown (failure log, section 10, item 1).
     - medium
     - The benches' inputs start unknown and are driven after time zero; the reset test fails on
       any unknown output.
     - Rows reset_unknown and reset_values.
     - CI (06:14 UTC): no unknown bit, no value off its reset.
   * - K4
     - Separate thresholds of an analog-to-digital bridge double-clock the Gray counter.
     - Every HIT edge passed through an unknown state and counted twice (failure log, section 10,
       item 4).
     - medium
     - One threshold at half VDDD for rise and fall.
     - Row count_train.
     - CI (06:14 UTC): 4 of 4 at tt, ss_hot and ff_cold.
   * - K5
     - Icarus run ahead of ngspice stops the co-simulation.
     - Delays in Icarus and ngspice's own digital sources gave "time reversal" when ngspice
       rejected a step (failure log, section 10, item 5).
     - medium
     - Icarus's precision is 10 ns and the counting run's largest step 10 ns, so every rejected
       step falls within one tick, which the co-simulation takes back.
     - Row count_train; any "Error" line voids the run.
     - CI (06:14 UTC): no error line in any counting run.
