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
