# Targets of the QLMV cell for GPS L1 with a low IF.
# eggstack hand and eggstack size read this file; the rows it is held to are in the limits file.

limits = "signoff/qlmv.limits.toml"

[band]
rf_mhz = 1575.42
lo_mhz = 1572.42
if_mhz = 3.0
match_low_mhz = 1565.0
match_high_mhz = 1585.0

[source]
differential_ohm = 100.0

[supply]
vdd = 1.2

# specified load on the IF outputs
[if_load]
c_per_side_pf = 1.0
r_across_kohm = 20.0

[headroom]
lna_mixer_max_v = 0.6

# current budget of architecture 1.4; the sum must stay under the supply_current row
[budget]
tail_ma = 2.10
bias_ma = 0.06
cmfb_ma = 0.06
iref_ua = 20.0

# rules of the start point (eggstack hand)
[hand]
input_q = 2.5
lna_gm_over_id = 15.0
a_node_pf = 22.0
gate_bias_offset_v = 0.14
switch_drop_v = 0.07
load_vsd_v = 0.24
if_load_ohm = 1600.0
core_loop_gain = 3.0
gate_corner_mhz = 150.0
coupling_ratio = 0.3
margin_tail_v = 0.04
margin_lan_v = 0.05
margin_load_v = 0.05
tail_v = 0.20
load_l_um = 0.5
coupling_bias_v = 0.40
lo_peak_v = 0.40
tank_margin = 0.02
commutation_loss_db = 0.3

# search bounds of eggstack size: [least, greatest]
[bounds]
lna_w_um = [40.0, 400.0]
cex_pf = [0.0, 1.0]
lg_turns = [2, 8]
ls_turns = [1, 4]
switch_w_um = [40.0, 200.0]
core_w_um = [20.0, 200.0]
coupling_w_um = [2.0, 40.0]
varactor_units = [1, 6]
a_bypass_pf = [15.0, 30.0]
load_r_kohm = [1.0, 20.0]
load_l_um = [0.3, 2.0]
gate_bias_offset_v = [0.0, 0.2]
coupling_bias_v = [0.2, 0.6]
mirror_ratio = [50.0, 150.0]
