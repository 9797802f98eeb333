# Ka-band Doherty PA, 5G NR n258
name      ka_dpa
kit       ihp-sg13g2
f0        26.5e9
f_low     24.25e9
f_high    27.5e9
vcc       3.3
z_rfin    50
z_load    50

# Provisional until the stage bench measures the real part of the peaking
# input after L1P. 25 ohm is the value the divider equations were first
# worked with, and it keeps the branch ports well inside what two 8-finger
# npn13G2 cascode inputs can be resonated to.
z_peaking 25

# Corners of the locked specification table
temp_min       -40
temp_max       85
vcc_tolerance  0.05

# Load line. vcb_max is the kit's least BVCBO, the bound of the usable
# drive, held from the CB device's collector to its base at the fast corner.
# vce_ce 0.7 V holds the CB base at 0.7 + 0.945 = 1.645 V, above the
# balance of 1.60 V: with the base at 1.60 V signoff's run of 2026-12-20
# crossed 3.8 V at fast_cold at -4.3 dBm in (14.01 dBm out) with the
# carrier's trough still 1.26 V at the back-off point, while slow_hot kept
# 0.64 V there (design review row 60). With that window the swing at f0 is
# 1.45 V, and psat_dbm sets the unit count and R_opt: 13.5 dBm, 0.5 dB over
# the psat row, would take two carrier units at about 70 ohm, while 16 dBm,
# 3 dB over the row, keeps three units within ICMAX at 37.6 ohm, near the
# 36.2 ohm before the Doherty repair. vce_ce_max is the same least BVCBO of
# npn13G2, 3.8 V (SG13G2 process specification, section 3.1): the CE bases
# are driven through the bias network and the input match, not left open,
# so the least open-base BVCEO of 1.4 V does not bound them; the document
# gives no BVCER or BVCES.
psat_dbm       16.0
output_loss_db 1.5
vcb_max        3.8
vce_sat        0.5
vce_ce         0.7
vce_ce_max     3.8
edge_load      1.3

# Stages
fingers        8
peaking_ratio  2
carrier_angle  180
peaking_angle  150
units_max      4
