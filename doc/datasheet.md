# gadrix datasheet

## 1. Design

gadrix is the charge readout channel of a wearable radiation dosimeter on IHP SG13G2, built from
sg13_hv devices for a 3.0 to 3.6 V supply over 0 to 70 C. It takes the charge of a silicon diode
(10 pF, returned to VDD, with 1 to 10 nA of leakage) and returns a semi-Gaussian pulse of 20 mV/fC
that peaks 1 us after the hit, with at most 650 electrons of equivalent noise charge. The chain is a
folded-cascode CSA with a PMOS input, a pole-zero network, a CR-(RC)^2 shaper on two Miller OTAs and
an NMOS source follower. The CSA's NMOS current sources stand on rppd source-degeneration resistors,
which divide the devices' own noise by (1+(gm+gmb)Rs)^2 and leave mainly the 4kT/Rs of each
resistor. A tester can inject a voltage step through a 0.1 pF capacitor on the input while TEST_EN
is high.

```
 TEST_IN ─── SWT ─┐          (SWQ to QREF while TEST_EN = 0; break-before-make drivers in csa_bias)
 QREF (0 V, follows VDD in band) ─── SWQ ─┤
                  FP ══ Cinj 0.1 pF
 detector ──► CSAIN ──[ csa_core (drawn): M1 PMOS input, 12 M3 units on their Rs, Cf 0.5 pF ∥ Rf ]
 (Q, 10 pF to VDD,     [ csa_bias: M4 cascode, PMOS load, biases, gate filters, Cc, QREF ]──► CSAOUT
  1 to 10 nA)  ▲
               └──[ lcomp: sink on CSAIN ◄─ servo on SH1 - VREF1, ~120 Hz at 10 nA ]◄── SH1
 CSAOUT ─[ Cp ]─[ Rin1 ]─┬─ SUM1 ─[ ota #1 on VREF1, Rsh1 ∥ Csh1 ]─► SH1      (CR-RC, G1 = 6)
 CSAOUT ─[ Rp: 8 copies of Rf on VGF ]─┘
 SH1 ─[ Rin2 ]─ SUM2 ─[ ota #2 on VREF2, Rsh2 ∥ Csh2 ]─► SH2                 (RC, G2 = 7.70)
 SH2 ─[ buffer: NMOS follower ]─► OUT (10 pF)        OUT falls by 20 mV/fC from ~1.65 V
 IBIAS (10 uA) ─[ bias ]─► 5 uA to each block, 1 uA to lcomp, 1.25 uA to thdac, 2.5 uA to the discriminator
 [ replica ] ─► VGF (Isat of Rf ~1 nA), VREF1 (copy of CSAIN), VREF2; their filters return to VDD
 D0..D6, T0..T4 ─[ thdac: VREST - (code + 1) x 5 mV - (trim - 16) x 1.8 mV ]─► VTH ─┐  (gadrix_hit)
 OUT ─────────────[ discriminator: hysteresis ~5 mV by a switched current ]◄────────┘─► HIT
```

Two features fit the channel to its application. The leakage servo (ip/lcomp.spice) compares SH1
with VREF1, whose difference is eight times Rf's current through Rsh1, and integrates it on 20 pF
into the gate of an NMOS sink on CSAIN. Rf therefore carries no DC current, and its saturation
current of about 1 nA is left to the hits whatever the leakage. At zero current Rf's small-signal
resistance is Ut/Isat, about 26 Mohm, so tau_f stays near 13 us and the pole-zero network keeps its
values. Because M1's source is on VDD, CSAIN follows the supply. The detector returns to VDD, and
every node that sets a level against CSAIN follows VDD in band: FP's quiet level QREF (0 V at DC
like an idle tester), VREF1, VREF2 and VGF, whose filter capacitors return to VDD, the cascode gate
VB4, Cc, and the shaper's resistors and summing wires, which lie over an n-well on VDD. A supply
step then moves OUT's rest level by k (0.92 to 0.95 V/V in band) and puts little charge on the input.

The CSA core (csa_core) is drawn and every other block is a schematic with estimated wire loads.
Every bench of the channel simulates the extracted netlist of csa_core (capacitances only) together
with the schematics of the other blocks, and this combination is called "extracted core" below.
Only section 7, section 9.5 and the rows model_peak and model_tot come from the model.

## 2. Pins

The top cell is `gadrix` in ip/gadrix.spice, with its ports in the order of the table below.

| pin     | type          | level                                        | the user must provide                                           |
|---------|---------------|----------------------------------------------|-----------------------------------------------------------------|
| CSAIN   | analog input  | VDD - Vsg(M1), about 2.67 V at tt            | the detector, returned to VDD, which sources its charge and leakage into the pin |
| OUT     | analog output | rest 1.650 V at tt, falls by 20 mV/fC        | a 10 pF load, as in every bench                                 |
| TEST_EN | CMOS input    | 0 V or VDD                                   | 0 V in normal operation, VDD while the tester injects           |
| TEST_IN | analog input  | 0 V when idle, a 0.4 V step stands for 40 fC | 0 V unless a step is injected                                   |
| IBIAS   | current input | one NMOS Vgs, about 1.0 V                    | 10 uA sourced into the pin                                      |
| VDD     | supply        | 3.0 to 3.6 V                                 | the supply, which is also the detector's return                 |
| VSS     | ground        | 0 V                                          | ground, which is also the NMOS body                             |

CSAIN and IBIAS levels are the design values given in the schematics (ip/csa_core.spice,
ip/bias.spice). The rest level of OUT is the pulse bench's baseline in the signoff run of section 4,
which also gives 1.386 V at ss_cold and 1.928 V at ff_hot. The benches drive TEST_EN and TEST_IN
through 50 ohm, with 5 ns edges where they switch (benches/pedestal.sp). TEST_EN drives CMOS
inverters inside csa_bias and must never be left floating. The IP holds no pads and no ESD
protection.

The detector must return to VDD. Returned to VSS, it turns every mV of supply step into about
11 fC at the input (design review A1); the supply bench reads 28 fC with OUT clipped for a 10 mV
step. Whatever else CSAIN sees to VSS (the pad, its ESD diode, wiring) adds 0.0098 fC per fF to a
10 mV step, and the IP's own share is about 1.4 fF. The tester's idle level on TEST_IN enters as
0.1 fC per mV against VSS when TEST_EN toggles, because FP then moves from QREF (0 V) to TEST_IN.

## 3. Operating conditions and corners

The rows of section 4 are judged at the five corners below (signoff/corners.toml), except
function_tt, power, csrc_noise and filter_noise, which bind at tt alone. The passives and the HBT
models take the corner of the third column.

| corner  | MOS | res, cap, hbt | VDD (V) | temperature (C) | purpose                   |
|---------|-----|---------------|---------|-----------------|---------------------------|
| tt      | tt  | typical       | 3.3     | 27              | the typical point         |
| ss_cold | ss  | wcs           | 3.0     | 0               | headroom                  |
| ss_hot  | ss  | wcs           | 3.0     | 70              | noise, the least gm       |
| ff_cold | ff  | bcs           | 3.6     | 0               | phase margin, the most gm |
| ff_hot  | ff  | bcs           | 3.6     | 70              | headroom of the otas      |

The mismatch rows use 10 fixed seeds at tt. The benches use a detector of 10 pF to VDD with 1 nA of
leakage (10 nA where a row says so), a hit made by a 10 ns current pulse with 1 ns edges, 10 uA of
IBIAS from a current source with 10 Mohm across it, and 10 pF on OUT. The CSA loop is also run with
0 and 30 pF of detector capacitance. Four further crossings of supply, temperature and passives are
recorded in section 5.3.

The table below gives the operating window in which the rows of section 4 hold, each limit with the
run that shows it. Outside it nothing was run, or a row was missed.

| condition | window | run |
|---|---|---|
| corner | the five corners above, and the four crossings of section 5.3 | signoff run of section 4; `make crossings` |
| detector leakage | 0 to 10 nA for every row; the servo holds its DC point further (section 5.1) | rows gain_leak, peaking_leak, gain_leak0, peaking_leak0, pz_residual_leak, leak_pm, leak_rest; `make leak-window` |
| IBIAS | 7 to 13 uA, with 10 nA of leakage | rows gain_leak, peaking_leak, pz_residual_leak; `make d12-ibias` (section 5.2) |
| IBIAS of gadrix_hit | 7 to 13 uA, as gadrix: the DAC's LSB comes from its own reference (section 9.7) | the discriminator's benches (section 9), the rows at 7 and 13 uA |
| supply noise | 10 nV/rtHz white on VDD raises ENC by 0.10% at most | row supply_noise |
| supply step | 10 mV of either sign with 100 ns edges reads 0.186 fC at most with the IP alone | row supply_step |
| capacitance from CSAIN to VSS | at most 32.1 fF beside the IP's own for a 10 mV step within 0.5 fC; the planned 40 fF reads 0.564 fC (missed) | rows supply_step, supply_step_budget |
| tester idle level | 0.1 fC of pedestal per mV of TEST_IN against VSS; with TEST_EN high a 10 mV supply step reads 1.0 to 1.7 fC, as FP then follows the ground-referred pin | pedestal bench; supply bench (supply_step_tester_fc) |
| power-up | see section 5.4 | `make power-up` |

The figures of this table come from the signoff run of section 4 unless the table names a make
target, whose record section 5 cites.

## 4. Characteristics

