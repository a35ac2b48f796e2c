# gadrix

gadrix is the charge readout channel of a wearable radiation dosimeter, on IHP SG13G2 with sg13_hv
devices, for a 3.0 to 3.6 V supply over 0 to 70 C. A silicon diode's charge (10 pF, 1 nA of
leakage) goes through a degenerated folded-cascode CSA, a pole-zero network, a CR-(RC)^2 shaper and
an NMOS source follower, and comes out as a semi-Gaussian pulse of 20 mV/fC peaking at 1 us, with at
most 650 electrons of noise. The CSA's NMOS current sources stand on rppd source-degeneration
resistors, which divide the devices' own noise by (1+(gm+gmb)Rs)^2. A TEST_EN pin lets a tester
inject a voltage step through a 0.1 pF capacitor on the input. The CSA's core is drawn and every
bench of the channel simulates its extracted netlist. A Python model, whose parameters come from
simulations of each block at the same corner, predicts the pulse, the linearity over a full record
and ENC against the detector capacitance. doc/datasheet.md is the datasheet.

```
 TEST_IN ─── SWT ─┐          (SWQ to VSS while TEST_EN = 0; break-before-make drivers in csa_bias)
                  FP ══ Cinj 0.1 pF
 detector ──► CSAIN ──[ csa_core (drawn): M1 PMOS input, 12 M3 units on their Rs, Cf 0.5 pF ∥ Rf ]
 (Q, 10 pF, 1 nA)      [ csa_bias: M4 cascode, cascoded PMOS load, biases, gate filters, Cc ]──► CSAOUT
 CSAOUT ─[ Cp ]─[ Rin1 ]─┬─ SUM1 ─[ ota #1 on VREF1, Rsh1 ∥ Csh1 ]─► SH1      (CR-RC, G1 = 6)
 CSAOUT ─[ Rp: 8 copies of Rf on VGF ]─┘
 SH1 ─[ Rin2 ]─ SUM2 ─[ ota #2 on VREF2, Rsh2 ∥ Csh2 ]─► SH2                 (RC, G2 = 7.55)
 SH2 ─[ buffer: NMOS follower ]─► OUT (10 pF)        OUT falls by 20 mV/fC from ~1.6 V
 IBIAS (10 uA) ─[ bias ]─► 5 uA to each block     [ replica ] ─► VGF, VREF1 (copy of CSAIN), VREF2
```

## 1. Results

The table below gives every row of the specification from CI's run of `.ci/run` on a clean clone
with an empty HOME (ended 2026-12-23 13:10 UTC, 17 min 15 s on eight cores). Every bench simulated
the extracted netlist of the drawn core `csa_core` and the schematics of the other blocks, which
are not drawn. The model row compares the model (section 5) with a transistor run of the whole
channel at the same corner. "Worst" is taken over the five corners, and for the CSA loop over three
detector capacitances. The mismatch rows use 10 fixed seeds at tt. doc/results.md (generated)
holds the whole table with each row's least and greatest value.

| row | limit | result (worst) | where | from |
|---|---|---|---|---|
| function_tt: gain at tt | 17 to 23 mV/fC | 19.91 mV/fC | tt | extracted core |
| gain at 40 fC | 17 to 23 mV/fC | 17.93 to 22.25 mV/fC | ss_hot, ff_cold | extracted core |
| peaking time | 0.75 to 1.3 us | 0.797 to 1.189 us | ff_cold, ss_hot | extracted core |
| linearity, 0 to 50 fC | at least 99% | 99.25% | ss_hot | extracted core |
| undershoot, 5 to 30 us after 50 fC | at most 1% | 0% | all | extracted core |
| ENC at 10 pF | at most 650 e | 339.5 e | ss_hot | extracted core |
| pedestal of a TEST_EN toggle | at most 0.5 fC | 0.0105 fC | ff_hot | extracted core |
| power | at most 1.6 mW | 1.474 mW | tt | extracted core |
| CSA phase margin, Cd 0 to 30 pF | at least 60 deg | 74.4 deg | ss_cold, Cd = 0 | extracted core |
| shaper ota #1 phase margin | at least 60 deg | 73.1 deg | ff_hot | extracted core |
| shaper ota #2 phase margin | at least 60 deg | 73.4 deg | ff_hot | extracted core |
| model against transistors, peak at 40 fC | at most 3% | 0.97% | ff_hot | model and extracted core |
| gain over mismatch | 17 to 23 mV/fC | 19.85 mV/fC | tt sample 7 | extracted core |
| undershoot over mismatch | at most 1% | 0% | all samples | extracted core |
| pedestal over mismatch | at most 0.5 fC | 0.0080 fC | tt sample 1 | extracted core |
| stretch: ENC at 10 pF | at most 450 e | 339.5 e | ss_hot | extracted core |
| stretch: share of the degenerated sources in the output noise | at most 10% | 2.09% | tt | extracted core |
| csa_core: fold-sink noise over the 4kT/Rs floor of its Rs | 0.85 to 1.2 | 1.040 to 1.052 | ff_hot, ss_cold | extracted core alone |
| project: tester step against the detector hit | 0.85 to 1.15 | 0.910 to 1.102 | ff_cold, ss_cold | extracted core |
| project: tester step with TEST_EN = 0 | at most 2% | 0.0028% | ss_hot | extracted core |
| project: linearity over mismatch | at least 99% | 99.37% | tt sample 4 | extracted core |
| project: filters and their references in the output noise | at most 3% | 1.86% | tt | extracted core |
| project: the user's deck of section 4, at 40 fC | 17 to 23 mV/fC | 17.91 to 22.23 mV/fC | ss_hot, ff_cold | extracted core |

