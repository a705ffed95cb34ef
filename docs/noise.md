# Noise figure

benches/noise.sp drives the block as the S-parameter bench does: a 50 ohm port through the
0.5 nH bond wire into RFIN, and 20 fF on OUT. It runs an .op (printing i_core_ua) and a
.noise analysis from the port's source Vemf to OUT over 3.1 to 5 GHz in 50 MHz steps. The
input-referred noise is referred to the source's EMF, so the IEEE noise figure is

    F = inoise^2 / (4 k T0 R_s),   T0 = 290 K, R_s = 50 ohm

provided the port resistor itself is at 290 K. The bench prints nf_db at 4 GHz and nf_max_db,
the worst point of the band.

The port must sit at 290 K at every corner. ngspice-45 does not read a resistor's instance
`temp` in .noise as the temperature itself. On this machine a bare source and shunt gave the
source's noise at 300.15 K plus the value given, whatever `.temp` said (values -10, 0, 16.85
and 50 at circuit temperatures of 16.85, 27 and 125 C). The bench therefore gives the port
`temp=-10.15`. tests/test_noise_bench.py holds the result against a hand figure: with a
50 ohm shunt at RFIN and a noiseless buffer to OUT,
F = 1 + (T / T0) |R_s + j w L_p|^2 / (R_s R_shunt), 3.22 dB at 27 C and 3.91 dB at 125 C at
4 GHz. Both match within 0.01 dB. With the source at the circuit's temperature the 125 C case
would give 3.15 dB. The first layout's NF figures (5.56, 6.90 and 4.43 dB) and `make
study-noise` used `temp=16.85`, which ngspice read as 317 K, so they were about 0.1 dB high.

## Results

`signoff sim signoff/uwb_lna.toml noise` of 2026-12-23 on the tool's point with the bias
generator, after extraction:

| corner | i_core_ua | nf_db at 4 GHz | nf_max_db, 3.1-5 GHz | row |
|---|---|---|---|---|
| tt | 622 | 5.44 | 5.46 | met |
| ss_hot | 610 | **6.63** | 6.66 | missed by 0.13 dB |
| ff_cold | 700 | 4.46 | 4.48 | met |
| ss -40 C (crossing) | 328 | 5.41 | 5.43 | met |
| ff 125 C (crossing) | 1,015 | 6.00 | 6.05 | met |

On the schematic the same bench gives 5.04 dB at tt. The wiring costs 0.4 dB at tt. The
ss_hot miss stays on signoff/pending (uwb_lna:spec:nf). The crossing rows nf_crossing (ss
-40 C) and nf_crossing_hot (ff 125 C) run the two crossings alone, because ss 125 C and ff
-40 C are the nf row's own corners.

## Cross-checks

Eq. (46b) of the reference paper, *Inversion-coefficient-based design of UWB stacked
common-gate LNAs* (section 4.5), gives F from G_m, the load R, R_s and the average excess
noise factor. There G_m is one device's transconductance, the pair being lumped into one
device of 2 G_m (Rin = 1/(2 G_m)). At the built point at tt the design map's equations give
gm_n + gm_p = 13.87 mS at 471 uA with gamma 0.69 (MN) and 1.24 (MP) at 4 GHz. With G_m half
of that, eq. (46b) gives 5.25 dB against the bench's 5.04 dB on the schematic. The sum in
its place would give 3.37 dB, so the test (tests/test_noise_bench.py, within 0.5 dB) catches
a factor of 2 in G_m.

Against the first layout's figures the extracted bench gives 0.12 dB less at tt, 0.27 dB less
at ss_hot and 0.03 dB more at ff_cold. About 0.1 dB of each difference is the source
temperature above, and the rest is the new point and layout.
