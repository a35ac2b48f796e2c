# gadrix

gadrix is the charge readout channel of a wearable radiation dosimeter, on IHP SG13G2 with sg13_hv
devices, for a 3.0 to 3.6 V supply over 0 to 70 C. A silicon diode's charge (10 pF, 1 nA of
leakage) goes through a degenerated folded-cascode CSA, a pole-zero network, a CR-(RC)^2 shaper and
an NMOS source follower, and comes out as a semi-Gaussian pulse of 20 mV/fC peaking at 1 us, with at
most 650 electrons of noise. The CSA's NMOS current sources stand on rppd source-degeneration
resistors, which divide the devices' own noise by (1+(gm+gmb)Rs)^2. A TEST_EN pin lets a tester
inject a voltage step through a 0.1 pF capacitor on the input.

```
 TEST_IN ─── SWT ─┐          (SWQ to VSS while TEST_EN = 0; break-before-make drivers)
                  FP ══ Cinj 0.1 pF
 detector ──► CSAIN ──[ csa: M1 PMOS input, M3 + Rs degenerated NMOS sources, M4 cascode,
 (Q, 10 pF, 1 nA)          cascoded PMOS load, Cf 0.25 pF ∥ Rf (PMOS on VGF) ]──► CSAOUT
 CSAOUT ─[ Cp ]─[ Rin1 ]─┬─ SUM1 ─[ ota #1 on VREF1, Rsh1 ∥ Csh1 ]─► SH1      (CR-RC, G1 = 3)
 CSAOUT ─[ Rp: 8 copies of Rf on VGF ]─┘
 SH1 ─[ Rin2 ]─ SUM2 ─[ ota #2 on VREF2, Rsh2 ∥ Csh2 ]─► SH2                 (RC, G2 = 7.76)
 SH2 ─[ buffer: NMOS follower ]─► OUT (10 pF)        OUT falls by 20 mV/fC from ~1.6 V
 IBIAS (10 uA) ─[ bias ]─► 5 uA to each block     [ replica ] ─► VGF, VREF1 (copy of CSAIN), VREF2
```

## Results

Every row of the specification, from `signoff run signoff/gadrix.toml` in CI's run (`.ci/run` on a
clean clone, ended 2026-12-23 06:48 UTC), **on the schematics**: no block is drawn yet, so nothing here comes from an
extracted layout, and the model does not exist yet. "Worst" is over the five corners (and the three
detector capacitances of the CSA loop); the mismatch rows are over 10 fixed seeds at tt. The whole
table, with each row's least and greatest value, is docs/results.md (generated).

| row | limit | result (worst) | where | from |
|---|---|---|---|---|
| function_tt: gain at tt | 17 to 23 mV/fC | 19.52 mV/fC | tt | schematic |
| gain at 40 fC | 17 to 23 mV/fC | 17.63 to 21.73 mV/fC | ss_hot, ff_cold | schematic |
| peaking time | 0.75 to 1.3 us | 0.818 to 1.211 us | ff_cold, ss_hot | schematic |
| linearity, 0 to 50 fC | at least 99% | 99.14% | ss_hot | schematic |
| undershoot, 5 to 30 us after 50 fC | at most 1% | 0% | all | schematic |
| ENC at 10 pF | at most 650 e | 380 e | ss_hot | schematic |
| pedestal of a TEST_EN toggle | at most 0.5 fC | 0.011 fC | ff_hot | schematic, no wire coupling yet |
| power | at most 1.6 mW | 1.471 mW | tt | schematic |
| CSA phase margin, Cd 0 to 30 pF | at least 60 deg | 80.4 deg | ss_cold, Cd = 0 | schematic |
| shaper ota #1 phase margin | at least 60 deg | 77.3 deg | ff_hot | schematic |
| shaper ota #2 phase margin | at least 60 deg | 79.3 deg | ff_hot | schematic |
| model against transistors, peak at 40 fC | at most 3% | **not measured**: no model yet | | pending |
| gain over mismatch | 17 to 23 mV/fC | 19.47 mV/fC | tt sample 3 | schematic |
| undershoot over mismatch | at most 1% | 0% | all samples | schematic |
| pedestal over mismatch | at most 0.5 fC | 0.0087 fC | tt sample 1 | schematic |
| stretch: ENC at 10 pF | at most 450 e | 380 e | ss_hot | schematic |
| stretch: share of the degenerated sources in the output noise | at most 10% | 1.9% | tt | schematic |
| project: tester step against the detector hit | 0.85 to 1.15 | 0.903 to 1.095 | ff_cold, ss_cold | schematic |
| project: tester step with TEST_EN = 0 | at most 2% | 1.5e-5 % | ff_cold | schematic |
| project: linearity over mismatch | at least 99% | 99.23% | tt sample 2 | schematic |

That run's last line was `SIGNOFF OPEN gadrix (not signed off)`: everything that failed, the model
row, stands in `signoff/pending`, with the parts not built yet (the model, the drawn CSA, the
datasheet, the planted faults). This is not a sign-off; only SIGNOFF PASS is.

## Two commands

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and `signoff` on the PATH:

    make typical     # runs every bench of the channel at the typical corner and prints its figures
    make test        # what CI runs (.ci/run): installs, builds, tests, and `signoff run` on signoff/*

`make test` installs numpy, scipy, matplotlib, gdstk and pytest into build/venv from PyPI, rebuilds
the gm/ID tables from the kit, runs pytest, runs `signoff run` on each configuration in signoff/,
prints signoff/pending and each bench's wall time from signoff's logs, and exits non-zero on SIGNOFF
FAIL. `make leak-sweep` records design review D2's leakage sweep in runs/.

## The sign-off tool

The project needs `signoff`, the machine's sign-off command: it runs the benches at the corners of
signoff/corners.toml and over mismatch, holds each figure to the rows in signoff/gadrix.limits.toml
(copied unchanged from the lock) and the project's own rows in signoff/gadrix.toml, and ends with
one verdict line. **Only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that everything that failed
is on signoff/pending; SIGNOFF FAIL fails CI.

## What is where

| path | what |
|---|---|
| ip/ | one block a file, hand-written SPICE: bias, csa, replica, ota, buffer (the leaves), shaper and gadrix (the levels above) |
| benches/ | the plain ngspice decks, one a bench; run.py (settles the circuit and seeds the operating point), measure.py (the figures) |
| signoff/ | gadrix.toml (cells, benches, project rows), the locked limits and corners, and pending |
| tools/gmid/ | the gm/ID sweep of the kit's hv devices and its generated tables, which the devices' comments cite |
| tests/ | pytest: the measurements against analytic CR-RC^2 pulses; decks in tests/cases/ (an ideal CR-RC^2, the shot-noise density) |
| runs/ | the records of make targets (runs/sweeps.toml configures them) |
| docs/ | review.md (design review D1 to D13), failures.md, results.md |
| doc/ | design_review.rst (the second review's cases) |
