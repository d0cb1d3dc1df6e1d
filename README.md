# FVC dual-loop PLL on IHP SG13G2

This IP is a per-tile clock generator for a many-core accelerator on the open IHP SG13G2 kit, at 1.2 V ±5 % from −40 to 125 °C. A 50 MHz reference and an integer N of 10 to 20 lock a three-stage current-starved ring at 500 to 1000 MHz, and an output divider of 1, 2 or 4 gives the tile 125 MHz to 1 GHz.

Two loops share one control node and there is no charge pump. The frequency loop compares two ramp-and-hold frequency-to-voltage converters (FVCs) in a transconductor, which makes it the loop's proportional term. The phase loop averages an XOR detector behind ÷4 dividers and integrates its error against V_REF in a second, much weaker transconductor. Both currents land on the 20 pF capacitor at V_CTRL. The lock angle between the reference and the feedback clock is set by V_REF as θ = V_REF/V_DD·720°, in reference-period degrees, from 180° to 540°.

```
 ref 50M ─┬─ div2 ─ r2 ─┬─ fvc ─ vr ──────────┐ ota_freq ───────────┐
          │             └─ div2 ─ r4 ─┐       │                     │
          │                          xorpd ─ vlf ─ ota_phase ───────┤
          │             ┌─ div2 ─ f4 ─┘  vref(angle) ─┘             │
  fb ─────┼─ div2 ─ f2 ─┴─ fvc ─ vf ──────────┘      itrim(trim) ───┤
          │                                                         ├─ vctrl (C_C, preset) ─ vco(band) ─┬─ outdiv ─ outbuf ─ clk_out
          └──────────── counter ◄── prescaler 2/3 ◄─────────────────────────────────────────────────────┘
   bias (beta multiplier) feeds the FVC ramps from one gate line, both transconductors, itrim, vco and cmp.
   cmp (auto-zeroed) compares vf with vr, the filtered vlf with vref, or V_CTRL with the window taps, for the logic.
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads) and names the run that made it. Unmet rows are shown as unmet; the list of everything still open is `signoff/pending`.

| Row | Limit | Typical | Run |
|---|---|---|---|
| lock_typ | locked = 1 | not yet run | loop bench |

## Quick start

You need ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, GNU make and the sign-off tool `signoff`. The project's sign-off is `signoff`, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | closes the loop at the typical corner (the settling run, then the transistor run) |
| `make test` | runs the project's tests |

Each block bench runs on its own with `make bench-NAME CORNER=typ` (corners typ, slow, fast, slow_cold, fast_hot). `make signoff` runs the whole sign-off, and `make crossings` runs every block bench at every corner and crossing, which takes hours and is not part of CI.

## Where things are

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit for each block, and the core that instantiates them |
| benches/ | one ngspice testbench for each block, and the behavioural reference loop |
| fvcpll/ | the bench runner, the loop bench and the waveform measurements |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | the project's tests |
| doc/ | blocks and ports, design notes and the design review |
