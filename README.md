# gadrix

gadrix is the charge readout channel of a wearable radiation dosimeter on IHP SG13G2 (sg13_hv
devices, 3.0 to 3.6 V, 0 to 70 C). A silicon diode's charge (10 pF returned to VDD, 1 to 10 nA of
leakage) goes through a degenerated folded-cascode CSA, a pole-zero network, a CR-(RC)^2 shaper and
a source follower, and leaves as a 20 mV/fC semi-Gaussian pulse peaking at 1 us, with at most 650 e
of noise. A slow servo takes the leakage off the input, every reference follows VDD in band, and a
tester injects through 0.1 pF on TEST_EN. The CSA's core is drawn, and every bench simulates its
extracted netlist. A Python model predicts the pulse, the linearity and ENC from block simulations.
`gadrix_hit` adds a leading-edge discriminator, whose 7-bit DAC (0.25 fC a step) stands below a
replica of OUT's rest, with a 5-bit trim; the DAC's scale comes from a bandgap reference of its own
on the die, so that it does not rest on IBIAS. The control logic `gadrix_ctrl` (SystemVerilog on the
kit's 1.2 V cells, supplied by VDDD) holds the codes and counts the hits in 24-bit counters that a
host reads over SPI, and `gadrix_io` carries its signals to and from the 3.3 V channel through level
shifters that hold a safe code while VDDD or the logic is absent. doc/datasheet.md is the datasheet.

```
 TEST_IN ─── SWT ─┐          (SWQ to QREF while TEST_EN = 0; break-before-make drivers in csa_bias)
 QREF (0 V, follows VDD in band) ─── SWQ ─┤
                  FP ══ Cinj 0.1 pF
 detector ──► CSAIN ──[ csa_core (drawn): M1 PMOS input, 12 M3 units on their Rs, Cf 0.5 pF ∥ Rf ]
 (Q, 10 pF to VDD,     [ csa_bias: M4 cascode, PMOS load, biases, gate filters, Cc, QREF ]──► CSAOUT
  0 to 10 nA)  ▲
               └──[ lcomp: 1.2 nA in, sink on CSAIN ◄─ servo on SH1 - VREF1, ~120 Hz at 10 nA ]◄── SH1
 CSAOUT ─[ Cp ]─[ Rin1 ]─┬─ SUM1 ─[ ota #1 on VREF1, Rsh1 ∥ Csh1 ]─► SH1      (CR-RC, G1 = 6)
 CSAOUT ─[ Rp: 8 copies of Rf on VGF ]─┘
 SH1 ─[ Rin2 ]─ SUM2 ─[ ota #2 on VREF2, Rsh2 ∥ Csh2 ]─► SH2                 (RC, G2 = 7.70)
 SH2 ─[ buffer: NMOS follower ]─► OUT (10 pF)        OUT falls by 20 mV/fC from ~1.65 V
 IBIAS (10 uA) ─[ bias ]─► 5 uA to each block, 1 uA to lcomp, 0.79 uA to thdac's follower, 2.5 uA to the discriminator
 [ bandgap: pnpMPA, VBG over rppd ]─► 1.25 uA (two outputs) ─► thdac's code and trim sources (gadrix_hit)
 [ replica ] ─► VGF (Isat of Rf ~1 nA), VREF1 (copy of CSAIN), VREF2; their filters return to VDD
 D0..D6, T0..T4 ─[ thdac: VREST - (code + 1) x 5 mV - (trim - 16) x 1.8 mV ]─► VTH ─┐  (gadrix_hit)
 OUT ─────────────[ discriminator: hysteresis ~5 mV by a switched current ]◄────────┘─► HIT
 host core (1.2 V): clk, rst_n, sclk, csn, mosi ─► [ gadrix_ctrl on VDDD: SPI registers; HIT's own
   Gray counter ─► 2 flops on clk ─► 24-bit count, captured and cleared in one clk cycle ] ─► miso
 gadrix_ctrl ─ code, trim, TEST_EN, ready ─► [ gadrix_io: shift_up, hold gates; vddd_good: D = 127,
   T = 16, TEST_EN = 0 while VDDD or ready is low ] ─► D0..D6, T0..T4, TEST_EN ;  HIT ─► shift_down ─► hit[0]
```

In brief, from CI's run named in section 1 (extracted core; the logic in Icarus and its flow):

| gain at 40 fC | peaking | linearity | ENC at 10 pF | power at tt | hits counted and read over SPI | routed logic |
|---|---|---|---|---|---|---|
| 17.58 to 21.86 mV/fC (17 to 23) | 0.804 to 1.201 us (0.75 to 1.3) | 99.49% (99%) | 395.5 e (650 e) | 1.461 mW (1.6 mW) | 4 of 4 at tt, ss_hot; at ff_cold in `signoff sim` (section 1) | slack 0.131 ns at worst, 0 violations |

| threshold LSB from its own reference | threshold spread after trim | OUT's rest from 0 to 10 nA of leakage | residual after 10 fC | planted faults |
|---|---|---|---|---|
| 4.986 to 5.020 mV (4.85 to 5.15) at IBIAS 7 to 13 uA | 0.027 fC (0.1 fC) | 0.0023 fC from 1 nA (0.1 fC) | 0.28% (1%) | 6 of 6 caught |

## 1. Results

Every row of the specification and of the project, from CI's run on a clean clone described below:

| row | limit | result (worst) | where | from |
|---|---|---|---|---|
| function_tt: gain at tt | 17 to 23 mV/fC | 19.56 mV/fC | tt | extracted core |
| gain at 40 fC | 17 to 23 mV/fC | 17.58 to 21.86 mV/fC | ss_hot, ff_cold | extracted core |
| peaking time | 0.75 to 1.3 us | 0.804 to 1.201 us | ff_cold, ss_hot | extracted core |
| linearity, 0 to 50 fC | at least 99% | 99.49% | ss_hot | extracted core |
| undershoot, 5 to 30 us after 50 fC | at most 1% | 0% | all | extracted core |
| ENC at 10 pF, 1 nA | at most 650 e | 395.5 e | ss_hot | extracted core |
| pedestal of a TEST_EN toggle | at most 0.5 fC | 0.0387 fC | ff_hot | extracted core |
| power | at most 1.6 mW | 1.461 mW | tt | extracted core |
| CSA phase margin, Cd 0 to 30 pF | at least 60 deg | 66.8 deg | ss_cold, Cd = 0 | extracted core |
| shaper ota #1 phase margin | at least 60 deg | 70.6 deg | ff_hot | extracted core |
| shaper ota #2 phase margin | at least 60 deg | 69.7 deg | ff_hot | extracted core |
| model against transistors, peak at 40 fC | at most 3% | 1.04% | ff_hot | model and extracted core |
| gain over mismatch | 17 to 23 mV/fC | 19.46 mV/fC | tt sample 6 | extracted core |
| undershoot over mismatch | at most 1% | 0.049% | tt sample 6 | extracted core |
| pedestal over mismatch | at most 0.5 fC | 0.0238 fC | tt sample 8 | extracted core |
| stretch: ENC at 10 pF | at most 450 e | 395.5 e | ss_hot | extracted core |
| stretch: share of the degenerated sources in the output noise | at most 10% | 1.60% | tt | extracted core |
| project: tester step against the detector hit | 0.85 to 1.15 | 0.910 to 1.103 | ff_cold, ss_hot | extracted core |
| project: tester step with TEST_EN = 0 | at most 2% | 0.013% | ss_cold | extracted core |
| project: linearity over mismatch | at least 99% | 99.44% | tt sample 5 | extracted core |
| project: filters and their references in the output noise | at most 3% | 1.30% | tt | extracted core |
| project: the user's deck of section 4, at 40 fC | 17 to 23 mV/fC | 17.56 to 21.84 mV/fC | ss_hot, ff_cold | extracted core |
| A1 project: 10 mV VDD step, the IP's own capacitance at CSAIN | at most 0.5 fC | 0.187 fC | ss_cold | extracted core |
| A1, L2 project: the same step with 38.6 fF of pad to VSS (the 40 fF budget) | at most 0.5 fC | **0.564 fC, missed** | ss_cold | extracted core |
| A1 project: ENC's rise with 10 nV/rtHz on VDD | at most 5% | 0.084% | ss_cold | extracted core |
| A2 project: gain with 10 nA, IBIAS 7 to 13 uA | 17 to 23 mV/fC | 17.30 to 22.07 mV/fC | ss_hot 7 uA, ff_cold 13 uA | extracted core |
| A2 project: peaking with 10 nA, IBIAS 7 to 13 uA | 0.75 to 1.3 us | 0.788 to 1.238 us | ff_cold 13 uA, ss_hot 7 uA | extracted core |
| A2 project: gain and peaking with 10 nA over mismatch | as above | 19.46 mV/fC, 0.987 us | tt | extracted core |
| A2 stretch: ENC at 10 pF with 10 nA | at most 650 e | 553.7 e | ss_hot | extracted core |
| A3 project: slow residual against the ideal tail, 50 fC | at most 1% | 0.327% | ss_hot | extracted core |
| A3, L1 project: the same with 10 nA, IBIAS 7 and 13 uA | at most 1% | 0.494% | ss_hot, 7 uA | extracted core |
| A3 project: the same over mismatch | at most 1% | 0.306% | tt sample 5 |
| A3 project: the residual after 10 fC, Rf small-signal, and over mismatch | at most 1% | 0.275%; 0.470% | ss_hot; tt sample 4 | extracted core | extracted core |
| A4 project: replica loop phase margin | at least 60 deg | 72.3 deg | ff_cold | extracted core |
| A4, E2 project: leakage servo phase margin, 0, 1 and 10 nA | at least 60 deg | 84.8 deg | ff_cold, 10 nA |
| E2 project: OUT's rest at 0, 0.1 and 10 nA against 1 nA (10 seeds, tt, ss_cold, ff_cold) | at most 0.1 fC | 0.0023 fC | ss_cold sample 4 | extracted core |
| E2 project: gain and peaking with no leakage | 17 to 23 mV/fC; 0.75 to 1.3 us | 17.58 to 21.86 mV/fC; 0.804 to 1.201 us | ss_hot, ff_cold | extracted core | extracted core |
| A5, L3 project: M5's Vsd - Vdsat across a 0.4 V tester step | at least 100 mV | 218.8 mV | ff_hot | extracted core |
| E1 project: the reference's LSB; power; start-up after 1 us and 1 ms ramps | 4.85 to 5.15 mV; 20 uW; 1% | 4.986 to 5.020 mV; 15.57 uW; 0.0069% | ss_cold, ff_cold; tt; ss_hot | reference schematic |
| E1 project: the reference's spread (10 seeds), supply step, 3.0 to 3.6 V | 0.075 mV; 0.5%; 0.2% | 0.0385 mV; 0.36%; -0.135% | tt; ss_cold; ss_hot | reference schematic |
| E1 project: the reference's loop phase margin (`signoff sim`, 14:43 UTC) | at least 60 deg | 67.9 deg | ff_cold | reference schematic |
| H1, E1 project: the DAC's LSB against 5.0 mV, and at IBIAS 7 and 13 uA | within 10% | -0.33 to +0.45%; -0.33 to +0.45% | ss_cold, ff_cold | DAC and reference schematic |
| project: the DAC's DNL, and over mismatch | at most 0.5 LSB | 0.0018 LSB; 0.086 LSB | ss_cold; tt sample 1 | DAC schematic |
| project: the threshold range at 23 mV/fC, codes 0 and 127 | 0.5 fC or less; 15 fC or more | 0.216 fC; 27.73 fC | tt, ss_cold | DAC schematic |
| project: trim step and half-range | 2 mV or less; 25 mV or more | 1.799 mV; 26.77 mV | ff_hot, ss_cold | DAC schematic |
| H4 project: hysteresis, and over mismatch; at IBIAS 7 and 13 uA | 2 to 10 mV | 4.39 to 5.58 mV; 4.66 to 5.02 mV; 3.90 to 6.10 mV | ff_cold, ss_hot; tt; ff_cold, ss_hot | discriminator schematic |
| B2 project: threshold at 3.0 and 3.6 V against 3.3 V; at IBIAS 7 and 13 uA | at most 0.25 fC | 0.047 fC; 0.035 fC | ff_hot; ss_cold | whole channel |
| B2 project: threshold spread after trim (10 seeds); the trimmed threshold at IBIAS 7 and 13 uA | at most 0.1 fC; 1.9 to 2.1 fC | 0.027 fC (0.320 fC untrimmed); 1.959 to 2.016 fC | tt; ss_hot, ff_cold | whole channel |
| H6 project: hits at 0.9 and 1.1 times the DC threshold plus 0.2 fC, codes 4, 36, 100 | no error | 0 | all; ss_cold at 7 and 13 uA | whole channel |
| H5 project: one HIT a hit, 1.2 times the threshold to 500 fC | no extra edge | 0 | all; ss_hot at 7 and 13 uA | whole channel |
| B3 project: two 20 fC hits 10 us apart | 2 HITs | 2 | all; ss_hot at 7 and 13 uA | whole channel |
| project: 10 mV supply step, threshold about 2 fC | no HIT | 0 | all | whole channel |
| project: DAC with its reference, and discriminator, power; gadrix_hit's power | 90 uW; 1.6 mW at tt | 76.7 uW; 1.560 mW | tt | whole channel |
| project: model against transistors, HIT's width at 20 fC | at most 5% | 0.91% | ss_cold | model and whole channel |
| B4, B5 project: the logic's self-checking bench, reads and counts against its model | no failure | 0 (16 867 reads, 37 738 hits, 1172 captures) | Icarus | logic |
| project: the logic's reset test, unknown bits and values off reset | 0; 0 | 0; 0 | Icarus | logic |
| project: routed logic, worst setup and hold slack, 5% derate | at least 0 | 7.87 and 0.384 ns slow; 8.99 and 0.131 ns fast | slow and fast Liberty | routed logic |
| project: routed logic, router, antenna and DRC violations | 0 | 0, 0, 0 | | routed logic |
| B4 project: hits counted of 4 above threshold in six hits 10 us apart, read over SPI | 4 | 4 | tt, ss_hot, ff_cold | whole channel, shifters, logic in d_cosim |
| project: wrong read-backs during the hits; FLAGS with the count | 0; 0 | 0; 0 | tt, ss_hot, ff_cold | as above |
| project: up-shifter's delay and duty change | 10 ns; 2% | 4.58 ns; 0.40% | ss_hot | shifters |
| project: down-shifter's delay, duty change, 0.1 us width change | 10 ns; 2%; 10 ns | 1.24 ns; 0.13%; 1.31 ns | ss_cold | shifters |
| project: shifters at rest, from VDD and from VDDD | 1 nA; 10 nA | 0.070 nA; 3.84 nA | ff_hot | shifters |
| B7 project: GOOD's rise, hysteresis, level with VDDD at 0 | 0.6 to 1.0 V; 20 mV; 0.3 V | 0.842 to 0.869 V; 47.7 mV; 0.051 V | ss_hot, ss_cold; ff_cold; ff_cold | detector |
| B7 project: TEST_EN at power-up, either supply first | at most 0.3 V | 0.028 V | ss_cold | shifters and detector |
| B7 project: D and T off the safe code, or off the logic's code after RDY | 0; 0 | 0; 0 | all | shifters and detector |
| B7 project: charge on CSAIN from TEST_EN at power-up | at most 0.1 fC | 0.00017 fC | tt | whole channel and shifters |

The table comes from CI's run of `.ci/run` on a clean clone with an empty HOME (commit 5a65e66,
started 10:27 and ended 10:56 UTC on 2026-12-24, 28.9 min on eight cores). That run ended with
exit status 2: the counting run stopped at ff_cold with "timestep too small" 7.4 ns into its first
step, so the count rows had no value there (doc/failures.md, section 11, item 10); the count rows at
ff_cold above come from `signoff sim signoff/gadrix.toml count --corner ff_cold,tt` on the mended
bench (11:05 UTC, 4 of 4 counted, no wrong read-back, FLAGS clear). Every bench
simulated the extracted netlist of the drawn core `csa_core` and the schematics of the other
blocks, which are not drawn. "Whole channel" means gadrix_hit with the extracted core and the
schematics of the reference, the DAC and the discriminator, fed IBIAS as the bench's ideal current.
The logic's rows come from its Icarus benches and its stock OpenROAD flow, which run once, and the
counting rows from gadrix_hit and gadrix_io on transistors
with the logic in Icarus through ngspice's d_cosim (datasheet, section 10). The model row compares the
model (the datasheet, section 7) with a transistor run of the whole channel at the same corner.
"Worst" is taken over the five corners, and over the values of IBIAS, leakage and capacitance that a
row names. The mismatch rows use 10 fixed seeds at tt. doc/results.md (generated) holds the whole
table with each row's least and greatest value. A1 to A5, L1 to L5 and B4 to B7 name the findings
of the design review (doc/design_review.rst) that a row tests, and E1, E2 the threshold reference
and the servo from 0 nA.

