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
