Second review of the plan
=========================

The cases of the second review of the plan (read from the plan and the specification; nothing was
simulated for them), with what the channel's first cut showed. Each case that held is kept as a row
of the project's own configuration, ``signoff/gadrix.toml``; the findings of the first review (D1 to
D13) are in ``docs/review.md``.

1. A dead test path would meet every row
-----------------------------------------

*Held.* No bench put a step through TEST_IN, so a switch that never closed, or a driver that left SWQ
closed with TEST_EN high, would have passed every row; with SWQ stuck the pedestal would even read
better.

*Fix.* The pedestal bench now also runs a 0.4 V tester step on TEST_IN with TEST_EN high and with it
low, each from the same operating point as the toggle run. Two rows hold them:
``test_injection`` (the step's pulse over the pulse that the same deck's 40 fC detector hit gives,
0.85 to 1.15: Cinj's tolerance) and ``test_isolation`` (the step with TEST_EN low, at most 2% of the pulse
with it high).

2. The CSA loop could not be opened at CSAOUT
---------------------------------------------

*Held.* Cf and Rf close the loop inside the csa cell, which had a single CSAOUT port: a probe in
series with that port opens only the shaper's branch, and a hand-edited copy of the cell would stay
schematic once the core is drawn.

*Fix.* The csa has a port CSAFB, the output-side ends of Cf and Rf. ``gadrix`` joins it to CSAOUT by
instancing ``gadrix_core`` with both ports on one net; the csa_loop bench instances ``gadrix_core``
with a Tian probe between them, so the cell that it measures is the one that signoff supplies,
schematic or extracted.

3. A saturating Rf bends the gain, and Isat had no upper limit
----------------------------------------------------------------

*Held, in part.* The channel's gain falls from 20.94 mV/fC at 1 fC to 19.52 mV/fC at 40 fC (enc bench,
tt, schematic, CI's run of 2026-12-23 06:48 UTC): once Rf saturates, Rp adds only N(Isat - Ileak) to the CR's
charge. Most of the bend lies below 10 fC, so the linearity over 0, 10 ... 50 fC still reads 99.3% at
tt (99.14% at worst, ss_hot, in CI's run); it depends on Isat - Ileak as the case says.

*Fix.* The replica sets Isat near 2 nA (Isat - Ileak near 1 nA) at every corner, from a current and
not from a voltage, instead of the first plan's floor of 2 Ileak at -3 sigma; the replica's first
cut gave 1.7 to 2.2 nA over 3 sigma at tt (its stand-alone mismatch run, schematic, not kept). The row ``linearity_mismatch`` holds the linearity over
ten mismatch samples. The conflict with the first review's D2 test (a leakage sweep to 3 nA, which an
Isat of 2 nA cannot carry) is recorded in ``docs/review.md``.