The table below gives every row of the specification and of the project. Each figure comes from
CI's run of `.ci/run` on a clean clone (commit 5a65e66, 2026-12-24 10:27 to 10:56 UTC), on the
extracted core; doc/results.md holds signoff's own table of a run. The rows of the discriminator
and its reference are in sections 9.3 and 9.7. The servo's standing current (section 5.1) raised ENC
by 32 e at ss_hot against the runs before it. The row model_peak compares the model with the model
bench's own transistor run (section 7.3). "Worst" is taken over the five corners and over the
detector capacitance, leakage, IBIAS, charge and pad capacitance that a row names, and for the
mismatch rows over the 10 seeds. The generated table's status column reads "met on the schematic",
which is signoff's wording. Its note on each run of a bench names the blocks that stayed schematic
(bias, replica, lcomp, buffer, csa_bias and ota), and csa_core is not among them.

| row | quantity | limit | worst | where | least to greatest | status |
|---|---|---|---|---|---|---|
| function_tt | gain at 40 fC, tt | 17 to 23 mV/fC | 19.557 | tt | 19.557 | met |
| gain | gain at 40 fC, Cd = 10 pF, untrimmed | 17 to 23 mV/fC | 17.575 | ss_hot | 17.575 to 21.861 | met |
| peaking | peaking time | 0.75 to 1.3 us | 0.80366 | ff_cold | 0.80366 to 1.2008 | met |
| linearity | 1 - largest residual over 0 to 50 fC | at least 99 % | 99.485 | ss_hot | 99.485 to 99.601 | met |
| undershoot | 5 to 30 us after 50 fC, of the peak | at most 1 % | 0 | tt | 0 to 0 | met |
| enc | ENC at Cd = 10 pF with the shot noise | at most 650 e | 395.45 | ss_hot | 326.17 to 395.45 | met |
| pedestal | TEST_EN toggle, input-referred, untrimmed | at most 0.5 fC | 0.03869 | ff_hot | 0.014829 to 0.03869 | met |
| power | power at tt | at most 1.6 mW | 1.4607 | tt | 1.4607 | met |
| csa_pm | CSA phase margin, Cd 0 to 30 pF | at least 60 deg | 66.778 | ss_cold Cd = 0 | 66.778 to 101.47 | met |
| shaper1_pm | phase margin of ota #1's integrator | at least 60 deg | 70.605 | ff_hot | 70.605 to 79.8 | met |
| shaper2_pm | phase margin of ota #2's integrator | at least 60 deg | 69.747 | ff_hot | 69.747 to 80.65 | met |
| model_peak | model against transistors, peak at 40 fC | at most 3 % | 1.0419 | ff_hot | 0.39659 to 1.0419 | met |
| gain_mismatch | gain at 40 fC over mismatch | 17 to 23 mV/fC | 19.459 | tt sample 6 | 19.459 to 19.702 | met |
| undershoot_mismatch | undershoot over mismatch | at most 1 % | 0.048618 | tt sample 6 | 0 to 0.048618 | met |
| pedestal_mismatch | pedestal over mismatch | at most 0.5 fC | 0.023728 | tt sample 8 | 0.022408 to 0.023728 | met |
| enc_stretch | ENC at Cd = 10 pF (stretch) | at most 450 e | 395.45 | ss_hot | 326.17 to 395.45 | met |
| csrc_noise | degenerated sources, of the output noise power (stretch) | at most 10 % | 1.5999 | tt | 1.5999 | met |
| test_injection | 0.4 V tester step against a 40 fC hit | 0.85 to 1.15 | 1.1025 | ss_hot | 0.90986 to 1.1025 | met |
| test_isolation | the same step with TEST_EN = 0 | at most 2 % | 0.01343 | ss_cold | 0.013295 to 0.01343 | met |
| linearity_mismatch | linearity over mismatch | at least 99 % | 99.442 | tt sample 5 | 99.442 to 99.587 | met |
| filter_noise | filters and their references, of the output noise power | at most 3 % | 1.2994 | tt | 1.2994 | met |
| user_deck | the deck of section 8 at 40 fC | 17 to 23 mV/fC | 17.561 | ss_hot | 17.561 to 21.84 | met |
| supply_step | 10 mV VDD step, the IP's own capacitance at CSAIN, input-referred | at most 0.5 fC | 0.18653 | ss_cold | 0.16744 to 0.18653 | met |
| supply_step_budget | the same with 38.6 fF more from CSAIN to VSS (40 fF budget) | at most 0.5 fC | 0.56424 | ss_cold 38.6 fF | 0.54029 to 0.56424 | missed |
| supply_noise | ENC's rise with 10 nV/rtHz on VDD | at most 5 % | 0.083878 | ss_cold | 0.050102 to 0.083878 | met |
| gain_leak | gain with 10 nA, IBIAS 7, 10, 13 uA | 17 to 23 mV/fC | 17.299 | ss_hot 7 uA 10 nA | 17.299 to 22.065 | met |
| peaking_leak | peaking with 10 nA, IBIAS 7, 10, 13 uA | 0.75 to 1.3 us | 0.78812 | ff_cold 13 uA 10 nA | 0.78812 to 1.2378 | met |
| gain_leak_mismatch | gain with 10 nA over mismatch | 17 to 23 mV/fC | 19.459 | tt 10 nA sample 6 | 19.459 to 19.702 | met |
| peaking_leak_mismatch | peaking with 10 nA over mismatch | 0.75 to 1.3 us | 0.98681 | tt 10 nA sample 1 | 0.98681 to 0.98947 | met |
| enc_leak | ENC with 10 nA (printed) | at most 650 e | 553.67 | ss_hot 10 nA | 450.9 to 553.67 | met |
| replica_pm | replica's loop phase margin | at least 60 deg | 72.323 | ff_cold | 72.323 to 72.625 | met |
| leak_pm | leakage servo's phase margin, 0, 1 and 10 nA | at least 60 deg | 84.786 | ff_cold 10 nA | 84.786 to 89.386 | met |
| pz_residual | slow residual 5 to 30 us after 50 fC, either side | at most 1 % | 0.32701 | ss_hot | 0.13518 to 0.32701 | met |
| pz_residual_leak | the same, 10 nA, IBIAS 7 and 13 uA | at most 1 % | 0.49318 | ss_hot 7 uA 10 nA | 0.10118 to 0.49318 | met |
| pz_residual_mismatch | the same over mismatch | at most 1 % | 0.30618 | tt sample 5 | 0.13369 to 0.30618 | met |
| load_headroom | M5's Vsd - Vdsat across a 0.4 V tester step | at least 100 mV | 218.8 | ff_hot | 218.8 to 451.5 | met |
| pz_residual_small | the residual after 10 fC, Rf small-signal | at most 1 % | 0.27519 | ss_hot | 0.19633 to 0.27519 | met |
| pz_residual_small_mismatch | the same over mismatch | at most 1 % | 0.46963 | tt sample 4 | 0.12313 to 0.46963 | met |
| leak_rest | OUT's rest at 0, 0.1 and 10 nA against 1 nA, over 17 mV/fC, 10 seeds | at most 0.1 fC | 0.002255 | ss_cold sample 4 | 0.0014602 to 0.002255 | met |
| gain_leak0 | gain with no leakage | 17 to 23 mV/fC | 17.575 | ss_hot 0 nA | 17.575 to 21.862 | met |
| peaking_leak0 | peaking with no leakage | 0.75 to 1.3 us | 0.80367 | ff_cold 0 nA | 0.80367 to 1.2008 | met |

The stretch rows (enc_stretch, csrc_noise, enc_leak) are printed and gate nothing. The row
supply_step_budget is missed and stands in signoff/pending with its figure (section 10). The
drawn core has its own configuration (signoff/csa_core.toml): zero DRC errors, an LVS match of 38
devices and 12 ports, and its fold_noise row (the noise of the twelve degenerated M3 units over
sqrt(12*4kT/Rs), limit 0.85 to 1.2) at 1.0398 to 1.0515 over the five corners (worst at ss_cold).
All five planted circuit faults are caught (the switch drivers on the wrong phase, Rin2 drawn 289
squares long instead of 389, the threshold DAC's bits 5 and 6 swapped, caught by dac_dnl, the logic's
Gray counter replaced by a two-flop synchroniser, and one Rp copy of eight left out, caught by
pz_residual_small: 1.27% at ss_hot and 1.15% at ss_cold after 10 fC in `signoff sim` runs of the
patched copy, 2026-12-24 08:00 UTC, against 0.28% at worst intact), and so is the layout's shorted
reference resistor. At 50 fC the Rp fault read only 0.23 to 0.84%, because Rf saturates.

The leakage servo draws 1 uA from the bias block and about 2 nA in its amplifier and standing
current, 3.3 uW at 3.3 V by design, against its budget of 30 uW. The channel's power fell from 1.4745 to 1.4607 mW because the load's cascode
bias branch (5 uA) was removed.

## 5. Measured windows

The review runs are make targets that record their output under runs/. Each record below names its
target and the time it was generated, and every figure is copied from it. The other review runs
(D3, D7, D8, F2 and the linearity by node) are summarized in the design review table.

### 5.1 Detector leakage

The leakage servo takes the detector's DC current off CSAIN, so the channel's operating point no
longer depends on Rf's saturation current. The table below gives CSAIN - CSAOUT at rest, which is
Rf's voltage, from runs/leak-window.txt (`make leak-window`, 2026-12-23 19:12 UTC, extracted core).
Each point is a plain operating point from ngspice's own DC iteration, and the DC continuation
from 1 to 40 nA in 1 nA steps found a point at every step at the five corners and the 10 seeds.

| corner | 1 nA (mV) | 10 nA (mV) | 20 nA (mV) | 30 nA (mV) |
|---|---|---|---|---|
| tt | 0.458 | 0.525 | 0.545 | 0.562 |
| ss_cold | 1.652 | 1.693 | 1.707 | 1.716 |
| ss_hot | 0.382 | 0.441 | 0.462 | 0.474 |
| ff_cold | 0.824 | 1.357 | 1.544 | 1.664 |
| ff_hot | 1.032 | 3.416 | 4.250 | 4.793 |
| tt, 10 seeds at 1 nA | -7.83 to 12.81 (sigma 7.17) | | | |