The CSA core passes its own configuration with zero DRC errors, an LVS match (38 devices, 11 ports)
and its row. The three planted faults (the switch drivers on the wrong phase, Rin2 drawn 289
squares long instead of 389, and a shorted reference resistor in the layout) are each caught. The
run's last lines were `SIGNOFF PASS csa_core` and `SIGNOFF PASS gadrix`.

Every row passes as CI runs it, but the specification's linearity is not met over the full
record. The model's record in 1 fC steps reads 98.91% at ss_hot against the 99% limit, while the
linearity bench's nine charges read 99.25% on the transistors (section 5, `make model-linearity`).
The miss stands in `signoff/pending`, which CI prints, and gadrix is not released as meeting its
linearity until it is fixed.

## 2. Two commands

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45, KLayout, Magic, netgen and
`signoff` on the PATH:

    make typical     # draws the core and runs every bench of the channel at the typical corner
    make test        # what CI runs (.ci/run): installs, builds, tests, and `signoff run` on signoff/*

`make test` installs numpy, scipy, matplotlib, gdstk and pytest into build/venv from PyPI, rebuilds
the gm/ID tables from the kit, runs pytest, draws the core into build/gds (never committed), runs
`signoff run` on each configuration in signoff/ and keeps each one's own exit status. It then
prints signoff/pending and each bench's wall time from signoff's logs. It exits non-zero on
SIGNOFF FAIL or ERROR.

## 3. The sign-off tool

The project needs `signoff`, the machine's sign-off command. It runs the benches at the corners of
signoff/corners.toml and over mismatch, and holds each figure to the rows in
signoff/gadrix.limits.toml (copied unchanged from the lock) and to the project's own rows. For the
drawn core (signoff/csa_core.toml, of kind analog) it also runs DRC, LVS and extraction. It ends
with one verdict line, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything
that failed is on signoff/pending. SIGNOFF FAIL fails CI. signoff judges its own rows only. The
project's items in signoff/pending whose keys hold no colon, such as the model's full linearity
record, are outside its verdict, and each one stays open until it is met.

## 4. Using gadrix in a deck

The deck below is the whole of what a user's simulation needs, and it runs in CI as the bench
`user_deck` (benches/user_deck.sp). It reaches its operating point by ngspice's own DC iteration.
It needs the kit's `.spiceinit` (libs.tech/ngspice, which loads the OSDI models and finds the
corner libraries) and `.options gshunt=1e-15`. Without that option, ngspice's gmin stepping can fail
in its last Newton solve on this circuit (doc/failures.md, section 5). The option adds 1e15 ohm from
every node to ground, 3.3 fA at 3.3 V, which is noiseless and 3 ppm of the detector's leakage. A
failed operating point must never be used, because the channel settles over milliseconds (section 5).

```
* gadrix in a user's deck: supply, bias current, detector, load and one 40 fC hit
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ip/bias.spice
.include ip/csa_core.spice
.include ip/csa_bias.spice
.include ip/csa.spice
.include ip/replica.spice
.include ip/ota.spice
.include ip/shaper.spice
.include ip/buffer.spice
.include ip/gadrix.spice
.options method=gear reltol=1e-4 gshunt=1e-15
.param vdd=3.3

VDD   vdd    0      {vdd}
IBIAS vdd    ibias  10u
CDET  csain  0      10p
ILEAK 0      csain  1n
IHIT  0      csain  pulse(0 4u 2u 1n 1n 9n 1)
VTEN  test_en 0     0
VTIN  test_in 0     0
COUT  out    0      10p
XDUT  csain out test_en test_in ibias vdd 0 gadrix
```

