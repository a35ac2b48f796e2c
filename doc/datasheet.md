# gadrix datasheet

## 1. Design

gadrix is the charge readout channel of a wearable radiation dosimeter on IHP SG13G2, built from
sg13_hv devices for a 3.0 to 3.6 V supply over 0 to 70 C. It takes the charge of a silicon diode
(10 pF, 1 nA of leakage) and returns a semi-Gaussian pulse of 20 mV/fC that peaks 1 us after the
hit, with at most 650 electrons of equivalent noise charge. The chain is a folded-cascode CSA with a
PMOS input, a pole-zero network, a CR-(RC)^2 shaper on two Miller OTAs and an NMOS source follower.
The CSA's NMOS current sources stand on rppd source-degeneration resistors, which divide the
devices' own noise by (1+(gm+gmb)Rs)^2 and leave mainly the 4kT/Rs of each resistor. A tester can
inject a voltage step through a 0.1 pF capacitor on the input while TEST_EN is high.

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

The CSA core (csa_core) is drawn and every other block is a schematic with estimated wire loads.
Every bench of the channel simulates the extracted netlist of csa_core (capacitances only) together
with the schematics of the other blocks, and this combination is called "extracted core" below.
Only section 7 and the row model_peak come from the model.

## 2. Pins

The top cell is `gadrix` in ip/gadrix.spice, with its ports in the order of the table below.

| pin     | type          | level                                        | the user must provide                                           |
|---------|---------------|----------------------------------------------|-----------------------------------------------------------------|
| CSAIN   | analog input  | VDD - Vsg(M1), about 2.67 V at tt            | the detector, which sources its charge and leakage into the pin |
| OUT     | analog output | rest 1.6173 V at tt, falls by 20 mV/fC       | a 10 pF load, as in every bench                                 |
| TEST_EN | CMOS input    | 0 V or VDD                                   | 0 V in normal operation, VDD while the tester injects           |
| TEST_IN | analog input  | 0 V when idle, a 0.4 V step stands for 40 fC | 0 V unless a step is injected                                   |
| IBIAS   | current input | one NMOS Vgs, about 1.0 V                    | 10 uA sourced into the pin                                      |
| VDD     | supply        | 3.0 to 3.6 V                                 | the supply                                                      |
| VSS     | ground        | 0 V                                          | ground, which is also the NMOS body                             |

CSAIN and IBIAS levels are the design values given in the schematics (ip/csa_core.spice,
ip/bias.spice). The rest level of OUT is the operating point of the power-up record (section 5.4),
which also gives 1.3526 V at ss_cold and 1.8966 V at ff_hot. The benches drive TEST_EN and TEST_IN
through 50 ohm, with 5 ns edges where they switch (benches/pedestal.sp). TEST_EN drives
CMOS inverters inside csa_bias and must never be left floating. The IP holds no pads and no ESD
protection.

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

The mismatch rows use 10 fixed seeds at tt. The benches use a detector of 10 pF with 1 nA of
leakage, a hit made by a 10 ns current pulse with 1 ns edges, 10 uA of IBIAS from a current source
with 10 Mohm across it, and 10 pF on OUT. The CSA loop is also run with 0 and 30 pF of detector
capacitance. Four further crossings of supply, temperature and passives are recorded in section 5.3.

## 4. Characteristics

The table below gives every row of the specification and of the project. Each figure comes from
CI's run of `.ci/run` on a clean clone (`signoff run signoff/gadrix.toml`, ended 2026-12-23 14:21
UTC, verdict SIGNOFF PASS) as recorded in doc/results.md, on the extracted core. The row model_peak
compares the model with the model bench's own transistor run (section 7.3). "Worst" is taken
over the five corners, for csa_pm also over Cd = 0, 10 and 30 pF, and for the mismatch rows over the
10 seeds. The generated table's status column reads "met on the schematic", which is signoff's
wording. Its note on each run of a bench names the blocks that stayed schematic (bias, replica,
buffer, csa_bias and ota), and csa_core is not among them.