Rf passes Isat (1 - exp(-V/Ut)), so a few mV leave it near zero current, and the 10 seeds leave it
between -0.35 and +0.39 nA. The spread comes from the offsets of the servo's amplifier and of ota
#1, which the servo sees against 8 Rsh1, 5.3 mV per nA of Rf's current. The rows of section 4 hold
the gain, peaking, pole-zero residual and loop margin with 10 nA, and the record above shows the
operating point up to 30 nA at every corner. The DC sweep of runs/leak_sweep.txt (`make
leak-sweep`, 2026-12-23 20:26 UTC, tt) gives 0.360 mV at 50 pA, 0.458 mV at 1 nA, 0.523 mV at 10 nA and
0.562 mV at 30 nA. In the same run CSAOUT came back within 1 mV of its rest 92.0 us after a 50 fC
hit and 530.7 us after a 500 fC hit, which Rf discharges at its Isat of about 1 nA.

The servo's sink can only sink, and the offsets ask Rf to carry a few tenths of a nA either way,
so below such a leakage the sink would turn off and the loop open (design review E2). A standing
current of about 1.2 nA (1.11 to 1.39 nA over the corners) therefore flows into CSAIN from a PMOS
mirror in lcomp, and the sink always takes it back with the leakage: at no leakage the sink still
carries at least 0.84 nA over 30 seeds. The leakage window is 0 to 10 nA, with the DC point held to
40 nA. OUT's rest at 0, 0.1 and 10 nA moves by at most 0.0023 fC from its level at 1 nA, where the
threshold is trimmed (row leak_rest, 10 seeds at tt, ss_cold and ff_cold, over 17 mV/fC), against
0.54 fC before it; the gain and peaking hold at 0 nA at every corner, and the servo's phase margin
is 84.8 to 89.4 degrees from 0 to 10 nA (section 4, CI's run of 5a65e66). The standing current's
shot noise and the sink's share of it add 4q times 1.2 nA, which raised ENC from 363.0 to 395.5 e at
ss_hot. Its mirror's gate follows VDD through 0.94 pF, so a supply step leaves it alone (supply_step
0.1808 fC at tt against 0.1805 before). The record of `make leak-window` below predates it.

The servo takes a hit's charge back over its own time constant, and a large hit is the case where
that shows. The table below is from runs/overload.txt (`make overload`, 2026-12-23 19:16 UTC,
extracted core): a 10 fC hit before a 500 fC overload is the reference, and 10 fC probes follow
the overload by 0.1 to 2 ms. The shift is OUT's rest before each probe less the rest before the
overload, in fC by the reference's gain, positive opposite to the pulses.

| corner, leakage | shift at 0.1, 0.3, 1, 2 ms (fC) | probe gain over the reference at 0.1, 0.3, 1, 2 ms |
|---|---|---|
| tt, 1 nA | -0.074, -0.059, +0.029, +0.029 | 0.976, 0.976, 1.000, 1.000 |
| tt, 10 nA | +0.024, +0.097, +0.135, +0.066 | 0.976, 0.976, 1.002, 1.001 |
| ss_hot, 1 nA | -0.103, -0.084, +0.031, +0.032 | 0.970, 0.973, 1.000, 1.000 |
| ss_hot, 10 nA | +0.007, +0.093, +0.154, +0.079 | 0.970, 0.973, 1.002, 1.001 |
| ff_cold, 1 nA | -0.060, -0.042, +0.026, +0.025 | 0.981, 0.981, 1.001, 1.000 |
| ff_cold, 10 nA | +0.023, +0.091, +0.115, +0.054 | 0.981, 0.981, 1.002, 1.001 |

The baseline stays within 0.16 fC of its rest after the overload. For the first 0.3 ms a small hit
reads 2 to 3% low, while Rf and its Rp copies are still saturated by the overload's charge.

### 5.2 Bias current

The channel was run with IBIAS 30% below and above its 10 uA at the five corners, at 1 and at 10 nA
of leakage, and linearity at ss_hot also at 11 and 12 uA. The table below is from
runs/d12-ibias.txt (`make d12-ibias`, 2026-12-23 19:44 UTC, extracted core), with each range taken
over the five corners.

| IBIAS | gain, 1 and 10 nA (mV/fC) | peaking (us) | undershoot (%) | residual, worst (%) | linearity, worst (%) |
|-------|---------------------------|--------------|----------------|---------------------|----------------------|
| 7 uA  | 17.299 to 21.514          | 0.8297 to 1.2378 | 0          | 0.494 (ss_hot)      | 99.544 (ss_hot)      |
| 11 uA |                           |              |                |                     | 99.468 (ss_hot only) |
| 12 uA |                           |              |                |                     | 99.452 (ss_hot only) |
| 13 uA | 17.728 to 22.061          | 0.7881 to 1.1795 | 0          | 0.230 (ss_hot)      | 99.439 (ss_hot)      |

Every point of the record is met, and the target ended with status 0. With the leakage servo the
leakage no longer bounds IBIAS from below, and the window is 7 to 13 uA, the range that was run. ENC,
the pedestal, the supply step and the loops were not run away from 10 uA.

### 5.3 Supply and temperature crossings

Each block's shortest bench was run once at four crossings of the specification's ranges, beyond the
five corners (runs/review.toml), with every row of signoff/gadrix.toml that those benches carry:
the channel's benches, the servo's (leak_loop, leak_rest), the threshold reference's with its
start-up on 1 us and 1 ms ramps and its loop (bandgap, bandgap_loop), and the DAC's and
discriminator's (dac). The table below is from runs/crossings.txt (`make crossings`, 2026-12-24
14:44 UTC, extracted core, the other blocks as schematics). All 180 row verdicts of the record were
met and it ended with status 0; at no crossing did a block stop working.

| figure                                           | ss_cold_3v6    | ff_hot_3v0     | ss_bcs_hot_3v0 | ff_wcs_cold_3v6 |
|--------------------------------------------------|----------------|----------------|----------------|-----------------|
| MOS, passives                                    | ss, wcs        | ff, bcs        | ss, bcs        | ff, wcs         |
| VDD (V), temperature (C)                         | 3.6, 0         | 3.0, 70        | 3.0, 70        | 3.6, 0          |
| gain (mV/fC)                                     | 18.018         | 21.284         | 20.942         | 18.269          |
| gain with 10 nA, IBIAS 7 and 13 uA               | 17.773, 18.168 | 20.899, 21.505 | 20.544, 21.179 | 18.037, 18.402  |
| gain with no leakage (mV/fC)                     | 18.018         | 21.284         | 20.942         | 18.27           |
| peaking (us)                                     | 1.167          | 0.8303         | 0.8363         | 1.16            |
| undershoot (%)                                   | 0              | 0              | 0              | 0               |
| pole-zero residual, worst with 10 nA (%)         | 0.396          | 0.205          | 0.208          | 0.364           |
| residual after 10 fC (%)                         | 0.188          | 0.235          | 0.227          | 0.193           |
| linearity (%)                                    | 99.601         | 99.453         | 99.413         | 99.629          |
| ENC at 1 nA, 10 nA (e rms)                       | 351.9, 516.5   | 371.5, 489.8   | 375.6, 492.7   | 348.4, 514.7    |
| pedestal (fC)                                    | 0.0181         | 0.032          | 0.0312         | 0.0187          |
| test_injection                                   | 1.103          | 0.9107         | 0.9109         | 1.103           |
| CSA phase margin, Cd = 0 (deg)                   | 67.12          | 68.74          | 67.49          | 68.26           |
| ota #1, ota #2 phase margin (deg)                | 80.37, 80.69   | 70.22, 69.93   | 70.82, 71.17   | 80.06, 79.75    |
| servo's phase margin, worst of 0, 1, 10 nA (deg) | 85.12          | 85.16          | 85.49          | 84.79           |
| OUT's rest, 0 to 10 nA against 1 nA (fC)         | 0.002          | 0.0024         | 0.0023         | 0.0018          |
| reference's LSB (mV)                             | 4.984          | 5.018          | 5.052          | 4.958           |
| reference's start-up error; loop margin (%; deg) | 0.00013; 71.7  | 8.2e-05; 71.5  | 0.00016; 72.7  | 9.9e-05; 70.4   |
| DAC slope (%); hysteresis (mV)                   | -0.29; 4.53    | 0.35; 5.41     | 0.998; 5.62    | -0.77; 4.44     |

### 5.4 Power-up

VDD and IBIAS rise from 0 in 10 us, and the power-up time is the time until OUT stays within 1 mV
of the level of the deck's own DC operating point. The table below is from runs/power-up.txt
(`make power-up`, 2026-12-23 19:08 UTC, extracted core, 1 nA of leakage).

| corner  | OUT at the operating point (V) | power-up time (ms) |
|---------|--------------------------------|--------------------|
| tt      | 1.6501                         | 145.7              |
| ss_cold | 1.3863                         | 190.2              |
| ff_hot  | 1.9262                         | 101.2              |

The time is the leakage servo's. At power-up its sink is off, Rf saturates and SH1 stands only
8 Isat Rsh1 (about 5 mV) from VREF1, so the servo's integrator ramps slowly until the sink carries
the leakage. Before the change that added the servo the channel was up in 2.8 to 6.5 ms. The
servo's speed is set by a 500 fC hit, which it must take back more slowly than Rf's Isat, so it was
not raised to shorten the power-up (the failure log, section 8, item 6).

### 5.5 The tester step

