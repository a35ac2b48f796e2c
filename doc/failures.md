# gadrix design failures

Each failure met while designing, with its cause and fix. Each was fixed at the first attempt unless
it counts its attempts. Figures are from schematic simulation unless a line says otherwise. A row of
the specification is left pending only after three recorded attempts at it; none is so far.
Sections 1 to 4 are the first cut's; the operating-point method of 1.1 and the gigaohm filters of
1.4 and 3.2 were replaced in the second cut (section 5).

## 1. The whole channel (first integration)

1. **No DC operating point from the plan's levels.** The channel's first operating points, with
   `.nodeset` from the levels of the plan, fell back to ngspice's transient operating point. Cause: a
   high-gain CSA whose only DC feedback is a nanoampere Rf, six low-pass filters behind gigaohm MOS
   pseudo-resistors that charge at picoamperes, and nested loops (replica, shaper) leave Newton a
   small basin; a nodeset a few mV off at one node was enough to lose it. Five attempts: (1) nodesets
   from the plan's levels: fallback; (2) nodesets from a 3 s power-up transient: the filters were
   still far from their level; (3) the filters' outputs set to their inputs after the transient and a
   second transient from there: most runs converged, but the second transient's start kicked the
   VREF filters off in some; (4) the filters' capacitors shrunk for the settling run: no help, since
   the otas' and sources' gate capacitance (1 to 2 pF) loads the same nodes; (5), kept:
   `benches/run.py` settles the deck's own circuit with a 1 kohm resistor across each pseudo-resistor
   (no DC current flows through them, so the DC state is the same), 0.1 s after a ramped power-up,
   and seeds the deck's `.nodeset` with that state at 10 digits. The DC iteration then converges in
   most runs; for the rest `run.py` tries, on the operating point alone, the same state with the
   filters' outputs set exactly to their inputs, without the CSAIN and CSAOUT nodesets, and with
   gmin 1e-13 or 1e-14 S or rshunt 1e16 or 1e17 ohm, and reports which served (5 of CI's 86 runs
   needed it). A run whose operating point still came from the transient fallback, or converged to a
   latched CSA (CSAIN not within -20 to +100 mV of CSAOUT), gives no value (design review D10).
2. **Nodesets at 6 digits.** Some runs failed from the settled state all the same. Cause: 10 uV of
   rounding at CSAIN is 0.1 V at CSAOUT through the CSA's loop gain. Fix: 10 significant digits.
3. **The replica's w = 0.5 um rppd chains.** With them the DC iteration of the replica failed
   (singular inner nodes of the r3_cmc model); with ideal resistors of the same values it converged.
   Fix: w = 1 um, length doubled (same resistance).
4. **Power-up of the gate filters takes seconds.** After a supply ramp the CSA's gate filters (D8)
   charge at about 1 pA into 2 pF: M3's gate was still 0.6 V low after 3 s at tt. Cause: a
   pseudo-resistor held at a fixed Vsg passes at most its saturation current however far its ends
   are apart (a fixed 0.3 V gave 3e11 ohm at ss_cold, where the filter nodes sagged by 0.17 to 0.36 V
   and no DC point was found). Fix: each pseudo-resistor takes its Vsg from a diode-connected twin
   at 20 nA, so it passes 13 pA (about 2 Gohm) at every corner; the benches settle with the filters
   bypassed (item 1). The chip's own power-up time was measured later by `make power-up`
   (runs/power-up.txt, 13:18 UTC, Cf = 0.5 pF): 4.48 ms at tt, 6.45 ms at ss_cold and 2.77 ms at ff_hot.
5. **The gain and the peaking time of the first cut.** First integration at tt: 18.5 mV/fC and
   1.049 us (the plan: 19.6 mV/fC and 0.99 us). Cause: the follower's gain is 0.83, not 0.85, and the
   CSA's rise and the otas add to the peaking. Fix: G2 from 7.31 to 7.757 (the replica's VREF2
   divider with it) and tau from 0.454 to 0.4285 us: 19.51 mV/fC and 0.999 us (pulse bench, tt,
   schematic).
6. **Bench faults found on the way.** The charge source carried an AC magnitude of 1, which the
   loop benches' AC runs then injected at CSAIN (now 0). Tian's probe of the first ota loop stayed
   on during the second loop's runs, which then read T = -1 (tian.ctl now silences both probes).
   Vectors made with `let` before an analysis are not seen after it (the loops use `set`).

## 2. CSA (first cut)

Figures here are from the block's own stand-alone runs of the first cut (schematic, tt unless
said; those decks are not kept in the repository).

1. **VB4 gate unfiltered.** The cascode bias branch's current noise across its 250 kohm chain put
   ~150 nV/rtHz on M4's gate, which reached CSAOUT through the fold-node capacitance: 88% of the output
   noise (806 uV rms at CSAOUT). Fix: a pseudo-resistor and 2 pF on VB4 as well (330 uV rms).
