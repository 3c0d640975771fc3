# sg13g2.toml without psd.overhang

[source]
cells = ["sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1"]

[site]
name = "CoreSite"
width = 0.48
height = 3.78

[rail]
layer = "Metal1"
width = 0.44
vss_y = 0.0
vdd_y = 3.78

[nwell]
bottom = 1.75
top = 4.17
overhang = 0.24

[psd]
tie_bottom = -0.18
tie_top = 0.18
pmos_bottom = 1.76
pmos_top = 3.6

[tie]
vss_bottom = -0.15
vss_top = 0.15
vdd_bottom = 3.63
vdd_top = 3.93
contact_pitch = 0.48
contact_offset = 0.16

[labels]
pin = "Metal1.pin"
text = "Metal1.text"

[boundary]
layer = "prBoundary.boundary"