With TEST_EN high, a 0.4 V step on TEST_IN injects 40 fC through Cinj = 0.1 pF. The pedestal bench
compares the injected pulse with a 40 fC detector hit in the same run (row test_injection, from the
second review of the plan, case 1). In the signoff run of section 4 the ratio was 0.90985 to 1.1025
over the five corners. With TEST_EN low the same step gave at most 0.013426% of the pulse that
0.1 pF and the measured gain predict (row test_isolation). The crossings record shows that the ratio
follows the corner of the passives and not that of the devices, with 1.103 and 1.1032 for wcs
passives and 0.9107 and 0.9109 for bcs. A gain calibrated with the tester step carries that
spread.

The tester's pin is referred to ground. While TEST_EN is low, FP rests on QREF, 0 V at DC, so a
TEST_EN toggle leaves 0.1 fC of pedestal per mV that TEST_IN idles away from VSS. While TEST_EN is
high, FP follows TEST_IN and not VDD, and a 10 mV supply step reads 1.0 to 1.7 fC
(supply_step_tester_fc of the supply bench, section 4's run). Supply steps must therefore be kept
away from a tester's measurement.

## 6. Plots

The first three plots come from the extracted core at tt. `make plots` runs the linearity and enc
benches at tt and draws them with tools/plots.py from the waveforms that the two runs leave under
build/signoff/.

![OUT after hits of 5 to 50 fC](pulse_charges.png)

Figure 1. OUT against the time from the charge, as an excursion from its 1.650 V baseline, for hits
of 5 to 50 fC in the linearity bench, with the peaks that benches/measure.py finds. Drawn by
`make plots` (tools/plots.py, extracted core, tt, run of 2026-12-23 20:48 UTC outside CI).

![Residuals of the linear fit](linearity_residuals.png)

Figure 2. The residuals of the least-squares line through the linearity bench's nine charges (0 to
50 fC), in percent of the output swing, against the specification's limit of 1%. The run gives
99.595% linearity and 19.488 mV/fC. Drawn by `make plots` (extracted core, tt, run of 2026-12-23
20:48 UTC outside CI).

![Output noise power by block](noise_by_block.png)

Figure 3. The output noise power by block, from the enc bench's integrated noise of each source (1
Hz to 100 MHz). The CSA core takes 37.34%, the two shaper networks 32.16%, ota #1 8.95%, the
leakage servo 7.39% (its sink's shot noise, the leakage's own again) and the detector's shot noise
6.85%, and the blocks add up to ngspice's total of 1058 uV rms. Drawn by `make plots`
(tools/plots.py, extracted core, tt, run of 2026-12-23 20:48 UTC outside CI, before the servo's
standing current, which raised ENC at tt from 327.8 to 354.8 e, 17% more noise power (enc runs
at tt before and after, schematic of lcomp, 2026-12-24 08:00 UTC); the plot was not redrawn).

![The drawn CSA core](csa_core_layout.png)

Figure 4. The drawn core csa_core, with the port QREF that this change added on the right edge. Drawn by
`make layout-png` (layout/plot.py in KLayout) from build/gds/csa_core.gds.

## 7. The model

The model (model/) is a Python description of the channel by its node equations. Every parameter
comes from a simulation of one block at the corner in question, through signoff's header and
netlist, so the drawn core enters as extracted. The bench `model` in signoff/gadrix.toml runs these
block simulations, solves the equations, runs the whole channel on its transistors at the same
corner and prints both.

### 7.1 Equations

The CSA is the admittance matrix Y = G + jwC of its three ports (CSAIN, CSAOUT and CSAFB, the
output end of Cf and Rf), read at 100 kHz with every port held at its operating point. Rf's
conductance is taken out of G and replaced by its measured I-V curve, so the feedback saturates as
the transistor does. The charge gain is 1/Cf with Cf = -C(CSAIN, CSAFB), the decay is tau_f =
Cf/g_f, and the loading factor of design review D4 is K = (Cd + Cin + Cf)/(gm Cf Rin1).

The pole-zero network is Cp in series with Rin1 into SUM1, with the eight Rp copies as one measured
I-V curve from CSAOUT to SUM1. Each integrator is Rsh || Csh around an ota, and each ota is a
single pole A0/(1 + s A0/(2 pi GBW)) with its input capacitance, measured in its own load. The
follower is its measured DC transfer from SH2 to OUT with 10 pF. The states are CSAIN, CSAOUT, the
Cp-Rin1 node, SUM1, SH1, SUM2 and SH2, and M x' = f(x) + b i_hit(t) is integrated with a stiff
solver for the benches' 10 ns hit. OUT's amplitude and peaking time are measured by the benches'
own peak finder (benches/measure.py).

The leakage servo crosses over below 130 Hz, far under the shaper's band, so the model holds it at
its DC point: in the CSA's block simulation a current source takes the leakage off CSAIN, and a
second shot-noise source of 2q(I + 2 I_s) stands for the sink's noise and the standing current's,
I_s = 1.2 nA (section 5.1). Rf then rests at zero current, as in
the channel.

