# Behavioural reference loop

`benches/loop_behavioural.sp` closes the whole FVC dual-loop PLL at the typical corner on ideal blocks. It is the reference that the phase-domain model and the transistor loop can be compared with, and it contains no kit device. Every block follows the port names and sign conventions of doc/blocks.md.

## What the deck models

| Block | Behavioural form |
|---|---|
| reference and ring | two quadrature oscillators turning at the ÷4 rate, 12.5 MHz for the reference and f_vco/(4N) for the ring, with f_vco = 1 GHz·exp(0.8·(V_CTRL − 0.55 V)) |
| div2, counter | r4, r2, f4 and f2 derived from the oscillator states (see below) |
| fvc (reference and feedback) | 720 µA into 24 pF while the ÷2 clock is high, sampled onto a 24 pF hold and reset while it is low, no output low-pass |
| ota_freq | 210 µS, tanh limit at ±25 µA, inp = vf, inn = vr |
| xorpd | ideal XOR of r4 and f4 at full V_DD into 20 kΩ/4 pF and 200 kΩ/0.4 pF (poles at 1.45 and 2.7 MHz) |
| vref | V_DD·(0.25 + k/14) at code 4, so θ_set = 385.7° |
| ota_phase | 6 µS, tanh limit at ±3.6 µA, inp = vlf, inn = vref, enabled by `enp` |
| vctrl | 20 pF, started from the preset value by an initial condition |

The ring is not integrated as an unbounded phase, because a phase of hundreds of volts would be resolved only to reltol of its own size. You will find the phase of each oscillator held instead as a point (x, y) on a 1 V circle, with a weak radial term that keeps the radius at 1 V. The ÷4 clock is the sign of y and the ÷2 clock the sign of x·y, which reproduces a chain of ÷2 stages exactly (f4 toggles on every rising edge of f2). The FVC's sample and reset windows are taken from the same state while the ÷2 clock is low. The ÷2 clock stays high for exactly one fb period, whatever the frequency does meanwhile, so the FVC sees the true period and no 1 GHz edge has to be simulated. The reference uses the same oscillator and FVC as the ring, so that numerical errors common to both cancel at lock. XSPICE d_osc was not used, because its clocks are digital events and would reach the FVC ramps and the XOR through bridges, each with its own delay or up to one time step of timing error.

The lock angle is measured on rising edges of r4 and f4 at V_DD/2 as ((t_f4 − t_r4) mod 4T_ref)/T_ref·360°, once per r4 cycle.

## Running it

```
python3 -m fvcpll.bench benches/loop_behavioural.sp --corner typ
```

The deck runs three transients in one ngspice, with trap, reltol 1e-4 and a 0.1 ns step cap.

| Run | Start | Stop | What it shows |
|---|---|---|---|
| lock | N = 20, V_CTRL 10 mV above the lock value (0.56 V), phase 30° behind θ_set | 15 µs | lock from the preset, final angle and ripple |
| fll | N = 18 in lock, ota_phase disabled, N set to 20 at 1 µs | 5 µs | FLL-only frequency settling to 0.1 % |
| pll | N = 18 in lock at θ_set, N set to 20 at 1 µs | 14 µs | PLL phase settling to within 3° of θ_set |

Apart from its figures, the deck leaves `phase_lock.txt`, `phase_pll.txt` (angle at each r4 edge), `lock_vctrl.txt` and `fll_vctrl.txt` in its run folder, build/bench/loop_behavioural/typ/. 

## Results

The command above gave these figures at the typical corner, taking 45 s of CPU (cpu_s, user and system time of the ngspice process).

| Figure | Value | Run |
|---|---|---|
| locked | 1 | lock |
| lock_us | 1.48 | lock |
| theta_final_deg | 385.74 | lock |
| theta_set_deg | 385.71 | lock |
| theta_error_deg | 0.026 | lock |
| vctrl_final_v | 0.550 | lock |
| vctrl_ripple_mv_pp | 0.025 | lock |
| vlf_ripple_mv_pp | 9.3 | lock |
| fc_mhz (assumed) | 0.802 | all |
| fz_mhz (assumed) | 0.227 | all |
| fll_settle_us | 0.80 | fll |
| fll_error_end_ppm | 5.5 | fll |
| pll_settle_us | 3.12 | pll |
| pll_step_peak_deg | 326 | pll |
| cpu_s | 45.2 | all three |

