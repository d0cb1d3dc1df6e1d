# cmp

The comparator is a two-stage preamplifier with output offset storage, followed by a StrongARM latch and a NAND set-reset latch. A 4-way mux picks the input pair. Each preamplifier input sees a 150 fF cap_cmim whose far plate is switched between the two inputs. During auto-zero the plates take the swapped inputs while the gates are reset to a bias level vb. During the compare phase the plates take the inputs in order, so the gate step is twice the input difference and every offset stored in the preamplifier cancels. Because the gates sit at vb whatever the input, the input common-mode range is set by the transmission gates alone.

The mux selects the pair below. The phase pair passes through its own matched low-pass (212 kΩ of rppd and 5 pF of cap_cmim on each side, 150 kHz), so the kickback reaches both sides alike. V_CTRL, wlo and whi never touch a switch. Each drives the gate of a follower that is always biased (PMOS followers for the compare against wlo, NMOS followers for the compare against whi), and the mux takes the follower outputs.

| s1 s0 | First input | Second input |
|---|---|---|
| 0 | vf | vr |
| 1 | vlf, low-passed | vref, low-passed |
| 2 | vctrl, PMOS follower | wlo, PMOS follower |
| 3 | vctrl, NMOS follower | whi, NMOS follower |

`out` is high when the first input is higher.

## Ports

| Port | Direction | Use |
|---|---|---|
| vr, vf | in | FVC outputs |
| vlf, vref | in | phase pair, low-passed inside; in the core the port vlf takes xorpd's comparator tap vlc, not the loop's vlf |
| vctrl | in | loop node, gate load only |
| wlo, whi | in | window taps from vctrl, gate load only |
| s0, s1 | in | select, full-swing logic levels |
| clk | in | decision clock, 50 MHz or slower |
| ib | in | 10 µA from bias, ended in a diode NMOS through 15 kΩ |
| out | out | decision, full swing |

## Clock phases

| Time | Action |
|---|---|
| clk rises | the latch decides, `out` changes about 0.3 ns later |
| clk rise + 2.3 ns (typ) | gate resets close, plates take the swapped inputs (auto-zero) |
| clk falls | latch precharges, `out` is held |
| clk fall + 0.5, 1.1, 1.7 ns | first-stage, second-stage and latch-input resets open in that order |
| clk fall + 2.3 ns | plates take the inputs in order (compare) |

The inputs are sampled twice: at the end of auto-zero (about 2.3 ns after clk falls) and at the next rising edge. The decision follows the sum of the two differences, so an input that changes must be settled before clk falls. `out` is valid from 1 ns after the rising edge until the next one, so the logic can sample it on the next falling edge or the next rising edge.

After a change of the select, the followers and the mux nodes need up to six decisions at 50 MHz to settle (the NMOS followers sink only 2.5 µA when the mux swings from the PMOS followers to them). The logic must discard the first eight decisions after a select change.

## Results

Each row comes from `python3 -m fvcpll.bench benches/cmp.sp --corner CORNER` on the schematic with estimated wire loads. The testbench sweeps vf − vr from −10 to +10 mV in 0.5 mV steps, one decision a step, at common modes of 0.24, 0.6 and 0.96 V, with vf and vr through 2 kΩ. The threshold is the midpoint of the step where the decisions change, so it is known to ±0.25 mV. A threshold of 0.25 mV means it lies between 0 and +0.5 mV. Resolution is the smallest |x| on the grid from which every decision is right on both sides. A second instance takes the phase pair reversed (−1 mV) and its vctrl at whi − 2 mV, so both polarities are checked. The kick is 20 pF times the peak-to-peak ripple of a 20 pF vctrl source held through 1 MΩ, over five decisions, and the net figure is the charge that entered the pin over those five decisions, per decision.

| Figure | typ | slow | fast |
|---|---|---|---|
| offset_mv (worst common mode) | 0.25 | 0.25 | 0.25 |
| res_mv | 0.5 | 0.5 | 0.5 |
| cm_min_v to cm_max_v that pass | 0.24 to 0.96 | 0.24 to 0.96 | 0.24 to 0.96 |
| phase pair at ±1 mV, window at 0.55 V and at whi − 2 mV | right | right | right |
| kick_fc, s = 2 | 0.78 | 0.62 | 0.76 |
| kick_s3_fc | 0.24 | 0.27 | 0.22 |
| kick_s0_fc | 0.012 | 0.011 | 0.012 |
| kick_net_s2_fc, per decision | 0.028 | −0.18 | −0.16 |
| kick_net_s3_fc, per decision | −0.096 | −0.041 | 0.042 |
| power_uw | 90.8 | 85.4 | 98.1 |
| CPU time (s) | 320 | 302 | 302 |

The typ column was rerun after the `skew` parameter was removed from the block. The slow and fast columns come from the earlier testbench, in which the second instance had a 10 % wider input device, and have not been rerun.

A kick of 0.78 fC moves the 20 pF loop node by 39 µV and returns within the cycle. The net charge is measured 100 ns after the select change, while the followers are still settling. Even taken at face value, 0.18 fC a decision at 50 MHz is 9 nA for as long as a window check runs.

## Offset under mismatch

The offset that auto-zero must remove is drawn from the kit's own mismatch models (mos_*_mismatch, res_*_mismatch and cap_*_mismatch), which the bench runner loads with `.option seed=N` when you give it `--seed N`:

```
python3 -m fvcpll.bench benches/cmp_mismatch.sp --corner typ --seed 1
```

