# Design notes

## Bias DAC and comparator

Design failures met while cutting `bias_dac` and `comparator`, each with its cause and fix.
Runs named here are scratch decks at the stated corner unless a bench is named.

1. **hv unit current sources starved of headroom (bias_dac, tt DC scan).** Cause: sg13_hv_nmos
   units (W/L 8u/2u, V_GS 0.85 V) behind a 60u/0.5u hv cascode whose gate is VDDL left the
   units' drains at 0.24 V at code 40 (cascode V_GS 0.94 V with body effect), below their
   saturation voltage. Fix: lv units (3u/6u, V_GS ~0.55 V, saturated from ~0.15 V) and a
   300u/0.45u cascode: X = 0.40 V at code 40, tt.
2. **Reference-branch hv cascode limited the reference current (bias_dac, tt).** Cause: an hv
   nmos with its gate at VDDL in series with R0, meant to keep VBN at 0 with VDDL down, had only
   0.6 V of V_GS against an hv threshold of ~0.7 V: 5 uA instead of 25 uA. Fix: R0 straight into
   the lv diode, and a VDDL-absent clamp (hv pull-up XMW, hv XMZ on VDDL, hv XMK on VBN) that
   shorts VBN only while VDDL is down.
3. **Comparator kick-back flipped decisions (comparator, tt, +-0.5 mV inputs).** Cause: the
   latch input pair's gate charge swung the 20 kohm preamp outputs by ~0.2 V and reversed a
   10 mV difference. Fix: 100 fF MIM on each latch input, latch pair 2u/0.5u.
4. **SR hold made a state-dependent offset (comparator, tt).** Cause: NAND SR gates loaded the
   two latch outputs differently depending on the held state (gate capacitance in or out of
   inversion), so the latch always repeated its last decision for 12 mV inputs. Fix: identical
   inverters on both latch outputs, NOR SR behind them; decisions then follow +-0.5 mV.
5. **3u/6u units fell out of saturation at slow_hot (bias_dac, slow_hot DC scan).** Cause: in
   moderate inversion their V_DS,sat (~0.3 V at ss, 85 C) was above the 0.28 V the cascode and
   switch leave, so a unit carried 10 % less than the reference diode beside it: the calibrated
   code spread 32..59 over the corners (LSB 3.1 % at fast_cold, 4 codes spare at slow_hot).
   Fix: 12u/6u units in weak inversion (V_GS ~0.36 V, within 2 % of the diode from V_DS 0.3 V)
   and a dump diode the size of the cascode, so a unit's drain moves little when it steers:
   33..55 (bench trim with the lna).
6. **Replica settling 44.5 ns at slow_hot (bench dac_settle).** Cause: 3 x 4 pF MIM on the bias
   line against ~0.5 kohm of master impedance and the stages' own base-node time constants.
   Fix: 3 x 2.5 pF (still 2.6 ohm at 24 GHz): 26 ns at tt, 33 ns at slow_hot, 32 ns at
   slow_cold, 21 ns at fast_cold; with the re-cut lna (rf e476b24) 30 / 36.5 / 36.6 / 24 ns.
   Since the J0 re-cut and the extracted stages (dac_settle, 2026-12-22 18:31-19:17 UTC): 62.7 /
   70.7 / 76.4 ns at tt / slow_hot / slow_cold against the 45 ns budget (open, listed).
7. **VBN 0.21 V above VDDL on a VCCB-first ramp (bench bias_powerup, tt).** Cause: the
   VDDL-absent clamp (hv nmos on VBN, its gate pulled up by a gate-grounded hv pmos) could not
   turn on until VCCB passed ~1.4 V, while R0 already fed the lv diode. Fix: R0 is fed through
   an hv pmos whose gate an rhigh pull-up holds at VCCB until XMZ (gate VDDL) pulls it low: with
   VDDL down no current reaches VBN at any point of the ramp: 0.5 mV over VDDL at tt, 3 mV at
   fast_hot, 0.5 mV at slow_cold; V_CE of master and replica <= 1.26 V in both supply orders.

8. **The comparator decided on the previous trial's overdrive (cal at tt over 16 seeds:
   samples 2 and 12 at code 39, err 6.26 / 5.92 %; logic item 6 at fast_cold).** Cause: the
   preamplifier was slow, not only saturated: stage one's 20 kohm loads against stage two's
   20u/4u gates (~1.5 pF) made a ~30 ns pole (stage one still 40 mV off its linear value 50 ns
   after the step, tt) and stage two's 30 kohm another ~5 ns. Fifty ns after a +-60 mV trial the
   stage-two output still carried 100-200 mV of the old sign. Shown by the new bench `cmp_memory` (+-60 mV for one clock,
   then -+1 mV settling with 10 ns from the rising edge, through Rref and Rrep): with the old
   comparator all four small trials decided wrong at tt, slow_cold and fast_cold (mem_ok 0,
   stage-two output +109 / +120 / +196 mV for a -0.47 / -0.27 / -0.52 mV input).
   Fix: every preamp pole ~3 ns or faster: input pair 300u/1u (same 300 um^2 for the offset,
   W/L 300, ~75 uA a side at tt in weak inversion, gm ~2 mS), 5.5 kohm loads (gain ~9), stage
   two 30u/1u at ~50 uA a side with 7.5 kohm loads, tails 24u/2u and 16u/2u.
   Attempt 1 (this cut), figures: `cmp_memory` mem_ok = 1 at tt, slow_cold and fast_cold
   (stage-two output -6.9 / -5.5 / -7.3 mV for a -0.42 / -0.33 / -0.41 mV input, the right
   sign); `cal --samples 16 -j 3` at tt: err_pct 0.30..4.04 % (samples 2 and 12 now code 40,
   4.04 % and code 41, 1.56 %), lock 0.57..0.68 us, all 16 locked: cal_error_mismatch met;
   `cal` at fast_cold: 1.42 %, code 33, lock 0.739 us (and its 16 seeds 0.36..4.76 %, all
   locked); `make iref-sweep` (docs/records/iref_lsb_fast_cold.txt): 98 and 98.5 uA now end at
   code 32 (-2.20 / -2.70 %, locked) instead of 31 (-5.2 / -5.7 %, never locked); all nine
   points locked, codes 32 32 33 33 33 33 33 33 34, signed errors -0.16..-1.07 LSB (a 0.9 LSB
   sawtooth about the loop's systematic -0.6 LSB at fast_cold, which is not the comparator's). Offset over
   16 seeds sigma 0.372 mV, 3 sigma 1.12 mV (budget 1.2; was 0.345 / 1.04 mV); supply 262 uA
   at tt (was 86 uA): VDDL domain 3.20 mW in trim at tt (was 2.99; budget 3.5 at typical),
   3.15 mW in cal at tt, 3.64 mW in cal at fast_cold; trim at tt still finds code 42. Outcome: fixed.
   Attempt 2 (not kept): scratch DC reads of attempt 1 showed stage one's pair at V_DS 0.12 V
   (tt), 0.06 V (fast_cold) and 0.04 V (fast_hot): the tails carry ~75 uA a side at tt, not 60,
   and at fast_hot the load drop (0.44 V) leaves the pair in triode, preamp gain ~2 there
   (cmp_memory at fast_hot still mem_ok = 1, stage-two output -1.3 / +1.9 mV). Tried: tail
   16u/2u (50 uA a side) and 4.4 kohm loads: V_DS >= 0.19 V at all five corners, cmp_memory
   mem_ok = 1 at tt, fast_cold, slow_cold, fast_hot, slow_hot (stage-two output 4.4..9.9 mV at
   the small trials), 224 uA at tt; but stage one's gain fell to ~6.5 and cmp_offset
   --samples 16 at tt gave sigma 0.455 mV, 3 sigma 1.36 mV over 14 seeds (budget 1.2), and 2 of
   16 runs stopped on "timestep too small" at a latch edge. Outcome: offset budget missed.
   Attempt 3 (not kept): attempt 2 with a latch input pair 4u/1u and stage two 40u/1u, to cut
   their offset share: cmp_offset --samples 16 at tt sigma 0.444 mV, 3 sigma 1.33 mV over 15
   seeds, 1 of 16 runs stopped on "timestep too small"; seed 5 reads 1.05 mV in both (0.85 mV
   with attempt 1). Outcome: offset budget missed; the cell stays at attempt 1.
   The offset at fast_hot over the same 16 seeds (cmp_offset --samples 16 -j 2): attempt 1
   -1.85..+1.65 mV over 10 seeds, 4 seeds beyond +-2 mV (no flip on the staircase) and 2 runs
   stopped on "timestep too small"; attempt 2 -1.35..+1.75 mV over all 16 seeds (3 sigma 2.8 mV).
   The first-cut comparator (dce2ac9), the same bench: -1.85..+1.65 mV over 13 seeds, 1 seed
   beyond +-2 mV, 2 runs stopped on "timestep too small". The fast_hot offset misses its budget
   with every cut; attempt 2's headroom is the better base for the next one.
   What is left: the input pair's gate charge kicks the 2.6 kohm VREF input by ~10 mV when a
   60 mV step at VREP moves the tail node, relaxing with ~9 ns (Rref x the pair's ~3.5 pF):
   0.2-0.3 mV of the old sign at the decision (scratch copy of cmp_memory, fast_cold). A
   smaller pair would cut it but not the offset budget.
   Open: the offset at fast_hot (above); stage one's V_DS 0.04-0.06 V at the fast corners
   (attempt 1, kept); the VDDL domain at 3.64 mW at fast_cold (3.5 mW is a typical budget).

Not design failures but traps met on the way: `signoff sim --samples` runs eight ngspice at
once unless given `-j 2`; ngspice's `alter vsrc dc = x` leaves the source unchanged (write
`alter vsrc = x`); `//` starts a comment in a .control line; in a `while` loop
`$plot.vector` is read as one variable name (write `{$plot}.vector`).

