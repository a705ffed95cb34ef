# Two-tone IIP3

benches/iip3.sp drives the block through the usual port, bond wire and load with two equal
tones at 3.9 and 4.1 GHz. The third-order products then fall at 3.7 and 4.3 GHz, and all four
lines sit on exact bins of 100 MHz. Each transient runs 20 ns at a 5 ps step, settles for
10 ns and keeps the last 10 ns, one period of the bin. The bench runs two levels, -40 and
-30 dBm available per tone from the 50 ohm source (P = Vpk^2 / (8 x 50)), and writes each
record with `wrdata`.

benches/iip3_post.py, the bench's `post` script, takes a rectangular-window DFT of each
record at the bins it needs. It reads the input level from the EMF record, and gives output
powers in dBm into 50 ohm. Each level gives IIP3 = P_in + (P_fund - P_IM3) / 2, and the
low level's figure is iip3_dbm. The script prints no figure, so the row fails, when a record
is missing, garbled, short or on a step that puts no bin exactly, when the EMF is not two
equal tones, when IM3 is more than 100 dB under the tones or less than 20 dB over the quiet
bins between the products, when the two levels are under 6 dB apart, when the fundamental's
slope leaves 0.9-1.1 or IM3's leaves 2.7-3.3, or when the two levels' IIP3 differ by more
than 1 dB. tests/test_iip3.py holds each of these with a case just past the limit, a
synthetic cubic record against the hand figure, and the whole bench on a cubic stand-in.

## Results

The stretch row asks for at least -10 dBm. `signoff run signoff/uwb_lna.toml` of 2026-12-23
judged it after extraction. The other columns are `signoff sim` runs of the same day:

| corner | signoff run (dBm) | sim, extracted (dBm) | sim, extracted, -30 dBm level | sim, schematic (dBm) | seconds a sim run, extracted |
|---|---|---|---|---|---|
| tt | 1.70 | 1.78 | 1.45 | 1.11 | 20.6 |
| ss_hot | -0.87 | -0.87 | -1.16 | -1.82 | 20.5 |
| ff_cold | 2.33 | 2.21 | 1.94 | 1.90 | 21.0 |

The signoff run and the sim runs differ by up to 0.12 dB at tt and ff_cold. We have not
found why.

The step was chosen from tt on the schematic: 0.98 dBm at 1.25 ps, 1.02 dBm at 2.5 ps and
1.11 dBm at 5 ps.

## Cross-check

A single 1 GHz tone of -30 dBm available on the schematic at tt puts HD3 at 3 GHz 70.55 dB
under the fundamental. For a memoryless cubic the two-tone IM3 is three times HD3, so
IIP3 = P_in + (P_fund - P_HD3) / 2 - 10 log10(3) / 2 = -30.00 + 35.28 - 2.39 = 2.89 dBm,
1.78 dB over the bench's 1.11 dBm. The cubic ignores the stage's frequency response (the
gain is 12.64 dB at 1 GHz and 11.32 dB at 4 GHz). tests/test_iip3.py reruns both and allows
3 dB.