The testbench holds one comparator at a common mode of 0.6 V, with vf and vr through 2 kΩ, vlf through 10 kΩ and vref through 20 kΩ, and finds the threshold of select 0 and of select 1. Each input point is its own transient from a fresh operating point, so the 150 kHz low-pass of the phase pair is settled at every point. The clock starts high, which makes the operating point the auto-zero phase, and the three decisions that follow are taken. The input x (vf − vr, or vlf − vref) is tried at −1 and +1 mV first, at ±5 mV only if one of those is wrong, and is then bisected until the interval is 0.25 mV wide. The threshold is the middle of that interval, so it is known to ±0.125 mV. `resolved` is 1 when every decision at |x| ≥ 1 mV is right and every sample of `out` was taken. In every run below the three decisions at each point agreed.

| Seed | typ, s = 0 (mV) | typ, s = 1 (mV) | slow, s = 0 (mV) | slow, s = 1 (mV) | fast, s = 0 (mV) | fast, s = 1 (mV) | delvto of xm1a − xm1b at typ (mV) |
|---|---|---|---|---|---|---|---|
| 1 | −0.625 | −0.625 | −0.375 | −0.375 | −0.375 | −0.375 | −3.8 |
| 2 | 0.125 | 0.125 | −0.375 | 0.125 | −0.125 | −0.375 | −5.4 |
| 3 | −0.375 | −0.375 | 0.125 | 0.125 | 0.125 | 0.125 | 4.2 |
| 4 | 0.125 | 0.125 | | | | | 3.8 |
| 5 | 0.125 | 0.375 | | | | | 3.7 |
| 6 | −0.125 | −0.125 | | | | | −1.0 |
| 7 | −0.125 | 0.125 | | | | | −0.3 |
| 8 | 0.125 | 0.125 | | | | | −0.1 |
| 9 | 0.875 | 0.625 | | | | | −3.2 |
| 10 | −0.375 | −0.375 | | | | | −2.4 |

`resolved` is 1 in all 16 runs. A run is ten transients of 75 ns and takes 38 to 49 s of CPU time at typ, 38 to 54 s at slow and 32 to 47 s at fast (ngspice analysis time, one thread). The last column is the threshold-voltage shift that the kit drew for xm1a minus the one for xm1b, read from an operating point of the same netlist. It shows that the samples carry several millivolts of real offset (σ = 3.9 mV for a 4 µm by 0.5 µm pair).

Every sample flips within ±1 mV at both selects. Seeds 1 and 9 at typ lie outside ±0.5 mV, so the residual target of 0.5 mV is not met on every sample. The two selects give nearly the same threshold, which puts the residual after the mux, in the preamplifier, its storage capacitors and the latch, rather than in the mux or the low-pass.

## Crossings

`make crossings` runs benches/cmp.sp at the four crossings defined in fvcpll/bench.py. Each row below is one run of `build/venv/bin/python -m fvcpll.bench benches/cmp.sp --corner CROSSING` on the present cell. The row is an input common-mode range of 0.2 to 0.8·V_DD and a residual offset of at most 0.5 mV, which this testbench resolves to its 0.5 mV grid.

| Crossing | offset_mv | res_mv | Common modes that pass (V) | Phase pair and window | kick_fc | kick_net_s2_fc | power_uw | CPU time (s) | Row met |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.25 | 0.5 | 0.24 to 0.96 | right | 0.71 | −0.05 | 81.5 | 171 | yes |
| fast_hot | 0.25 | 0.5 | 0.24 to 0.96 | right | 0.75 | −0.30 | 89.5 | 162 | yes |
| slow_rbcs | 0.25 | 0.5 | 0.24 to 0.96 | right | 0.70 | 0.09 | 82.3 | 231 | yes |
| fast_rwcs | 0.25 | 0.5 | 0.24 to 0.96 | right | 0.82 | 0.82 | 87.7 | 258 | yes |

The net charge at fast_rwcs, 0.82 fC a decision, is about 41 nA on V_CTRL at 50 MHz for as long as a window check runs. It is measured while the followers still settle after the select change, as at the other corners. Mismatch was not run at the crossings.

## Design notes

- The RC delay line first had three inverters a stage, so alternate taps were inverted. The first-stage reset then closed for a 1.5 ns pulse only, the gates floated at up to 15 mV from vb during auto-zero, and the second instance, which then had a 10 % wider input device, decided wrong against whi at 2 mV. Each stage now has two inverters, and the resets hold for the whole auto-zero phase.
- At 2.63 µs the full testbench stopped with a timestep too small on ib. That node carried a 0.5 pF cap_cmim (with its 55 mΩ series resistor) and little else. A PMOS in inversion now decouples vb, and the run completes at every corner.
- Samples of `out` a few microvolts below zero were taken as failed measures. The testbench now marks a failed measure with −10 V.
- The subcircuit carried a parameter `skew` (default 1) that widened xm1a, and benches/cmp.sp set it to 1.1 on its second instance to create an offset. A test variation must never be a switch in the product, because nothing stops a parent netlist from setting it and the layout cannot follow it. The parameter has been removed, xm1a and xm1b have plain equal sizes, and the offset test now runs on the kit's mismatch samples in benches/cmp_mismatch.sp.

## Open points

- Mismatch was run for select 0 and 1 only. The follower mismatch in the window compares (select 2 and 3) is not auto-zeroed and stays in the window thresholds (a few mV, which the window can afford).
- The residual exceeds 0.5 mV on two of ten typ samples (0.875 mV at worst). The source of the residual after auto-zero has not been traced.
- Mismatch ran at 0.6 V common mode and for ten samples at typ and three at slow and fast. The 0.24 and 0.96 V common modes and the crossings were not run on mismatch.
- The grid of benches/cmp.sp is 0.5 mV, so that testbench shows the 0.5 mV residual target only to that step.
- Only the last decision of each select segment is checked, and only at 50 MHz.
