==================================
gadrix design review: the findings
==================================

Every finding of the reviews of the plan and of the landed channel, with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it with its latest
result. The reviews are those of the plan (D1 to D13), the second review of the plan (cases S1 to
S3), the review of the first landed channel (R1 to R7) and the review of its change (F1 to F4 and
the open point). Results name the run that made them; "CI" is ``signoff run`` in CI's run of
``.ci/run`` on a clean clone (section 1 of the README names it), and a ``make`` target's record is
the file that it writes in ``runs/``. Every figure is from the schematic unless it says extracted.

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
     - RESULT_D1
   * - D2
     - A MOS Rf cannot carry 1 nA at 150 Mohm.
     - Isat = Ut/R = 0.17 nA is below the leakage.
     - high
     - The replica sets Isat near 2 nA from a current at every corner (Isat - Ileak near 1 nA, case
       S3). The test's "below 60 mV up to 3 nA" cannot hold with that Isat; the leakage window is
       measured and stated instead.
     - ``make leak-window`` (runs/leak_window.txt); ``make leak-sweep`` (runs/leak_sweep.txt).
     - RESULT_D2
   * - D3
     - Rp's far end did not sit at the CSA input level.
     - 2.6% of charge lost at 40 fC, 4.2% at 10 fC, ~0.5% undershoot.
     - high
     - Rp runs from CSAOUT straight to SUM1, held at VREF1; Cp in series with Rin1.
     - The undershoot bench's prints at 50 fC; ``make d3-runs`` (10 fC, VREF1 +-5 mV);
       undershoot_mismatch.
     - RESULT_D3
   * - D4
     - The shaper loads CSAOUT in band.
     - K = 0.12 with Cp = 4 pF costs 3.7% of peak and a model without K misses its row.
     - high
     - Cp ~2 pF, Rin1 ~230 kohm; the model carries K.
     - The pulse bench at Cd = 0, 10 and 30 pF against the model; an AC run of CSAOUT/Iin.
     - Not run: it comes with the model.
   * - D5
     - The gain window was centred too high.
     - A typical of 20.4 mV/fC leaves under 1% at ff_cold.
     - high
     - The typical is centred at 19.6 mV/fC +-2%.
     - The pulse bench at every corner (CI).
     - RESULT_D5
   * - D6
     - Peaking closed with 1% at ss_hot.
     - 1.05 us typical gives 1.29 to 1.31 us at ss_hot.
     - high
     - The typical is centred at 0.99 us.
     - The pulse bench at every corner (CI).
     - RESULT_D6
   * - D7
     - SH1's peak and SH2's rest are tightest at ff_hot.
     - 0.2 to 0.3 V left for the otas' output devices at ff_hot.
     - high
     - VREF2 from a divider between VREF1 and 0.8 VDD; G1 = 3.
     - ``make d7-headroom`` (runs/d7_headroom.txt); linearity at ff_hot (CI).
     - RESULT_D7
   * - D8
     - Gate filters with a 10 kHz corner undo the degeneration.
     - 4kT fc/(2 pi C f^2) on M3's gate is 1.4 to 7 times Rs's own noise.
     - high
     - Filters of 10 Mohm rhigh with 5 to 40 pF (corners 0.4 to 3.2 kHz), their noise share held by
       a row.
     - The enc bench (csrc_noise, filter_noise in CI); ``make d8-caps`` (filter capacitors x10).
     - RESULT_D8
   * - D9
     - CI time did not fit, and linearity hits piled up.
     - 35 to 130 min of serial transients; 0.24 V left on CSAOUT before the 50 fC hit.
     - high
     - Transients of at most 20 us (the undershoot bench 33 us for its window), linearity as
       separate runs, long sweeps as make targets.
     - CI prints each bench's wall time (tools/wall_times.py).
     - RESULT_D9
   * - D10
     - A failed operating point would be silently replaced by a transient.
     - The 10 us transient from zero leaves ms nodes unsettled: power reads low, .noise is wrong.
     - high
     - The decks cut the transient fallback to 20 ps, so such a run cannot settle; measure.py gives
       no value for a run whose log shows the fallback or whose OUT drifts over 0.05 mV/us.
     - Every bench prints its drift; pytest checks the guard.
     - RESULT_D10
   * - D11
     - The enc bench took its gain from the wrong signal.
     - .noise sees the small-signal Rf, a 40 fC transient the large-signal one: up to 13% off.
     - high
     - The signal per electron comes from a 1 fC transient in the same deck.
     - The enc bench prints the 1 fC and 40 fC gains (CI).
     - RESULT_D11
   * - D12
     - IBIAS sets two limits that no bench moves.
     - Isat follows IB_REP while the leakage is fixed; the Rs drop grows with IBIAS.
     - low
     - The IBIAS window is measured over +-30% and stated.
     - ``make d12-ibias`` (runs/d12_ibias.txt).
     - RESULT_D12
   * - D13
     - The pedestal is set by the far plate's float time and by coupling.
     - 0.14 fF from a TEST_EN net to CSAIN at 3.6 V is the whole 0.5 fC.
     - low
     - Break-before-make gap of ~2.5 ns; CSAIN kept away from GQ, GT and TEST_IN in the layout.
     - The pedestal bench on the extracted core, with its gaps and couplings (CI).
     - RESULT_D13
   * - S1
     - A dead test path would meet every row.
     - A switch that never closed passed every row.
     - high
     - The pedestal bench steps TEST_IN by 0.4 V with TEST_EN high and low; rows test_injection and
       test_isolation. The planted fault driver_phase crosses the drivers' enables.
     - CI, and the fault driver_phase.
     - RESULT_S1
   * - S2
     - The CSA loop could not be opened at CSAOUT.
     - Cf and Rf closed the loop inside the cell.
     - high
     - The CSAFB port; the csa_loop bench opens only the CSAOUT-CSAFB joint.
     - The csa_loop bench at Cd = 0, 10, 30 pF (CI).
     - RESULT_S2
   * - S3
     - A saturating Rf bends the gain, and Isat had no upper limit.
     - The gain falls from ~21 mV/fC at 1 fC to ~19.7 at 40 fC.
     - medium
     - Isat near 2 nA from a current; row linearity_mismatch.
     - The linearity bench at every corner and seed (CI).
     - RESULT_S3
   * - R1
     - Gigaohm filters left no DC operating point.
     - A plain deck fell back to the transient operating point at all five corners.
     - high
     - 10 Mohm rhigh filters sized by kT/C; ``gshunt=1e-15`` for the last Newton solve of ngspice's
       gmin stepping (the failure log, section 5); every bench a plain deck, with the user's deck
       of the README as one of them.
     - Every bench at every corner and seed (CI); the user_deck row; ``make power-up``.
     - RESULT_R1
   * - R2
     - The cell to be drawn held far more than the specified core.
     - csa held ~100 devices, three 2 pF caps and 28 driver transistors.
     - high
     - Split into csa_core (drawn) and csa_bias; csa is the level.
     - LVS of csa_core; every bench on its extracted netlist (CI).
     - RESULT_R2
   * - R3
     - The linearity margin was thinnest at ss_hot, with no point below 10 fC.
     - 99.405% at tt with 1, 2 and 5 fC added; 99.14% at ss_hot.
     - medium
     - Points at 0, 1, 2, 5, 10 ... 50 fC; the compression is attributed by node (the failure log).
     - The linearity bench at every corner and seed (CI); ``make linearity-nodes``.
     - RESULT_R3
   * - R4
     - A third of the output noise was called low-frequency wander after the CR.
     - The follower's flicker was read as 21% of the output noise power.
     - low
     - The 21% came from ngspice's device lines of the OSDI models, which are not the sums of their
       parts (the failure log, section 5); from the parts the buffer takes 0.09%.
     - The enc bench's noise shares (CI).
     - RESULT_R4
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
     - RESULT_F1
   * - F2
     - The VREF2 divider could pull VREF1 above CSAIN.
     - A 1 Mohm-scale divider would shift VREF1 by 3.5 mV.
     - low
     - None needed: the divider is 8.2 Mohm, at most 15 nA.
     - ``make f2-vref1`` (runs/f2_vref1.txt); undershoot at ss_cold (CI).
     - RESULT_F2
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
     - RESULT_F4
   * - open
     - Pseudo-resistors are not linear resistors for Newton.
     - Erratic convergence of the landed channel's plain decks.
     - high
     - Linear rhigh filters and gshunt (R1).
     - Every bench at every corner and seed (CI).
     - RESULT_OPEN