Known misses of this first cut (measured, not hidden; the first cut's figures, superseded by the
re-cut of Real supplies item 6: docs/bias_dac.md and signoff/pending carry the current ones):
- calibrated code 33..55 over the corners (tt 42) against the plan's 34..47: the reference is
  (VCCB - V_GS) / R0, so the rppd corner (+-10 %) and the supply (+-5 %) alone give +-16 %;
  LSB <= 3.0 % and >= 8 codes spare at both ends hold.
- DR-1 ratio spread, 16 fixed seeds at tt (tests/test_dr1_ratio.py, lna of rf e476b24):
  sigma/mean 0.83 %, 3 sigma 2.49 % against the 1.9 % budget line, worst 2.16 %. Earlier runs
  with other draws per device (before the R0 switch, the older lna) gave 0.75 % and 1.16 %:
  16 samples do not pin the sigma down better than that. The replica is 4 emitters at J0 by
  the VDDL power budget, so its own area term (10 % x d / 2 ~ 0.6 %) dominates.
- replica V_CE vs the core CE devices' (DR-1, within 0.1 V; bench trim, lna of rf e476b24):
  tt 0.74 vs 0.84/0.84 V, fast_cold 0.84 vs 0.96/0.98 V, slow_cold 0.64 vs 0.75/0.75 V,
  fast_hot 0.84 vs 0.95/0.95 V, slow_hot 0.63 vs 0.68/0.63 V. The replica sits at
  VDDL - IREF Rref - 0.2 V by contract; the core CE's follow k x VCCA.


## Ladder and LNA

Design failures met while cutting `ind_q12`, `esd_half`, `ladder`, `stage1`, `stage2` and
`lna`, each with its cause and fix. Runs are scratch decks at tt (27 C, 2.5 V / 1.2 V, bias
lines from a bench source at 1.067 V, 0.5 mA per emitter) unless a bench is named.

1. **Gain tilt of 16 dB, 60 GHz gain 7.5 dB (first whole-amplifier .sp).** Cause: with the
   first-cut sizes (8 mA / 6 mA, 100 ohm loads, a series 100 ohm || 75 fF equaliser) stage one's
   matched transconductance falls as f_T/f (8 dB from 24 to 60 GHz), and stage two, driven
   from a capacitive node, adds its own f_T/f current gain: 23.5 dB at 24 GHz, 7.5 dB at 60. The
   series R || C equaliser into the capacitive base of stage two is a lag network, it took
   another 2 dB off 60 GHz. An RC network alone cannot lift 60 GHz. Fix: an interstage series
   inductor Lp (ind_q12, in `lna`, outside the drawn stages) that peaks with C_EQ and stage
   two's input, R_EQ across C_EQ to damp it, and stage two's R_E only partly bypassed (C_E
   corner near 16 GHz) for the rest of the tilt: 17.1 dB / 10.7 dB.
2. **Input P1dB -19.8 dBm with the 8/6 mA split, and -19.3 dBm with 6/8 (scratch transient).**
   Cause: at 24 GHz stage one's collector current is (f_T/f) x the base current, ~10 x; with a
   50 ohm-like real part at the base, -20 dBm already needs ~6 mA of collector swing (DR-9);
   stage two at 6 mA into 31 ohm compresses near -3 dBm out. Fix: stage two takes 8 mA
   (16 emitters, load 82 ohm), stage one 6 mA (12 emitters), total 28 emitters kept; Le raised
   from 57 to 85 pH so the ladder steps 50 ohm up to ~120 ohm at the base and the base current
   for a given power falls: -17.2 dBm at a 17.0 dB gain, 60 GHz gain 10.7 dB (scratch
   transient, last period only).
3. **First p1db bench read the DFT over the wrong window (p1db, tt).** Cause: `let win = time >
   $tfrom_s` in the .control block is an output redirection, not a comparison: `win` became the
   time vector and the "DFT" a time-weighted average of the whole run (and a file named by
   the number appeared in the run folder). Fix: `gt`; the steps are now a 4-period DFT at the
   end of a 36-period run, and an 8 ns scratch run showed the 24 GHz amplitude steady (0.4%)
   from 1 ns on, so 1.5 ns is in steady state. The corrected figure was -18.4 dBm.
4. **Stage one's common-base device in high injection (scratch .sp, tt).** Cause: the CB base
   (k VCCA + V_BE) sits ~0.15-0.25 V above its collector (1.7 V), and one Nx = 6 device at
   1 mA/emitter with a forward-biased base-collector junction lost most of its f_T: 60 GHz gain
   3.7 dB lower than with the CB at 0.375 mA/emitter. Fix: the CB of each stage is two Nx = 8
   instances (stage one 0.375, stage two 0.5 mA/emitter); the equaliser, Lp, R_L1 and the
   ladder were re-tuned (whole-amplifier Nelder-Mead on S11 in both bands, 24 GHz gain near 15
   dB, most 60 GHz gain): 15.4 dB / 13.3 dB at tt.
5. **CE V_CE above the replica's (DC, tt).** Cause: the larger CB needs less V_BE, which lifted
   both mid-nodes: CE V_CE 0.90 / 0.88 V against the replica's ~0.74 V (DR-1 wants <= 0.1 V
   apart). Fix: divider top R1 11.45 kohm (stage one) and 10.85 kohm (stage two): 0.835 /
   0.833 V against the replica's 0.738 V in the `trim` bench at tt (0.097 V apart). The margin
   is small on both sides: idle (no core current) at 2.625 V the stage-one CB reads 1.38 V at
   -40 C (scratch DC, bcs and wcs HBT/res/cap), 20 mV under the 1.4 V limit (DR-3); lowering the
   mid-node further would break that. Left as it is; see the report's list of misses.
6. **S11 minima off the bands (sparam plot, tt).** Cause: the first whole-amplifier tuning
   minimised the worst in-band S11 only; the upper reflection minimum fell at 64 GHz, outside
   57-63 GHz, though the in-band S11 was -12 dB. Fix: the tuning also penalised minima away from
   24 and 60 GHz (Le 83 pH, Lsh 433 pH, Ls 189 pH, C_B 1.68 pF): minima at 23.5 and 60.0 GHz,
   -12.8 dB worst in both bands. `sparam_post.py` now prints the minima (s11_min24_ghz,
   s11_min60_ghz).
7. **.sp noise figure 0.3-0.4 dB below .noise (scratch cross-check, tt).** Seen: `.sp ... 1`
   gives NF 2.41 / 5.19 dB where `.noise` gives 2.81 / 5.49 dB (same cells, ideal bias lines
   and the harness give the same .noise figure). Not resolved: a likely cause, not checked, is
   that the .sp noise leaves out the rppd (r3_cmc, OSDI) noise, which .noise does count (an
   rppd alone reads 4kTR in .noise). The bench uses .noise, the higher figure.
8. **60 GHz noise figure over its row at slow_hot (noise, slow_hot).** Cause: with the cut of
   item 6 the `noise` bench read 7.76 dB at 60 GHz at slow_hot (row 7.5), 5.50 dB at tt: f_T
   falls to ~0.77 of typical and the devices run at 85 C, so stage two's noise, behind a stage
   one with little gain at 60 GHz, and the interstage inductor's loss weigh more (a .noise
   contribution list at slow_hot: stage-one devices ~32%, stage-two devices ~23%, Lp ~5%).
   Fix: a second whole-amplifier tuning with slow_hot's NF(60 GHz) as the goal and tt's S11,
   gain window (15.2-16 dB at 24, >= 12.5 at 60), ripple and S11 minima as constraints: Le 76
   pH, Lsh 444 pH, Ls 176 pH, C_B 1.82 pF, R_EQ 2.3 kohm, C_EQ 46 fF, C_E2 70 fF, Lp 319 pH.
   slow_hot NF(60) 7.36 dB; at tt NF 2.74 / 5.28 dB, gain 16.0 / 13.2 dB. The price is the
   input P1dB: -17.81 dBm at tt (budget -17) and -19.52 dBm at fast_cold (row -20), because
   the lower Le gives a lower real part at the base, so more base current for the same power.
   Both rows now hold at the corners run, each by a thin margin; the lasting fix is a higher
   f_T (stage one above J0 = 0.5 mA/emitter), which the contract's one-density rule ties to
   the replica.

## Logic and loop

Design failures met while writing `rtl/sar_cal.sv`, the d_cosim glue in `okadualband` and
the loop benches (`cal`, `chain`, `tests/cases/`), each with its cause and fix. Scratch runs
were decks outside the repository at tt through `signoff sim`; benches are named.

1. **The SAR clocked on the comparator (scratch d_cosim deck, tt).** Cause: the A-device
   listed its nets LSB first ([clk en cmp] for `in[2:0]`), but d_cosim maps a port list onto
   the module's vector MSB first, so `in[0]` (clk) was the comparator and the code moved
   every third clock with scrambled bits. Fix: the lists follow the vector, MSB first:
   `[cmp en clk]` and `[sat done c5 .. c0]`; the order is written beside the A-device.
