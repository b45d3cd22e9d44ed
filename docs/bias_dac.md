# bias_dac and comparator: block datasheet (schematic)

`bias_dac` and `comparator` are never drawn: every figure below is from their **schematic**
(cells/bias_dac.spice, cells/comparator.spice, kit models, estimated wire loads in the cells).
Where a bench includes the RF core (dac_curve, dac_settle, trim: the `ladder` and `lna` as the
vb1/vb2 load), the drawn `stage1`, `stage2` and `esd_half` run **extracted** from build/gds, as
the models configuration (signoff/okadualband.toml) gives them. Supplies come through the stated
pin model (0.5 nH + 0.5 ohm, benches/include/supply_pin.inc, DR-14).

The runs behind the tables (2026-12-22, UTC start time, one run folder each under
build/runs/bias_helper/, not committed):
`signoff sim signoff/okadualband.toml BENCH --corner C --out build/runs/bias_helper/BENCH_C`
(cmp_vds with `--schematic`, as its deck asks). No mismatch runs were made for this sheet; the
mismatch figures are the recorded runs in docs/records/, named with their dates.

| bench | corners (UTC start) |
|---|---|
| dac_curve | tt (18:31) |
| dac_settle | tt (18:31), slow_hot (18:53), slow_cold (19:08) |
| cmp_memory | tt (18:35), fast_hot (19:05) |
| cmp_offset | tt (18:36), fast_hot (19:08) |
| bias_powerup | tt (18:43), fast_hot (19:09) |
| trim | tt (18:43), slow_hot (18:51), slow_cold (18:54), fast_hot (18:56), fast_cold (18:59) |
| cmp_vds | tt, slow_hot, slow_cold, fast_hot, fast_cold (18:51-18:52) |

## bias_dac (D5 D4 D3 D2 D1 D0 DONE VREP IREF VB1 VB2 VCCB VDDL GND)

```
 VCCB ─ XMS hv pmos (on while VDDL is up) ─ R0 56k ─ VBN ─┬─ lv diode 2 x (12u/6u)        1 pF MIM on VBN
                                                          └─ 63 unit + half-unit lv sources (12u/6u each)
 each bit: lv switch (D)  ─ X  ─ hv cascode 300u/0.45u (gate VDDL) ─ PD: hv pmos diode ═ hv pmos mirror ─ BL
           lv switch (D̄) ─ XD ─ hv dump diode 300u/0.45u to VDDL
 BL ─ master npn13G2 Nx=1 (collector on BL, 4 x RB_U = 32k base feed, RE_U 267 ohm) ; 2.5 pF MIM
 BL ─ 2 x TAP_U (40 ohm)   ─ VB1 (stage one, 8 emitters) ; 2.5 pF MIM
 BL ─ 3 x TAP_U (26.7 ohm) ─ VB2 (stage two, 12 emitters) ; 2.5 pF MIM
 BL ─ 1 x TAP_U (80 ohm)   ─ BLR ─ 4 x (32k feed, npn13G2 Nx=1, RE_U 267 ohm) ─ VREP (replica)
 VDDL ─ Rrep (15 x 1.3k in parallel, 86.7 ohm) ─ VREP ;  VDDL ─ Rref (2 x 1.3k in series, 2.6k) ─ IREF
 VCCB: 0.6 pF RF unit + 2 x 2.4 pF behind 11.8 ohm ;  VDDL: 6 x 2.4 pF behind 6.6 ohm (DR-14)
```

I_unit = I_R0 / 2; I_DAC = (code + DONE/2) x I_unit into the bias line; the master (one emitter)
runs at J0 and the replica's four emitters at the same density (every tap drops R x emitters =
320 ohm, every emitter has one RE_U and a 4 x RB_U feed, DR-13), so I_rep ~ 4 x I_master. Balance
at I_rep x Rrep = IREF x Rref: 3 mA at IREF = 100 uA (Rref/Rrep = 30 from the unit count).