The CSA core passes its own configuration with zero DRC errors, an LVS match (38 devices, 12 ports)
and its row. All six planted faults are caught: the switch drivers on the wrong phase, Rin2 drawn
289 squares long instead of 389, the threshold DAC's bits 5 and 6 swapped, a shorted reference
resistor in the layout, the logic's Gray counter replaced by a two-flop synchroniser on clk, and
one of the eight Rp copies left out, which the residual after 10 fC catches (1.27% at ss_hot
against 1%; at 50 fC, where Rf saturates, it read only 0.23 to 0.84%). The supply step with the full
40 fF budget stands in signoff/pending, so the verdicts are `SIGNOFF PASS csa_core` and `SIGNOFF
OPEN gadrix` once the run is clean, and the channel is not signed off while it stands. The pad
allowance that the supply step leaves (32.1 fF), and the operating window as a whole, are in
section 3 of the datasheet.

The benches' wall times, which CI prints, summed to 10 155 s (169.3 min) in 5a65e66's run, over
the project's 150 min, with the reference, the servo's leakage rows, the residual after 10 fC and
the hit rows at 7 and 13 uA added; that stands in signoff/pending (ci_bench_time) with its
breakdown. CI itself took 28.9 min on eight cores.

## 2. Two commands

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45, KLayout, Magic, netgen,
Icarus Verilog, Yosys, OpenROAD with its flow scripts at `$FLOW_HOME`, and `signoff` on the PATH:

    make typical     # draws the core and runs every bench of the channel and its logic at tt
    make test        # what CI runs (.ci/run): installs, builds, tests, and `signoff run` on signoff/*

