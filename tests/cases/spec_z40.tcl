# Third specification for the divider: a higher stage input resistance
name      ka_dpa_z40
kit       ihp-sg13g2
f0        26.5e9
f_low     24.25e9
f_high    27.5e9
vcc       3.3
z_rfin    50
z_load    50
z_peaking 40

# Corners of the locked specification table
temp_min       -40
temp_max       85
vcc_tolerance  0.05

# Load line. vcb_max is the kit's least BVCBO, held from the CB collector to its base
# at the fast corner; psat_dbm keeps 0.5 dB over the psat row. vce_ce_max is the
# same least BVCBO of npn13G2, 3.8 V (SG13G2 process specification, section
# 3.1): the CE bases are driven through the bias network and the input match,
# not left open, so the least open-base BVCEO of 1.4 V does not bound them;
# the document gives no BVCER or BVCES.
psat_dbm       13.5
output_loss_db 1.5
vcb_max        3.8
vce_sat        0.5
vce_ce         1.2
vce_ce_max     3.8
edge_load      1.3

# Stages
fingers        8
peaking_ratio  2
carrier_angle  180
peaking_angle  150
units_max      4
