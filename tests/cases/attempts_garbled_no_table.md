# Attempts at the gain rows

Attempt 2's heading has no figures table under it.

| column | transistors, passives, temperature |
|---|---|
| tt | tt, typ, 27 C |

## Attempt 1: first

- Date: 2026-12-21
- Layout commit: c18b887
- Run: `signoff run signoff/uwb_lna.toml` of 2026-12-21 at commit c18b887

| row | tt | ss_hot | ss_cold |
|---|---|---|---|
| gain | 9.30 | 8.72 | - |
| gain_mismatch | 9.26 to 9.34 | - | - |
| gain_crossing | - | 8.72 | 6.36 |
| power | 0.815 | not recorded | - |

Some prose on what changed.

## Attempt 2: second

- Date: 2026-12-22
- Point: designs/second_layout.op.toml
- Layout commit: ee1e46d
- Run: `make third-layout` of 2026-12-22


## Attempt 3: third

- Date: 2026-12-23
- Layout commit: e64bbb2 (the core), 3f1a187 (the generator)
- Run: `signoff run signoff/uwb_lna.toml` of 2026-12-23 on the views of commit b3d8416

| row | tt | ss_hot | ss_cold |
|---|---|---|---|
| gain | 9.33 | 8.87 | - |
| gain_mismatch | 9.07 to 9.56 | - | - |
| gain_crossing | - | 8.87 | 8.45 |

## Analysis

Not a record, so it is skipped.

| row | tt |
|---|---|
| gain | nonsense |