`make typical` is the main job: one `signoff sim` of every bench of the channel, its threshold
reference, DAC and discriminator, its shifters and its logic at the typical corner, the benches'
runs in parallel on the machine's cores and the mismatch samples left to CI (the flow is `make
flow`). It takes about 7 minutes on eight cores from a fresh clone (6 min 38 s on this machine at
09:32 UTC on 2026-12-24, the venv and the drawn core built first). It prints each run's figures and
each row's verdict at tt, and its exit status is signoff's: `signoff sim` exits 1 when any row
misses at tt, a row of signoff/pending among them, and make then stops with "Error 1". While the
pending row supply_step_budget stands (0.558 fC at tt against 0.5), `make typical` therefore ends
so, after every bench has run.

`make test` installs numpy, scipy, matplotlib, gdstk and pytest into build/venv from PyPI, rebuilds
the gm/ID tables from the kit, runs pytest, draws the core into build/gds (never committed),
compiles the logic and the counting bench's SPI host for ngspice's d_cosim (build/cosim), runs
`signoff run` on each configuration in signoff/ and keeps each one's own exit status. The logic's
Icarus benches and its OpenROAD flow run as benches of signoff/gadrix.toml; `make logic` and
`make flow` run them alone. It then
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
.include ip/lcomp.spice
.include ip/gadrix.spice
.options method=gear reltol=1e-4 gshunt=1e-15
.param vdd=3.3

VDD   vdd    0      {vdd}
IBIAS vdd    ibias  10u
CDET  csain  vdd    10p
ILEAK vdd    csain  1n
IHIT  vdd    csain  pulse(0 4u 2u 1n 1n 9n 1)
VTEN  test_en 0     0
VTIN  test_in 0     0
COUT  out    0      10p
XDUT  csain out test_en test_in ibias vdd 0 gadrix
```

