# A design request with a band, limits and corners unlike designs/uwb_tag.toml, for the plot's tests.
kit = "ihp-sg13g2"
cell = "uwb_lna"

[source]
r_s_ohm = 50.0
l_p_h = 0.5e-9

[supply]
vdd_v = 1.2

[transistor]
l_min_m = 0.13e-6

[band]
f_lo_hz = 6e9
f_hi_hz = 8e9

[spec]
gain_min_db = 12.0
s11_max_db = -12.0
nf_max_db = 5.0
nf_frequency_hz = 7e9
power_max_w = 1.5e-3

[load]
c_load_f = 20e-15

[[corner]]
name = "tt"
process = "tt"
temp_c = 27
res = "typ"
cap = "typ"
binding = true

[[corner]]
name = "ss_hot"
process = "ss"
temp_c = 125
res = "wcs"
cap = "wcs"
binding = true

[[corner]]
name = "ff_hot"
process = "ff"
temp_c = 125
res = "bcs"
cap = "bcs"
binding = false
