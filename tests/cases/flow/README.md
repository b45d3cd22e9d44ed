# tests/cases/flow: report excerpts for tests/test_flow_reports.py

Copied from the flow bench's run of 2026-12-23 00:38-00:40 UTC (`signoff sim
signoff/okadualband.toml flow --out build/runs/C_flow`: flow/run_flow.sh, the stock ORFS flow on
rtl/sar_cal.sv with sg13g2_stdcell), not written by hand:

- `5_route_drc_clean.rpt`: the detailed router's DRC report of that run (empty: a clean route).
- `5_2_route_tail.txt`: lines 280-381 of its route log 5_2_route.log (last iterations, DRT-0198, antenna checks).
- `sta_slow.rpt`, `sta_fast.rpt`: flow/sta_corner.tcl's one-corner reports of that run.
- `6_report_excerpt.json`: the finish step's `finish__design__instance__*` and worst-slack metrics.
- `5_route_drc_iter1.rpt`, `5_2_route_iter1.txt` (lines 156-254 of its log): that run's global
  route (5_1_grt.odb) detail-routed again by `detailed_route -droute_end_iter 1` alone
  (openroad, 00:40 UTC), which leaves 5 violations; the router's own report and log, with no
  antenna check after it.