The pins are CSAIN (the detector), OUT (the pulse, falling from about 1.65 V at tt), TEST_EN (high
connects the injection capacitor's far plate to TEST_IN), TEST_IN (the tester's step, 0 V when
idle), IBIAS (10 uA sourced into the pin), VDD and VSS. The detector's capacitance returns to VDD,
as in the deck: returned to VSS, every mV of supply step reads as about 11 fC. What CSAIN sees to
VSS besides (pad, ESD diode, wiring) costs 0.0098 fC per fF for a 10 mV step, and the tester's idle
level on TEST_IN costs 0.1 fC per mV when TEST_EN toggles (the datasheet, section 3).

`gadrix_hit` (ip/gadrix_hit.spice) takes gadrix's pins, the code D0 to D6, the trim T0 to T4 and
gives HIT. Its deck also includes ip/bandgap.spice, ip/thdac.spice, ip/discriminator.spice and
ip/gadrix_hit.spice, adds `itl1=500` to the options, feeds IBIAS as above, and runs its DC sweeps
before its first transient or resets the circuit between them (the datasheet, section 9.6).

## 5. Windows and records

The longer runs are make targets. Each one records its output under runs/, with its generator and
the time it was generated, and keeps its failures. The figures below come from the records of
2026-12-23 (times in UTC), made after the change for the channel's application, and of 2026-12-24
for the crossings and trim-ibias, on the extracted core, except `d3-runs`, which runs the schematic
of csa_core. The records of 2026-12-23 predate the servo's standing current (ENC 32 e more at
ss_hot since) and the threshold reference.

