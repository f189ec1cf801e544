# Comparator offset by device group

Offset sigma of one ip_cmp at the OTA output (mV), 30 fixed-seed samples (seeds 1 to 30) at tt, fast
mode, with the kit's mismatch on for one device group of ip_cmp and off (instance parameter
`mm_ok=0`, which zeroes the agauss terms of delvto, factuo, w and l of the MOS wrappers and the
area term of cap_cmim) for every other device of the cell. Made from the decks of `signoff sim
signoff/initpredict.toml comparator --corner tt --samples 30 -j 1`, each deck's cell copy edited
and run again with ngspice on one core; the copies are not kept. Bench: the comparator bench with
80 fF on VOP, VON and 32 fF on each other tap (before its switched loads, which moved no sample's
offset: sample 1 read -0.7133 mV with both).

## As signed off (commit 7c9e9f0)

| group | devices | sigma | mean |
|---|---|---|---|
| all | every device (the row's own figure) | 7.34 | -4.12 |
| none | no mismatch | 0 | -0.71 |
| input pair | XM1, XM2 (2.4u/0.5u) | 4.41 | -0.27 |
| latch NMOS | XM5, XM6 (0.6u/0.3u) | 5.68 | -1.38 |
| latch PMOS | XM3, XM4 (1u/0.3u) | 2.28 | -0.54 |
| tail and resets | XMT, XMR1 to XMR4 | 0.78 | -0.72 |
| far-plate switches | XS1N to XS4P | 0.35 | -0.82 |
| gate-reset switches | XR1N to XR2P | 0.42 | -0.96 |
| caps | XCP, XCN, XCFP, XCFN | 0.58 | -0.78 |
| SR latch, strobe inverter, clear | XL1A to XL2D, XIN, XIP, XQR | 0.96 | -0.74 |

The groups' sum of squares, 7.69 mV, is near the whole (7.34 mV): the shares add as independent.

## Latch sizes tried (PMOS 3u/0.3u in each)

| latch NMOS | input pair | latch NMOS | latch PMOS | all (signoff sim row) |
|---|---|---|---|---|
| 4u/0.3u (A) | 4.36 | 5.34 | 1.32 | 6.83 |
| 0.6u/0.6u (C) | | 5.18 | | |
| 1u/1u (B) | | 2.82 | | |
| 2u/1u (D, kept) | | 2.43 | | 4.64 |