2. **Repeated PWL time point (cal, first run).** Cause: a supply ramp starting at t = 0 wrote
   `pwl(0 0 0 0 ...)`; ngspice warns of non-increasing time points and its choice of the
   first segment is not defined. Fix: every ramp starts at 10 ns or later.
3. **The 60 GHz tone got 130 ps time steps (scratch, sine into an RC).** Cause: ngspice's
   truncation-error control does not see a -40 dBm tone on top of the bias, and the sine
   source puts no breakpoints, so a 16.7 ps period was sampled once in eight periods and the
   DFT would have measured nothing real. Fix: a 0 V pulse source with corners every 1 ps from
   the tones' start (a time-step guard, no part of the circuit): >= 16 points a 60 GHz
   period, 13 k steps for the 3 ns window; `chain_post.py` refuses a window with a step
   over 1.1 ps.
4. **Per-device V_CE echo printed nothing (cal, tt).** Cause: `$&vce[i]` does not expand an
   element of a vector in `echo`. Fix: copy the element into a scalar first.
5. **K of the contract's first cut gave a 4.2 % error at a correct code (cal, tt).** Cause:
   the contract's K = 148 assumed 0.8 mA of VCCA bleeders; the merged stages draw 0.556 mA
   with EN low (cal's `icore_standby_ma`). Fix: K = (28 x 0.5 mA + I_standby) / 100 uA from
   the measured standby current: 145.6 with the first stages, 145.35 (0.535 mA) with the
   re-cut stages. NOMINAL_CODE follows the calibrated code at tt (41, then 42).
6. **Wrong MSB decision at fast_cold: code 31, err_pct 5.6 %, never locked (cal and
   supply_order at fast_cold with the first-cut bias_dac; open).** Cause: after the preset
   (code 41, replica +56 mV above balance at the comparator) the code stepped to 32, where the
   input settled to -5.8 mV (replica 2.5 % below balance) only after ~35 ns, and the
   preamplifier outputs recovered from the +56 mV overdrive ~25 ns later still (stage one
   crossed at +48 ns, stage two at +55 ns after the rising edge); the latch, firing at +50 ns,
   read the previous sign and cleared bit 5, every later bit was kept and the search ended at
   31 with the replica at 0.959 of balance. Seen with extra saves of the comparator nodes
   (o1p/o1n, o2p/o2n, la/lb) in a scratch copy of cal. With bias_dac's second pass
   (bias line settling 33 ns, R0 84 kohm) cal at fast_cold decides code 33 (err_pct 1.48 %),
   but the IREF sweep at fast_cold (`make iref-sweep`, docs/records/iref_lsb_fast_cold.txt)
   still ends at 31 for IREF = 98-98.5 uA (err -5.2 / -5.7 %, lock 99): the MSB trial right
   after the preset, with the replica only ~1.5 % below balance, is still decided on the
   preset's overdrive. Fix (not made in the loop's files: it lies in the comparator or in the calibration sequence): a comparator
   preamplifier that recovers from a 60 mV overdrive within ~15 ns, or one settling clock at
   100000 before the first decision (a change of the contract's sequence). Tried in a scratch
   copy only (RTL with one extra clock at 100000, iref_lsb at fast_cold): IREF = 98 / 98.5 uA
   then decide code 32 (err 2.26 / 2.76 %, lock 0.88 / 0.87 us) instead of 31. The same
   memory pulls later bits low too: in the 16-seed mismatch run at tt (cal, --samples 16,
   after the rf retune) samples 2 and 12 end at code 39 with the replica at 0.963 / 0.965 of
   balance (err 6.26 % / 5.92 %, never within 5 %), sample 13 at 39 too (0.961, 4.77 %): the
   trial at 40 right after the +8 LSB overdrive at 48 is read high. The extra clock would not
   cure those. Sample 12 decided 41 (1.61 %) in the run before the rf retune: the decisions
   sit on a knife edge.
7. **code_before = 2 and err_before_pct = 96 % in one mismatch sample (cal, tt, 16 seeds).**
   Cause: `loop_post.py` took the first instant after EN with a nonzero code as the preset; the
   six CODE pins switch a few ps apart (the buffers' delays mismatch), so 0 -> 42 passed through
   2 for an instant, and the preset window was measured on the standby current. Fix: only codes
   held for half a clock period or more count (a 1 ns grid); re-read from the same 16 runs,
   every sample gives code_before = 42.

## Integration

1. **cal_error_mismatch failed in 2 of 16 seeds in the first whole `signoff run` (2026-12-21,
   before the comparator fix).** Seen: samples 2 and 12 ended at code 39 with the replica at
   0.963 / 0.965 of balance (err 6.26 / 5.92 %, lock 99); every nominal corner passed. Cause:
   the comparator's memory of the previous trial's overdrive (Bias DAC and comparator, item 8;
   Logic and loop, item 6). Fix: the faster preamplifier of item 8; the next whole run
   (2026-12-22 00:34) met the row at 0.30-4.04 % over the same 16 seeds.
2. **Stage and bias sizes moved from the first interface contract.** The contract's emitter
   split (16 / 12) and K (the bleeders assumed at 0.8 mA) did not survive the blocks: stage one
   went to 12 emitters and stage two to 16 for stage two's output swing, and K became 145.35
   from the measured 0.535 mA of standby current (Logic and loop, item 5). The R_E x Nx and
   R_B x emitters rules held, so the replica ratio needed no change.

## Real supplies, RF parasitics and the re-cut for 60 GHz (step 2)

Design failures met while making the first cut real (DR-11 to DR-16), each with its cause and
fix. "rfh" runs are a scratch RF harness outside the repository: the project's cells and
bias_dac at the corner's trim code, the pin models, .sp 1-100 GHz and .noise at 24/60 GHz as the
benches run them; figures are schematic unless "extracted" is said.

1. **The first cut oscillates on a real supply (DR-14).** With the pin model (0.5 nH, 0.5 ohm) on
   VCCA, VCCB and VDDL and nothing on chip but esd_half's new VDDL units, sparam at tt read
   K = -17.6, gain60 22.5 dB, ripple60 5.6 dB (signoff sim sparam, tt). Cause: no decoupling on
   VCCA; both loads return to the same 0.5 nH. Fix: damped MIM decoupling in each stage beside
   its load, in bias_dac on VCCB and VDDL, and RF units in esd_half. Attempt 1 (six 0.6 pF RF units
   and 2 x 2.4 pF behind 12 ohm per stage; VCCB 2 units and 2 x 2.4 pF behind 10 ohm; VDDL 2 units
   and 4 x 2.4 pF behind 6 ohm): supply_z at tt q = 2.10 (VCCA, 12.4 ohm peak at 1.9 GHz), 1.57
   (VCCB), 2.00 (VDDL): damped too little, because the undamped units were as large as the bulk.
   Attempt 2 (kept): four RF units and 4 x 2.4 pF behind 11.7 ohm per stage, VCCB one unit and
   2 x 2.4 pF behind 11.8 ohm, VDDL 6 x 2.4 pF behind 6.6 ohm and no undamped units in bias_dac
   (bulk : undamped ~4-6): q = 1.21 / 1.20 / 1.28, and the rails below 2 ohm at 24 and 60 GHz
   where the RF returns (VCCA 1.01 / 0.31 ohm, VDDL 1.81 / 0.61 ohm) (supply_z, tt).
2. **The RF MIM models and the wire loads took 6 dB of 60 GHz gain at slow_hot (DR-11).** With
   C_B, C_E, C_X, C_C, C_EQ, C_O as cap_rfcmim (C_X as eight 10 um units, DR-15) and the first
   wire-load estimates, the untuned first cut read gain 10.73 / 3.55 dB and NF 4.46 / 9.72 dB at
   slow_hot against 13.22 / 9.44 dB and 7.41 dB before (rfh, old NF lines; ideal supplies give the
   same: the decoupling is not the cause). One element back at a time (rfh, slow_hot, 60 GHz
   gain from 3.55 dB): stage two's wire loads 4.72, C_C ideal 4.51, C_EQ ideal 4.07, C_O ideal
   3.70; the old stage two 6.53, the old stage one 5.34, the old ladder 5.57 dB. Cause: the
   plates' substrate path and series inductance and the wire capacitance detune the ladder, Le
   and the interstage resonance (the 60 GHz reflection minimum moved to 53.5 GHz). Fix: re-tune
   (Nelder-Mead on the rfh figures at tt, slow_hot and fast_cold) and the re-cut of item 6.
3. **Stage one's C_E plates load E (DR-11).** Four 0.6 pF plates put ~28 fF of bottom-plate
   substrate capacitance and ~18 pH each on E; with 8-12 um plates the 60 GHz gain at slow_hot
   rose by ~1 dB at the same tuning (rfh). Fix: smaller C_E plates, a partial bypass at 24 GHz
   (also a little resistive degeneration there, which narrows the 24 GHz gain's spread over the
   corners).
4. **The 24 GHz gain spreads 5.5-6 dB over the corners and P1dB binds at fast_cold.** Per stage
   at 24 GHz (rfh): stage one (inductively degenerated, gain ~ f_T) 12.6 / 14.6 / 16.5 dB at
   slow_hot / tt / fast_cold, stage two (resistively degenerated) 4.2 / 4.2 / 4.1 dB; f_T of an
   npn13G2 Nx=1 at V_CE 0.85 V runs from ~230 GHz (wcs, 85 C, 0.56 mA) to ~590 GHz (bcs, -40 C)
   (scratch ngspice .ac). The fast_cold input P1dB was -20.43 dBm at 18.98 dB gain (p1db bench),
   stage two compressing first (its emitters swing to a third of their bias at -20 dBm). So the
   gain at 24 GHz must stay near 18 dB at fast_cold and at least 12 dB at slow_hot. Fix: the
   re-cut of item 6 (stage two at 9 mA) and the tuning for the window; the aim gain_24 >= 13 dB
   at slow_hot does not fit inside it (listed).
5. **nf_60 at slow_hot sits at its limit; where its noise comes from.** .noise contributions at
   60 GHz, slow_hot (rfh, J0 0.5 mA, shunt peaking): source 18 %, stage one 39 % (its CB pair 16 %,
   CE 16 %, load 6 %), stage two 25 %, Ls 4 %, Lp 4 %, the bench's 50 ohm load 3 %, the protection
   halves 2 %, C_B 1 %. The ladder already presents the noise match at 60 GHz (.sp from RFIN: NF
   6.84 dB, NFmin 6.84 dB at the circuit's 85 C). Tried, not kept: a mid-node inductor in stage
   one (40 / 80 / 120 pH: NF60 7.49 / 7.43 / 7.55 dB, S11 at 24 GHz lost, unstable at fast_cold with
   120 pH); stage one's CB smaller (2 x Nx=6 / 5 / 4: 60 GHz gain -0.9 / -1.7 / -2.8 dB) or larger
   (2 x Nx=10: -0.1 dB, NF +0.2 dB); its cascode base 100 mV lower (no change: headroom is not the
   limit); 8 or 16 stage-one emitters at J0 0.5 mA (no gain in NF60). Kept: shunt-peaking inductors
   in series with both loads (item 6): 300 pH on stage two's load 7.43 -> 9.47 dB at 60 GHz, 300 pH
   on stage one's NF60 7.74 -> 7.31 dB (rfh, slow_hot, before re-tuning).
6. **The re-cut (kept): J0 = 0.75 mA per emitter and shunt peaking.** f_T at slow_hot rises from
   ~232 to ~255 GHz and the devices' junction capacitance per mA falls by a third. Stage one 4 x
   Nx=2 (6 mA), stage two 4 x Nx=3 (9 mA, for its output swing), replica 4 x Nx=1 at 3 mA with Rrep
   fifteen units (Rref/Rrep = 30, VREP unchanged), the master at 0.75 mA, R0 56 kohm (unit 18 uA at
   tt), RE_U 267 ohm; the loads return to VCCA through lna's shunt-peaking inductors (ports LD). At
   the same tuning the re-cut read 12.63 / 10.06 dB and NF60 7.51 dB at slow_hot against 11.78 /
   8.60 / 7.69 dB (rfh). Trim with the re-cut (signoff sim trim, five corners): codes 44 / 57 / 54 / 36
   / 34 (tt, slow_hot, slow_cold, fast_hot, fast_cold), replica within 0.8 % of 3 mA, dac_curve's
   largest step error 0.06 LSB (slow_cold); power at tt 39.0 (VCCA) + 4.0 (VCCB) + 4.5 (VDDL) mW in
   the trim bench. The price: the power aim (42.5 mW at tt) and the VDDL budget (3.5 mW) are missed
   (listed); the row (50 mW) holds.
7. **The NF bench counted the source at 317 K (DR-17's tests).** ngspice-45 gives a resistor with
   an instance temp=16.85 the noise of 16.85 C + TNOM; a lone 50 ohm source read NF 0.387 dB.
   Fix: nf_measure.inc switches the source's noise off and adds 4kT0R at 290 K by hand; noise at
   tt fell 0.22 / 0.12 dB (2.74 -> 2.52, 5.32 -> 5.20 dB, first cut). (Found by the measurement
   tests of DR-17; the .sp/.noise gap of Ladder and LNA item 7 is partly this.) Two more slips
   those tests found and fixed: scikit-rf reads a NaN S-parameter as -100 dB (sparam_post now
   refuses non-finite values), and the posts printed figures rounded across their limits (K =
   0.99996 as 1; every digit is printed now); chain_post stopped on a missing chain.txt and did
   not count the time step across its window's start.
8. **Stage one's idle cascode at 1.372 V at fast_cold (DR-16).** vce_stage1 (DC sweep of the bias
   line from zero current, stage alone, pin model): idle CB 1.372 V at fast_cold. Attempt 1 (not
   kept): a weaker bleeder (20 / 30 kohm) lowered the idle point to 1.366 / 1.361 V but the sweep's
   highest V_CE stayed 1.373 V, now at ~0.16 mA where the load drop is still small and the CB's V_BE
   has risen. Attempt 2 (kept): the divider top 11.45 -> 10.8 kohm, Y 25 mV higher: idle CB 1.345 V
   at fast_cold, the CB's operating V_CE at slow_cold 0.588 -> 0.563 V (vce_stage1, five corners).
   Stage two likewise (10.85 -> 10.5 kohm): 1.358 -> 1.345 V at fast_cold.
9. **The drawn protection half carries 5x its estimated wiring (esd_half, extracted).** N 10.6 fF
   against the 2 fF estimate (Protection-half layout, below); the pad-side terminal
   capacitance of the pair went from 75.4 to 96.6 fF and the 24 GHz reflection minimum from 23.5
   to 20.5 GHz at tt. Fix: the ladder re-tuned on the extracted half (Lsh, Ls, C_B).
10. **The trim search stopped on "timestep too small" at the master (CI of commit 095bb2f).**
   sparam at slow_cold and fast_cold (trial code 56, 3.6 ns) and 2 of 16 dr1_ratio seeds at tt
   stopped at xbias.xqm with gear at reltol 1e-4, in a circuit where no node moved before the clock
   edge (scratch rerun of the slow_cold deck: every bias node flat to 5 digits over 40 ns). Cause:
   ngspice's default step cap (the 0.1 ns print step) on the self-heating npn13G2. Fix: the search's
   transients cap the step at 50 ps (25, 50 and 80 ps all ran the failing trial through); sparam at
   slow_cold and fast_cold then ran, and dr1_ratio at tt ran all 16 seeds (3 sigma 4.05 %).
11. **p1db_24 at fast_cold misses its row with the core extracted (open).** The whole signoff run
   of 2026-12-22 16:19 UTC (inputs as in 69c2824; esd_half, stage1, stage2 extracted) read -21.14 dBm at
   fast_cold against -20, at 19.67 dB of 24 GHz gain; -17.21 to -19.54 dBm at the other corners.
   Attempts on record: the first re-tune and stage two at 9 mA (items 4 and 6: -20.43 dBm at 18.98
   dB on the schematic), the smaller stage-one C_E plates (item 3), and the re-tune on the extracted
   stages (-20.7 dBm in the scratch harness with the b18 tuning; stage-one C_E 12 um made S11 at
   24 GHz -5.85 dB at fast_cold and was not kept). Still missed: listed in signoff/pending.

## Protection-half layout

Failures met while drawing `esd_half` (layout/core.py, `signoff run signoff/esd_half.toml`).

1. **N carried 15.8 fF of wiring, against the 2 fF estimate (signoff extract).** Cause: the
   Metal2 straps of N and VDDL ran 0.25 um from the other net's emitter bars, and N's strap had
   Metal3 on it. Fix: the Metal2 of N and of VDDL starts 0.7 um clear of the bars, and N's strap
   is Metal2 only: 7.33 fF to GND and 3.28 fF to VDDL (10.6 fF). Moving the Metal2 clear saved 1.7
   and 1.6 fF, dropping Metal3 1.7 fF; the rest is the PCells' own metal as Magic extracts it.
2. **The ladder's lower reflection minimum left the 24 GHz band with the extracted halves
   (esdcap and sparam, tt).** cterm of the pair 75.4 -> 96.6 fF, the minimum 23.5 -> 20.5 GHz,
   s11_24 -12.01 -> -9.74 dB (first-cut ladder). Cause: the wiring of item 1. Fix: the ladder
   re-tuned on the extracted half (Real supplies ... item 9).
3. **The planted half-emitter fault in kind models.** There is no LVS in a kind-models run: the
   Nx = 4 drawing is extracted (`XDL ... npn13g2 nx=4`), simulated, and esd_cap fails
   (30.54 fF, at least 40); in signoff/esd_half.toml the same patch fails lvs and cj0_half
   (15.27 fF, at least 20). A catch, not a crash.

## Stage-two layout

Failures met while drawing `stage2` (layout/core.py, `signoff run signoff/stage2.toml`), each
with its cause and fix. Wiring figures are the sums of the `Cw` capacitors of a net (to GND and to
every other net) in build/extracted/stage2.spice from `signoff extract signoff/stage2.toml`.

1. **More than 13 000 off-grid markers (drc).** Cause: the rppd units' lengths 1.284 and
   15.478 um are not on the kit's 5 nm grid, and origins computed from a snapped MIM side (6.716
   drawn as 6.715 um, centred at half its outline) fell between grid points. Fix: every origin snapped
   to 5 nm; the rppd lengths drawn on the grid (1.285, 15.48 um: LVS compares within 1 %,
   0.08 % off); the schematic keeps its values.
2. **Sal.b (drc).** Cause: the four RB_U units (w = 0.5 um) laid across at a 1.3 um pitch left
   0.40 um between their SalBlock, under the 0.42 um rule. Fix: 1.4 um pitch.
3. **Slt.c.M1, then M1.b (drc).** Cause: the Metal1 ground plane is wider than 30 um, which needs
   slits; the first cure, 2 x 2 um holes on a 16 um grid clipped by the keep-outs of the devices,
   left 0.04 um slivers of hole beside the MIM rings (notches). Fix: only whole holes, at least
   1 um from every device and inside the plane.
4. **Two CB base nets (lvs: 11 cap_rfcmim against 10, 7 npn13G2 against 6).** Cause: each CB
   base was led out at its outer end only, to the bypass array on its side, and nothing joined
   the two halves. Fix: one Metal1 strip under both CB base strips.
5. **R_L's lower contact unconnected (lvs).** Cause: `Net.draw` puts vias on a fixed 0.48 um grid
   inside the overlap less 0.06 um; the 0.7 um Metal1/Metal2 overlap left a 0.58 um window with
   no grid point that fits a 0.19 um via. Fix: every overlap that needs Via1..Via4 is at least
   1.0 um each way, every TopVia1 overlap 2.1 um.
6. **The emitter nets extracted as `emitter`, `emitter_`, ... (signoff extract).** Cause: the
   four CE slices are drawn alike, so the match cannot tell EI1 from EI4 and keeps Magic's names
   (the CE devices also lost XQ1..XQ4); the vce bench probes `xdut.ei1` .. `ei4`. Fix: a text
   label EI1..EI4 (no pin) on each emitter strap; the extraction then names ei1..ei4 and
   XQ1..XQ4.
7. **The extracted stage loses 2.5 dB at 24 GHz and 3.4 dB at 60 GHz (sparam, tt): gain_60
   misses its row (open).** Attempt 1 (first drawing): wiring IN 5.3, NEQ 14.6, B2 23.7, MID 22.9,
   C2 21.0, OUT 9.5 fF against the schematic's 2 / 1 / 3 / 3 / 3 / 0 fF estimates; sparam tt
   gain24 / gain60 13.60 / 7.22 dB against 16.28 / 10.81 dB on the schematic (no wire loads).
   Cause, found with the schematic and one lumped capacitor per net (sparam, tt, scratch copies):
   B2 at 23.7 fF costs 1.66 / 1.69 dB (24 / 60 GHz), NEQ at 14.6 fF 1.05 / 0.93 dB, C2 at 21 fF
   0.34 / 1.04 dB, OUT at 9.5 fF 0.13 / 0.46 dB, IN at 5.3 fF 0.29 / 0.39 dB, MID at 22.9 fF
   0.02 / 0.10 dB; the EI nets add 0.40 / 0.44 dB (more C_E). Bare cap_rfcmim units extracted by
   the same Magic run: C_C's plates carry 10.6 fF (bottom) and 6.0 fF (top), C_EQ's 2.5 / 2.1 fF,
   C_O's 9.4 / 5.5 fF, C_E's top 2.0 fF, each C_X top 2.8 fF. So NEQ (13.1 of 14.6 fF) and OUT
   (9.4 of 9.5 fF) are the MIM plates alone, and the kit's cap_rfcmim model already holds the
   bottom plate's oxide and substrate path (Cox 9.4 fF, Csub 64 fF for C_C): the extraction
   counts that plate twice. Attempt 2 (kept): B2 as an H on Metal5 with a small stack at each
   base end in place of Metal1 links across the gaps, C_O lowered onto the CB row with a
   2.1 um riser, R_L right of C_O under the C_V array, Metal2-Metal4 stack pads 1 um: IN 4.9,
   NEQ 14.6, B2 21.6, MID 23.0, C2 19.9, OUT 9.5 fF; sparam tt 13.74 / 7.44 dB, noise tt NF
   2.91 / 6.14 dB (schematic 2.69 / 5.52 dB). Tried and not kept: the ground plane 3 um clear of
   every RF net (in place of 0.8 / 1 um): B2 -0.5 fF, the others under 0.2 fF. Outcome: open;
   what is left of B2 and C2 is the Metal5 H and its 35 um channel past the C_E slices, the CB
   collector straps that carry the 8 mA, the device strips and the MIM plates. The re-tune of
   the RF values (under way) has to be made on the extracted stage; whether the MIM plates
   should be counted twice is the extraction's question (signoff's `extracted = "path"`).

Trap met on the way, not a design failure: two KLayout runs of layout/core.py at once clash in
the kit's PCell library start-up (`FileNotFoundError: /tmp/bondpad_code_pre.py`): draw one at a
time.
## Stage one layout

Design failures met while drawing `stage1` (layout/core.py, `stage1()`), each with its cause
and fix. Checks are `signoff run signoff/stage1.toml --only drc,lvs,pex`; capacitances are the
Cw lines of `signoff extract` (extracted), each net's sum to every other node; RF figures are
`signoff sim signoff/okadualband.toml BENCH --corner tt --samples 0`, extracted unless marked.

1. **Contacts off the kit's 5 nm grid (DRC, cont/gatpoly Offgrid, 72 each).** Cause: the unit
   resistors' schematic lengths, RE_U 1.284 um and RB_U 15.478 um, are not multiples of 5 nm,
   and the rppd PCell places its contacts from l. Fix: drawn at the nearest grid point, 1.285
   and 15.48 um (0.078 % and 0.013 % longer; LVS compares sizes within 1 %); the schematic keeps
   the units' values. Every computed place and wiring edge is also snapped to the 5 nm grid: a
   C_E of 0.7 x its side (a scratch variant) put places 2.5 nm off the grid.
2. **SalBlock space (Sal.b, 8 errors).** Cause: the three R_E units of a column at 1.8 um pitch
   leave 0.40 um between their SalBlocks; the rule is 0.42. Fix: 1.9 um pitch.
3. **B, E, OUT and VCCA shorted together (LVS), Metal2-Metal5 width and space errors.** Cause:
   one XCB via stack was written with its coordinates in the wrong argument order (`x1, x2,
   y1, y2` into `box(lo, hi, x1, y1, x2, y2)`), a rectangle on Metal2-TopMetal1 across the core.
   Fix: the call's arguments; the same slip in a later Metal1 piece was found by reading.
4. **VCCA "lacks 2 rppd ends" (LVS).** Cause: in the bias corner VCCA was drawn on Metal4 and
   TopMetal1 only; `Net.draw` puts vias only between neighbouring metals, so no TopVia1 or Via4
   was placed and XR1 and XR3 hung on their own net. Fix: Metal5 under the TopMetal1 landing.
5. **The emitter nodes lost their names in the extraction.** Seen: the extracted netlist named
   them `emitter`, `emitter_`, ... (signoff's mend of Magic's npn13G2 emitter), so vce's probes
   v(xdut.ei1)-v(xdut.ei4) would not resolve. Fix: a text label (no pin) EI1-EI4 on each
   column's emitter drop; the nets and the CE devices then keep the schematic's names.
6. **Two XCB nets (LVS) after the XCB strap under the CB pair was removed.** Cause: with XCB
   taken at the pair's outer ends only, the left and right bypass blocks were joined by nothing.
   Fix: one Metal2 strap under the pair, 0.8 um below its outline and 0.6 um above the MID bus.
7. **Metal1 notch of 0.1 um (M1.b) between the ground plane and a guard ring.** Cause: the
   plane is the stage minus the other nets' Metal1 grown by 0.6 um, which stopped 0.1 um short
   of a ring corner. Fix: the plane is closed together with the rings (grow and shrink by
   0.2 um), then cleared of the other nets again.
8. **The drawing did not survive the re-tune's growth (DRC of a scratch variant with every MIM
   1.4 x its side and every resistor 1.3 x its length).** Cause: the bulk block grew over the
   bias corner (Sal.e), and the XCB riser met VCCA's TopMetal1 in the corner (TM1.b). Fix: the
   bulk block sits above the corner's resistors, VCCA's TopMetal1 lands at the corner's right
   side only, and the script stops if the riser and that landing come closer than 1.7 um.
   The variants at 1.4 x / 1.3 x, 1.17 x / 1.15 x and 0.7 x / 0.7 x pass DRC and LVS (scratch
   copies of the table and of cells/stage1.spice); the RB_U and RE_U units were not grown.