The noise is split into the CSA's input noise and the shaper's. The CSA's density referred to the
detector current is simulated at Cd = 0, 10 and 30 pF and solved at each frequency for
i_n^2 = i_p^2 + (w (Cd + C_x))^2 e_n^2. The series noise is fitted as e_n^2 = e_w^2 + A_f/f over
1 kHz to 3 MHz, and i_p^2 (Rf and the leakage's shot noise) is read over 1 to 100 kHz. The shaper's
and the follower's noise is simulated referred to a source on CSAOUT. Both pass through the model's
transfer functions to OUT, and ENC is the rms output noise over the peak of a 1 fC hit, integrated
as in the enc bench.

### 7.2 Parameters

The table below gives the parameters at the five corners, from runs/model-linearity.txt
(`make model-linearity`, 2026-12-23 20:15 UTC, extracted core).

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Cf (pF) | 0.4994 | 0.5490 | 0.5492 | 0.4497 | 0.4499 |
| tau_f = Cf/g_f (us) | 13.215 | 14.150 | 14.932 | 11.736 | 12.393 |
| gm of the CSA (mS) | 3.417 | 3.558 | 3.031 | 3.721 | 3.161 |
| K at 10 pF (%) | 6.39 | 5.12 | 5.91 | 7.26 | 8.40 |
| Cp (pF) | 3.839 | 4.223 | 4.225 | 3.453 | 3.455 |
| Rin1 (kohm) | 113.1 | 123.7 | 125.2 | 101.5 | 102.7 |
| Cp (Rp + Rin1) against tau_f (%) | -0.68 | -0.20 | -0.34 | -1.08 | -1.87 |
| Cp Rin1 (us) | 0.4341 | 0.5224 | 0.5288 | 0.3506 | 0.3550 |
| Rsh1 Csh1 (us) | 0.4286 | 0.5161 | 0.5226 | 0.3458 | 0.3502 |
| Rsh2 Csh2 (us) | 0.4286 | 0.5161 | 0.5226 | 0.3459 | 0.3502 |
| G1 = Rsh1/Rin1 | 5.901 | 5.908 | 5.911 | 5.889 | 5.893 |
| G2 = Rsh2/Rin2 | 7.700 | 7.700 | 7.701 | 7.699 | 7.700 |
| ota #1 GBW in its load (MHz) | 20.54 | 18.92 | 16.73 | 24.68 | 21.70 |
| ota #2 GBW in its load (MHz) | 21.63 | 19.77 | 17.60 | 26.06 | 23.11 |
| follower gain | 0.8389 | 0.8300 | 0.8265 | 0.8493 | 0.8465 |
| series white e_w (nV/rtHz) | 1.947 | 1.846 | 2.252 | 1.738 | 2.115 |
| flicker corner A_f/e_w^2 (kHz) | 139.5 | 129.0 | 121.1 | 168.0 | 168.1 |
| parallel i_p (fA/rtHz) | 35.63 | 35.04 | 36.60 | 34.94 | 36.56 |
| input's own capacitance C_x (pF) | 1.830 | 1.878 | 1.850 | 1.813 | 1.783 |

With the leakage taken off CSAIN, Rf rests at zero current with an Isat of about 1 nA, so its
small-signal resistance Ut/Isat and tau_f stay where they were with 2 nA of Isat and 1 nA through Rf,
and Cp was not retuned: the pole-zero is within 1.9% of tau_f at every corner.

### 7.3 Against the transistors

The model's row model_peak compares its amplitude at 40 fC with the bench's own transistor run of
the whole channel at the same corner. The table below is from the same record. In CI's run the row
read 0.40 to 0.97%, worst at ff_hot (section 4).

| corner | model (mV/fC) | transistors (mV/fC) | error (%) | model peaking (us) | transistors' peaking (us) |
|---|---|---|---|---|---|
| tt | 19.428 | 19.557 | 0.66 | 0.971 | 0.988 |
| ss_cold | 17.672 | 17.743 | 0.40 | 1.154 | 1.170 |
| ss_hot | 17.490 | 17.575 | 0.48 | 1.183 | 1.201 |
| ff_cold | 21.656 | 21.856 | 0.91 | 0.788 | 0.804 |
| ff_hot | 21.396 | 21.606 | 0.97 | 0.810 | 0.828 |

Design review D4 is run by `make d4-model` (runs/d4-model.txt, 2026-12-23 20:21 UTC, extracted
core, tt). The table below gives the pulse bench and the model at three detector capacitances, and
the share of CSAOUT/Iin that the shaper's load takes at 1/(2 pi Rsh1 Csh1), on the transistors
(with and without the shaper attached) and in the model.

| Cd (pF) | pulse bench (mV/fC) | model (mV/fC) | model's transistor run (mV/fC) | peaking, bench and model (us) | K (%) | loss in band, transistors (%) | loss in band, model (%) |
|---|---|---|---|---|---|---|---|
| 0 | 19.992 | 19.864 | 19.992 | 0.967, 0.951 | 1.2 | 0.68 | 0.66 |
| 10 | 19.557 | 19.428 | 19.557 | 0.988, 0.971 | 6.4 | 3.44 | 3.42 |
| 30 | 18.720 | 18.592 | 18.720 | 1.025, 1.009 | 16.8 | 8.72 | 8.70 |

### 7.4 Linearity over the full record

The model's linearity over 0 to 50 fC in 1 fC steps, 51 charges, is given below for the five
corners (runs/model-linearity.txt). It is the record of the specification's linearity, and its
worst is 99.39% at ss_cold and ss_hot.

| corner | linearity, 51 charges (%) | slope (mV/fC) |
|---|---|---|
| tt | 99.44 | 19.298 |
| ss_cold | 99.39 | 17.543 |
| ss_hot | 99.39 | 17.362 |
| ff_cold | 99.49 | 21.524 |
| ff_hot | 99.49 | 21.265 |

With the first Cf of 0.25 pF this record read 98.91% at ss_hot. The gain falls with the charge
because Rf and its Rp copies saturate near Isat, and Rp's share of the CR's charge is about
tau/tau_f. Cf was therefore doubled to 0.5 pF, with G1 doubled, which doubles tau_f and halves the
CSAOUT swing (the failure log, section 7, item 4). The model's estimates of a further change are
recorded by `make model-whatif` (runs/model-whatif.txt, 2026-12-23 20:17 UTC) and given below.

| change, in the model's equations only | tt (%) | ss_hot (%) |
|---|---|---|
| as drawn (Cf = 0.5 pF) | 99.440 | 99.391 |
| Cf 1.5 times, G1 1.5 times, Cp and Rin1 for the same tau and tau_f | 99.566 | 99.528 |
| Cf 2 times, G1 2 times, the same | 99.614 | 99.569 |
| Rf's and Rp's headroom 1.5 times, Cp and Rin1 again | 99.289 | 99.230 |
| the follower's gain held at its slope at rest | 99.707 | 99.697 |

### 7.5 ENC against Cd

ENC = a + b Cd is fitted to the model's ENC at Cd = 0 to 30 pF in 5 pF steps. Because the series
term adds in quadrature with the rest, the line departs from the model by up to the residual given
below, and the model's own curve should be used where that matters. The table below gives a, b and
the model's ENC at 10 pF for the five corners (runs/model-linearity.txt).

| corner | a (e) | b (e/pF) | largest residual of the line (e) | model ENC at 10 pF (e) | CSA's share of the noise power (%) |
|---|---|---|---|---|---|
| tt | 255.0 | 8.83 | 22.9 | 328.6 | 53.8 |
| ss_cold | 264.7 | 7.24 | 19.8 | 324.4 | 53.7 |
| ss_hot | 288.8 | 9.08 | 24.0 | 364.1 | 52.8 |
| ff_cold | 227.7 | 9.11 | 22.7 | 304.1 | 54.9 |
| ff_hot | 249.4 | 11.44 | 27.2 | 346.2 | 55.2 |

`make enc-cd` (runs/enc-cd.txt, 2026-12-23 20:44 UTC, extracted core, tt) compares the model with the enc bench: 277.89 e
from the model against 279.44 e at 0 pF (-0.56%), and 536.96 e against 531.39 e at 30 pF (+1.05%).
Figure 5 shows both. With 10 nA of leakage the enc bench reads 446.6 e at 0 pF and 640.9 e at 30 pF
in the same record.

![ENC against Cd](enc_cd.png)

Figure 5. ENC against the detector capacitance at tt, the model's curve and line, and the enc
bench's points at 0 and 30 pF. Drawn by `make enc-cd` (model/plot_enc.py), extracted core.

## 8. Using gadrix in a deck

The deck below is benches/user_deck.sp without its banner, and CI runs it as the bench `user_deck`
(row user_deck in section 4). It is run from the repository's root with the kit's `.spiceinit`
(libs.tech/ngspice), which loads the OSDI models and finds the corner libraries. Another corner
takes the sections mos_ss or mos_ff, res_wcs or res_bcs and cap_wcs or cap_bcs, with VDD and
`.temp` as in section 3. Run on its own, the deck simulates the schematic of csa_core. In CI,
signoff replaces the deck's cells with its own netlist, which holds the extracted core.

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

.control
* no silent transient-op fallback: a failed operating point then leaves the circuit unsettled
optran 1 1 1 10p 20p 0
tran 5n 5u
meas tran out_rest_v find v(out) at=1.9u
meas tran out_low_v min v(out) from=2u to=5u
let gain_mv_fc = (out_rest_v - out_low_v) * 1e3 / 40
print gain_mv_fc
.endc
.end
```

The option `gshunt=1e-15` must be kept. Without it, ngspice's gmin stepping can fail in its last
Newton solve on this circuit (the failure log, section 5). It adds 1e15 ohm from every node to
ground, 3.3 fA at 3.3 V, which is noiseless and small against the detector's leakage. The `optran`
line cuts ngspice's transient fallback to 20 ps, so a failed operating point leaves the circuit
unsettled and visibly wrong. A failed operating point must never be used, because the channel
settles over milliseconds (section 5.4).

## 9. The discriminator and its threshold DAC

### 9.1 Design

`gadrix_hit` (ip/gadrix_hit.spice) is the channel with a leading-edge discriminator on OUT. It holds
gadrix's own blocks, a threshold reference (ip/bandgap.spice, section 9.7), a threshold DAC
(ip/thdac.spice) and a continuous-time comparator with hysteresis (ip/discriminator.spice). The
DAC's code and trim sources take their current from the reference; the DAC's VREST follower
(0.7875 uA) and the comparator (2.5 uA) take theirs from gadrix's bias block, through VDD-side
mirrors that carry nothing in gadrix alone. gadrix keeps its pins and rows.

The DAC makes VTH below VREST, a replica of OUT's rest level. VREST is a 1/20 copy of the output
follower on its own 0.8 VDD divider of the replica's rppd units, filtered by 10 Mohm into 5 pF to
VDD, so it follows the supply as OUT does in band and at DC. Between VREST and VTH lies 256 kohm of
rppd, through which the code's and the trim's current sources draw:

    VTH = VREST - R (code + 1) I_LSB - R (trim - 16) I_T,    I_LSB = IB/64,  I_T = 0.36 I_LSB

so that the LSB is 5.0 mV at OUT (0.25 fC at 20 mV/fC) and the trim step 1.8 mV. Each source is
steered by two NMOS switches either to VTH or straight to VREST, so their total at VREST does not
move with the code. A PMOS copy pushes 16 trim steps into VTH, which puts code 0 one LSB below VREST
at the trim's mid code and lets the trim move VTH both ways. Code 0 is the lowest threshold.

The LSB is IB R/64, and IB is the threshold reference's current, a bandgap voltage over rppd of
the ladder's kind, so **the LSB is a ratio of rppd resistors times a bandgap voltage whatever IBIAS
is**; IBIAS is the bench's current (7 to 13 uA), as for gadrix. A PMOS copy of the sources' total
(133.33 LSB units, from 8) returns their current to VREST, so that the follower carries only its
share from IBIAS, as the output follower that it copies does: its Vgs then tracks XMF's over the
IBIAS window, where a follower carrying the reference's current too would move by 13 to 18 mV (0.7
to 0.9 fC) against OUT (the failure log, section 11, item 1). The threshold in fC still carries the
channel's gain (section 9.3), which the host calibrates with the tester step.

The comparator is a PMOS pair on NMOS diode loads, a second stage of diode copies into a PMOS
mirror, and two inverters. While HIT is high a current of about 0.1 IB is drawn from the VTH side's
diode, which moves the release trip about 5 mV above the firing trip. HIT rises when OUT falls
below VTH and falls when OUT has returned above VTH plus that hysteresis. Neither block holds a
negative-feedback amplifier (VREST comes from a source follower, and the hysteresis is positive
feedback by design), so neither has a phase-margin row.

### 9.2 Pins

gadrix_hit's ports are those of gadrix with the code, the trim and HIT added, in this order.

| pin | type | level | the user must provide |
|---|---|---|---|
| CSAIN, OUT, TEST_EN, TEST_IN, VDD, VSS | as gadrix | section 2 | as gadrix |
| IBIAS | current input | one NMOS Vgs | 10 uA (7 to 13 uA), as gadrix; the threshold's scale does not rest on it (section 9.7) |
| D0 to D6 | CMOS inputs | 0 V or VDD | the threshold code, D0 the LSB, static while counting |
| T0 to T4 | CMOS inputs | 0 V or VDD | the trim code, T0 the LSB, mid code 16 |
| HIT | CMOS output | 0 V or VDD | a load of up to 50 fF (the benches' load) |

The code and trim inputs drive hv inverters and must never float. gadrix_io (section 10) drives
them from the control logic's 1.2 V domain and holds them at a safe code while the logic is absent.

### 9.3 Characteristics

The table below gives the discriminator's rows from CI's run of commit 5a65e66 on a clean clone
(2026-12-24, 10:27 to 10:56 UTC), with the schematics of the reference, thdac and discriminator and
the extracted CSA core, IBIAS the bench's ideal 10 uA. Mismatch is over 10 seeds at tt. The rows
marked "IBIAS 7 and 13 uA" ran at the corners each names (signoff/gadrix.toml). The earlier
results of this section, with IBIAS from a host model of 1.2 V over rppd, are superseded.

| row | quantity | limit | result | where |
|---|---|---|---|---|
| dac_dnl | DNL over codes 0 to 127 | at most 0.5 LSB | 0.0018 LSB | ss_cold |
| dnl_mismatch | the same over mismatch | at most 0.5 LSB | 0.086 LSB | tt, sample 1 |
| dac_slope | LSB against 5.0 mV | within 10% | -0.33 to +0.45% | ss_cold, ff_cold |
| dac_range_low | code 0 at 23 mV/fC | at most 0.5 fC | 0.216 fC | tt |
| dac_range_high | code 127 at 23 mV/fC | at least 15 fC | 27.73 fC | ss_cold |
| trim_step | largest trim step | at most 2 mV | 1.799 mV | ff_hot |
| trim_range | smaller half-range of the trim | at least 25 mV | 26.77 mV | ss_cold |
| hysteresis | release less firing trip | 2 to 10 mV | 4.39 to 5.58 mV | ff_cold, ss_hot |
| hysteresis_mismatch | the same over mismatch | 2 to 10 mV | 4.66 to 5.02 mV | tt, sample 6 |
| the DAC's rows, IBIAS 7 and 13 uA | slope; DNL; range; trim step and half-range; hysteresis | as above | -0.33 to +0.45%; 0.0018 LSB; 0.215 and 27.73 fC; 1.798 and 26.77 mV; 3.90 to 6.10 mV | ss_cold, ss_hot, ff_cold |
| hit_power | DAC with its reference, and discriminator, with their bias | at most 90 uW at tt | 76.7 uW (31.6 and 45.1) | tt |
| hit_channel_power | gadrix_hit at rest, with IBIAS | at most 1.6 mW at tt | 1.560 mW | tt |
| hit_confirm | hits at 0.9 and at 1.1 times the DC threshold plus 0.2 fC, codes 4, 36, 100 | no error | 0 | all, and ss_cold at 7 and 13 uA |
| threshold_supply | threshold at 3.0 and 3.6 V against 3.3 V | at most 0.25 fC | 0.047 fC; 0.035 fC at 7 and 13 uA | ff_hot; ss_cold |
| threshold_trimmed | sigma after a trim search to 2 fC | at most 0.1 fC | 0.027 fC | tt |
| threshold_trimmed_ibias | the trimmed threshold at 7 and 13 uA | 1.9 to 2.1 fC | 1.959 to 2.016 fC | ss_hot, ff_cold |
| threshold_untrimmed | sigma at trim 16 (printed) | at most 0.1 fC | 0.320 fC, missed (stretch) | tt |
| one_hit | edges other than one rise and one fall a hit, 1.2 times the threshold to 500 fC, and any at 0.8 times | none | 0 | all, and ss_hot at 7 and 13 uA |
| pulse_pair | HITs from two 20 fC hits 10 us apart | 2 | 2 | all, and ss_hot at 7 and 13 uA |
| step_no_hit | HIT edges from a 10 mV supply step, threshold about 2 fC | none | 0 | all |
| model_tot | model against transistors, HIT's width at 20 fC | at most 5% | 0.91% | ss_cold |

The threshold against code, from the whole channel's DC trips (the hit_threshold bench, VPROBE in
series with the discriminator's input) and each corner's gain at 40 fC, is given below.

| corner | gain (mV/fC) | code 4 (fC) | code 36 (fC) | code 100 (fC) | slope (fC a code) |
|---|---|---|---|---|---|
| tt | 19.56 | 1.258 | 9.449 | 25.81 | 0.256 |
| ss_cold | 17.74 | 1.330 | 10.33 | 28.29 | 0.281 |
| ss_hot | 17.58 | 1.445 | 10.53 | 28.69 | 0.284 |
| ff_cold | 21.86 | 1.098 | 8.453 | 23.15 | 0.230 |
| ff_hot | 21.63 | 1.202 | 8.628 | 23.47 | 0.232 |

The LSB at OUT holds within 0.45% of 5.0 mV, but the threshold in fC also carries the channel's
gain, whose spread (17.6 to 21.9 mV/fC, the MIM capacitor of Cf) moves it by -11% to +13%. On a
1 us pulse the discriminator fires about 2 mV (0.1 fC) past its DC trip, because its delay grows at
small overdrive (447 ns at 1.19 times a 10 mV threshold at tt, scratch decks of the discriminator
alone with a CR-RC^2 dip on OUT, 2026-12-23 23:20 UTC). The trim is set per channel; the
hit_trim bench finds it from one DC trip at trim 16 and the measured trim step, and its codes over
the 10 seeds ran from 9 to 21.

### 9.4 Time over threshold and dead time

HIT stays high while the pulse is above the threshold, so each hit makes the channel deaf for HIT's
width and a little more. The table below gives HIT's width against charge at code 7 (threshold
about 2 fC, found by bisection on the charge with hits), from the hit_once bench, and the shortest
spacing of two 20 fC hits that still gives two HITs, from the pulse_pair bench (CI's run of
section 4).

| corner | threshold (fC) | 1.2x thr (us) | 5 fC (us) | 20 fC (us) | 50 fC (us) | 200 fC (us) | 500 fC (us) | two 20 fC hits resolved from (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.078 | 1.10 | 2.04 | 3.18 | 3.77 | 4.63 | 6.20 | 3.50 |
| ss_cold | 2.266 | 1.36 | 2.33 | 3.72 | 4.44 | 5.34 | 7.01 | 4.06 |
| ss_hot | 2.359 | 1.38 | 2.33 | 3.76 | 4.50 | 5.49 | 7.31 | 4.06 |
| ff_cold | 1.891 | 0.92 | 1.74 | 2.64 | 3.11 | 3.89 | 5.28 | 2.94 |
| ff_hot | 1.984 | 0.94 | 1.75 | 2.68 | 3.16 | 4.06 | 5.57 | 2.94 |

The threshold is found by bisection to 0.1 fC and the spacing by bisection between 2 and 8 us to
0.19 us (CI's run of 5a65e66).

### 9.5 The model

The model (section 7) adds the discriminator from block simulations at the same corner: the DAC's
threshold at code 0 and its LSB, the comparator's firing offset and hysteresis from DC sweeps, and
its firing and release delays from ramps at the slopes of the modelled pulse (106 and 244 ns at tt
for 20 fC at code 7). HIT's width is OUT's time beyond the firing and release levels, plus the
release delay, less the firing delay. At 20 fC it is within 0.20% of the transistors' at tt and
0.91% at ss_cold, the worst corner (row model_tot, CI's run of 5a65e66). The model's threshold at
code 7 is 2.03 fC at tt, against 2.08 fC found with hits on
the transistors, because the model leaves out the delay's growth at small overdrive.

Hits arriving at random are lost while HIT is high or the pulse is still above the threshold, a
paralysable dead time tau, so a fraction 1 - exp(-r tau) of them is lost at a rate r. With tau the
model's 20 fC width, that is 27% at 100 kHz at tt, 23% at ff_cold and 31% at ss_hot. The leakage
servo takes the hits' mean current for leakage and moves OUT's baseline by the rate times the
pulse's area, 1.74 fC at tt for 10 fC hits at 100 kHz (1.41 to 2.11 fC over the corners), which
shifts every threshold by as much. Both figures come from the model only.

![Threshold against code and HIT's width against charge](hit_threshold.png)

Figure 5. Left, the threshold against code at tt from the DAC alone (VREST - VTH over the channel's
gain) and from the whole channel's DC trips. Right, HIT's width against charge at code 7 from the
transistors (hit_once) and from the model. Drawn by `make plots` (tools/plot_hit.py) from runs at
tt started 2026-12-23 23:54 UTC outside CI, schematic of the DAC and discriminator with the
extracted core.

### 9.6 Using gadrix_hit in a deck

A deck instantiates `gadrix_hit` as gadrix (section 8), includes ip/bandgap.spice, ip/thdac.spice,
ip/discriminator.spice and ip/gadrix_hit.spice as well, drives D0 to D6 and T0 to T4 from VDD-level
sources and feeds IBIAS as gadrix's deck does, from the bench's current. The option `itl1=500` must
be added to the deck's `.options`: with fewer Newton iterations an operating point taken within
about 30 mV of the discriminator's trip sometimes failed (the failure log, section 9). The benches
start every DC sweep of the discriminator's input well away from its trip. **A deck must run its DC
sweeps before its first transient, or `reset` the circuit between them**: in ngspice 45 a DC sweep
that follows a transient in the same deck started the threshold reference from a false point, 2.3 to
4.1 uA instead of 1.26 uA, while an operating point, a transient and a DC sweep after `reset` all
find 1.26 uA (the failure log, section 11, item 6). The hit benches do so.

### 9.7 The threshold reference

ip/bandgap.spice gives the DAC its reference current, so that the threshold's scale does not rest
on the host (design review E1). It is a current-mode bandgap on the kit's pnpMPA, the substrate
PNP (the specification's devices are sg13_hv; the bipolar is the kit's own device, used where a
threshold scale must hold over process and temperature). Q1 is one pnpMPA and Q2 eight behind
R0; beside each, R1 carries a Vbe/R1 current, and an ota holds the PMOS mirror where VB sits 33 mV
(its 1:2 pair's PTAT offset) above VA. Each branch then carries VBG/R1, and each output, a 3/2 copy
of a branch, 1.25 uA into the DAC's reference diode. All of R0 and R1 are rppd at w = 1u, the
ladder's kind and width, so LSB = IB R/64 is VBG times a ratio of rppd resistors: 13.5 mm of rppd
in all (24 units of 542 um and R0 of 1023 um). Two outputs are copies of one core, for the second
channel; an output tied to VDD carries nothing. The reference is self-biased: a weak PMOS lifts
the ota's output until a copy of the core's current lifts a latch node, after which no start-up
device carries more than leakage. The ota's dominant pole is 5.4 pF at its output. The loop's one
joint, M5's gate G against the ota's output OUT, is brought out as two ports, which gadrix_hit
ties together and the bench bandgap_loop opens for Tian's probe (row ref_pm).

| row | quantity | limit | result | where |
|---|---|---|---|---|
| ref_lsb | the LSB it gives, I times the ladder's rppd over 64 | 4.85 to 5.15 mV | 4.986 to 5.020 mV | ss_cold, ff_cold |
| ref_power | from VDD, both outputs loaded | at most 20 uW at tt | 15.57 uW (11.42 uW with one output on VDD) | tt |
| ref_startup | its current against its operating point 50 us after a 1 us VDD ramp and 200 us after a 1 ms ramp | at most 1% | 0.0069% | ss_hot |
| ref_spread | sigma of the LSB over 10 seeds | at most 0.075 mV | 0.0385 mV (0.77%) | tt |
| ref_step | largest move during and after a 10 mV VDD step, 100 ns edges | at most 0.5% | 0.25 to 0.36% | ss_cold |
| ref_line | change from 3.0 to 3.6 V | within 0.2% | -0.135 to -0.002% | ss_hot |
| ref_pm | phase margin of its loop, both outputs loaded | at least 60 deg | 67.9 to 74.8 deg (crossing 24 to 45 kHz) | ff_cold, ss_hot |

The figures are from CI's run of 5a65e66 (schematic), except ref_pm, which came with the loop's
joint after it: `signoff sim signoff/gadrix.toml bandgap_loop bandgap` at the five corners
(2026-12-24 14:43 UTC, schematic), in which the other rows read as in CI. Within 1% of its final current the
reference is 14.5 to 30.4 us after a 1 us ramp begins, and once VDD has reached about 1.3 to 1.6 V
on the 1 ms ramp (392 to 537 us). The supply step's 0.36% is a spike during the edges; it is back
under 0.03% within about 1 us (the reference's design runs), 0.04 fC at code 36. Over 0 to 70 C at
tt the LSB moves by 0.056%. The spread over seeds leaves out Q1 against Q2: the kit gives pnpMPA
no mismatch model (section 11). With the LSB fixed, the threshold's spread in fC over the corners is
the channel's gain (section 9.3), which the host calibrates with the tester step.

## 10. The control logic and its level shifters

### 10.1 Design

The control logic (rtl/gadrix_ctrl.sv, module `gadrix_ctrl`) is synthesisable SystemVerilog on the
kit's 1.2 V standard cells, supplied by VDDD. It holds an SPI slave with the registers of both
channels (threshold code, trim, TEST_EN, a counter enable) and a 24-bit hit counter per channel
with a sticky overflow flag. Its pins are 1.2 V signals from the host chip's core; the IP has no
pads. The channel's side is `gadrix_io` (ip/gadrix_io.spice), one a channel, which holds the level
shifters and the safe state:

```
 host core (1.2 V) ── clk, rst_n, sclk, csn, mosi ──► [ gadrix_ctrl on VDDD ] ──► miso
                                                        │ code_a, trim_a, test_en[0], ready
                                                        ▼
  [ gadrix_io: 14 shift_up ─► hold gates ] ─► D0..D6, T0..T4, TEST_EN ─► gadrix_hit (VDD)
  [ vddd_good: GOOD = VDDD above ~0.85 V ] ─► EN = GOOD and RDY, else D = 127, T = 16, TEST_EN = 0
  [ shift_down ] ◄── HIT (VDD) ; HITL (1.2 V) ──► hit[0] of gadrix_ctrl
 hit[0] ─► [ 4-bit Gray counter clocked by HIT ] ─► two flops on clk ─► difference ─► 24-bit sum
 CAPTURE (SPI) ─► toggle ─► two flops on clk ─► both sums captured and cleared in one clk cycle
```

HIT is counted in its own domain (design review B4): a 4-bit Gray counter clocked by HIT's rising
edge, whose code two flops bring into clk. Each clk cycle adds the difference of the synchronised
code from the last (mod 16) to the count, so no HIT is lost however short it is, as long as fewer
than 16 HIT edges fall in one clk period. A CAPTURE command toggles a bit in the sclk domain; two
clk flops later both channels' counts are copied to their read registers and cleared in the same
clk cycle, so that no hit falls between capture and clear (B5). The read registers then hold still
until the next capture, and FLAGS bit 7 (PENDING) stays high until the capture is taken.

The up-shifter (ip/shift_up.spice) is a cross-coupled hv PMOS pair over two hv NMOS pull-downs
whose gates are A and its complement at VDDD level; no 1.2 V gate sees VDD and no state draws
current. The down-shifter (ip/shift_down.spice) is an hv inverter on VDDD, whose gate alone meets
HIT at VDD, followed by a 1.2 V inverter. An unpowered up-shifter settles at random, so every
output passes a hold gate (ip/hold_gate.spice) that gives the safe level while EN is low. EN is
GOOD and RDY: GOOD comes from a detector in the VDD domain (ip/vddd_good.spice) whose sense NMOS is
gated by VDDD, and RDY is the logic's `ready`, low in reset. The safe state is the reset state of
the registers: code 127 (the highest threshold), trim 16, TEST_EN low, so a TEST_EN that would come
up high and then clear (up to 300 fC on CSAIN, design review B7) cannot occur. None of these blocks holds
a negative-feedback loop: the up-shifter's latch and the detector's hysteresis switch are positive
feedback by design, so they have no phase-margin row; the benches show their trips and their
power-up instead.

### 10.2 Pins and absolute ratings

| pin | direction | level | the user must provide |
|---|---|---|---|
| VDDD | supply | 1.08 to 1.32 V | the host core's supply; either order against VDD |
| clk | input | VDDD CMOS | 1 MHz nominal, at most 10 MHz |
| rst_n | input | VDDD CMOS | low at least until VDDD is up; asynchronous, active low |
| sclk, csn, mosi | input | VDDD CMOS | SPI mode 0, sclk at most 10 MHz, idle low |
| miso | output | VDDD CMOS | driven low while csn is high (no three-state) |
| HIT (of gadrix_hit) | into gadrix_io | VDD | through the down-shifter to hit[0] |

Absolute ratings: every logic pin between VSS - 0.3 V and VDDD + 0.3 V, VDDD at most 1.32 V in
operation. The pins go straight to 1.2 V cells: a 3.3 V host signal overstresses them, and a 3.3 V
host cannot read a 1.08 V miso (B7). VDD and VDDD may come up in either order (section 10.6).

### 10.3 Register map

A frame is csn low, a command byte (bit 7 = 1 to read, bits 6:0 the address), then data bytes;
the address increments after each data byte. Writes take effect at the eighth rising sclk edge of
each byte. Reads shift out MSB first on falling edges, starting with the byte after the command.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | ID | read | 0x47 | 0x47 |
| 0x01 | CTRL | read, write | bit 0 COUNT_EN, bit 1 TEST_EN_A, bit 2 TEST_EN_B | 0x00 |
| 0x02 | CODE_A | read, write | bits 6:0, the threshold code of channel A | 127 |
| 0x03 | TRIM_A | read, write | bits 4:0, the trim of channel A | 16 |
| 0x04 | CODE_B | read, write | bits 6:0 | 127 |
| 0x05 | TRIM_B | read, write | bits 4:0 | 16 |
| 0x06 | CAPTURE | write | any byte: capture and clear both counts | none |
| 0x08 | FLAGS | read | bit 0 OVF_A, bit 1 OVF_B, bit 7 PENDING | 0x00 |
| 0x09 to 0x0B | COUNT_A | read | the captured count of A, MSB first | 0 |
| 0x0C to 0x0E | COUNT_B | read | the captured count of B, MSB first | 0 |

Other addresses read 0 and ignore writes.

### 10.4 SPI timing and counting limits

| quantity | value | from |
|---|---|---|
| sclk, clk | at most 10 MHz each (100 ns in the flow's constraints) | the flow's timing, section 10.7 |
| a read after CAPTURE | at least 4 clk periods after the frame that wrote it, or FLAGS' PENDING low | the design: two flops and one capture cycle |
| HIT rate | fewer than 16 HIT edges in one clk period; a HIT at least 0.1 us wide | the Gray counter's range; the self-checking bench's widths |
| HIT to count | 2 to 3 clk periods | the synchroniser |
| saturation | 16 777 215 (167.8 s at 100 kHz), then OVF stays set until the next capture | the 24-bit sum |

The self-checking bench (rtl/tb/ctrl_tb.sv, `make logic`) runs random SPI traffic and HIT trains
with fixed seeds against a model of the registers and counters in SystemVerilog: HIT widths and
gaps from 0.1 to 10 us at every phase against clk, at clk periods of 1 us and 100 ns (a fifth of
the random trains hold HITs and gaps of 0.1 to 0.15 us only), reads while hits arrive, and every
read checked. The 24-bit saturation was checked on a copy of the counter with 6 bits (the bench's
own instance), not at 24 bits, whose 16.8 million hits would take too long to run.
The reset test (rtl/tb/reset_tb.sv) fails on any unknown output bit after reset. In CI's run of
section 10.6 the bench checked 16 867 reads over 37 738 hits and 1172 captures with no failure,
its 24 saturation checks passed, and the reset test found no unknown bit and no value off its
reset. The planted fault hit_sync_dropped (tests/faults), a two-flop synchroniser on clk in place
of the Gray counter, fails the bench 3177 times.

### 10.5 Counting in the channel

The count bench (benches/count.sp) runs gadrix_hit and gadrix_io on transistors with the logic and
an SPI host in Icarus through ngspice's d_cosim (build/cosim/count_host.vvp, `make cosim`, from
benches/lib/count_host.sv). The host writes COUNT_EN, code 7 and trim 16, reads CODE_A and TRIM_A
back around each of six hits 10 us apart (4, 0.8, 20, 0.5, 50 and 8 fC; the threshold at code 7
is about 2 fC), so that clk and sclk run while HIT rises and falls, then captures and reads FLAGS and
COUNT_A. The clk (1 MHz) and sclk (5 MHz) run inside Icarus, since the logic pins meet no
transistor of the IP; HIT comes back through the down-shifter and the code, trim, TEST_EN and RDY
leave through a standard cell's 1 kohm into the up-shifters.

Hits that arrive at random fall inside the dead time of section 9.4 and are lost there, which is
the discriminator's doing and not the logic's: the loss against rate is the model's 1 - exp(-r tau)
of section 9.5 (27% at 100 kHz at tt), and the count bench runs a periodic train only.

### 10.6 Characteristics

The table below gives the rows of the shifters, the detector, the power-up and the counting run
from CI's run of `.ci/run` on a clean clone (commit bf9495e, 2026-12-24 05:43 to 06:14 UTC),
schematics with the extracted CSA core in the channel. The corners carry VDDD as 1.08 V at ss, 1.2 V at tt
and 1.32 V at ff. Delays are from half swing to half swing into the loads of the benches (a hold
gate and a DAC bit input; a flop's clock input); duty is the change of a 1 MHz square's high time.

| row | quantity | limit | result | where |
|---|---|---|---|---|
| shift_up_delay | up-shifter's delay, the later edge | at most 10 ns | 2.38 to 4.58 ns | ff_cold, ss_hot |
| shift_up_duty | its change of the high time | at most 2% | 0.21 to 0.40% | ff_cold, ss_hot |
| shift_down_delay | down-shifter's delay, the later edge | at most 10 ns | 0.92 to 1.24 ns | ff_hot, ss_cold |
| shift_down_duty | its change of the high time | at most 2% | 0.12 to 0.13% | all |
| shift_down_width | change of a 0.1 us HIT's width | at most 10 ns | 1.22 to 1.31 ns | all |
| shift_static_vdd | both shifters at rest, from VDD | at most 1 nA | 0.070 nA | ff_hot |
| shift_static_vddd | the same from VDDD | at most 10 nA | 3.84 nA | ff_hot |
| vddd_good_rise | VDDD at which GOOD rises | 0.6 to 1.0 V | 0.842 to 0.869 V | ss_hot, ss_cold |
| vddd_good_hysteresis | GOOD's rise less its fall | at least 20 mV | 47.7 mV | ff_cold |
| vddd_good_off | GOOD with VDDD at 0, VDD ramps of 1 and 10 us | at most 0.3 V | 0.051 V | ff_cold |
| power_order_testen | TEST_EN's highest level, either order | at most 0.3 V | 0.028 V | ss_cold |
| power_order_safe | samples off the safe code while VDDD or RDY is low | 0 | 0 | all |
| power_order_release | samples off the logic's code once RDY is high | 0 | 0 | all |
| power_order_fp | charge on CSAIN from TEST_EN at power-up | at most 0.1 fC | 0.00016 fC | tt |
| count_train | hits counted of the 4 above threshold | 4 | 4 | tt, ss_hot, ff_cold |
| count_spi, count_flags | wrong read-backs; FLAGS with the count | 0; 0 | 0; 0 | tt, ss_hot, ff_cold |

The power-up charge row runs at tt only in CI (the whole channel and an idle copy, twice, take 3 to
7 min a corner). Outside CI (`signoff sim signoff/gadrix.toml power_order` at the five corners,
2026-12-24 04:38 UTC) it read 0.00016 to 0.0009 fC at tt, ss_hot, ff_cold and ff_hot (the largest
at ff_hot); the run at ss_cold was stopped unfinished. The counting run also counted 4 at ss_cold
and ff_hot outside CI (`signoff sim ... count`, 04:29 UTC).
The detector itself draws 0.15 to 0.36 uA from VDD while GOOD is high (the shift_timing bench) and
nothing while it is low; the shifters draw leakage only. In both power-up orders the logic is
unreset until VDDD reaches 0.5 V (the worst case, an output following VDDD up), and RDY rises 3 us
after the later supply. FP of either channel moves by about 65 fC times 0.1 pF at power-up whatever
the shifters do (QREF rises with VDD through its capacitor), which the channel settles as in
section 5.4; power_order_fp is the difference from an idle channel, the shifters' own share.

### 10.7 Layout flow

The logic goes through the kit's stock OpenROAD flow (flow/run.sh, `make flow`; ORFS at $FLOW_HOME,
platform ihp-sg13g2, flow/config.mk) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty. Static timing on the routed netlist and its SPEF at each corner uses a 5% derate on cells
and nets. HIT's Gray code and the capture toggle cross into clk, and the captured counts back to
sclk, under a bound of 10 ns on each path (flow/constraint.sdc). The kit's KLayout DRC runs on the
final GDS without its density rules, which the host chip's fill answers.

The table below is from CI's run of section 10.6 (the flow took 352 s on two cores beside the
other benches); its figures do not depend on the transistor corner.

| row | quantity | limit | result |
|---|---|---|---|
| ctrl_setup_slow | worst setup slack, slow Liberty | at least 0 | 7.87 ns |
| ctrl_hold_slow | worst hold slack, slow Liberty | at least 0 | 0.384 ns |
| ctrl_setup_fast | worst setup slack, fast Liberty | at least 0 | 8.99 ns |
| ctrl_hold_fast | worst hold slack, fast Liberty | at least 0 | 0.131 ns |
| ctrl_route_violations | detailed router's violations | 0 | 0 |
| ctrl_antenna | antenna violations | 0 | 0 |
| ctrl_drc | the kit's DRC on the final GDS | 0 | 0 |

The routed block holds 1227 cells besides fill and taps, on a die of 50 180 um2 (core 34 940 um2, 50%
utilisation). The clocks are constrained at 100 ns (10 MHz), and the SPI pins at 20 ns of input and
output delay against sclk.

![The routed control logic](ctrl_layout.png)

Figure 6. The routed gadrix_ctrl, drawn by layout/plot.py from the final GDS of `bash flow/run.sh`
run outside CI (2026-12-24 03:58 UTC), whose figures equal CI's.

## 11. What is not checked

The following is not simulated, or not met, as stated.

- The supply step with the whole 40 fF budget. With 38.6 fF of pad capacitance to VSS beside the
  IP's own, a 10 mV step reads 0.538 to 0.564 fC against 0.5 (row supply_step_budget, pending).
  M4's body is on VSS, so FOLD follows VDD only 87% in band, and M1's gate-drain overlap adds about
  0.15 fC. The kit's analog pad cell alone puts about 92 fF on VSS (design review L2), so the
  application must use a lower-capacitance pad and ESD structure (at most 32.1 fF beside the IP).
- Power-up. The servo's integrator needs a long time to take over the leakage from zero (section
  5.4).
- Periodic noise. ngspice has no PSS or PNOISE analysis, and the channel has no clock that would
  need one. ENC is integrated from `.noise` at the operating point, and the transients are
  noiseless.
- Logic. Only channel A's counter runs in ngspice (the count bench); channel B's is exercised in
  Icarus only, since the second channel is not built. The 24-bit saturation was checked on a 6-bit
  copy of the counter. The shifters and the hold gates are schematics, not drawn, and the routed
  logic was not simulated with its extracted delays beside the transistors. Metastability is not
  simulated: the synchronisers' two flops are assumed to resolve within a clk period.
- The threshold reference's bipolar mismatch. The kit's pnpMPA has no mismatch model (only the
  npn13G2 gets a random area), so the reference's spread over seeds leaves out Q1 against Q2's Vbe;
  about 0.45% of the LSB a mV of Vbe offset, by hand. Its layout, noise and a VDD dip or brown-out
  restart were not run; its start-up was run from VDD = 0 on 1 us and 1 ms ramps.
- The servo's standing current in the model. The model's block simulation adds the standing
  current's shot noise as 1.2 nA at every corner (the tt value; 1.11 to 1.39 nA over the corners).
- Start-up. The channel's bias current comes from the IBIAS pin; the threshold reference is the
  one self-biased block, and its start-up is a row at every corner (section 9.7). The DAC's and
  the discriminator's power-up within the whole channel ran at tt only (the row power_order_fp).
- Linearity over the full record. The model's record in 1 fC steps is given in section 7.4. The
  transistor bench runs nine charges only, and the record in 1 fC steps was not run on the
  transistors.
- ENC against Cd. The enc bench ran at 0 and 30 pF at tt only (`make enc-cd`), and at 10 pF at every
  corner in the signoff run. Elsewhere ENC against Cd comes from the model.
- Layout. Only csa_core is drawn, and its extraction holds capacitances only. The other blocks,
  the servo, the DAC and the discriminator among them, are schematics with estimated wire loads and couplings and have no DRC,
  LVS or extraction. Their layout must honour the rules that the schematics assume: the shaper's
  resistors and the SUM, SH1 and CSAIN-to-servo wires over an n-well on VDD.
- Schematic runs. The pole-zero currents of design review D3 ran csa_core as a schematic.
- Mismatch. Only 10 seeds at tt were run, for gain, peaking, undershoot, residual, pedestal and
  linearity in the signoff run and for the leakage window and VREF1's level in the review runs.
  ENC, the supply step and the phase margins were not.
- Crossings. Power, the supply step and the user's deck were not run at the crossings of section
  5.3.
- Hit rate. Each charge is a separate run, except the probes after an overload (section 5.1) and
  the pulse pairs of section 9.4. The loss of hits at random arrivals and the baseline's shift
  with hit rate (section 9.5) come from the model only; no train of hits was run on the
  transistors.
- The discriminator's kickback. During a 1.3 V overload the comparator's input pair pulls VTH
  down by up to 4.9 mV for a few us (scratch decks, 23:20 UTC), while HIT is already high; it
  recovers through the DAC's 0.5 us RC and no bench shows a miscount from it.
- The discriminator over mismatch. Only its DC trips (the dac bench) and the trimmed threshold ran
  over 10 seeds; HIT's edges per hit, the pulse pairs and the supply step ran at the corners
  without mismatch.
- Substrate coupling. No bench disturbs VSS while the channel runs.
