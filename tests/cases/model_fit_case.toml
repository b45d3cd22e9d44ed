# tests/test_model.py's input: a known receive path and bias loop, written by hand, from which the
# test makes the data that benches/model/fit.py must fit back. Not a simulation result, except
# [p1db_steps], the transistors' 24 GHz steps of a p1db bench run (tt, post.log of 2026-12-22 19:17 UTC,
# schematic with the extracted core as signoff simulates it) with the ip1db that benches/p1db_post.py
# printed for them (-18.968 dBm).

[rx]
# gain H(s): two pole pairs (Hz) with residues / |pole|, and a constant
h_d = 0.05
h_poles_ghz = [[-8.0, 24.0], [-12.0, 60.0]]
h_rho = [[1.2, 0.3], [0.9, -0.4]]
# input admittance: a conductance, a capacitance and one pole pair (S)
y_g = 0.012
y_c = 40e-15
y_poles_ghz = [[-15.0, 40.0]]
y_rho = [[0.006, -0.002]]
# output admittance: a conductance, a capacitance and one pole pair (S)
o_g = 0.03
o_c = 30e-15
o_poles_ghz = [[-20.0, 50.0]]
o_rho = [[0.005, 0.001]]

[noise]
vn_psd = 0.0          # V^2/Hz, white (none: the fit meets two points with two sources)
vn60_psd = 6.0e-19    # V^2/Hz, the f^2 part at 60 GHz
in_psd = 2.0e-23      # A^2/Hz
temp_c = 27.0

[compression]
v_sat = 0.8
k3 = 0.2
zgain = 4.0           # law input amplitude per volt of EMF
pin_dbm = [-40, -25, -21, -18, -16, -14, -12]

[bias]
icore_code0 = 0.55e-3
icore_lsb = 0.34e-3
i_bleed = 0.55e-3
rep_ratio = 0.2
r_ref = 2600.0

[p1db_steps]
pin_dbm = [-40, -30, -25, -22, -20, -19, -18, -17, -16, -15, -14, -12]
gain_db = [16.90, 16.84, 16.68, 16.45, 16.14, 15.91, 15.60, 15.19, 14.67, 14.01, 13.23, 11.43]
ip1db_dbm = -18.968
