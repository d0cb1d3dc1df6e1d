# Sizing tables

The sizing tables give the small-signal figures of sg13_lv_nmos and sg13_lv_pmos against gm/ID, and the stage delay of a minimum-length inverter, at the typ, slow and fast corners. Every figure comes from ngspice runs of the kit's own models, so you can size a block from the tables and expect its testbench to agree with them.

## Building the tables

The tables are built into build/sizing/ and are never committed. Build them with

```
make sizing
```

or directly with `build/venv/bin/python -m sizing.tables --all`. Use `--corner slow` for one corner, `--no-inverter` to skip the delay chains, and `--summary` to print the reference points of tables that are already built. The whole build of three corners takes about 70 CPU-seconds on one thread.

Each corner gives two files:

| File | Contents |
|---|---|
| mos_CORNER.csv | one row a bias point of every device, length, finger width and V_DS |
| inverter_CORNER.csv | FO1 and FO4 delay of each inverter size |

## Device sweeps

Every device is a single finger with its source and bulk tied, swept in V_GS from 0 to V_DD in 5 mV steps at a fixed V_DS. One deck holds every device of a corner, with the drain and source areas that the kit would compute for that finger. The grid is:

| Axis | Tabled values |
|---|---|
| L | 0.13, 0.26, 0.5, 1, 2, 3 µm |
| Finger width | 0.5, 1, 2, 5, 10 µm |
| V_DS | 0.15, 0.3, 0.9 V and V_DD/2 of the corner |

The columns of mos_CORNER.csv are:

| Column | Meaning |
|---|---|
| device, length, finger, vds, vgs | the bias point (m, V) |
| id, gm, gds, cgg | drain current, transconductance, output conductance and total gate capacitance of the finger |
| id_per_um | ID/W (A per µm of width) |
| id_density | ID/(W/L) (A) |
| gm_id, gm_gds | gm/ID (1/V) and intrinsic gain |
| ft | gm/(2π·C_gg) (Hz) |
| vth | threshold voltage reported by the model (V) |

For the PMOS, vgs, vds and every current are magnitudes (V_SG and V_SD). The figures are the model's own operating-point values, read through the PSP instance inside the kit's wrapper. The wrapper sg13_lv_nmos holds an instance Nsg13_lv_nmos, so the probe of an instance xm is `@n.xm.nsg13_lv_nmos[gm]` (and `nsg13_lv_pmos` for the PMOS). Note that PSP's `cgg` is the intrinsic gate capacitance only. The overlaps `cgsol` and `cgdol` are reported apart, so C_gg in the tables is their sum. That sum matches the gate current of a 1 MHz AC run to better than 0.1 %, where `cgg` alone was 14 % short for a 1 µm / 1 µm NMOS at V_GS = V_DS = 0.6 V.

## Lookup

The module gives lookups that interpolate the tables:

```python
from sizing import tables

p = tables.lookup("nmos", length=1e-6, corner="typ", gm_id=12)
w = tables.width_for("pmos", 0.5e-6, 20e-6, corner="slow", gm_id=15, finger=5e-6)
t = tables.inverter_delay(2e-6, fanout=4, corner="fast")
```

`lookup` takes exactly one of `gm_id` and `vgs` and returns a dict of `vgs`, `gm_id`, `id_density`, `id_per_um`, `gm_gds`, `ft` and `vth`. V_DS is V_DD/2 of the corner unless `vds` is given, and the finger width is 1 µm unless `finger` is given. A gm/ID is looked up on the branch above the curve's peak in weak inversion, where gm/ID falls steadily with V_GS. Between tabled lengths and finger widths the lookup interpolates in log L and log W, and between tabled V_DS linearly. A point outside the tables, a missing file or a garbled file raises `TableError` rather than extrapolating.

Look up the finger width that you will draw. The density at a given gm/ID depends on the finger width through the narrow-width effects of the models. At typ and gm/ID = 10, a 10 µm finger carries more or less current per µm than a 1 µm finger by:

| Device | L = 0.13 µm | L = 0.5 µm | L = 1 µm |
|---|---|---|---|
| NMOS | +19.0 % | +7.5 % | +5.6 % |
| PMOS | −2.8 % | −10.8 % | −11.6 % |

The NMOS also reaches that gm/ID about 33 mV lower in V_GS with 10 µm fingers, so a bias taken by V_GS from the wrong finger width errs further. In a direct operating point at typ, a 10 µm / 1 µm NMOS drawn as one finger carried 42 % more current than the same device drawn as ten 1 µm fingers, both at the V_GS that the 1 µm table gives for gm/ID = 10. The table assumes every finger of a device has the same width.

V_DS matters as much for the gain. An NMOS of L = 1 µm at gm/ID = 10 gives gm/gds of 6.0, 22.8, 33.3 and 43.2 at V_DS of 0.15, 0.3, 0.6 and 0.9 V (PMOS 7.1, 55.4, 148 and 235), so look up a cascode or a mirror at its own V_DS.

## Inverter delay

The inverter has L = 0.13 µm and W_P = 2·W_N, with W_N of 0.5, 1, 2, 4 and 8 µm (the 16 µm PMOS is drawn as two fingers). A pulse source with 30 ps edges drives each chain through 50 Ω. A chain has four equal stages, and every stage output drives the next stage plus fanout − 1 copies whose outputs are open. The delay of the third stage, whose input edge has been shaped by two equal stages, is taken at V_DD/2 from a transient with a 1 ps step. tpd is the mean of the falling and rising delays. The chains carry no wire load, so add your own estimate for a drawn net.