9. **Wiring capacitance about five times the estimates, and the extracted stage misses the
   60 GHz rows at tt (open).** First drawing (binary trees for B and E on Metal4/Metal5, 3 um
   Metal1 taps): B 20.1, E 44.4, MID 27.0, OUT 15.5 fF against 3 fF estimated each; sparam at
   tt gain_60 6.37 dB, s11_60 -6.72 dB, against 10.10 dB and -9.86 dB with the schematic stage
   (no wire loads). Cause: Magic's fringe term (27-37 aF/um an edge on every metal) makes every
   line cost ~60 aF/um whatever its metal, and the row of four columns is 85 um wide because
   C_E's place (with room for 1.4 x its side) sets the pitch; the trees doubled the length.
   Scratch runs of the schematic with the extracted capacitors added showed the E-to-GND part
   the main cause: 25 fF on E alone cost 1.56 dB of gain_60, all of them 3.07 dB; 12 fF on B
   cost 0.6 dB; MID's 20 fF nothing; 10 fF on OUT raised gain_60. Fix (second drawing): E made
   of the four C_E bottom plates joined plate to plate by 2 um Metal5 bridges (no tree), a
   straight base bus fed at its centre, 1 um Metal1 taps, the R_E units turned under each C_E,
   XCB taken at the CB pair's ends: B 16.1, E 36.3, MID 23.8, OUT 13.7 fF; gain_60 6.88 dB,
   s11_60 -6.97 dB, NF_60 8.39 dB (5.46 dB with the schematic stage). Still open: of E's
   24.3 fF to GND about 12.8 fF are the four C_E units' own bottom plates (3.2 fF each in
   Magic's extraction of the bare PCell, which the kit's cap_rfcmim model also carries as Cox,
   so the extracted netlist counts it twice); the rest is the bridges, the R_E taps and the
   port pad. The stage's match (Le and the ladder) must be re-tuned on the extracted stage.