| figure | value | bench, corner, run (UTC) |
|---|---|---|
| unit current (I_DAC(63) / 63) | 17.56 uA | dac_curve, tt, 18:31 |
| full-scale DAC current, code 63 | 1.106 mA | dac_curve, tt, 18:31 |
| DNL, largest step (no mismatch) | 0.048 LSB | dac_curve, tt, 18:31 |
| DONE half unit | 0.488 LSB (DAC), 0.499 LSB (replica) | dac_curve / dac_settle, tt, 18:31 |
| replica current at code 42 (DONE low) | 2.857 mA (I_rep / (4 x I_DAC) = 0.961) | dac_curve, tt, 18:31 |
| replica LSB (code 42 -> 43) | 65.4 uA = 2.18 % of 3 mA | dac_settle, tt, 18:31 |
| replica settling to 1/4 LSB, per code change 42->32, ->48, ->40, ->44, ->42, ->43, ->42+DONE | 51.4, 62.7, 45.2, 26.4, 9.9, 5.7, 3.1 ns; worst 62.7 ns (architecture: 45 ns, **missed**) | dac_settle, tt, 18:31 |
| the same at slow_hot | 57.1, 70.7, 50.9, 30.2, 13.6, 7.9, 4.0 ns; worst 70.7 ns (**missed**); LSB 55.0 uA, DONE 0.498 LSB (the bench's fixed codes sit below slow_hot's calibrated 57: I_rep 2.46 mA at code 42, as the deck scales it with tt's Rrep of 86.76 ohm) | dac_settle, slow_hot, 18:53 |
| the same at slow_cold | 62.2, 76.4, 55.3, 32.6, 11.8, 6.6, 3.4 ns; worst 76.4 ns (**missed**); LSB 58.4 uA, DONE 0.502 LSB (same scaling) | dac_settle, slow_cold, 19:08 |
| calibrated code (SAR search on the transistors) | 44 (tt), 57 (slow_hot), 54 (slow_cold), 36 (fast_hot), 34 (fast_cold) | trim, five corners, 18:43-18:59 |
| replica current at the found code, DONE high | 3.024 mA (+0.81 %) tt; -0.21 / +0.70 / +0.61 / -0.81 % (slow_hot / slow_cold / fast_hot / fast_cold) | trim, five corners |
| core current (VCCA) at the found code | 15.61 mA (tt); 15.32 / 15.51 / 15.69 / 15.51 mA (slow_hot / slow_cold / fast_hot / fast_cold) | trim, five corners |
| bias line V(BL) | 1.102 V (tt); 1.146 / 1.184 / 1.013 / 1.098 V | trim, five corners |
| power, VCCB (R0 path and the hv mirror) | 4.03 mW at tt (budget 4 mW at typical: **missed** by 0.03 mW); 3.98 / 3.81 / 4.20 / 4.08 mW | trim, five corners |
| power, VDDL domain (replica, DAC switches, comparator, the bench's stdcell buffers) | 4.60 mW at tt (budget 3.5 mW at typical: **missed**); 3.95 / 4.01 / 5.31 / 5.29 mW. The replica alone draws I_rep x VDDL = 3.63 mW at tt (computed from irep_ma; its 2.5 mW share: missed) | trim, five corners |
| lv node above VDDL, VCCB first (code 63, DONE) / VDDL first (code 0) | 0.55 mV / 3.46 mV at tt, 3.26 mV / 5.48 mV at fast_hot (limit 0.1 V: met) | bias_powerup, tt 18:43, fast_hot 19:09 |
| npn13G2 V_CE, master and replica, through power-up | 0.94 V (VCCB first) / 1.20 V (VDDL first) at tt, 0.88 / 1.26 V at fast_hot (limit 1.4 V: met) | bias_powerup, tt 18:43, fast_hot 19:09 |
| replica V_CE beside the core CE devices' (stage one / stage two) | tt 0.734 vs 0.855 / 0.827 V (0.12 V apart); slow_hot 0.637 vs 0.694 / 0.588 V (0.06 V); slow_cold 0.635 vs 0.764 / 0.737 V (0.13 V); fast_hot 0.834 vs 0.958 / 0.937 V (0.12 V); fast_cold 0.841 vs 0.973 / 0.967 V (0.13 V). Rule 0.1 V: **missed** at four corners, met at slow_hot | trim, five corners |
| replica-to-core ratio I_core / I_rep, 16 fixed seeds | 3 sigma 4.08 % (tt), 4.25 % (slow_hot), 3.67 % (fast_cold); worst 3.12 / 3.29 / 2.72 % (budget 1.9 % at 3 sigma: **missed**) | record docs/records/dr1_ratio_corners.txt, 2026-12-22 06:36 UTC (not re-run) |
| calibrated core current across one LSB of IREF (98..102 uA, the logic's loop) | tt: codes 43..45, signed error -1.18..+0.52 % (-0.56..+0.25 LSB), I_core LSB 0.328 mA; fast_cold: codes 34..35, -0.74..+1.80 % (-0.28..+0.66 LSB), LSB 0.418 mA; lock 0.65..0.71 us (tt), 0.71..0.76 us (fast_cold) | records iref_lsb_tt.txt (06:47 UTC) and iref_lsb_fast_cold.txt (07:09 UTC), 2026-12-22 (not re-run) |

The calibrated code spans 34..57 over the corners against the architecture's 34..47: six codes
spare at slow_hot (the >= 4 spare holds), the top of the planned range does not.

![transfer](plots/bias_dac_transfer.png)
![settling](plots/bias_dac_settling.png)

Both plots: schematic bias_dac with the extracted stages as load, tt, from dac_curve and
dac_settle runs made by `make plot-bias` (docs/plots/README.md names the runs; the figures in
the tables above come from the runs named beside them).

## comparator (INP INN CLK OUT VDDL GND)

```
 INP, INN ─ stage one 360u/1.4u pair, 2.64k loads ─ stage two 70u/1u, 4.25k ─ stage three 30u/1u, 5.85k
   ─ StrongARM latch (evaluates while CLK is low) ─ skewed inverters on both outputs ─ NOR SR hold ─ OUT
 tails x14 / x8 / x5 of a 4u/2u diode fed by 75 kohm from VDDL (~10.9 uA at tt)
```

Three resistively loaded NMOS preamplifier stages, each held near 0.2 V of load drop so every pair
stays saturated at the input common mode VDDL - IREF x Rref (DR-12), a StrongARM latch that decides
on the falling CLK edge, identical inverters on both latch outputs and a NOR SR hold to the next
falling edge. OUT = 1 when V(INP) > V(INN).

| figure | value | bench, corner, run (UTC) |
|---|---|---|
| decisions after a +-60 mV trial, the next trial -+1 mV settling with 10 ns (through Rref, Rrep) | 1 0 0 1 1 0 0 1, all 8 right, mem_ok = 1 | cmp_memory, tt, 18:35 |
| latch input (stage three's output) at the small trials | -6.77 / +4.81 mV for -0.40 / +0.36 mV at the pins (right sign) | cmp_memory, tt, 18:35 |
| the same at fast_hot | 1 0 0 1 1 0 0 1, mem_ok = 1; latch input -4.77 / +4.11 mV for -0.36 / +0.34 mV at the pins | cmp_memory, fast_hot, 19:05 |
| decisions at +0.5 / -0.5 / +0.5 / -0.5 mV | 1 0 1 0 (tt and fast_hot) | cmp_offset, tt 18:36, fast_hot 19:08 |
| offset, no mismatch | +0.05 mV at tt and at fast_hot (the staircase's resolution, 0.1 mV) | cmp_offset, tt 18:36, fast_hot 19:08 |
| supply current (with the bench's clock and output stdcell buffers) | 332 uA at tt (0.40 mW at 1.2 V), 411 uA at fast_hot | cmp_offset, tt 18:36, fast_hot 19:08 |
| offset, 16 fixed seeds | tt: sigma 0.236 mV, 3 sigma 0.71 mV, -0.45..+0.35 mV; fast_hot: sigma 0.260 mV, 3 sigma 0.78 mV, -0.55..+0.35 mV; all 32 runs completed (budget 1.2 mV at 3 sigma: met) | record docs/records/cmp_offset.txt, 2026-12-22 05:30 UTC (not re-run; it predates the comparator's inner wire-load estimates of 06:04 UTC, commit 0bbccb5) |
| input common mode at balance | 0.938 V (tt), 0.850 (slow_hot), 0.855 (slow_cold), 1.021 (fast_hot), 1.025 V (fast_cold) | cmp_vds, five corners, 18:51-18:52 |
| stage one's V_DS / V_DS,sat at balance | 0.307 / 0.116 V (tt), 0.340 / 0.134 (slow_hot), 0.425 / 0.089 (slow_cold), 0.203 / 0.139 (fast_hot), 0.274 / 0.094 V (fast_cold) | cmp_vds, five corners |
| least V_DS - V_DS,sat of any preamp device, settled / over a whole clock period | 0.192 / 0.102 V (tt), 0.193 / 0.111 (slow_hot), 0.288 / 0.179 (slow_cold), 0.063 / 0.038 (fast_hot), 0.180 / 0.092 V (fast_cold): every device saturated at every corner | cmp_vds, five corners |

Not run for this sheet: cmp_memory at slow_hot, slow_cold and fast_cold, cmp_offset at the corners other than those named, the calibration loop
(cal, chain) and any `--samples` run.

The kit's rppd model prints "V(i,c) voltage is greater than specified by vmax" in the trim and
dac_settle logs for R0 (2.1 V across one 217 um body) and, in the trim search, for the
comparator's stage-two and stage-three loads; the runs complete and these are warnings only.

## Sizes

- bias_dac: R0 56 kohm rppd 1u x 217u behind the VDDL-present switch (hv pmos 4u/0.5u, rhigh
  580 kohm pull-up, hv nmos 1u/1u with its gate on VDDL); 63 lv unit nmos 12u/6u (ng 3) in
  weak inversion, plus 2 in the reference diode and 2 in series for the half unit; lv switches
  0.55u x 2^k / 0.13u (half unit 0.3u), lv inverters 0.84u/0.55u; hv cascode and dump diode
  300u/0.45u (ng 15); hv pmos mirror 2 x 200u/1u (ng 9); master and replica npn13G2 Nx=1, each
  emitter with RE_U (267 ohm rppd 1u x 0.765u) and a base feed of 4 x RB_U in series (8 kohm rppd
  0.5u x 15.48u each, 32 kohm); taps from TAP_U (80 ohm rppd 4u x 0.964u): 2 in parallel to VB1
  (40 ohm), 3 to VB2 (26.7 ohm), 1 to the replica (80 ohm); MIM 3 x 2.5 pF (40.8 um square: bias
  line, VB1, VB2) and 1 pF on VBN (25.8 um); Rrep and Rref from seventeen 1.3 kohm rppd units 2u x
  9.789u (15 in parallel, 2 in series, common centroid with dummies); decoupling 8 x 2.4 pF
  cap_rfcmim (40 um square) in two damped banks (2 on VCCB, 6 on VDDL) and one 0.6 pF unit (20 um) as drawn above.
- comparator: bias 75 kohm rppd 1u x 288u into a 4u/2u lv diode; tails 56u/2u (ng 14), 32u/2u
  (ng 8), 20u/2u (ng 5); stage one 360u/1.4u (ng 20) with 2.64 kohm loads (6u x 60.5u); stage two
  70u/1u (ng 10), 4.25 kohm (3u x 49u); stage three 30u/1u (ng 3), 5.85 kohm (2u x 45u); clock
  inverter 1.68u/1.1u; StrongARM input 8u/1u, cross-coupled nmos and pmos 4u/0.5u, tail 1u/1u,
  resets 4u/0.13u; latch buffers pmos 0.42u / nmos 1.1u; NOR gates pmos 1.68u, nmos 0.55u; output
  and dummy inverters 0.84u/0.55u.

## Budgets (architecture.md) at a glance

| budget | value | state |
|---|---|---|
| VCCB bias path <= 4 mW at typical | 4.03 mW (trim, tt) | missed by 0.03 mW |
| VDDL domain <= 3.5 mW at typical | 4.60 mW (trim, tt) | missed |
| comparator offset 3 sigma <= 1.2 mV | 0.71 mV tt, 0.78 mV fast_hot (record of 05:30 UTC) | met |
| replica-to-core 1.9 % at 3 sigma | 4.08 % tt, 4.25 % slow_hot, 3.67 % fast_cold (record of 06:36 UTC) | missed |
| replica V_CE within 0.1 V of the core CE's | 0.12-0.13 V apart at tt, slow_cold, fast_hot, fast_cold; 0.06 V at slow_hot (trim) | missed |
| replica settles to 1/4 LSB within 45 ns | 62.7 ns worst at tt, 70.7 ns at slow_hot, 76.4 ns at slow_cold (dac_settle) | missed |
| no lv terminal above VDDL + 0.1 V, no V_CE above 1.4 V at power-up | 5.5 mV, 1.26 V (bias_powerup, tt and fast_hot) | met at tt and fast_hot (other corners not run) |
