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
with an empty HOME (started 2026-12-23 14:06 UTC, ended 14:21 UTC, 15 min 42 s on eight cores). It
gave the same table of rows as the run that ended at 13:43 UTC, which the design review table and
parts of the datasheet cite. Every bench simulated the extracted netlist of the drawn core
`csa_core` and the schematics of the other blocks, which are not drawn. The model row compares the
model (section 5) with a transistor run of the whole channel at the same corner. "Worst" is taken
over the five corners, and for the CSA loop over three detector capacitances. The mismatch rows use
10 fixed seeds at tt. doc/results.md (generated) holds the whole table with each row's least and
greatest value.

| row | limit | result (worst) | where | from |
|---|---|---|---|---|
| function_tt: gain at tt | 17 to 23 mV/fC | 19.62 mV/fC | tt | extracted core |
| gain at 40 fC | 17 to 23 mV/fC | 17.62 to 21.98 mV/fC | ss_hot, ff_cold | extracted core |
| peaking time | 0.75 to 1.3 us | 0.797 to 1.191 us | ff_cold, ss_hot | extracted core |
| linearity, 0 to 50 fC | at least 99% | 99.43% | ss_hot | extracted core |
| undershoot, 5 to 30 us after 50 fC | at most 1% | 0% | all | extracted core |
| ENC at 10 pF | at most 650 e | 361.0 e | ss_hot | extracted core |
| pedestal of a TEST_EN toggle | at most 0.5 fC | 0.0100 fC | ff_hot | extracted core |
| power | at most 1.6 mW | 1.474 mW | tt | extracted core |
| CSA phase margin, Cd 0 to 30 pF | at least 60 deg | 66.7 deg | ss_cold, Cd = 0 | extracted core |
| shaper ota #1 phase margin | at least 60 deg | 75.5 deg | ff_hot | extracted core |
| shaper ota #2 phase margin | at least 60 deg | 72.8 deg | ff_hot | extracted core |
| model against transistors, peak at 40 fC | at most 3% | 0.67% | ff_hot | model and extracted core |
| gain over mismatch | 17 to 23 mV/fC | 19.56 mV/fC | tt sample 7 | extracted core |
| undershoot over mismatch | at most 1% | 0% | all samples | extracted core |
| pedestal over mismatch | at most 0.5 fC | 0.0076 fC | tt sample 3 | extracted core |
| stretch: ENC at 10 pF | at most 450 e | 361.0 e | ss_hot | extracted core |
| stretch: share of the degenerated sources in the output noise | at most 10% | 1.93% | tt | extracted core |
| csa_core: fold-sink noise over the 4kT/Rs floor of its Rs | 0.85 to 1.2 | 1.040 to 1.052 | ff_hot, ss_cold | extracted core alone |
| project: tester step against the detector hit | 0.85 to 1.15 | 0.910 to 1.102 | ff_cold, ss_cold | extracted core |
| project: tester step with TEST_EN = 0 | at most 2% | 0.0027% | ss_cold | extracted core |
| project: linearity over mismatch | at least 99% | 99.49% | tt sample 4 | extracted core |
| project: filters and their references in the output noise | at most 3% | 1.72% | tt | extracted core |
| project: the user's deck of section 4, at 40 fC | 17 to 23 mV/fC | 17.60 to 21.95 mV/fC | ss_hot, ff_cold | extracted core |

The CSA core passes its own configuration with zero DRC errors, an LVS match (38 devices, 11 ports)
and its row. The three planted faults (the switch drivers on the wrong phase, Rin2 drawn 289
squares long instead of 389, and a shorted reference resistor in the layout) are each caught. The
run's two verdicts were `SIGNOFF PASS csa_core` and `SIGNOFF PASS gadrix`.