| row                 | quantity                                                    | limit           | worst                    | where           | least to greatest      | from                  |
|---------------------|-------------------------------------------------------------|-----------------|--------------------------|-----------------|------------------------|-----------------------|
| function_tt         | gain at 40 fC, tt                                           | 17 to 23 mV/fC  | 19.619                   | tt              | 19.619                 | extracted core, CI    |
| gain                | gain at 40 fC, Cd = 10 pF, untrimmed                        | 17 to 23 mV/fC  | 17.621                   | ss_hot          | 17.621 to 21.978       | extracted core, CI    |
| peaking             | peaking time                                                | 0.75 to 1.3 us  | 0.7974                   | ff_cold         | 0.7974 to 1.191        | extracted core, CI    |
| linearity           | 1 - largest residual over 0 to 50 fC                        | at least 99 %   | 99.434                   | ss_hot          | 99.434 to 99.583       | extracted core, CI    |
| undershoot          | 5 to 30 us after 50 fC, of the peak                         | at most 1 %     | 0                        | every corner    | 0                      | extracted core, CI    |
| enc                 | ENC at Cd = 10 pF with the shot noise                       | at most 650 e   | 360.99                   | ss_hot          | 302.07 to 360.99       | extracted core, CI    |
| pedestal            | TEST_EN toggle, input-referred, untrimmed                   | at most 0.5 fC  | 0.0099959                | ff_hot          | 0.0060808 to 0.0099959 | extracted core, CI    |
| power               | power at tt                                                 | at most 1.6 mW  | 1.4745                   | tt              | 1.4745                 | extracted core, CI    |
| csa_pm              | CSA phase margin, Cd 0 to 30 pF                             | at least 60 deg | 66.69                    | ss_cold, Cd = 0 | 66.69 to 101.04        | extracted core, CI    |
| shaper1_pm          | phase margin of ota #1's integrator                         | at least 60 deg | 75.452                   | ff_hot          | 75.452 to 83.893       | extracted core, CI    |
| shaper2_pm          | phase margin of ota #2's integrator                         | at least 60 deg | 72.777                   | ff_hot          | 72.777 to 82.112       | extracted core, CI    |
| model_peak          | model against transistors, peak at 40 fC                    | at most 3 %     | 0.67266                  | ff_hot          | 0.066765 to 0.67266    | model, CI             |
| gain_mismatch       | gain at 40 fC over mismatch                                 | 17 to 23 mV/fC  | 19.558                   | tt seed 7       | 19.558 to 19.668       | extracted core, CI    |
| undershoot_mismatch | undershoot over mismatch                                    | at most 1 %     | 0                        | every seed      | 0                      | extracted core, CI    |
| pedestal_mismatch   | pedestal over mismatch                                      | at most 0.5 fC  | 0.0075867                | tt seed 3       | 0.0074597 to 0.0075867 | extracted core, CI    |
| enc_stretch         | ENC at Cd = 10 pF (stretch)                                 | at most 450 e   | 360.99                   | ss_hot          | 302.07 to 360.99       | extracted core, CI    |
| csrc_noise          | degenerated sources, of the output noise power (stretch)    | at most 10 %    | 1.9319                   | tt              | 1.9319                 | extracted core, CI    |
| test_injection      | 0.4 V tester step against a 40 fC hit                       | 0.85 to 1.15    | 1.1023                   | ss_cold         | 0.90994 to 1.1023      | extracted core, CI    |
| test_isolation      | the same step with TEST_EN = 0                              | at most 2 %     | 0.0026796                | ss_cold         | 0.0026653 to 0.0026796 | extracted core, CI    |
| linearity_mismatch  | linearity over mismatch                                     | at least 99 %   | 99.489                   | tt seed 4       | 99.489 to 99.536       | extracted core, CI    |
| filter_noise        | six filters and their references, of the output noise power | at most 3 %     | 1.7214                   | tt              | 1.7214                 | extracted core, CI    |
| user_deck           | the deck of section 8 at 40 fC                              | 17 to 23 mV/fC  | 17.603                   | ss_hot          | 17.603 to 21.954       | extracted core, CI    |

