# docs/plots: the datasheet's curves

Each PNG is made by one make target (mk/plots.mk). The target runs its benches itself by
`signoff sim` into its own folder, build/runs/plots_NAME (output in build/runs/plots_NAME.log),
then draws the PNG from that folder. A model plot is drawn from a committed record in
docs/records instead. A target fails on a missing run, corner, file or figure. `make plots`
makes all of them (~1.5 h of single-core ngspice, one run at a time). `make plots-redraw` draws
the PNGs again from the folders and records as they are, with no simulation.

Source, as each plot's title gives it:
- *core extracted*: the drawn cells (esd_half, stage1, stage2) ran from their extraction, as
  they do in every bench of signoff/okadualband.toml. The bias blocks (bias_dac, comparator,
  vccb_ok), the stdcell buffers and the lumped inductors ran from their schematics. A plot
  script reads "core extracted" only when the run folder holds all three extractions
  (RUN/cells/CELL/flat.spice), and "schematic" otherwise.
- *schematic*: the block ran from its SPICE netlist.
- *model*: model/okadualband.va in ngspice (OpenVAF), not transistors.

Each title gives the run's UTC time: the end of the corners' ngspice runs (the mtime of each
run.log), or for a model record the time written in its header.

| PNG | target | what | source | run (UTC) |
|---|---|---|---|---|
| sparam_corners.png | `make plot-sparam` | S11 and S21 after calibration, 1–100 GHz, five corners. Bands shaded; limits S11 ≤ −7 dB in the bands, gain ≥ 12 dB at 24 GHz and ≥ 8 dB at 60 GHz | core extracted | build/runs/plots_sparam, 2026-12-23 20:06–20:15 |
| nf_bands.png | `make plot-nf` | NF at 290 K after calibration, 10–80 GHz, at tt, slow_hot and fast_hot (the highest-NF corners). From decks/nf_sweep.sp, the noise bench's set-up swept wider; limits 5 / 7.5 dB | core extracted | build/runs/plots_nf_sweep, 2026-12-23 20:17–20:23 |
| p1db_24.png | `make plot-p1db` | 24 GHz gain against input power after calibration, single-tone transients, tt and fast_cold (the lowest-P1dB corner). P1dB marked; limit −20 dBm | core extracted | build/runs/plots_p1db, 2026-12-23 20:33–20:48 |
| cal_tt.png | `make plot-cal` | calibration at enable, tt: core current (clock-period mean) and code against time from EN rising; SAR RTL in d_cosim | core extracted, bias schematic | build/runs/plots_cal, 2026-12-23 00:08 |
| code_iref_tt.png | `make plot-code-iref` | calibrated code and core-current error against IREF −20..+20 %, tt | model (docs/records/model_cal_iref_tt.txt, `make model-cal-iref`) | build/runs/model_cal_iref_tt, 2026-12-23 01:16 (redrawn 01:17) |
| linearity_tt.png | `make plot-linearity` | input P1dB and IIP3 against frequency, 20–28 and 54–66 GHz, tt | model (docs/records/model_linearity_tt.txt, `make model-linearity`) | build/runs/model_linearity_tt, 2026-12-23 00:17–00:22 |
| bias_dac_transfer.png, bias_dac_settling.png | `make plot-bias` | bias_dac transfer and replica settling, tt (dac_curve, dac_settle), for docs/bias_dac.md | schematic | build/runs/plots_bias, 2026-12-23 00:39 |

## Scripts
- `runs.py`: what every plot needs from a run folder: the corner's files (a missing one stops
  the plot), the run's UTC time, and the source (core extracted or schematic).
- `plot_sparam.py`, `plot_nf.py`, `plot_p1db.py`, `plot_cal.py`, `bias_plots.py`: one run folder
  each. plot_cal.py reads cal.txt with benches/loop_post.py (read_wrdata, LOOP_VECTORS), as the
  cal bench's post-processing does.
- `plot_code_iref.py`, `plot_linearity.py`: one model record each.
- `decks/nf_sweep.sp`: the NF sweep. It copies benches/noise.sp's set-up: the trim search, then
  .noise with the default solver and the source resistor counted at 290 K. It writes
  nf_sweep.txt (71 points, 10–80 GHz) and prints nf24_db and nf60_db. It is no signoff row.
  mk/plots.mk runs it through a generated configuration, build/plots/okadualband_plots.toml.
  That configuration includes signoff/okadualband.toml and adds this one bench, so the deck
  gets the kit's models, the corners and the drawn cells' extraction from signoff.

## The PNGs as committed
The runs of 2026-12-23 (UTC) made the PNGs in the table above.
- plot-sparam, plot-nf and plot-bias ran as `make -o setup plot-NAME`. The set-up was already
  done, and skipping it kept the GDS from being redrawn under other benches that were running
  at the time.
- The cal and p1db runs were started before mk/plots.mk existed. They used the targets'
  signoff sim commands by hand, and the PNGs were then drawn by `make redraw-cal` and `make
  redraw-p1db`. cal ran with --samples 0. p1db ran without the flag, but its rows have no
  mismatch draws, so only tt and fast_cold ran.
- plot-code-iref and plot-linearity drew the records as written by `make model-cal-iref` and
  `make model-linearity`.

The runs' figures agree with the CI run of 5a2427e (2026-12-22 21:20 UTC) where both exist:
- sparam at five corners and nf_sweep's nf24_db and nf60_db at tt, slow_hot and fast_hot match
  to the printed digits.
- p1db reads −18.97 dBm at tt and −21.14 dBm at fast_cold, the p1db_24 miss that
  signoff/pending lists.
- cal at tt reads a 0.437 % error against CI's 0.4371 %, locking at 0.688 µs and code 44 in
  both. The tree held uncommitted loop changes at the time (benches/loop.inc).
