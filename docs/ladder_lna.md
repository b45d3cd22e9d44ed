# Ladder and LNA: block datasheet

The dual-band input: `ladder` (the pad protection ladder) and `lna` (two npn13G2 cascode stages
with their lumped inductors). `esd_half`, `stage1` and `stage2` are drawn (layout/core.py) and
every figure below comes from their **extracted** netlists (capacitance only, `signoff`'s PEX)
with the rest of the input from its schematic: the ladder's C_B and inductors, the wire-load
estimates on the nets between the drawn cells, `bias_dac` and `comparator`. Every RF bench
feeds VCCA, VCCB and VDDL through the 0.5 nH + 0.5 ohm pin model and first finds its code by
the trim search on that corner's transistors. HBM robustness is not simulated.

Runs named below:
- **whole run**: `signoff run signoff/okadualband.toml` of the CI run of 816c593, 2026-12-23 21:03
  UTC (esd_half, stage1 and stage2 extracted); its sparam and p1db runs at tt give the typical
  detail below.
- **crossings run**: `signoff run signoff/crossings.toml` of the same CI run, 21:06 UTC.
- **esdcap tt**: `signoff sim signoff/okadualband.toml esdcap --corner tt`, 2026-12-22 18:52 UTC
  (esd_half and its bench are unchanged since).

## Blocks and sizes

| cell | sizes (the reasons stand beside each device in `cells/*.spice`) |
|---|---|
| `ind_q12` | L1 = 0.8 L, R1 = 8.673 ohm/nH x L, L2 = 0.2 L parallel R2 = 232.25 ohm/nH x L: Q = 12.0 at 24 and 60 GHz |
| `esd_half` (drawn) | two npn13G2 Nx = 8 base-collector diodes (emitter tied to base), GND -> N and N -> VDDL, side by side; two 20 um `cap_rfcmim` units from VDDL to GND beside the upper diode |
| `ladder` | pad estimate 20 fF, esd_half at the pad, Lsh 211.5 pH to GND, C_B 60 um `cap_rfcmim` (~1.8 pF), Ls 127.1 pH, esd_half at the base; wire-load estimates 4 / 2 / 3 fF on RFIN / NB / B |
| `stage1` (drawn) | CE 4 x npn13G2 Nx = 2 (8 emitters, 6 mA, 0.75 mA per emitter), R_E 2 x RE_U (133 ohm) each with a 16.35 um `cap_rfcmim` C_E; base feed 2 x RB_U (4 kohm); CB 2 x Nx = 8; load 126 ohm rppd; cascode base: divider 10.8k / 7.8k, 20k into an Nx = 1 diode, eight 10 um bypass units; bleeder 10k; VCCA decoupling four 20 um units and 4 x 2.4 pF behind 11.7 ohm |
| `stage2` (drawn) | equaliser R_EQ 2.3 kohm parallel C_EQ ~46 fF, C_C 0.6 pF; CE 4 x Nx = 3 (12 emitters, 9 mA), R_E 3 x RE_U (89 ohm) each with a 7.46 um C_E; base feed 3 x RB_U (2.667 kohm); CB 2 x Nx = 8; load 100 ohm; output block 0.6 pF; cascode base and decoupling as stage1 (divider 10.5k / 7.8k) |
| `lna` | stage1, Le 51.1 pH (E to GND), Lp 309.5 pH (stage one OUT to stage two IN), stage2, shunt-peaking Lpk1 421.5 pH and Lpk2 80.7 pH from VCCA to the loads' tops; wire-load estimates 3 fF on each inductor net, 20 fF on RFOUT (pad) and on each bias line |

RE_U is the 267 ohm rppd unit (w 1 um, l 0.765 um) and RB_U the 8 kohm unit (w 0.5 um, l 15.48
um), the same units as the master's and the replica's in `bias_dac` (DR-13). The drawings:
`layout_esd_half.png`, `layout_stage1.png`, `layout_stage2.png`.

## Figures over the corners (whole run, core extracted, each corner after its own trim search)

| figure | spec | tt | slow_hot | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| trim code | | 44 | 57 | 54 | 36 | 34 |
| s11_24 (dB, worst in 23-25 GHz) | <= -7 | -13.41 | -11.83 | -12.74 | -13.14 | -11.94 |
| s11_60 (dB, worst in 57-63 GHz) | <= -7 | -9.46 | -12.77 | -10.01 | -8.80 | -7.24 |
| gain_24 (dB) | >= 12 | 16.65 | 13.29 | 16.55 | 16.95 | 19.63 |
| gain_60 (dB) | >= 8 | 15.30 | 11.25 | 15.93 | 12.98 | 15.19 |
| nf_24 (dB) | <= 5 | 2.98 | 4.16 | 2.70 | 3.14 | 2.06 |
| nf_60 (dB) | <= 7.5 | 5.11 | 7.02 | 4.74 | 5.37 | 3.59 |
| K, least over 1-100 GHz | >= 1 | 172 | 212 | 151 | 202 | 156 |
| input P1dB at 24 GHz (dBm) | >= -20 | -18.77 | -16.97 | -18.13 | -19.45 | **-21.01 (missed)** |
| peak V_CE at -20 dBm, every npn13G2 (V) | <= 1.4 | 1.233 | 1.169 | 1.202 | 1.294 | 1.307 |
| ripple in 23-25 / 57-63 GHz (dB, stretch 1.5) | | 0.78 / 3.32 | 0.94 / 5.65 | 0.82 / 4.79 | 0.67 / 4.82 | 0.59 / 5.17 |

At the crossings of passives against transistors (crossings run): nf_60 7.31 dB, gain_60 9.80 dB
and gain_24 12.07 dB at cross_slow_hot, s11_60 -7.08 dB at cross_fast_cold, every RF row met
(README, results). Lp, Lpk1 and stage two's C_E are centred between the MIM corners there (design
notes, crossings item 1); the price is the 60 GHz band's top edge at slow_hot (gain falls toward
63 GHz, ripple_60 5.65 dB).

p1db_24 at fast_cold is missed and listed in `signoff/pending` with its attempts (design notes,
Real supplies item 11): at fast_cold the 24 GHz gain is 19.63 dB and stage two's output
compresses first. The margin aims that are missed (nf_60 at slow_hot 7.02 dB against 7.0, S11 at
60 GHz -7.24 / -8.80 dB at fast_cold / fast_hot against -9, P1dB) are listed there too.

## Typical detail (tt)

| figure | value | run |
|---|---|---|
| S11 minima | 23.5 GHz and 64.0 GHz (the upper one above the 57-63 GHz band) | whole run (sparam, tt) |
| \|Delta\| highest, mu least, 1-100 GHz | 0.808, 1.119 | whole run (sparam, tt) |
| core current at the found code, bias line | 15.61 mA, VB1 1.102 V | whole run (sparam, tt) |
| junction capacitance of both halves (cjc + cjep, DR-7) | 40.72 fF (spec >= 40) | esdcap tt |
| capacitance at the terminals, both halves with their wiring | 96.59 fF | esdcap tt |
| small-signal 24 GHz gain, input P1dB, peak V_CE at -20 dBm | 16.63 dB, -18.77 dBm, 1.233 V | whole run (p1db, tt) |

The S-parameter curves at the five corners: `plots/sparam_corners.png` (`make plot-sparam`); NF
across both bands: `plots/nf_bands.png` (`make plot-nf`); the 24 GHz compression curve at tt and
fast_cold: `plots/p1db_24.png` (`make plot-p1db`). docs/plots/README.md names the run behind each.