| target | what | record | result |
|---|---|---|---|
| `make power-up` | VDD and IBIAS ramped from 0 in 10 us until OUT is within 1 mV of its final level | 19:08 | 145.7 ms at tt, 190.2 ms at ss_cold, 101.2 ms at ff_hot, set by the leakage servo (2.8 to 6.5 ms before it) |
| `make leak-window` | CSAIN - CSAOUT at rest from 1 to 40 nA of leakage, at the five corners and 10 seeds | 19:12 | a DC point at every step to 40 nA; at most 4.8 mV at 30 nA (ff_hot); -7.8 to +12.8 mV over the seeds at 1 nA |
| `make leak-sweep` | CSAIN - CSAOUT from 0 to 30 nA at tt, and the recovery after 50 and 500 fC | 20:26 | 0.36 to 0.56 mV; CSAOUT back within 1 mV 92.0 us after 50 fC and 530.7 us after 500 fC |
| `make overload` | 10 fC probes 0.1 to 2 ms after 500 fC, at 1 and 10 nA (design review L4) | 19:16 | OUT's rest within 0.16 fC; probes 2 to 3% low until 0.3 ms |
| `make d12-ibias` | pulse, undershoot, residual and linearity with IBIAS at 7 and 13 uA, at 1 and 10 nA, and linearity at 11 and 12 uA at ss_hot | 19:44 | every row met; gain 17.30 to 22.06 mV/fC; linearity 99.44% at worst (13 uA, ss_hot) |
| `make crossings` | every block's shortest bench, the reference, servo, DAC and discriminator among them, at ss 0 C 3.6 V, ff 70 C 3.0 V, ss devices with bcs passives (70 C, 3.0 V) and ff devices with wcs passives (0 C, 3.6 V) | 2026-12-24 14:44 | all 180 row verdicts met: gain 17.77 to 21.51 mV/fC, ENC 375.6 e at worst, the reference's LSB 4.958 to 5.052 mV, its loop 70.4 deg at worst, OUT's rest within 0.0024 fC from 0 to 10 nA |
| `make trim-ibias` | design review E1: the threshold's spread after trim over 10 seeds at tt with IBIAS 7 and 13 uA | 2026-12-24 11:18 | sigma 0.031 fC over 9 seeds at 7 uA and 0.027 fC over 10 at 13 uA; seed 6 at 7 uA found no operating point (signoff/pending, dc_point_ibias7), so the record ends with status 1 |
| `make d3-runs`, `d7-headroom`, `d8-caps`, `f2-vref1`, `linearity-nodes` | the design review's runs | 20:00 to 20:20 | the design review table; D8: ENC moves by -0.82% with the filter capacitors x10 |
| `make model-linearity` | the model's linearity over 0 to 50 fC in 1 fC steps, and its parameters, at the five corners | 20:15 | 99.39% (ss_cold, ss_hot) to 99.49% (ff_cold, ff_hot), against at least 99% |
| `make model-whatif` | the model's linearity with one design parameter changed | 20:17 | at ss_hot, 99.391% as drawn, 99.528% with Cf a further 1.5 times and G1 to match |
| `make d4-model` | design review D4: the pulse bench and the model at Cd = 0, 10 and 30 pF, CSAOUT/Iin with and without the shaper | 20:21 | model within 0.66% of the transistors' peak; the shaper takes 0.68, 3.44 and 8.72% of CSAOUT in band |
| `make enc-cd` | ENC against Cd from the model, against the enc bench at 0 and 30 pF | 20:44 | 277.9 and 537.0 e from the model against 279.4 and 531.4 e from the bench; ENC = 255.0 e + 8.83 e/pF x Cd at tt |