The pins are CSAIN (the detector), OUT (the pulse, falling from about 1.6 V at tt), TEST_EN (high
connects the injection capacitor's far plate to TEST_IN), TEST_IN (the tester's step, 0 V when
idle), IBIAS (10 uA sourced into the pin), VDD and VSS.

## 5. Windows and records

The longer runs are make targets. Each one records its output under runs/, with its generator and
date, and keeps its failures. The figures below come from the records of 2026-12-23, on the
extracted core, except `leak-sweep` and `d3-runs`, which run the schematic of csa_core.

| target | what | result |
|---|---|---|
| `make power-up` | VDD and IBIAS ramped from 0 in 10 us until OUT is within 1 mV of its final level | 4.50 ms at tt, 6.48 ms at ss_cold, 2.78 ms at ff_hot |
| `make leak-window` | the largest leakage with CSAIN - CSAOUT under 60 mV | 1.79 nA (ff_cold) to 2.00 nA (ss_hot); 1.79 to 2.03 nA over 10 seeds at tt |
| `make d12-ibias` | pulse, undershoot and linearity with IBIAS at -30% and +30%, and linearity at +10% and +20% at ss_hot | every row holds from 7 to 12 uA; at 13 uA linearity reads 98.99% at ss_hot (the target keeps that miss and exits 1) |
| `make crossings` | pulse, undershoot, pedestal, csa_loop, shaper_loops, linearity and enc at ss 0 C 3.6 V, ff 70 C 3.0 V, ss devices with bcs passives (70 C, 3.0 V) and ff devices with wcs passives (0 C, 3.6 V) | all 60 row verdicts met: gain 18.30 to 21.75 mV/fC, peaking 0.823 to 1.156 us, linearity 99.28% at worst, ENC 331.8 e at worst, phase margins 72.7 deg at worst |
| `make d3-runs`, `d7-headroom`, `d8-caps`, `f2-vref1`, `linearity-nodes`, `leak-sweep` | the design review's runs | the design review table |
| `make model-linearity` | the model's linearity over 0 to 50 fC in 1 fC steps, and its parameters, at the five corners | 98.91% at ss_hot, below the 99% limit (signoff/pending); 99.04 to 99.26% elsewhere |
| `make model-whatif` | the model's linearity with one design parameter changed | at ss_hot, 99.18% with Cf 1.5 times and G1 to match, 99.34% with Cf doubled (the datasheet, section 7.4) |
| `make d4-model` | design review D4: the pulse bench and the model at Cd = 0, 10 and 30 pF, CSAOUT/Iin with and without the shaper | model within 0.61% of the transistors' peak; the shaper takes 0.62, 3.29 and 8.57% of CSAOUT in band |
| `make enc-cd` | ENC against Cd from the model, against the enc bench at 0 and 30 pF | 256.3 and 524.3 e from the model against 256.4 and 519.8 e; ENC = 232.4 e + 9.16 e/pF x Cd at tt |

## 6. What is where

The repository is laid out as follows.

| path | what |
|---|---|
| ip/ | one block a file, hand-written SPICE: bias, csa_core (drawn), csa_bias, replica, ota, buffer (the leaves), csa, shaper and gadrix (the levels above) |
| layout/ | csa_core.py (gdstk, places and wires the kit's PCells that pcells.py draws in KLayout), plot.py (doc/csa_core_layout.png) |
| benches/ | the plain ngspice decks, one a bench, and measure.py (the figures from their waveforms and spectra) |
| signoff/ | gadrix.toml (cells, benches, project rows, the circuit fault), csa_core.toml (the drawn core), the locked limits and corners, and pending |
| runs/ | the records of the make targets, and review.toml and sweeps.toml, which configure them |
| model/ | the model: blocks.py (the block simulations), channel.py (the equations, the pulse and ENC), run.py (the bench `model`), whatif.py, plot_enc.py |
| tools/ | gmid/ (the gm/ID sweep of the kit's hv devices and its tables), plots.py (the datasheet's plots), results.py, wall_times.py, filter_caps.py |
| tests/ | pytest on the measurements; decks in tests/cases/; the planted faults in tests/faults/ |
| doc/ | datasheet.md, design_review.rst (every finding and its test), failures.md, results.md (generated), the plots |