The stretch rows are printed and gate nothing. The drawn core has its own configuration
(signoff/csa_core.toml), which passed in the same CI run with zero DRC errors, an LVS match of 38
devices and 11 ports, and its fold_noise row (the noise of the twelve degenerated M3 units over
sqrt(12*4kT/Rs), limit 0.85 to 1.2) at 1.0398 to 1.0515 over the five corners (worst at ss_cold).
The three planted faults (the switch drivers on the wrong phase, Rin2 drawn 289 squares long
instead of 389, and a shorted reference resistor in the layout) were each caught in that run.

At tt the ENC is 325.602 e, from 1058.7 uV rms at OUT and 20.29 mV/fC for a 1 fC hit
(runs/d8-caps.txt, `make d8-caps` of 2026-12-23 14:01 UTC, extracted core).

## 5. Measured windows

The review runs are make targets that record their output under runs/. Each record below names its
target and the time it was generated, and every figure is copied from it. The other review runs
(D3, D7, D8, F2 and the linearity by node) are summarized in the design review table.

### 5.1 Detector leakage

The leakage window is the largest leakage for which CSAIN - CSAOUT stays below 60 mV on a DC
continuation upward from 1 nA. The table below is from runs/leak-window.txt (`make leak-window`,
2026-12-23 13:20 UTC, extracted core).

| corner       | CSAIN - CSAOUT at 1 nA (mV)   | leakage window (nA)             |
|--------------|-------------------------------|---------------------------------|
| tt           | 17.98                         | 1.8834                          |
| ss_cold      | 17.937                        | 1.8142                          |
| ss_hot       | 17.942                        | 1.9998                          |
| ff_cold      | 18.206                        | 1.7873                          |
| ff_hot       | 18.029                        | 1.9848                          |
| tt, 10 seeds | 16.267 to 20.527 (sigma 1.26) | 1.7081 to 2.0356 (sigma 0.0975) |

The same record holds plain operating points from ngspice's own DC iteration above the window. At
2.5 nA the CSA was latched at every corner (CSAIN - CSAOUT of 1337.5 to 2276.8 mV), and at 2 nA it
was latched at ss_cold (996.58 mV) and ff_cold (2008.4 mV) while tt gave 78.559 mV.

The smallest window of the five corners is 1.7873 nA (ff_cold), and one of the 10 seeds at tt
(sample 7) gave 1.7081 nA. The detector's leakage must therefore stay below 1.7081 nA. The sweep of
runs/leak_sweep.txt (`make leak-sweep`, dated 2026-12-23 without a time) ran csa_core as a
schematic, at tt. It gives CSAIN - CSAOUT of 0.6799 mV at 50 pA, 17.98 mV at 1 nA, 34.04 mV at
1.5 nA and 78.52 mV at 2 nA. In the same run CSAOUT came back within 1 mV of its rest 85.7541 us
after a 50 fC hit and 502.19 us after a 500 fC hit.

### 5.2 Bias current

The channel was run with IBIAS 30% below and above its 10 uA at the five corners, and linearity at
ss_hot also at 11 and 12 uA. The table below is from runs/d12-ibias.txt (`make d12-ibias`,
2026-12-23 13:51 UTC, extracted core), with each range taken over the five corners.

| IBIAS | gain (mV/fC)     | peaking (us)      | undershoot, worst (%) | linearity, worst (%) |
|-------|------------------|-------------------|-----------------------|----------------------|
| 7 uA  | 17.293 to 21.635 | 0.82275 to 1.2272 | 0                     | 99.564 (ss_hot)      |
| 11 uA |                  |                   |                       | 99.392 (ss_hot only) |
| 12 uA |                  |                   |                       | 99.35 (ss_hot only)  |
| 13 uA | 17.861 to 22.219 | 0.78275 to 1.1709 | 0                     | 99.309 (ss_hot)      |