The specification's linearity is also met over the full record. Since Cf was doubled to 0.5 pF,
the model's record of 0 to 50 fC in 1 fC steps reads 99.35% at ss_hot, the worst of the five
corners (section 5, `make model-linearity`). With the first Cf of 0.25 pF it read 98.91%. The
linearity bench in CI runs nine charges on the transistors and reads 99.43% at ss_hot.
signoff/pending holds only its header, and CI printed it so.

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
project's items in signoff/pending whose keys hold no colon are outside its verdict, and each one
stays open until it is met.

## 4. Using gadrix in a deck

The deck below is the whole of what a user's simulation needs, and it runs in CI as the bench
`user_deck` (benches/user_deck.sp). It reaches its operating point by ngspice's own DC iteration.
It needs the kit's `.spiceinit` (libs.tech/ngspice, which loads the OSDI models and finds the
corner libraries) and `.options gshunt=1e-15`. Without that option, ngspice's gmin stepping can fail
in its last Newton solve on this circuit (gadrix design failures, section 5). The option adds 1e15
ohm from every node to ground, 3.3 fA at 3.3 V, which is noiseless and 3 ppm of the detector's
leakage. A failed operating point must never be used, because the channel settles over
milliseconds (section 5).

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
the time it was generated, and keeps its failures. The figures below come from the records of
2026-12-23 (times in UTC), on the extracted core, except `leak-sweep` and `d3-runs`, which run the
schematic of csa_core. The record of `make leak-sweep` carries its date only.

| target | what | record | result |
|---|---|---|---|
| `make power-up` | VDD and IBIAS ramped from 0 in 10 us until OUT is within 1 mV of its final level | 13:18 | 4.48 ms at tt, 6.45 ms at ss_cold, 2.77 ms at ff_hot |
| `make leak-window` | the largest leakage with CSAIN - CSAOUT under 60 mV | 13:20 | 1.79 nA (ff_cold) to 2.00 nA (ss_hot); 1.71 to 2.04 nA over 10 seeds at tt |
| `make d12-ibias` | pulse, undershoot and linearity with IBIAS at -30% and +30%, and linearity at +10% and +20% at ss_hot | 13:51 | every row met at 7 and 13 uA at the five corners; linearity at ss_hot reads 99.39% at 11 uA, 99.35% at 12 uA and 99.31% at 13 uA (the target exited 0) |
| `make crossings` | pulse, undershoot, pedestal, csa_loop, shaper_loops, linearity and enc at ss 0 C 3.6 V, ff 70 C 3.0 V, ss devices with bcs passives (70 C, 3.0 V) and ff devices with wcs passives (0 C, 3.6 V) | 13:18 | all 60 row verdicts met: gain 18.01 to 21.46 mV/fC, peaking 0.825 to 1.157 us, linearity 99.37% at worst, ENC 350.2 e at worst, phase margins 67.0 deg at worst (CSA, Cd = 0) |
| `make d3-runs`, `d7-headroom`, `d8-caps`, `f2-vref1`, `linearity-nodes`, `leak-sweep` | the design review's runs | 13:22 to 14:01 | the design review table |
| `make model-linearity` | the model's linearity over 0 to 50 fC in 1 fC steps, and its parameters, at the five corners | 13:18 | 99.35% (ss_hot) to 99.49% (ff_cold), against at least 99% |
| `make model-whatif` | the model's linearity with one design parameter changed | 13:21 | at ss_hot, 99.353% as drawn, 99.511% with Cf a further 1.5 times and G1 to match, 99.565% with Cf doubled again (the datasheet, section 7.4) |
| `make d4-model` | design review D4: the pulse bench and the model at Cd = 0, 10 and 30 pF, CSAOUT/Iin with and without the shaper | 13:29 | model within 0.34% of the transistors' peak; the shaper takes 0.68, 3.44 and 8.79% of CSAOUT in band |
| `make enc-cd` | ENC against Cd from the model, against the enc bench at 0 and 30 pF | 13:33 | 276.8 and 537.9 e from the model against 276.8 and 531.8 e from the bench; ENC = 253.6 e + 8.91 e/pF x Cd at tt |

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