## 6. What is where

The repository is laid out as follows.

| path | what |
|---|---|
| ip/ | one block a file, hand-written SPICE: bias, csa_core (drawn), csa_bias, replica, ota, buffer, lcomp (the leakage servo), bandgap (the threshold reference), thdac (the threshold DAC), discriminator, shift_up, shift_down, vddd_good and hold_gate (the leaves), csa, shaper, gadrix, gadrix_hit and gadrix_io (the levels above) |
| rtl/ | gadrix_ctrl.sv (the control logic), tb/ (the self-checking bench, the reset test and run.sh, which prints their figures) |
| flow/ | run.sh (the stock OpenROAD flow, static timing at the slow and fast Liberty with a 5% derate, the kit's DRC), config.mk, constraint.sdc and the flow's hooks |
| layout/ | csa_core.py (gdstk, places and wires the kit's PCells that pcells.py draws in KLayout), plot.py (doc/csa_core_layout.png and doc/ctrl_layout.png) |
| benches/ | the plain ngspice decks, one a bench, measure.py and hit_measure.py (the figures from their waveforms and spectra), and lib/ (the fixtures, the host's code registers, and count_host.sv, the counting bench's SPI host in Icarus) |
| signoff/ | gadrix.toml (cells, benches, project rows, the circuit faults), csa_core.toml (the drawn core), the locked limits and corners, and pending |
| runs/ | the records of the make targets, and review.toml and sweeps.toml, which configure them |
| model/ | the model: blocks.py (the block simulations), channel.py (the equations, the pulse and ENC), hit.py (the discriminator's threshold, HIT's width and the loss at random arrivals), run.py (the bench `model`), whatif.py, plot_enc.py |
| tools/ | gmid/ (the gm/ID sweep of the kit's hv devices and its tables), plots.py and plot_hit.py (the datasheet's plots), results.py, wall_times.py, filter_caps.py |
| tests/ | pytest on the measurements and the model; decks in tests/cases/; the planted faults in tests/faults/ |
| doc/ | datasheet.md, design_review.rst (every finding and its test), failures.md, results.md (generated), the plots |