Every point of the record is met, and the target ended with status 0. IBIAS must stay within 7 to
13 uA, the range that was run. Only the measured points were simulated, and ENC, pedestal and the
loops were not run away from 10 uA.

### 5.3 Supply and temperature crossings

Each block's shortest bench was run once at four crossings of the specification's ranges, beyond the
five corners (runs/review.toml). The table below is from runs/crossings.txt (`make crossings`,
2026-12-23 13:18 UTC, extracted core). All 60 row verdicts of the record were met and it ended with
status 0.

| figure                            | ss_cold_3v6      | ff_hot_3v0      | ss_bcs_hot_3v0   | ff_wcs_cold_3v6  |
|-----------------------------------|------------------|-----------------|------------------|------------------|
| MOS, passives                     | ss, wcs          | ff, bcs         | ss, bcs          | ff, wcs          |
| VDD (V), temperature (C)          | 3.6, 0           | 3.0, 70         | 3.0, 70          | 3.6, 0           |
| gain (mV/fC)                      | 18.0138          | 21.4648         | 21.122           | 18.263           |
| peaking (us)                      | 1.15679          | 0.824659        | 0.829373         | 1.15167          |
| undershoot (%)                    | 0                | 0               | 0                | 0                |
| linearity (%)                     | 99.5678          | 99.4127         | 99.3684          | 99.5959          |
| ENC (e rms)                       | 319.364          | 346.065         | 350.192          | 315.914          |
| pedestal (fC)                     | 0.00601045       | 0.0101458       | 0.0102397        | 0.00593977       |
| test_injection                    | 1.10278          | 0.910849        | 0.911029         | 1.10294          |
| CSA phase margin, Cd = 0 (deg)    | 67.0402          | 68.8146         | 67.4097          | 68.2434          |
| ota #1, ota #2 phase margin (deg) | 84.1862, 82.1319 | 75.396, 73.0374 | 75.3047, 73.2815 | 84.5191, 82.1244 |

### 5.4 Power-up

VDD and IBIAS rise from 0 in 10 us, and the power-up time is the time until OUT stays within 1 mV
of the level of the deck's own DC operating point. The table below is from runs/power-up.txt
(`make power-up`, 2026-12-23 13:18 UTC, extracted core).

| corner  | OUT at the operating point (V) | power-up time (ms) |
|---------|--------------------------------|--------------------|
| tt      | 1.6173                         | 4.4807             |
| ss_cold | 1.3526                         | 6.4546             |
| ff_hot  | 1.8966                         | 2.767              |

### 5.5 The tester step

With TEST_EN high, a 0.4 V step on TEST_IN injects 40 fC through Cinj = 0.1 pF. The pedestal bench
compares the injected pulse with a 40 fC detector hit in the same run (row test_injection, from the
second review of the plan, case 1). In CI's run of 13:43 UTC the ratio was 0.90994 to 1.1023 over
the five corners. With TEST_EN low the same step gave at most 0.0026796% of the pulse that 0.1 pF
and the measured gain predict (row test_isolation). The crossings record shows that the ratio
follows the corner of the passives and not that of the devices, with 1.10278 and 1.10294 for wcs
passives and 0.910849 and 0.911029 for bcs. A gain calibrated with the tester step carries that
spread.

## 6. Plots

The first three plots come from the extracted core at tt. `make plots` runs the linearity and enc
benches at tt and draws them with tools/plots.py from the waveforms that the two runs leave under
build/signoff/.

![OUT after hits of 5 to 50 fC](pulse_charges.png)

Figure 1. OUT against the time from the charge, as an excursion from its 1.617 V baseline, for hits
of 5 to 50 fC in the linearity bench, with the peaks that benches/measure.py finds. Drawn by
`make plots` (tools/plots.py, extracted core, tt, run of 2026-12-23 13:41 UTC outside CI).