2. **Pseudo-resistor at Vsg = 0.** About 1e11 ohm at tt, over 1e13 ohm cold; the DC iteration fell
   back to a transient operating point with CSAIN at 0.6 V. Fix: bias it at Vsg ~0.3 V from a
   resistor drop, L = 12 um (a 0.25 V bias at L = 4 um still failed at ss_cold; 0.3 V at L = 4 um broke
   the 100 Hz corner at ff_hot).
3. **Logic nodes without nodesets.** The test driver's nodes, one of them between two off PMOS in a
   NOR, sent runs into gmin stepping or the transient fallback. Fix in the stand-alone bench:
   nodesets for them (the channel's benches now take every node from the settled state).
4. **Break-before-make gap too short.** Minimum-length delay inverters gave 0.2 ns. Fix: L = 3 um
   delay inverters, 2.5 ns (the channel's pedestal bench at tt in CI's run).
5. **First Cc too large.** 0.87 pF gave a 149 ns rise at 30 pF. Fix: 0.44 pF, 94 ns with 81 deg.
6. **alterparam and reset in one deck.** Looping Cd inside one deck lost the operating point.
   Fix: one run per Cd (the csa_loop bench takes {cdet} from signoff's `at`).

## 3. ota and shaper (first cut)

Figures here are from the block's own stand-alone runs of the first cut (schematic, tt unless
said; those decks are not kept in the repository).

1. **Peaking too long.** The first ota (10 uA tail, 1.5 pF Cc) gave 1.18 us and -5.6% gain. Cause:
   finite GBW, with ota #2 at a noise gain of 1 + G2. Fix: 20 uA tail, 1 pF Cc, then tau trimmed.
2. **Offset sigma 0.77 mV.** Cause: the pair's difference is sqrt(2) times the per-device A_vt, and a
   moderate-inversion mirror added as much. Fix: a long-L, strong-inversion mirror with the R1/R2
   level shift and a bigger pair: 0.56 mV.
3. **Level-shift pole.** The 42 kohm level-shift resistors made a pole with the pair's drain
   capacitance: 61 and 58 deg. Fix: 1 pF across each, and Rz from 4 to 10 kohm.
4. **Gain falls with charge.** 24.9 mV/fC at 1 fC, 23.5 at 50 fC at SH2 with an ideal CSA. Cause: the
   saturating Rf (second review, case 3): while Rf is linear, Rp adds (1 + Rin1/Rp) to the CR's
   charge; once Rf saturates, only N*(Isat - Ileak). In the channel it leaves 99.30% linearity at tt
   (CI's run of 2026-12-23 06:48 UTC, schematic).

## 4. bias, replica and buffer (first cut)

Figures here are from the block's own stand-alone runs of the first cut (schematic, tt unless
said; those decks are not kept in the repository).

1. **Zero-Vgs pseudo-resistor.** 1.2 Gohm at ff_hot to ~4 Tohm at ss_cold; no DC point at ss_cold,
   and a gmin-dependent 0.7 mV offset at tt. Fix: weak-inversion pseudo-resistors biased from the Rf
   bank.
2. **Stacks of 24 series devices.** Their floating inner nodes stopped the DC solution. Fix: one
   long-L device.
3. **No room below VGF.** It sits only 1.29 V above VSS at ss_cold, so no PMOS copy of the bank fits
   under it. Fix: an NMOS filter biased by an NMOS diode standing on that node.
4. **Folded copy needed.** An NMOS cascode cannot feed the M1 copy's drain alone. Fix: a sink at D
   for the copy's current plus the fold current, and a PMOS source at G, as in the CSA.
5. **VREF1 against CSAIN.** 1.15 mV sigma over 40 seeds in the stand-alone bench, so the plan's
   2 mV at 3 sigma is not met by the replica alone; more fingers bring only its own part to ~0.7 mV.
   Its effect on the channel is judged by undershoot_mismatch (see the review table).

## 5. Plain decks and the filters (second cut)

Figures are from scratch runs of the plain decks (schematic), unless a line names a bench run.

1. **No DC operating point without a wrapper (design review R1).** Four attempts:
   (1) the six gigaohm pseudo-resistor filters as they were: ngspice's transient fallback at all
   five corners; (2) the filters as linear 10 Mohm resistors, reltol 1e-4: four of five corners,
   and no option of gminsteps, srcsteps, itl1 or gmin changed that; (3) rhigh 10 Mohm with the
   default reltol: an `op` converged at five corners and ten seeds, but the pulse deck's own
   transient operating point still fell back at tt and at 7 of 10 seeds: the success was erratic;
   (4), kept: ngspice's dynamic gmin stepping reached its target of 1e-12 S in every failing run
   and failed only in its last Newton solve, with no conductance left on the diagonal. A 1e13 ohm
   shunt on any one of several unrelated nodes (an ota's inverting input, the driver NOR's inner
   node between two off PMOS, a VB4 chain node) rescued it, so the matrix is near-singular, not one
   node floating. `gshunt=1e-15` (1e15 ohm from every node, 3.3 fA at 3.3 V against the 1 nA
   leakage) lets dynamic gmin stepping complete in every run of every bench at the five corners and
   ten seeds. The filters stay rhigh (linear, 10 Mohm); the benches and the user's deck carry
   `.options gshunt=1e-15` and reach their operating point by ngspice's own DC iteration.
2. **Filter noise of the first sizes.** With 20 pF on VREF1 and VREF2 and 2 pF on VB4, their
   resistors alone gave 1.45%, 0.86% and 0.32% of the output noise power at tt (2.99% for the six
   resistors), against the 3% that the filters and their references may take. Cause: their noise
   reaches OUT below the CR as kT/C times the gain to OUT, whatever R is (design review F4). Fix:
   VREF1 40 pF, VREF2 30 pF, VB4 5 pF: 1.75% for the resistors and 0.18% for their references
   (`signoff sim` of the enc bench, tt, schematic before the core was drawn; 1.86% together in
   CI's run on the extracted core).
3. **The noise listing's device lines.** ngspice's per-device line of integrated noise is the sum of
   its parts for built-in elements but not for the kit's OSDI devices: the PSP lines of ota #2 added
   up to 83% of the output noise power, and the device lines together to 2.4 times the total. The
   parts alone add up to ngspice's total exactly. Fix: the enc bench sums the squares of each
   device's parts (benches/measure.py `noise_powers`), and fails when they do not add up to the
   total within 1%. Design review R4's 21% for the follower's flicker came from those device lines;
   from the parts the buffer takes 0.09% at tt.
4. **The Rf bank's current.** The VGF filter's bias (about 1.1 nA) left with the pseudo-resistors,
   which raised each Rf device's Isat from 2.008 to 2.117 nA. Fix: XMB's length from 45 to 47.4 um
   (2.005 nA, the replica's stand-alone op at tt).
5. **A measure that divided by a missing pulse.** With the drivers on the wrong phase (the planted
   fault), test_isolation divided the TEST_EN = 0 excursion by a pulse of nearly zero and printed
   -1e9 %. Fix: the excursion is taken over the pulse that 0.1 pF and the measured gain give.
6. **Benches that named devices of the drawn core.** Once the channel's benches took the extracted
   core, the undershoot bench's probe of Rf (`xcsa.xcore.xmrf`) and the enc bench's list of the
   degenerated sources by name found nothing, because extraction renumbers the devices. Fix: the
   enc bench finds the sources by connection in the netlist that it ran (every rppd, and every NMOS
   gated by NG3 or IB_CSA, in csa_core); D3's I(Rp)/(8 I(Rf)) moved to `make d3-runs` on the
   schematic, and the undershoot bench keeps V(SUM1) - V(CSAIN).
7. **The user's deck at 10 fC.** Its first row held the gain window to a 10 fC hit, where the gain
   is highest by design (the bend of item 8): 22.94 mV/fC at ff_cold against 23, in CI's first run.
   Fix: the deck takes 40 fC like the gain row (22.23 mV/fC at ff_cold).
8. **The gain falls with charge (design review R3).** The gain at OUT falls 6.7% from 1 fC to 40 fC
   at tt (21.21 to 19.79 mV/fC; `make linearity-nodes`, schematic). By node: CSAOUT's peak per fC
   rises 2.4%, SH1's falls 5.5%, SH2's 5.6% and OUT's 6.7%, so the CSA and pole-zero stage into SH1
   takes 7.7%, ota #2 0.1% and the follower 1.2%. Cause: Rf and its eight Rp copies saturate near
   Isat (about 2 nA) once a hit puts more than a few Ut across them (150 mV at 40 fC), so Rp's share
   of SUM1's current in the peaking window stops growing with the charge; for a small hit it adds
   about tau/tau_f = 7% of the CR's charge. That share is tau/tau_f whatever N and Cp are, so only a
   longer tau_f reduces it: a larger Cf with G1 raised to match (SH1's swing unchanged), which
   raises the shaper's noise referred to the input and the CSA loop's feedback factor at Cd = 0.
   Not done in this cut: every row is met, the thinnest margin is linearity at ss_hot (99.25% in
   the channel's linearity bench), and with IBIAS at +30% linearity reads 98.99% at ss_hot (99.08% at
   +20%; `make d12-ibias`, extracted core), which sets the IBIAS window at 7 to 12 uA. The larger Cf was
   drawn later, once the model's full record showed the miss (section 7, item 4). With it, linearity
   at ss_hot reads 99.309% at 13 uA of IBIAS (`make d12-ibias`, 13:51 UTC), and the window is 7 to
   13 uA as run.

## 6. The drawn core (first layout)

Figures are from the layout's own runs (`signoff run signoff/csa_core.toml`, extracted), unless a
line says otherwise.

1. **Placement from a PCell's first Activ piece.** The PCells split Activ by finger, so Rf was
   placed from the wrong width and LVS found CSAIN shorted to CSAFB. Fix: place each device from the
   extent of all its shapes.
2. **Ideal wire loads in the schematic.** LVS refused the estimated wire loads (cparasitic) of
   csa_core. Fix: they left the cell once it was drawn; the channel's benches run its extracted
   netlist.
3. **The fold-noise bench's own gate filter.** With the channel's 10 Mohm and 10 pF on NG3 the
   filter resistor added about 30% to the sink's noise power at 100 kHz and the ratio read 1.20.
   Fix: the bench's filter (not the product's) takes 100 pF, so the row holds the sink alone; in the
   channel the NG3 filter takes 0.18% of the output noise power (enc bench, tt).
4. **M1's noise in the fold current.** With CSAIN at its level, M1's channel noise flows into FOLD
   (8.9 pA/rtHz against the sink's 2.3). Fix: the ratio is taken from a second run with M1 off.
5. **A current source straight into a series rppd, and rhigh's body on VSS.** The first gave a
   singular inner node at the start of the iteration, the second vmax warnings and gmin stepping.
   Fix: the resistor on the VDD side of the source, and the bench's rhigh body on IB_CSA.

## 7. The model (first cut)

Figures are from the model bench (`signoff sim signoff/gadrix.toml model`), extracted core, unless
a line says otherwise.

1. **Flicker noise read where the input noise cannot be separated.** The first fit took the series
   flicker density as a median over 100 Hz to 3 kHz. There the detector's term (w Cd)^2 e_n^2 is
   tiny against the parallel noise, so the three-Cd solution at each frequency is ill-conditioned:
   the fit gave an 871 kHz flicker corner and 414.8 e at tt against the enc bench's 307.4 e. Fix:
   e_n^2 = e_w^2 + A_f/f by relative least squares over 1 kHz to 3 MHz, which gave 308.6 e at tt
   with Cf = 0.25 pF and agrees with the enc bench within 1.2% at 0 and 30 pF (`make enc-cd`, both
   values of Cf). One attempt.
2. **A recovered warning taken for a failed run.** The model's runner failed ss_cold and ss_hot on
   ngspice's "singular matrix" warning, which ngspice follows with gmin stepping and a good
   operating point (the pulse bench passes the same deck). Fix: a run fails on an abort, an error,
   a missing vector or the transient fallback, and the transistor run keeps its baseline-drift test.
   One attempt.
3. **A record shorter than the peak window was measured.** A new test found that the peak finder
   took the last sample of a record that ended inside its 4 us window as the peak. Fix: the finder
   fails on such a record. Every bench's window ends at or before its record's end. One attempt.
4. **Linearity over the full record missed at ss_hot.** Over 0 to 50 fC in 1 fC steps the model
   read 98.91% at ss_hot, 99.04% at ss_cold and 99.09% at tt with Cf = 0.25 pF (`make
   model-linearity` of 12:45 UTC, in the commit that added the model). On the linearity bench's nine
   charges the same model gave 99.27% at ss_hot and the transistors 99.25%, so the miss came from
   the denser record and not from the model. Cause: item 8 of section 5. The model's estimates at
   ss_hot (`make model-whatif` of 12:47 UTC, its equations with one parameter changed) were 99.18%
   for Cf raised 1.5 times with G1 raised to match, 99.34% for Cf doubled, 99.22% for a follower
   without body effect and 98.43% for Rf's headroom raised 1.5 times. Three attempts, the first
   two on the schematic of csa_core in a working copy (`signoff sim ... --schematic`, 2026-12-23):
   - Cf = 0.375 pF, Cp = 2.859 pF, Rin1 = 149.9 kohm, Rsh1 = 674.5 kohm, Csh1 = 0.6353 pF: the
     model's record 99.19% at ss_hot, the linearity bench 99.35%, ENC 357.5 e (model), CSA phase
     margin 77.2 deg at ss_cold with Cd = 0.
   - Cf = 0.5 pF, Cp = 3.855 pF, Rin1 = 111.2 kohm, Rsh1 = 667.2 kohm, Csh1 = 0.6422 pF: the
     model's record 99.34% at ss_hot, the linearity bench 99.42%, ENC 366.0 e (enc bench), phase
     margin 74.7 deg; the gain reached 22.47 mV/fC at ff_cold. Drawn and extracted, the phase
     margin is 66.69 deg at ss_cold with Cd = 0 and ENC 360.99 e at ss_hot (CI, 13:43 UTC).
   Fix, the third attempt: the second, drawn (Cf grows down and to the right, with Cinj and the switches moved
   right), with G2 lowered from 7.757 to 7.552 in the shaper and the replica to centre the gain at
   19.6 mV/fC again (22.55 mV/fC at ff_cold before, 21.98 after, extracted core).

## 8. The channel in its application

Figures are from `signoff sim signoff/gadrix.toml BENCH` runs on the extracted core (2026-12-23,
between 17:10 and 18:25 UTC), unless a line says otherwise.

1. **The supply step through SUM1 and SUM2.** With the detector, QREF, VREF1, VREF2, VGF, VB4 and Cc
   returned to VDD, a 10 mV VDD step still read 1.02 fC at tt (0.5 allowed) and peaked 0.5 us after
   the step, too early for a hit through the CR. Cause: SUM1 and SUM2 follow VDD in band, and what
   they see to VSS (the otas' input gate-bulk capacitance, 0.34 pF a device, and the substrate
   capacitance of Rin1, Rsh1, Rin2, Rsh2 and the SUM wires) is charged through Csh1 and Csh2 like a
   hit. Three attempts:
   - the four shaper resistors over an n-well on VDD (their third terminal) and the SUM and SH1
     wires over VDD, VB4's filter 10 pF with its rhigh body on VDD: 0.64 fC at tt;
   - the otas' input pair from 160/5 to 40/5 (gate-bulk 0.067 pF), Cc from 1.0 to 0.75 pF to keep
     the otas' bandwidth, and G2 from 7.552 to 7.70 (Rsh2 770 kohm, Csh2 0.5565 pF) to centre the gain
     again (19.55 mV/fC at tt): 0.25 fC at tt, shaper loop margins 69 deg at worst (ff_hot);
   - the servo's wire to CSAIN over an n-well on VDD: 0.14 to 0.16 fC at the five corners, kept.
2. **The full 40 fF budget at CSAIN is not met.** With the pad and its ESD diode taking 38.6 fF of
   CSAIN's 40 fF to VSS, the step reads 0.512 to 0.536 fC (worst ss_cold). Cause: M4's body is on
   VSS, so its threshold rises with FOLD and FOLD follows VB4 and VDD only 87% in band; M1's
   gate-drain overlap and the core's CSAIN-FOLD wire (0.235 pF together) then take 0.15 fC, which
   the plan's analysis (design review B1) had taken for zero. A fourth attempt, 0.34 pF from SUM1 to
   VSS to draw an opposite charge, made the figure worse (0.67 fC with no pad at tt): that charge
   skips the CR and peaks 0.5 us earlier than the charge at CSAIN, so the two do not cancel. It was
   removed. A VB4 that moves 1.15 times VDD (an active stage) or a regulated cascode would remove the
   cause, and neither is built. The row stands in signoff/pending with its figure (item 7).
3. **The CSA loop bench read no margin.** With the leakage servo closed, the CSA's loop gain opened
   at CSAFB rises from 0.06 at 1 Hz: below the servo's crossover the servo holds CSAIN's DC, and near
   5 kHz the servo's loop around the opened CSA rings, so the unwrapped phase carried a whole turn to
   the crossover (427 deg). Fix: the margin is read at falling crossings only, modulo a turn
   (benches/measure.py `phase_margin`, with a test of a loop nested in a slower one): 66.8 deg at
   ss_cold with Cd = 0, against 66.7 deg before the change.
4. **The load's cascode cannot keep its headroom.** With the servo, CSAOUT rests at CSAIN, only
   Vsg(M1) ~0.52 V below VDD at ff_hot, and a tester's falling edge lifts it 80 mV more; M5 and M6
   need about 0.48 V for Vdsat plus 100 mV each (design review L3). Fix: M6 and its VB6 branch were
   removed. M5 alone keeps 221 mV at ff_hot across a 0.4 V tester step (the csa_headroom bench), the
   gain moved by less than 0.3% and the CSA's margin by 0.1 deg. One attempt.
5. **The planted pole-zero fault is not caught.** One Rp copy of eight missing (Rp 14% high) reads
   0.23% (ff_cold) to 0.84% (ss_hot) on the residual row, against its 1% (the signoff run's faults
   check, 19:08 UTC), with the residual opposite to the pulse: a 50 fC hit saturates Rf,
   which then discharges Cf at Isat for about 50 us, so the copy's error leaves a nearly flat
   residual of about 0.5% of the peak rather than a tau_f tail. The row's 1% corresponds to about
   twice that error. The fault stays in as a listed miss (signoff/pending).
6. **Power-up is slow.** At power-up the servo's sink starts off and Rf saturates, so SH1 sits only
   8*Isat*Rsh1 (~5 mV) from VREF1 and the servo's integrator ramps at about 4 V/s: OUT had not
   settled within 50 ms (`make power-up`, 17:26 UTC). The run was lengthened to 300 ms: 145.7 ms at
   tt, 190.2 ms at ss_cold and 101.2 ms at ff_hot (`make power-up`, 19:08 UTC). Not changed: a faster servo would take
   back a 500 fC hit faster than Rf's Isat allows (design review L1, L4).
7. **Rf's current at rest over mismatch.** Over the 10 seeds at tt, CSAIN - CSAOUT at rest spread
   from -12.8 to +27.9 mV (sigma 12.4 mV), so Rf carried up to 0.66 nA of its 1 nA Isat (`signoff
   sim runs/review.toml leak_window --samples 10`, 19:00 UTC). Cause: the servo nulls SH1 - VREF1,
   which is 8*Rsh1 = 5.3 mV per nA of Rf's current, so each mV of offset in the servo's amplifier
   or in ota #1 moves Rf by 0.19 nA; the servo's small devices gave about 2.1 mV of sigma. Fix: the
   servo's pair to 20/20 um, its PMOS mirrors to 10/20 um and its NMOS mirror to 16/25 um: -7.8 to
   +12.8 mV (sigma 7.2 mV), the rest being mostly ota #1's offset. One attempt; ota #1's own pair was
   made smaller in item 1 and was not enlarged again. The larger servo pair on SH1 raised the supply
   step of item 1 from 0.161 to 0.186 fC at worst, and with the pad's 38.6 fF from 0.536 to 0.564 fC
   (signoff runs of 18:25 and 19:08 UTC), which leaves the pad 32.1 fF.
8. **Review benches that named a node the change moved.** The D7 and linearity-by-node records
   failed on "no such vector sh1" once SH1 became a port of the shaper, and the enc-cd record matched
   two runs at Cd = 0 (the enc bench now also runs at 10 nA). Fix: v(xdut.xcore.sh1) in both decks,
   and the enc-cd target and model/plot_enc.py take only the runs at the default leakage. The DC
   continuation of the leak-window bench in 0.1 nA steps lost its point at ss_cold and in 4 of 10
   seeds, while plain operating points at each leakage converged; the sweep now steps by 1 nA and
   converges at every corner and seed. One attempt each.

## 9. The discriminator and its threshold DAC (first cut)

Figures are from `signoff sim signoff/gadrix.toml BENCH` runs and scratch decks on the schematics
of thdac and discriminator (2026-12-23, between 22:30 and 23:30 UTC).

1. **A 1/20 follower cannot feed the DAC.** The plan's VREST was a 1/20 copy of the output follower
   at 1.5 uA, but the code and trim sources draw 2.6 uA from its source at every code, since each
   bit steers its current between VTH and VREST rather than switching it off. Fix: a 1/10 copy
   (one 20u/1u finger of XMF) at 3.15 uA, with the sink made up to 1/10 of XMS's measured 31.5 uA.
   VREST then sits within 4 mV of OUT's rest at every corner. One attempt.
2. **The DAC's first unit sources matched poorly.** W = 1u, L = 50u at gm/ID 11 gave a DNL of up to
   0.31 LSB over mismatch. Fix: strong inversion at the same area (W = 0.5u, L = 120u, gm/ID 5.5):
   0.04 to 0.14 LSB over 10 seeds at each corner. One attempt.
3. **The hysteresis rested on the ratio of small devices.** The first comparator had an Allstot
   load, whose two cross devices were 1.03 and 1.09 times their diodes (1.7u/2u). Over 10 seeds at
   tt the hysteresis read 0.1, 1.1, 5.9 and 9.6 mV, and in the other six seeds the operating point
   fell back to ngspice's transient method. Fix: diode loads with no cross-coupling, and a current
   Ih of about 0.1 IB, mirrored through a 1u/10u device and switched by HIT, drawn from the VTH
   side. The hysteresis is Ih/gm of the pair: 4.2 to 5.7 mV over 10 seeds at each corner. One
   attempt.
4. **A hit near threshold gave two HITs.** With the switched current, hits of 1.16 to 1.19 times
   the threshold gave two rising edges at tt and ff_cold (scratch decks with a CR-RC^2 dip on OUT).
   When HIT rose, the switch's gate charge kicked NB up by 3 mV through the sink, NC fell back
   through the first inverter's threshold and HIT glitched. Two attempts:
   - a Schmitt trigger as the first inverter gave one clean edge at every amplitude, but its
     internal feedback made 1 to 3 of 10 seeds fail their operating point, and it slowed HIT by
     150 ns near threshold;
   - a dummy switch on NH driven by NCB, whose charge cancels the switch's: one clean edge from
     1.085 to 1.25 times the threshold at tt, ss_hot and ff_cold, kept.
5. **Slow at small overdrive.** At 1.2 times a 10 mV threshold HIT rose 640 ns after OUT crossed,
   so a hit at 1.1 times the DC threshold at code 4 (1.1 fC, ff_cold) did not fire. Fix: the second
   stage's copies of the diodes 1:1 instead of 1:2, 445 ns. The discriminator still fires about
   2 mV past its DC trip on a 1 us pulse, which the confirmation row allows for (0.2 fC). One
   attempt.
6. **Operating points near the trip.** DC sweeps of the discriminator's input that started within
   about 30 mV of its trip failed their operating point in up to 3 of 10 seeds, even with the
   circuit unchanged from an operating point that had just converged. `itl1=500` (500 Newton
   iterations before gmin stepping) cleared the cases of the first comparator but not all of the
   second. Each DC analysis started its operating point afresh (ngspice's log shows gmin stepping
   at each), so sweeping back to a converged state first did not help. Fix in the benches: every
   DC sweep starts far from the trip and crosses it in one sweep (the dac bench from VDD - 1.3 V
   down, and from 0.3 V below VTH up; the channel's trip sweeps from at least 15 mV above it in
   50 uV steps). The option stays in the configuration for every bench. Two attempts (the option,
   then the sweeps).

## 10. The control logic, its level shifters and the counting run

Figures are from Icarus runs of rtl/tb and from `signoff sim signoff/gadrix.toml BENCH` runs and
scratch decks on the schematics (2026-12-24, between 02:40 and 05:45 UTC), and from the CI runs
that items 8 and 9 name.

1. **A frame that never began.** The first SPI bench set csn to 1 in its declaration, so the
   slave's frame reset saw no falling edge of its own at time zero and the first frame's bit count
   started from an unknown state. Fix: the benches' inputs start unknown and are driven to their
   idle levels after reset begins, as a host's pins are.
2. **An up-shifter's output rose with VDD.** With VDD ramping and the gates still subthreshold,
   the hold gate's output followed what it was coupled to: TEST_EN, with the channel's input PMOS
   (about 2 fF to VDD), rose to 0.37 V at 0.63 V of VDD. Fix: the and-or-invert node coupled to
   VDD (about 37 fF) and the output to VSS (about 24 fF), so that the output starts low.
3. **GOOD rose on a fast VDD ramp.** With 0.1 pF from the detector's sense node X to VDD, a 1 us
   VDD ramp let X lag behind VDD, GOOD rose, and the hysteresis switch then held it high for
   microseconds. Fix: 0.3 pF, which holds X near VDD on ramps as fast as 0.1 us (row
   vddd_good_off, about 0.05 V at worst).
4. **Every edge counted twice in ngspice.** The first analog-to-digital bridges of the counting
   run had separate low and high thresholds, so each edge passed through an unknown state, and
   the Gray counter's clock saw 0 to X and X to 1 as two edges. Fix: one threshold at half VDDD
   for both.
5. **Time reversal in the co-simulation.** Delays inside Icarus, and ngspice's own digital
   sources, let Icarus run ahead of the analog time; when ngspice then rejected a step by more than
   one of Icarus's time units, the run stopped with "time reversal". Fix: Icarus's time unit is
   10 ns and the counting run's largest step is 10 ns, so a rejected step stays within one unit,
   which the co-simulation takes back.
6. **The counting run took ten minutes.** The first host in Icarus was paced by an 8 MHz tick and
   the 1 MHz clk, both analog sources, and every edge cut ngspice's step to picoseconds for the
   whole channel: a 106 us run took 10 min 15 s at tt. A tick that ran only within the SPI frames
   still took 7 min 24 s for 85 us, because each edge of clk cost about 60 steps. Fix: clk, sclk
   and the host's timing run inside Icarus, since the logic pins meet no transistor of the IP, and
   only HIT, the code, the trim, TEST_EN and RDY cross to the analog side: 1 min 57 s at tt for
   86 us. Two attempts.
7. **A longer step failed the power-up run.** With the power-up bench's largest step raised from
   10 to 50 ns to shorten it, the whole channel's run at tt stopped at 17.5 us with "timestep too
   small" at IBIAS (VDD first, VDDD ramping). Fix: the step stays at 10 ns at most.
8. **The model lost its host.** host.spice first included host_bias.spice by a path relative to the
   project's root, which the model's block simulations, run from their own folder, could not find:
   CI's run of eb3122d failed the rows model_peak and model_tot. Fix: host.spice stands whole again,
   and host_bias.spice repeats its bias reference for the counting bench alone.
9. **The flow ran at every corner.** CI's run of eb3122d ran the flow and the Icarus benches five
   times, once a transistor corner, with the same figures: 2112 s of the flow alone. Fix: their rows
   name the typical corner, so each runs once.
10. **A coarser co-simulation failed at ff.** To shorten the counting run further, Icarus's time
    unit and the run's largest step were both raised to 100 ns (`signoff sim ... count` at the five
    corners, 2026-12-24 06:20 UTC): 61 to 125 s a run instead of about 165 s, but at ff_cold and
    ff_hot the run stopped at 6.9 us with "timestep too small" at an up-shifter's inner node, when
    the code written over SPI reached the shifters. Kept: 10 ns for both.

## 11. The threshold reference, the servo from 0 nA and the shorter benches

Figures are from `signoff sim` runs on the schematics of bandgap, thdac, discriminator and lcomp with
the extracted CSA core, and from scratch decks of the same netlists (2026-12-24, between 07:50 and
09:30 UTC).

1. **The DAC's follower on the reference's current.** With IB from the threshold reference, the code
   and trim sources (2.6 uA) no longer scale with IBIAS, while the output follower XMF, which VREST
   copies, does. A follower carrying both would move its Vgs against XMF's by ln(I ratio)/(gm/ID),
   about 13 mV at 13 uA and 18 mV at 7 uA (0.7 to 0.9 fC). Fix: a PMOS copy of the sources' total
   (133.33 units from 8) returns their current to VREST, so that the follower carries only IBF, a
   1/20 share from IBIAS. Over IBIAS 7 to 13 uA the threshold at code 4 then moves 1.36 to 1.10 fC
   at tt, mostly the channel's gain and OUT's rest. One attempt.
2. **The reference collapsed after start-up (fast ramp, tt).** The first start-up pulled the mirror
   gate down and let go near 24 times the working current; the ota then drove its output below rest
   while the gate lagged, and the core sank into nanoamps. Fix: a weak PMOS injects into the ota's
   output, and a weak hold-down lets go near the working current.
3. **A false point on the slow ramp.** With equal R1s and both bipolars off, VA and VB are equal at
   any small current, so the ota's offset held a point at 27% of the current (every corner). Fix: R1
   on side B is one unit shorter.
4. **The DC iteration found nanoamps in 2 of 10 seeds.** The start-up latch let go while a balanced
   ota held both nodes near 0 V. Fix: the ota's pair is 1:2, so that it balances only with VB 33 mV
   (PTAT, counted with dVbe) above VA; no resting point lies below the working current, and none of
   30 seeds since has stuck.
5. **The reference rang at start-up.** Phase margin 44 degrees with a 0.1 uA gate driver. Fix: a
   full-unit driver and 5.4 pF at the ota's output: 63 to 72 degrees over the corners.
6. **A DC sweep after a transient started from a false point.** hit_threshold measured its gain
   with a transient before its DC sweeps; with the reference in the DAC the sweeps that followed
   read a supply shift of 2.78 fC at tt (threshold_supply, at most 0.25), and hit_trim missed its
   target by 0.54 fC at 13 uA. The reference alone reproduces it: after a `tran`, a `dc` sweep of an
   unconnected source returns 2.3 to 4.1 uA instead of 1.26 uA, different at each point, while an
   `op` after the same `tran` finds 1.26 uA and the same `dc` after `reset` finds 1.26 uA at every
   point. The stale state is ngspice's, not the circuit's: a transient from the operating point
   holds 1.2577 uA throughout. Fix: hit_threshold runs every DC sweep before its first transient,
   and hit_trim resets the circuit after its gain run (a sample's mismatch is drawn again from its
   seed, unchanged: VTH - OUT reads -6.087 mV before and after at seed 3). The datasheet tells a
   user's deck to do the same. One attempt.
7. **The servo opened below about 0.3 nA (review E2).** The servo's offsets ask Rf for up to about
   0.3 nA (0.6 nA in the review's runs), so below that leakage the one-way sink had nothing to carry:
   at 0 nA the leak_loop gain never rose above 1, and OUT's rest moved up to 11 mV (0.54 fC over 10
   seeds at tt, five of them over 0.1 fC). Fix: a standing current of about 1.2 nA into CSAIN, which
   the sink always takes back: 0.0015 to 0.0023 fC over 30 seeds at tt, ss_cold and ff_cold.
8. **GIDL cut the servo's gain at ff_hot.** With the loop closed, OUT's rest still moved 1.7 to 3.2
   mV (0.1 to 0.19 fC) from 0 to 10 nA at ff_hot: XMPO, its gate near VDD and its drain at LCG
   (about 0.4 V), leaked by GIDL, 55 pS against 0.9 pS at tt, which cut the servo's gain from about
   10^4 to about 280. Fix: PMOS cascodes on both copies, so that no gate-drain sees more than about
   1 V; the gain is about 10^4 at every corner.
9. **The old servo found no point at 0.1 nA** (ss_cold, seed 3, every method), with its sink near
   off. All 36 leak_rest runs of the new servo converged by DC iteration.
10. **The counting run stopped at ff_cold.** CI's run of 5a65e66 (2026-12-24 10:27 to 10:56 UTC)
    found no value for the count rows at ff_cold: "timestep too small" at 7.4 ns, at IB_REF, while
    the logic's outputs leave their undefined level and the up-shifters settle. The same stop came
    with an ideal current in place of the reference, with the old servo and with the old IBIAS
    source, and with the largest step at 5 ns; at 1 ns, or with breakpoints every 1 ns over the
    first 20 ns, the run went through: 4 of 4 counted in 2 min 53 s at ff_cold. Fix: the counting
    bench holds a source of breakpoints on a node of its own over the first 20 ns. Not found: why
    the changed DAC made that first step fail. Three attempts: a 5 ns step, and breakpoints at 10
    and 20 ns alone, still stopped.
11. **No operating point at IBIAS 7 uA, seed 6.** `make trim-ibias` (runs/trim-ibias.txt,
    2026-12-24 11:18 UTC) ran hit_trim over 10 seeds at tt with IBIAS 7 and 13 uA; at 7 uA seed 6
    ngspice's DC iteration failed (gmin stepping, source stepping, then the transient operating
    point, trouble at the reference's Q1). The other 19 converged: sigma after trim 0.031 fC over 9
    seeds at 7 uA and 0.027 fC over 10 at 13 uA. Not mended: it stands in signoff/pending
    (dc_point_ibias7). No attempt at it yet.