10. **The re-cut (4 x Nx=2, two RE_U a CE, two RB_U, the LD port) and item 9's loss: the floor
    plan re-drawn.** Cause of item 9's loss: the CE pitch was C_E's place (an 85 um row), so every
    RF line spanned it. Fix (the drawing now in `stage1()`): the four CE in a tight row (outlines
    0.85 um apart) with the CB pair 0.85 um above, MID one 6.2 um Metal2 strap from each CE
    collector into the CB emitter bar over it; B one Metal1 strap along the base strips, fed at its
    centre by the two RB_U down the gap between the inner C_E units; each R_E pair right under its
    CE; the four C_E in one row under the devices, mirrored in pairs so that the bottom-plate feeds
    of u0/u1 and u2/u3 meet across the gaps and E needs one bridge, at the centre, where its port
    is; each EI a 0.5 um Metal5 line from a stack beside its pair to a TopVia1 above its own plate;
    the C_X blocks beside the CB pair; the four VCCA units along the top edge with LD (1.64 um
    TopMetal1) up between them and the VCCA port beside it; the VCCA spine, R_D and the bulk block
    on the right; the cascode-base bias under the right C_X block; the Metal1 ground plane 3 um from
    every RF net. 246 x 103 um (25 400 um2; the old cut's 31 100 um2).
11. **MID in two halves (LVS: 7 npn13G2 against 6, 23 nets against 15).** Cause: each CE
    collector was strapped only to the CB emitter bar above it, and the two CB are separate
    devices, so each CB with its two CE made a mid-node of its own. Fix: the two inner CE
    collector strips joined on Metal1 (5.7 um).
12. **An EI landing without its TopVia1 (LVS: a C_E top plate alone).** Cause: where the EI's
    Metal5 (a 0.5 um line, a 0.62 um landing) meets TopMetal1 the window is T-shaped, and the fixed
    via grid of `Net.draw` has no point in it. Fix: stage one's nets (`ViaNet`) centre their vias
    in each overlap, in the largest rectangle of one that is not; a 0.3 um rppd contact and a
    0.44 um collector strip then take a via without a 1 um pad.
13. **VD and XR2's ground end open (LVS).** Causes: VD's TopMetal1 riser stopped at the upper bulk
    unit's feed, below its landing from R_D; XR2's ground tab lay inside the resistor's keep-out,
    where the ground plane does not go. Fixes: the riser up to the landing; the tab out into the
    gap beside XR1.
14. **M1.b, M2.b, TM1.b and TM1.a (DRC).** Causes: pieces of one net 0.15-0.27 um apart (XQD's
    collector pad, XR2's tab), XCB's TopMetal1 bar 1.05 um from the VCCA spine, an EI landing's
    TopMetal1 0.12 um past its plate's edge. Fixes: one piece each; XCB to XR3's left contact and
    VCCA to the right ones; every landing within its plate's width.
15. **The drawing did not survive the re-tune's growth (DRC of scratch variants).** With C_E 1.4 x
    its side and R_L 1.3 x its length the bias corner, right of the wider C_E row, ran into the VCCA
    spine; with every MIM 0.7 x, TopMetal1 notches between the XCB link and the C_X block's bars.
    Fixes: the corner's devices placed first and the spine right of them; the link to its plate's
    middle, as tall as the feed. C_E 1.4 x with R_L 1.3 x, and every MIM 1.4 x with every resistor
    1.3 x, pass DRC and LVS; every MIM and resistor 0.7 x passes DRC and fails LVS only on R_D
    (0.44 um, under the PCell's 0.5 um length).
16. **E over its target at first; MID misses it (open).** Targets: B, MID, OUT <= 8 fF, E <= 6 fF
    and each EI <= 4 fF besides the C_E plates' own part. Bare PCells in the same extraction: C_E's
    bottom plate 3.20 fF to GND and 0.99 fF to its top plate, its top plate 2.12 fF to GND;
    npn13G2 Nx=8 emitter 3.85 fF, collector 2.26, base 2.08; Nx=2 emitter 1.10, collector 0.59,
    base 0.54; an RE_U contact 0.24 fF. First cut: B 5.45, E 24.41 (7.65 besides the plates),
    MID 14.05, OUT 7.31, EI 4.12 / 3.67 / 3.67 / 4.08 fF besides the plate. Cause of E's excess:
    3.2 fF of E-to-EI beyond the plates' own, where an inner CE's E stub ran 0.7 um beside its EI's
    Metal5 and where the landings' TopMetal1 crossed 1.46 um of bottom plate. Fixes, one at a time:
    the inner CE's E stubs onto the centre bridge, 4 um from their EI (E 6.60 fF); landings 0.05 um
    into the top plate, smaller E stacks, a 1.2 um bridge (6.09); the bridge along the plates' top
    edge, the inner landings 1.6 um from it (5.93). MID's straps 0.69 um off the CE emitter bars
    saved 0.4 fF. Now (signoff extract, each net's sum to every other node): B 5.45, E 22.70 (5.93
    besides the plates' 16.76), MID 13.68, OUT 7.30, EI1-EI4 7.04 / 6.22 / 6.22 / 7.01 (3.94 /
    3.11 / 3.11 / 3.90 besides the plate's 3.11), LD 8.16 fF (1.70 of it to VCCA). Open: MID's
    devices alone give 10.06 fF (the CB emitter bars 7.7); the four straps (1 um Metal2 for 1.5 mA
    each), the inner join and the bleeder's tap add 3.6 fF.
17. **The extracted stage at tt (sparam and noise, tt, no samples; stage two's schematic in every
    run).** Stage one / esd_half: both schematic (`--schematic`): s11_24 -7.73, s11_60 -8.29 dB,
    gain 20.08 / 13.09 dB, NF 2.75 / 4.75 dB, K 90.5; stage one schematic, esd_half extracted:
    -7.29, -8.81, 19.90 / 12.80, 2.68 / 4.95, K 106; both extracted: -7.45, -7.09, 19.31 / 11.70,
    2.70 / 5.80, K 39.3. So the drawing costs 1.1 dB of gain_60 and 0.85 dB of NF_60 (the old one
    3.2 and 2.9 dB); every row holds at tt, s11_60 by 0.09 dB; ripple_60 (stretch) 2.94 dB (1.62 dB
    on the schematic). Scratch runs with stage one's extracted netlist in place of its schematic
    (`--schematic`, esd_half schematic): as extracted gain_60 12.04 dB, s11_60 -6.51 dB, NF_60
    5.56 dB; with the C_E plates' own parts taken out (4 x 3.20 fF from E, 2.12 fF from each EI)
    13.69 dB, -7.73 dB, 4.93 dB. What is left of the loss is the C_E bottom plates, which the
    kit's cap_rfcmim model already carries (item 9) and the extraction counts again. Other corners
    not run.

Trap met on the way, not a design failure: two `signoff sim` runs started at once from one
worktree on two configurations (okadualband.toml and a scratch copy) left one run's output folder
missing, and its log named stage one as a schematic with NF_60 5.60 dB; run alone it read 5.80 dB
(extracted). Cause not found; the runs here were then made one at a time.

### The re-drawing for the re-cut schematic (J0 = 0.75 mA, the LD port)

Drawn by `stage2()` in layout/core.py (commit b08c5a2); wiring figures as above, from
`signoff extract signoff/stage2.toml`; gains and NF at tt from `signoff sim
signoff/okadualband.toml sparam|noise --corner tt --samples 0` (stage two and esd_half extracted)
and the same with `--schematic`.

8. **Four targets under the kit devices' own extraction (B2, MID, C2, NEQ; EI all but).** Cause:
   a probe cell of bare PCells, every terminal its own net (`signoff extract` on a scratch
   configuration, the same Magic run), gives C_C's plates 5.97 fF (top) and 10.59 fF (bottom),
   C_E's 1.98 / 2.39 fF, an npn13G2 Nx = 3 0.80 fF on its base, 0.87 on its collector, 1.56 on
   its emitter, an Nx = 8 2.08 / 2.26 / 3.85 fF. With these sizes and plate sides no placement
   takes B2 under 9.2 fF (C_C's top plate and four bases), MID under 11.2 (four CE collectors, two
   CB emitters), C2 under 10.0 (two CB collectors and C_O's top plate, item 7), NEQ under 13.1
   (two bottom plates, item 7), an EI under 3.5 (3.9 with its three R_E contacts): the targets of
   8, 8, 8, 8 and 4 fF are below them. Fix: none by placement (open: smaller plates or the other
   plate side, a schematic change). What placement took away: IN 3.95 (target 4, met), NEQ 13.74,
   B2 12.09, MID 16.01, C2 15.90, EI1..EI4 6.07 / 7.51 / 7.46 / 6.10, OUT 9.53, LD 15.13 fF, in
   181 x 174 um (31 465 um2, was 62 500). Gains 16.54 / 13.13 dB at 24 / 60 GHz, NF 2.86 / 5.71
   dB (extracted); 18.59 / 13.97 dB, 2.75 / 5.46 dB with `--schematic`; 18.28 / 13.59 dB with
   esd_half extracted and stage two's schematic (scratch configuration), so stage two's
   extraction costs 1.74 / 0.47 dB (item 7: 2.5 / 3.4 dB on the earlier circuit). Where it goes,
   from stage two's schematic with one lumped capacitor to GND per net (sparam tt, scratch
   copies, at the first cut's values): B2 12.3 fF -1.03 / -0.37 dB, NEQ 13.9 fF -1.14 / -0.50,
   C2 16.0 fF -0.24 / -0.90, OUT 9.5 fF -0.12 / -0.55, MID 16.5 fF -0.01 / -0.05, IN 4.4 fF
   -0.30 / +0.56, the four EI (6.2-7.6 fF) +0.32 / +0.55, LD 17.4 fF +0.05 / +0.53 dB (LD's
   capacitance raises the peaking inductor's effect at 60 GHz). s11_24 reads -6.60 dB extracted
   (row -7): -6.64 dB with stage two's schematic, so that miss is esd_half's extraction.
9. **pSD.b (drc): the R_E units 0.09 um from C_C's ring.** Cause: the ring was placed 0.3 um
   under the R_E poly, but the rppd draws pSD 0.61 um beyond its poly and the ring 0.03 um beyond
   its Activ. Fix: the ring's pSD 0.32 um under the R_E units'.
10. **npnG2.d1, npnG2.d2, CntB.e, then pSD.b and EXTB.c (drc): the base feed and the bleeder
    beside the CE row, R2 beside XQD.** Cause: their poly 0.3 um from the npn13G2's outline;
    unrelated GatPoly and SalBlock need 0.9 um to TRANS, the rppd's pSD and EXTBlock 0.31 um to
    the npn's pSD. Fix: poly 0.55 um outside the npn13G2's outline.
11. **TM1.b (drc): the right bypass column 0.8 um from the VCCA units.** Cause: TopMetal1 bars
    over both arrays' bands faced each other across one ring gap (TopMetal1 space 1.64 um). Fix:
    a 4.8 um channel between the arrays, which holds R3 and R1.
12. **MID in two halves (lvs: 7 npn13G2 against 6).** Cause: each CE collector went up only to
    the CB above it, so each CB emitter and its CE pair were a net of their own. Fix: the two
    middle CE collector strips joined in line.
13. **XCB on GND, Y on XCB (lvs).** Cause: the diode's XCB strap rose across the inner C_E's ring
    (Metal1, GND), and Y's Metal2 crossed XCB's Metal2 left of the diode. Fix: XCB joined on
    Metal1 right of the diode and taken up right of the ring; Y on Metal2 only.
14. **The lower bypass column open (lvs).** Cause: its TopMetal1 spine ended at its upper unit's
    lower band, 20 um short of the array above. Fix: the spine over the column's whole side band.
15. **R_E units reached GND only through the substrate (lvs).** Cause: the Metal1 ground plane
    also kept 1 um off the other nets' Metal2-Metal4, and VB2's line to the left edge cut it in
    two: C_C's ring and the R_E returns in one piece, the GND port in the other. Fix: the plane
    keeps clear only of other nets' Metal1 (bias and supply lines may run over it), keeps only
    pieces that touch GND's own Metal1, and the drawing gives one GND Metal1 piece (checked).
16. **The re-tune range (drc, lvs).** With the six re-tune values at 0.7 x: an R_E unit's return
    fell beside the narrower C_C ring (each dropped straight onto it), fix one return bar under a
    CE's units; XQD's base open, because `npn()` tells base from collector by strip height and an
    Nx = 1 has both 0.24 um, fix the lower strip taken as the base; the bottom band of bulk units
    rose into the unit under R_D, fix the band under it too; two TopMetal1 bars 0.8 um apart,
    fix one bar. Checked drc and lvs clean with C_E, C_EQ, C_C, C_O and R_EQ, R_L all at 1.4 x
    (37 948 um2) and all at 0.7 x (30 750 um2), each drawn from the scaled table against a
    schematic with the same values (a scratch script, not committed).
17. **TM1.b (drc) at C_E = 8.45 um: the right XCB lead 1.105 um under LD's TopMetal1.** Seen at
    (21.726, 13.177) with the frozen re-tune table; clean at C_E = 6.336 um. The two shapes (from
    the marker's edge pair and the merged TopMetal1 of build/gds/stage2.gds) were not EI landings
    but XCB and LD. Cause: each XCB stack (at x = +-20.6 um, out of the CE row) was led up to its
    bypass array's lower band and out along it; that band sits 0.8 um over the outer C_E's ring, so
    the lead's top rose with C_E (at C_E / 2 + 8.4 um). On the right, LD's TopMetal1 stands in its
    channel (x 19.96-22.46 um) right over that lead, from the LD bus at y_bus = 13.73 um, which C_E
    does not move: under 1.64 um of space for C_E above 7.38 um, and touching from 10.66 um (both
    computed from the drawing). Fix: the leads' level capped at 1.64 um under LD's foot (their top
    at y_bus - 1.64 um), and a riser on the array's side band at x_fl that climbs the rest when C_E
    is taller; up to C_E = 7.38 um the drawing is as before. No RF net moves: extracted (`signoff
    extract signoff/stage2.toml`, before / after) EI1-EI4 6.89 / 8.49 / 8.46 / 6.90, B2 14.62, NEQ
    19.83, MID 16.39, C2 16.66, OUT 11.54, IN 3.89 fF both times; LD 16.01 -> 15.92, XCB 56.70 ->
    56.61 fF. Tried and not kept: the lead out along the stack's own level, then up the side band
    (also clean at C_E = 6.0, 7.0, 8.0, 8.45 and 9.0 um), which ran 3.4 um over the EI1 / EI4
    landings: EI1 / EI4 7.02 / 7.04 fF. Checked (`signoff run signoff/stage2.toml --only
    drc,lvs,pex`, the table's XCE and the schematic's four XCE lines edited together in scratch
    runs, then restored): drc, lvs, pex pass at C_E = 5.5, 6.0, 7.0, 8.0, 8.45, 9.0 and 10.0 um,
    and with all six re-tune values at 0.7 x; the old drawing in the same loop passed at 6.0 and
    7.0 um and failed TM1.b at 8.0 and 9.0 um. Open, not mended here: item 16's 1.4 x no longer
    holds for this table, before this change as after (all six at 1.4 x: lvs and 14 drc rules fail
    before, 13 after; C_O alone at 1.4 x, 37.41 um: TM1.b where LD's channel, x_ch = C_O / 2 + 6.6
    um, meets the right bypass column at x_fl = 28.555 um, which holds only up to C_O = 35.6 um,
    computed). `signoff run signoff/stage2.toml` (drc, lvs, pex, the vce row at five corners,
    extracted): SIGNOFF PASS, vce_max 1.348 V at fast_cold (at most 1.4 V; 1.209-1.348 V over the
    corners).

## Step 3: the model, the logic's bench and flow, the enable

1. **EN already high while the supplies come up kept a wrong code (en_ramp, tt, 2026-12-22
   23:53 UTC: code 56 against 44, err_pct 25.6 %, never within 5 %).** Seen in a scratch copy of
   cal with EN tied to VDDL's ramp and the clock running from VCCA/VCCB's ramp (now
   `tests/cases/en_ramp.sp`): the MSB was decided at 0.55-0.65 µs with VCCB at 2.2-2.5 V and the
   bias line still charging (VREP 1.18 V, the replica nearly off), so every bit was kept; nothing
   restarts a search once DONE is high. Cause: the DAC's unit current is (VCCB − V_GS) / R0, so a
   search on the ramp weighs a replica current that is too low. Fix: `cells/vccb_ok.spice`, the
   search's enable is EN AND VCCB present (an rhigh divider at 0.36 of VCCB with ~0.35 µs of RC
   delay into an and2 on VDDL), so the SAR is held in reset until VCCB has passed ~1.7 V and the
   delay, and a VCCB dip restarts it. After it (en_ramp, 2026-12-23 00:03-00:14 UTC): code 44 /
   57 / 34 at tt / slow_hot / fast_cold, err_pct 0.44 / 1.44 / 0.24 %, the cal bench's codes and
   errors at those corners (`make en-ramp`, docs/records/en_ramp.txt). What it does not cover, a
   VCCB ramp slower than its delay from the trip point, is stated as EN timing in the datasheet:
   with a 2 µs ramp (en_ramp_slow, tt, 00:18 UTC) the detector trips at ~1.7 V, the search still
   runs on the ramp and keeps code 48 (err_pct 8.88 %). A longer RC delay would push the search
   past cal's EN (0.93 µs after the supplies) and its lock time; a trip point near VCCB's final
   value needs a reference the IP does not have. Open (signoff/pending, enable-slow-ramp).
2. **The flow's clock tree lost its parasitics (flow, 2026-12-23, first runs).** Seen: 41
   warnings when the flow read back its own parasitics: it writes the clock buffers' names
   escaped (`clkbuf_0_in\[0\]`) and cannot read them again, so the clock nets were timed with no
   wire load, in the flow's own final report too. Fix: `flow/sta_corner.tcl` times each corner
   from a copy of the parasitics with the escapes removed, and fails when any driven net lacks
   parasitics (the one unconnected dummy clock load excepted).
3. **29 hold buffers from a setup uncertainty (flow).** Cause: the SDC's 0.25 ns clock
   uncertainty applied to hold too, where the tree's skew is a few ps: repair added 29 delay
   cells (139 cells, 2232 µm²). Fix: 0.25 ns for setup and 0.05 ns for hold; 111 cells, 1774.5 µm²,
   one hold buffer, hold slack 0.373 ns (slow) and 0.128 ns (fast) (flow bench, 00:38-00:40 UTC).
4. **d_cosim found no image under a path with capitals (logic bench, first runs).** ngspice
   lower-cases the deck, the quoted file name of d_cosim's sim_args included; under a folder with
   a capital d_cosim only warns "Unable to open input file", the logic's outputs stay 0 and
   ngspice exits 0. Fix in the logic bench: relative paths, and that warning counted as a failed
   run. cells/okadualband.spice loads `$ROOT/build/rtl/sar_cal.vvp`, so cal and chain need the
   project under a lower-case path (CI clones into one); benches/loop_post.py now fails every
   figure of a loop run whose log holds that warning.

### The Verilog-A model (model/okadualband.va, benches/model_bench.py)

1. **NF flat across the bands (tt, first fit).** Cause: a white series voltage and a white shunt
   current at the input give an input-referred noise that changes only through |1 + S11|, so the
   fit met neither the transistors' 3.01 dB at 24 GHz nor their 5.38 dB at 60 GHz (4.54 / 4.56 dB).
   Fix: a second series source rising as f^2 (vn60_psd), and two of the three solved exactly
   through 24 and 60 GHz: 3.01 / 5.38 dB.
2. **No IIP3 from the first compression fit (tt).** Cause: the fit weighted every step alike, so
   the deep steps (up to 5.5 dB down) set the law, which came out with k3 = 0.38, an expanding cubic
   term: the two-tone IIP3 then moved by 2.7 dB between two levels. Fix: each step weighted by
   1 / (0.05 dB + its compression) and k3 held below 1/3: IIP3 -7.7 dBm at tt, P1dB still within
   0.1 dB.
3. **The model refused at fast_cold: "Parameter y_g is out of bounds".** Cause: y_g, the constant
   term of the input admittance's fit, came out -4.8 mS while the file bounded it at >= 0; the whole
   Y_in stays passive (least Re Y_in 3.7 mS). Fix: y_g takes either sign, and the bench prints the
   least Re Y_in over 0.1-200 GHz (yin_re_min_ms) and fails on any "out of bounds" in an ngspice log.
4. **The first bench took ~15 min a corner.** Cause: the DAC's transfer at all 64 codes needed an
   operating point with gmin stepping each (~4 s on the whole path), and p1db.sp's compression
   transients (36 periods at 160 steps) cost ~2 min a step; the first-cut vector fit also tried
   more poles than the data need. Fix: eight codes on the DAC's line, five compression steps of
   16 periods at 48 steps (gains within 0.03 dB of the 36/160 ones at tt), the trim search once
   (its code set on the sources of the later decks), the fit order raised from one until it meets
   its tolerance: 3-5 min a corner.
5. **S22 flat at the model's output (all corners, first cut).** Cause: a constant output
   resistance (the mean Re Z22 over both bands, 19 ohm at tt) gave S22 = -7 dB at 60 GHz where
   the transistors give -2.8 dB; S21 was right only into 50 ohm. Fix: a fitted output admittance
   Y_out(s) behind the law's source, as the input's: S22 within 0.004 (complex) over 1-100 GHz.
6. **P1dB at 60 GHz moved by 3.6 dB with that output (tt).** Cause: with the law's source y behind
   1 / Y_out, the law's input had to carry 1 / (1 - S22), which differs between 24 and 60 GHz, so
   the model put 60 GHz's P1dB at -11.9 dBm against the transistors' -15.8 dBm (one-off 60 GHz run
   above). Fix: the output current Y_out (V(rfout) - y) - y / r_port, which holds V(rfout) = y
   into 50 ohm (the law on the port's output voltage) and still shows 1 / Y_out into RFOUT:
   -15.5 dBm.
7. **The DAC's transfer came out one row long (tt).** Cause: `wrdata` from an operating-point
   plot writes one row. Fix: the vectors copied into a plot of their own first, as
   tests/cases/dac_curve.sp does.

## The crossings of passives against transistors

The locked corners move the resistors and capacitors with the transistors. The specification's
ranges also allow the opposite pairs; `signoff/crossings.toml` now holds the RF rows there
(cross_slow_hot: MOS ss, npn13G2 wcs, rppd and MIM bcs, 2.375 V / 1.14 V, 85 °C; cross_fast_cold:
MOS ff, npn13G2 bcs, rppd and MIM wcs, 2.625 V / 1.26 V, −40 °C). "Held-code" runs below are a
scratch harness outside the repository: the noise bench's deck as signoff wrote it (extracted
core), the corner's trim code held (44 / 57 / 54 / 36 / 34 at the five corners, 48 and 41 at the
crossings), .noise and a two-port .ac; at the crossing it read nf_60 7.6786 dB, the bench's own
figure to the fourth digit, and at the five corners the whole run's nf_60 and gain_60.

1. **nf_60 7.68 dB at cross_slow_hot against 7.5 (signoff sim noise, 2026-12-23 18:47 UTC, code
   48).** gain_60 8.09 dB and gain_24 12.03 dB there (held code), both just above their rows.
   Cause: the 60 GHz gain rides on the interstage resonance of Lp with stage two's 46 fF C_EQ,
   and the MIM's bcs corner moves C_EQ 10 % down and the resonance up. One MIM group at a time
   back at its wcs value (held code, cross_slow_hot): C_EQ 7.29 dB / 9.94 dB (NF / gain at 60
   GHz); stage two's C_E 7.61 / 8.46; every other group (C_B, stage one's C_E, the CB bypasses,
   C_C, C_O, the decoupling, esd_half's units) within 0.1 dB of 7.68. Lp had been tuned at the
   wcs corner: its 60 GHz gain peaked near 300 pH at slow_hot and above 330 pH at the crossing.
   Attempts (held code; p1db_24 at fast_cold from a four-step screen of the p1db deck, −40, −22,
   −21 and −20 dBm, which reads −20.99 dBm for the unchanged circuit):
   - Lp alone 10 % up (330.6 pH): 7.36 dB at the crossing, 7.27 dB at slow_hot, but 24 GHz gain
     +0.15 dB at fast_cold and the screened p1db_24 0.105 dB lower: left out (the listed miss
     would worsen by more than a tenth).
   - Lp 10 % up with stage two's C_E 3 % smaller in area (8.32 um): 7.37 dB at the crossing (the
     bench: 7.3719 dB, 19:17 UTC, stage two redrawn, drc and lvs clean), p1db_24 −21.156 dBm at
     fast_cold (the p1db bench, 19:27 UTC), all five corners' RF rows met; left out
     because the resonance then sat low at slow_hot: gain 5.09 dB and NF 8.50 dB at 63 GHz there
     (held code) against 7.77 and 7.98 before.
   - C_EQ 20 % up with stage two's C_E 30 % smaller: 7.43 dB, but gain_24 11.92 dB at the
     crossing (row 12): left out. C_EQ up alone adds 0.5 dB of 24 GHz gain at fast_cold per 10 %.
   Fix (kept): Lp 3 % up (309.5 pH), stage one's shunt peaking Lpk1 35 % up (421.5 pH: stage one's
   60 GHz gain rises over both MIM corners, so stage two's noise counts less) and stage two's C_E
   22 % smaller in area (7.46 um, R_E C_E corner ~32 GHz: the 24 GHz gain that the two inductors
   add at fast_cold taken back). The bench at the crossing: nf_60 7.308 dB, gain_60 9.80 dB,
   gain_24 12.07 dB (`signoff run signoff/crossings.toml`, 19:47 UTC); slow_hot nf_60 7.016 dB,
   gain_60 11.25 dB (signoff sim, 19:47 UTC); p1db_24 −21.014 dBm at fast_cold (19:59 UTC), 0.13
   dB better than before; stage two drc, lvs and pex clean at C_E 7.46 um (signoff run of
   stage2.toml). The price: gain_60 at 63 GHz at slow_hot 6.37 dB (held code) and ripple_60
   (stretch) 5.65 dB there (sparam, slow_hot, 19:47 UTC), the band's top edge lower than before.
2. **S11 at 60 GHz at cross_fast_cold −7.12 dB (sparam, 18:48 UTC), 0.12 dB inside its row.** The
   57 GHz edge of the skirt that DR-20 describes, with slow MIMs. After item 1's fix −7.08 dB
   (crossings run, 19:47 UTC): still met, with less room; not mended here (DR-20's re-centring of
   the 60 GHz match is later work, architecture section 7 step 4).