![Residuals of the linear fit](linearity_residuals.png)

Figure 2. The residuals of the least-squares line through the linearity bench's nine charges (0 to
50 fC), in percent of the output swing, against the specification's limit of 1%. The run gives
99.516% linearity and 19.533 mV/fC. Drawn by `make plots` (extracted core, tt, run of 2026-12-23
13:41 UTC outside CI).

![Output noise power by block](noise_by_block.png)

Figure 3. The output noise power by block, from the enc bench's integrated noise of each source (1
Hz to 100 MHz). The CSA core takes 44.92%, the two shaper networks 33.41%, ota #1 7.09% and the
detector's shot noise 6.80%, and the blocks add up to ngspice's total of 1057 uV rms. Drawn by
`make plots` (tools/plots.py, extracted core, tt, run of 2026-12-23 13:41 UTC outside CI).

![The drawn CSA core](csa_core_layout.png)

Figure 4. The drawn core csa_core, committed with the layout on 2026-12-23. Drawn by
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

The noise is split into the CSA's input noise and the shaper's. The CSA's density referred to the
detector current is simulated at Cd = 0, 10 and 30 pF and solved at each frequency for
i_n^2 = i_p^2 + (w (Cd + C_x))^2 e_n^2. The series noise is fitted as e_n^2 = e_w^2 + A_f/f over
1 kHz to 3 MHz, and i_p^2 (Rf and the leakage's shot noise) is read over 1 to 100 kHz. The shaper's
and the follower's noise is simulated referred to a source on CSAOUT. Both pass through the model's
transfer functions to OUT, and ENC is the rms output noise over the peak of a 1 fC hit, integrated
as in the enc bench.

### 7.2 Parameters

The table below gives the parameters at the five corners, from runs/model-linearity.txt
(`make model-linearity`, 2026-12-23 13:18 UTC, extracted core).

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Cf (pF) | 0.4994 | 0.5490 | 0.5490 | 0.4498 | 0.4497 |
| tau_f = Cf/g_f (us) | 12.323 | 13.919 | 12.942 | 11.703 | 10.707 |
| gm of the CSA (mS) | 3.418 | 3.561 | 3.032 | 3.723 | 3.162 |
| K at 10 pF (%) | 6.39 | 5.12 | 5.91 | 7.26 | 8.40 |
| Cp (pF) | 3.839 | 4.224 | 4.224 | 3.454 | 3.454 |
| Rin1 (kohm) | 113.1 | 123.7 | 125.3 | 101.5 | 102.8 |
| Cp (Rp + Rin1) against tau_f (%) | -0.44 | -0.15 | +0.22 | -1.07 | -0.73 |
| Cp Rin1 (us) | 0.4341 | 0.5223 | 0.5291 | 0.3505 | 0.3551 |
| Rsh1 Csh1 (us) | 0.4286 | 0.5161 | 0.5226 | 0.3458 | 0.3502 |
| Rsh2 Csh2 (us) | 0.4287 | 0.5162 | 0.5227 | 0.3459 | 0.3503 |
| G1 = Rsh1/Rin1 | 5.900 | 5.910 | 5.907 | 5.892 | 5.888 |
| G2 = Rsh2/Rin2 | 7.552 | 7.552 | 7.552 | 7.551 | 7.551 |
| ota #1 GBW in its load (MHz) | 25.40 | 23.49 | 20.48 | 30.76 | 26.62 |
| ota #2 GBW in its load (MHz) | 26.67 | 24.51 | 21.50 | 32.39 | 28.26 |
| follower gain | 0.8396 | 0.8309 | 0.8274 | 0.8498 | 0.8471 |
| series white e_w (nV/rtHz) | 1.945 | 1.845 | 2.250 | 1.737 | 2.113 |
| flicker corner A_f/e_w^2 (kHz) | 139.9 | 129.4 | 121.4 | 168.7 | 168.8 |
| parallel i_p (fA/rtHz) | 36.06 | 34.86 | 37.71 | 34.95 | 37.83 |
| input's own capacitance C_x (pF) | 1.836 | 1.883 | 1.855 | 1.818 | 1.788 |

### 7.3 Against the transistors

The model's row model_peak compares its amplitude at 40 fC with the bench's own transistor run of
the whole channel at the same corner. The table below is from the same record. In CI's run the row
read 0.07 to 0.67%, worst at ff_hot (CI's runs of 2026-12-23 13:43 and 14:21 UTC).

| corner | model (mV/fC) | transistors (mV/fC) | error (%) | model peaking (us) | transistors' peaking (us) |
|---|---|---|---|---|---|
| tt | 19.555 | 19.619 | 0.33 | 0.962 | 0.980 |
| ss_cold | 17.722 | 17.736 | 0.08 | 1.142 | 1.160 |
| ss_hot | 17.609 | 17.621 | 0.07 | 1.171 | 1.191 |
| ff_cold | 21.837 | 21.978 | 0.64 | 0.781 | 0.797 |
| ff_hot | 21.665 | 21.812 | 0.67 | 0.803 | 0.822 |

Design review D4 is run by `make d4-model` (runs/d4-model.txt, 2026-12-23 13:29 UTC, extracted core, tt).
The table below gives the pulse bench and the model at three detector capacitances, and the share
of CSAOUT/Iin that the shaper's load takes at 1/(2 pi Rsh1 Csh1), on the transistors (with and
without the shaper attached) and in the model.

| Cd (pF) | pulse bench (mV/fC) | model (mV/fC) | model's transistor run (mV/fC) | peaking, bench and model (us) | K (%) | loss in band, transistors (%) | loss in band, model (%) |
|---|---|---|---|---|---|---|---|
| 0 | 19.995 | 19.931 | 19.995 | 0.960, 0.942 | 1.2 | 0.68 | 0.66 |
| 10 | 19.619 | 19.555 | 19.619 | 0.980, 0.962 | 6.4 | 3.44 | 3.42 |
| 30 | 18.887 | 18.823 | 18.887 | 1.017, 0.999 | 16.7 | 8.79 | 8.77 |

### 7.4 Linearity over the full record

The model's linearity over 0 to 50 fC in 1 fC steps, 51 charges, is given below for the five
corners (runs/model-linearity.txt). It is the record of the specification's linearity, and its
worst is 99.35% at ss_hot.

| corner | linearity, 51 charges (%) | slope (mV/fC) |
|---|---|---|
| tt | 99.42 | 19.421 |
| ss_cold | 99.38 | 17.593 |
| ss_hot | 99.35 | 17.473 |
| ff_cold | 99.49 | 21.704 |
| ff_hot | 99.45 | 21.523 |

With the first Cf of 0.25 pF this record read 98.91% at ss_hot, although the linearity bench's nine
charges read 99.25% on the transistors. The gain falls with the charge because Rf and its Rp copies
saturate near Isat, and Rp's share of the CR's charge is about tau/tau_f. Cf was therefore doubled
to 0.5 pF, with G1 doubled, which doubles tau_f and halves the CSAOUT swing (the failure log,
section 7, item 4). The model's estimates of a further change are recorded by `make model-whatif`
(runs/model-whatif.txt, 2026-12-23 13:21 UTC) and given below.

| change, in the model's equations only | tt (%) | ss_hot (%) |
|---|---|---|
| as drawn (Cf = 0.5 pF) | 99.422 | 99.353 |
| Cf 1.5 times, G1 1.5 times, Cp and Rin1 for the same tau and tau_f | 99.558 | 99.511 |
| Cf 2 times, G1 2 times, the same | 99.614 | 99.565 |
| Rf's and Rp's headroom 1.5 times, Cp and Rin1 again | 99.257 | 99.161 |
| the follower's gain held at its slope at rest | 99.683 | 99.652 |

### 7.5 ENC against Cd

ENC = a + b Cd is fitted to the model's ENC at Cd = 0 to 30 pF in 5 pF steps. Because the series
term adds in quadrature with the rest, the line departs from the model by up to the residual given
below, and the model's own curve should be used where that matters. The table below gives a, b and
the model's ENC at 10 pF for the five corners (runs/model-linearity.txt).

| corner | a (e) | b (e/pF) | largest residual of the line (e) | model ENC at 10 pF (e) | CSA's share of the noise power (%) |
|---|---|---|---|---|---|
| tt | 253.6 | 8.91 | 23.1 | 327.8 | 54.5 |
| ss_cold | 261.3 | 7.33 | 20.1 | 321.6 | 53.9 |
| ss_hot | 287.8 | 9.14 | 24.3 | 363.5 | 54.4 |
| ff_cold | 226.8 | 9.18 | 22.9 | 303.8 | 55.0 |
| ff_hot | 250.1 | 11.49 | 27.5 | 347.2 | 56.3 |

`make enc-cd` (runs/enc-cd.txt, 2026-12-23 13:33 UTC, extracted core, tt) compares the model with the
enc bench: 276.80 e from the model against 276.80 e at 0 pF (0.00%), and 537.94 e against 531.80 e at 30 pF (+1.15%). Figure 5 shows both.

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

## 9. What is not checked

The following is not simulated, or not met, as stated.

- Periodic noise. ngspice has no PSS or PNOISE analysis, and the channel has no clock that would
  need one. ENC is integrated from `.noise` at the operating point, and the transients are
  noiseless.
- Logic. The only digital signal is TEST_EN, which drives transistor-level switch drivers in
  csa_bias. There is no synthesized logic, so there is no logic bench, reset test or layout flow.
- Start-up. The bias current comes from the IBIAS pin, so no self-biased block needs a start-up
  circuit. The power-up time is recorded in section 5.4.
- Linearity over the full record. Since Cf was doubled to 0.5 pF the model's record in 1 fC steps
  meets the specification's 99%, with 99.35% at ss_hot, the worst of the five corners (section
  7.4). The transistor bench runs nine charges only, and the record in 1 fC steps was not run on
  the transistors.