`locked` is 1 when the angle at every r4 edge of the last 20 reference cycles lies within 3° of the last one, and `lock_us` is the time after which it stays there. `fll_settle_us` and `pll_settle_us` count from the N step. Note that these figures are from ideal blocks. The specification's settling rows are judged at the slow corner by the fitted model.

## Checks against the loop equations

The assumed crossover is f_c = K_V·gm_f·V_F/(2π·C_C) = 0.80 MHz and the zero is f_z = gm_p·V_DD·f_ref/(4π·gm_f·V_F) = 0.23 MHz, so ω_z/ω_c = 0.28. At code 4, V_REF = 0.643 V and θ_set = 385.7°. The loop settles at 385.74°, within 1.4 ps of the equation, and V_CTRL ends at 0.550 V, the lock point of the ring.

The FLL settles faster than 1/ω_c alone predicts. The frequency error decays with a time constant of 0.164 µs where 1/ω_c is 0.198 µs. The FVC's delay (about 33 ns from the middle of the ramp to the middle of the hold) moves the real pole of ω_c·e^(−s·T_D)/s to about 6.2·10⁶ s⁻¹, which matches. You must therefore give the fitted model its T_D, because a model without it reads the FLL settling about 20 % slow, which is the whole tolerance that the specification allows between the model and the transistors.

After the N step from 18 to 20 the angle swings 326° above θ_set. The XOR slips only above 1440° − θ_set = 1054°, so at typical the peak at 712° leaves 342° of margin.

The ideal FVCs hold equal values at lock, so the V_CTRL ripple comes from the phase path. The 9.3 mV of V_LF ripple at 25 MHz gives about 18 µV p-p through gm_p into C_C. The printed figure moved between 19 and 28 µV with the step cap, so the excess is numerical. A 5.5 ppm frequency error remains at the end of the FLL-only run, and it falls to 0.26 ppm with a 50 ps step cap. It comes from the gate edges of the two FVCs landing on different time steps, and it is far below the 0.1 % criterion.

## Sign conventions

The conventions of doc/blocks.md close a stable loop and need no change. With inp = vf and inn = vr on ota_freq, a slow ring gives a longer fb period, a higher vf and current into V_CTRL, which speeds the ring up. With inp = vlf and inn = vref on ota_phase, the stable point lies on the rising side of the XOR triangle, where f4 lags r4 by θ_set/4 of the r4 cycle. A lagging fb raises V_LF and again sends current into V_CTRL. The falling side, at 1440° − θ_set, is the unstable point.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| With a 0.5 ns step cap, the angle settled 19° off, V_CTRL ripple was 2.5 mV, and the PLL run never settled | The ramp charge rides on tanh gate edges about 0.3 ns wide. The step control does not see them, so the charge depended on where the steps fell. | Step cap of 0.1 ns. The figures agree with a 50 ps cap to within 0.01° and 0.5 % in settling time, at 45 s of CPU against 85 s. |
| The runner would have collected every edge measure as a figure | ngspice prints each `meas` result as `name = value` | Every measure is redirected to edges.log in the run folder |
| A measure with no crossing printed `Error:` in a trial deck | The runner treats any `Error` line as a failed run | The number of r4 edges is fixed from the reference before measuring, and a sentinel catches a missing f4 edge, which then prints nan |
| `Error: label.txt: no such variable` | ngspice reads `$label.txt` as one variable name | The file name is built as `phase_{$label}.txt` |
| `rusage time` gave only the last circuit's time, and `shell` commands arrived altered | `rusage time` restarts at every `reset`, and `shell` lines lose their single quotes, spaces around `=` and anything after `//` | The process's own user and system time is read by a short Python line in double quotes |

Note that the output of `shell` appears in run.log ahead of ngspice's own buffered lines, so `cpu_s` is printed before the figures of the last run.
