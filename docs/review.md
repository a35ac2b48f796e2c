# gadrix: the design review's findings and what covers each

One row for each finding D1 to D13 of the design review of the plan: the test or bench that covers
it and its latest result, or "not yet" and the issue that brings it. Results are from CI's run of
`signoff run signoff/gadrix.toml` (`.ci/run` on a clean clone, ended 2026-12-23 06:48 UTC), on the
schematics, unless a row names another run. The second review's cases are in doc/design_review.rst.

| # | finding | test or bench | latest result |
|---|---|---|---|
| D1 | the undershoot bench counted the pulse's own tail | the undershoot bench's measurement (benches/measure.py `undershoot`) on an ideal CR-RC^2 deck, tests/cases/crrc2_ideal.sp, run by tests/test_cases.py; and the same against the analytic pulse in tests/test_measure.py | pytest: undershoot 0 (below 1e-4 %: ngspice's rounding), tails 0.84% at tau = 0.5 us and 3.3% at 0.605 us, within 5%. The bench at ss_hot: undershoot 0, tail 2.38% |
| D2 | a MOS Rf cannot carry 1 nA at 150 Mohm | the replica sets Isat near 2 nA (Isat - Ileak near 1 nA, the second review's case 3, in place of the first plan's floor of 2 Ileak at -3 sigma); `make leak-sweep` sweeps the leakage at tt and records the 50 fC and 500 fC recoveries in runs/leak_sweep.txt | runs/leak_sweep.txt (tt, schematic): CSAIN - CSAOUT is smooth from 0 (-0.0005 mV) through 1 nA (17.7 mV) to 1.9 nA (59.0 mV), 72.9 mV at 2 nA, and the channel has no DC operating point at 2.5 and 3 nA. CSAOUT is back within 1 mV 62.7 us after 50 fC and 425 us after 500 fC. So D2's "smooth and < 60 mV up to 3 nA" is not met: with Isat at 2 nA it cannot be, and the second review's case 3 asks for Isat - Ileak of about 1 nA; case 3's was taken, and the leakage window (about 1.9 nA at tt) goes in the datasheet. At the other corners and over mismatch seeds: not yet (the corners' issue) |
| D3 | Rp's far end did not sit at the CSA input level | the undershoot bench prints I(Rp)/(N I(Rf)) and V(SUM1) - V(CSAIN) at 0, 1, 2, 5 and 10 us after a 50 fC hit; undershoot_mismatch; VREF1 moved by +-5 mV: not yet | tt: ratio 0.88, 1.014, 0.986, 0.972, 0.972; SUM1 - CSAIN -2.44, +0.42, -0.40, -0.81, -0.81 mV. undershoot_mismatch: 0 in all 10 samples. The 10 fC prints: not yet |
| D4 | the shaper loads CSAOUT in band | the pulse bench at Cd = 0, 10 and 30 pF against the model; an AC run of CSAOUT/Iin with and without the shaper | not yet: comes with the model (the plan's third step) |
| D5 | the gain window was centred too high | the pulse bench at every corner | typical 19.52 mV/fC (centred near 19.6); 17.63 (ss_hot) to 21.73 (ff_cold) |
| D6 | peaking closed with 1% at ss_hot | the pulse bench at every corner | typical 1.000 us; 1.211 us at ss_hot, 0.818 us at ff_cold |
| D7 | SH1's peak and SH2's rest are tightest at ff_hot | a 50 fC transient at ff_hot printing Vsd - Vdsat of both otas' output devices; linearity at ff_hot | linearity at ff_hot 99.33%. The Vsd - Vdsat prints: not yet (the corners' issue); the first cut's stand-alone shaper run gave 0.12 V at SH1's 50 fC peak at ff_hot |
| D8 | gate filters with a 10 kHz corner undo the degeneration | the enc bench's share of the degenerated sources (M3, Rs, the reference, the gate filter and its bias) in the output noise power; enc with the filter capacitors x10 | share 1.9% at tt (csrc_noise, stretch limit 10%). Filters: corner ~40 Hz by design (13 pA pseudo-resistors, 2 pF). The x10 run: not yet (the corners' issue) |
| D9 | CI time did not fit, and linearity hits piled up | each bench's wall time in CI's output (tools/ci_signoff.py); linearity as separate short runs | the whole spec check took 191 s of wall time in CI (1376 s of runs side by side; the whole of .ci/run 3 min 34 s); the linearity bench runs 0 to 50 fC as six separate transients. Each transient spans at most 20 us except the undershoot bench's, 33 us, which the row's 5 to 30 us window needs |
| D10 | a failed operating point would be silently replaced by a transient | every bench prints the baseline drift of OUT; benches/run.py seeds .nodeset from a settled state and checks the operating point; benches/measure.py gives no value for a run whose log shows ngspice's transient fallback or whose OUT drifts more than 0.05 mV/us; tests/test_measure.py checks both | in CI's run no operating point came from the fallback; 5 of the 86 runs needed a second or third try of the solver settings (gmin 1e-13 S, rshunt 1e16 ohm), which their logs report; drift below 0.001 mV/us at tt |
| D11 | the enc bench took its gain from the wrong signal | the enc bench takes the signal per electron from a 1 fC transient in the same deck, and prints the 40 fC gain beside it | tt: 20.94 mV/fC at 1 fC, 19.52 mV/fC at 40 fC; ENC 344 e |
| D12 | IBIAS sets two limits that no bench moves | a make target sweeping IBIAS +-30%, results under runs/ | not yet (the corners' issue) |
| D13 | the pedestal is set by the far plate's float time and coupling | the pedestal bench, which prints the driver's gap; on the extracted core | schematic: 0.011 fC at worst (ff_hot), gap 2.5 ns at each edge (tt). On the extracted core: not yet (the layout issue) |