- ENC against Cd. The enc bench ran at 0 and 30 pF at tt only (`make enc-cd`), and at 10 pF at every
  corner in CI. Elsewhere ENC against Cd comes from the model.
- Leakage. The design review's test of CSAIN - CSAOUT below 60 mV up to 3 nA is not met. The window
  of section 5.1 is stated instead.
- Linearity margin. On CI's nine charges, linearity reads 99.434% at worst, at ss_hot (design
  review R3). With IBIAS at 13 uA it reads 99.309% at ss_hot. The IBIAS window of section 5.2 is
  therefore the range that was run, not a measured limit.
- Phase margin. The CSA's phase margin is the thinnest of the three loops, 66.69 deg at worst
  (ss_cold, Cd = 0) in CI's run of 13:43 UTC, against the 60 deg limit. CI's run of 13:10 UTC, with
  Cf = 0.25 pF, read 74.352 deg there. A larger Cf raises the loop's feedback factor at Cd = 0
  (gadrix design failures, section 5, item 8).
- Layout. Only csa_core is drawn, and its extraction holds capacitances only. The other blocks are
  schematics with estimated wire loads and have no DRC, LVS or extraction.
- Schematic runs. The leakage sweep and recoveries of section 5.1 and the pole-zero currents of
  design review D3 ran csa_core as a schematic.
- Mismatch. Only 10 seeds at tt were run, for gain, undershoot, pedestal and linearity in CI and for
  the leakage window and VREF1's level in the review runs. ENC and the phase margins were not.
- Crossings. Power is judged at tt only, and neither power nor the user's deck was run at the
  crossings of section 5.3.
- Hit rate. Each charge is a separate run, and hits closer than the recovery times of section 5.1
  were not simulated.
- Supply rejection and substrate coupling. No bench disturbs VDD or VSS while the channel runs.