As a check on the FO4 figure, the kit's typical library (1.20 V, 25 °C) gives sg13g2_inv_1 (0.74 µm / 1.12 µm) a mean delay of about 79 ps into 11.5 fF (four of its inputs) at a 97 ps input transition, close to the table's 79 ps at W_N = 1 µm.

## Reference points

The figures below were printed by `build/venv/bin/python -m sizing.tables --all` (1 µm fingers, V_DS = V_DD/2 of each corner: 0.6, 0.57 and 0.63 V at typ, slow and fast).

| Corner | Device | L (µm) | gm/ID (1/V) | V_GS (V) | ID/W (µA/µm) | gm/gds | f_T (GHz) |
|---|---|---|---|---|---|---|---|
| typ | NMOS | 0.5 | 10 | 0.452 | 9.52 | 26.7 | 3.57 |
| typ | NMOS | 0.5 | 20 | 0.306 | 1.21 | 28.2 | 1.29 |
| typ | NMOS | 1 | 10 | 0.422 | 5.19 | 33.3 | 1.05 |
| typ | NMOS | 1 | 20 | 0.278 | 0.679 | 35.2 | 0.409 |
| typ | PMOS | 0.5 | 10 | 0.533 | 2.86 | 90.1 | 1.05 |
| typ | PMOS | 0.5 | 20 | 0.395 | 0.409 | 178.5 | 0.383 |
| typ | PMOS | 1 | 10 | 0.522 | 1.50 | 148.4 | 0.290 |
| typ | PMOS | 1 | 20 | 0.386 | 0.218 | 303.7 | 0.111 |
| slow | NMOS | 0.5 | 10 | 0.400 | 4.69 | 22.5 | 1.99 |
| slow | NMOS | 0.5 | 20 | 0.220 | 0.351 | 24.1 | 0.494 |
| slow | NMOS | 1 | 10 | 0.364 | 2.43 | 28.4 | 0.565 |
| slow | NMOS | 1 | 20 | 0.184 | 0.179 | 29.7 | 0.156 |
| slow | PMOS | 0.5 | 10 | 0.492 | 1.79 | 99.7 | 0.721 |
| slow | PMOS | 0.5 | 20 | 0.309 | 0.122 | 300.8 | 0.154 |
| slow | PMOS | 1 | 10 | 0.482 | 0.921 | 165.6 | 0.198 |
| slow | PMOS | 1 | 20 | 0.301 | 0.0659 | 543.6 | 0.0477 |
| fast | NMOS | 0.5 | 10 | 0.459 | 15.1 | 29.8 | 5.19 |
| fast | NMOS | 0.5 | 20 | 0.327 | 2.36 | 32.9 | 2.07 |
| fast | NMOS | 1 | 10 | 0.433 | 8.66 | 36.7 | 1.60 |
| fast | NMOS | 1 | 20 | 0.304 | 1.41 | 40.7 | 0.672 |
| fast | PMOS | 0.5 | 10 | 0.526 | 3.98 | 86.1 | 1.36 |
| fast | PMOS | 0.5 | 20 | 0.404 | 0.719 | 143.5 | 0.581 |
| fast | PMOS | 1 | 10 | 0.514 | 2.11 | 141.3 | 0.380 |
| fast | PMOS | 1 | 20 | 0.393 | 0.389 | 237.8 | 0.167 |

Note that the slow corner runs at 125 °C, so a gm/ID of 20 there sits deeper in weak inversion than at typ, and its densities are far lower.

Inverter delay from the same run:

| W_N (µm) | FO1 typ (ps) | FO4 typ (ps) | FO1 slow (ps) | FO4 slow (ps) | FO1 fast (ps) | FO4 fast (ps) |
|---|---|---|---|---|---|---|
| 0.5 | 27.2 | 80.7 | 38.6 | 112.5 | 19.6 | 58.8 |
| 1 | 26.5 | 78.7 | 37.4 | 109.2 | 19.2 | 57.8 |
| 2 | 25.8 | 76.6 | 36.4 | 106.3 | 18.7 | 56.5 |
| 4 | 25.1 | 74.8 | 35.5 | 103.7 | 18.3 | 55.2 |
| 8 | 22.5 | 68.4 | 31.5 | 94.5 | 16.5 | 50.7 |

## Tests

tests/test_sizing.py builds a small typ table (L = 0.5 and 1 µm, 1 and 10 µm fingers, 10 mV steps) through the same code in about 10 s and checks it against separate ngspice runs of sized devices:

- A 10 µm / 1 µm device, in ten 1 µm fingers and in one 10 µm finger, at the V_GS that the table gives for gm/ID = 10, carries the current that the table's density predicts within 3 %, at V_DS = V_DD/2 and at 0.3 V.
- gm/ID, gm/gds and f_T of a 1 µm / 1 µm device, taken from finite differences of the drain current and from the gate current of an AC run, agree with the table within 3 %.
- gm/ID never exceeds q/kT at 27 °C (or at 125 °C for a slow curve).
- V_GS, density and f_T fall as gm/ID rises, current rises with V_GS, and gm/gds rises with V_DS.
- A missing table, a wrong header, an unreadable or non-finite value and a truncated file each raise `TableError`.

## Limits

- The tables cover the lv devices with source and bulk tied. Body effect in a stacked device is not tabled.
- Only the typ, slow and fast corners are built. The crossings slow_cold and fast_hot can be built with `--corner` but have not been run.
- Mismatch is not tabled.
