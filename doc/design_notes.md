# Design notes

Each entry is a design failure met while the blocks and the loop were brought up, with its cause and its fix. The block notes in doc/notes/ give each block's design, its figures per corner and its open points, and doc/notes/loop.md gives the loop bench's method and its runs.

## vco

| Failure | Cause | Fix |
|---|---|---|
| The V-to-I stage's floor-current sink left saturation at V_CTRL = 0.3 V | The follower's V_GS of about 0.42 V put its source at 26 mV | The floor current moved to the summing diode |
| The follower went into triode at 0.8 V at slow | A 4 µm summing diode dropped `vpd` to within 0.1 V of the follower's source | 8 µm summing diode |
| A band tuned by only 1.25 for a 1.6× change of current | Per-stage starving devices at the rails drove the first part of each edge unstarved | One shared starving source on a ring supply node |
| Band 7 never passed 0.9 GHz | Series bank switches driven by slow edges set the current, and the mirror gates moved by ±50 mV through C_gd | The same shared-source ring |
| The top band flattened near 1.5 GHz | With the inverters at twice the minimum L, the ring supply rose to within 0.13 V of vdd and the source left saturation | Inverters at minimum L, the current source at twice the minimum L |
| 17 % overlap between bands 6 and 7 at typ, 4.2 % at slow | A plain binary bank with a total ratio of 5 gave a step of 1.45 at the top | Weights for an equal largest step of about 1.37, 1 GHz moved into band 5 at typ |
| K_V of 1.27 /V at the fast corner's lock point | R = 22 kΩ in the V-to-I stage | R = 24 kΩ |
| No operating point at ss and −40 °C | The floating bank plates left gmin stepping no path | The testbench sets rshunt = 1e12 |
| A ring re-centred on the bias cell's floor current (three times wider inverters, a 1.15:1 floor copy, 18 kΩ, new bank weights) put 1 GHz between 0.51 and 0.63 V at typ, slow and fast, but it was not taken into the core | At fast, bands 6 and 7 gave no valid output edge at V_CTRL = 0.3 V after a start from the operating point, so the vco bench printed no band ratio or overlap there (suspected: vr below the output inverter's threshold at ff and −40 °C with little current) | Open: the ring waits for a lower-threshold output stage or more floor in the top bands, and for the phase-noise resizing below |
| On the way, a 1:1 floor gave K_V of 1.32 /V at typ, a 1.3:1 floor flattened slow's top band (ratio 1.39) and raised fmin at fast to 565 MHz, and one bank put slow_cold's 1 GHz point at 0.694 V | The floor sets K_V against the V-to-I share, and vr neared vdd at slow | Floor 1.15:1, inverters 1.5 times wider, bank weights refitted from a 1/C model of the sweeps |
| The ring's phase noise is −73.7 dBc/Hz at 1 MHz at slow with a 784 kHz 1/f³ corner against −96 dBc/Hz and 200 kHz | The current that sets the frequency carries the summing diode's and the bias cell's flicker straight into vr, whatever the mirror ratio; the ring inverters give at most 2.3 % | Open. The three times wider ring gained only 3 dB. The next step is the V-to-I stage at the ring current with a 1:1 mirror, longer summing and source devices, and a low-pass on the floor's gate line |
| At slow no band reached 1 GHz with V_CTRL inside 0.45 to 0.8 V | The ring was fitted on an ideal 10 µA, while the bias cell gives 12.07 µA there | Band plan refitted on the bias cell's ib_vco at every corner: 1 GHz at 0.504 V (typ), 0.619 V (slow) and 0.508 V (fast) in the core context |
| −73.6 dBc/Hz at 1 MHz at slow | The control current's noise was multiplied by the 7:1 mirror | 1:1 mirror at the ring's full current, L = 1 µm: −78.5 dBc/Hz, 1.39 mW |
| Band 0 ran at 531 MHz at fast | The band ratio at slow is only 1.47 | A fixed 36 fF on every node and a refitted bank |
| A low-pass on the floor gate (−91.3 dBc/Hz with 8 pF, −89.8 with 2 pF) left the floor off or low in the loop's fits | The ring sweep and the alignment run start from uic, and the filter node's initial condition is partly lost to the floor device's gate charge (25 mV low at typ with 2 pF) | The filter stayed out until those runs started the node at its DC value (next row); without it the bias cell gave 88 % of the ring's noise through the floor |
| The same low-pass, put back with 2 pF in the ring, needs every run that measures the ring to start it at its DC value | From uic the 2 pF node starts at 0 V and keeps the floor off for microseconds | The vco bench and the ring noise start from an operating point with n1 held (`ibf` 6 to 153 µV from ib_vco at the start over five corners and crossings), and the ring noise refuses a run whose `ibf` starts more than 1 mV off; the filtered ring gives −87.3, −89.9 and −86.3 dBc/Hz at 1 MHz at typ, slow and fast |
| With the 2 pF filter, its own 500 kΩ gave 38 to 62 % of the ring's noise at 1 MHz | The pole sits four times higher than with 8 pF, so the resistor's noise above it is sixteen times larger, and at a fixed time constant that noise grows with R | Open: 125 kΩ on four 2 pF (the same 1 µs) gave −89.2, −91.1 and −88.5 dBc/Hz at typ, slow and fast, 1.2 to 2.2 dB better, with the vco bench at slow unchanged within 0.05 MHz; not in the tree, because its 1/f³ corner at slow (203 kHz) lies above the plan's 200 kHz and the bench ran only at slow |
| fmin was 708 MHz at fast_hot and 516 MHz at slow_rbcs, against 500 MHz | At 125 °C the bias cell gives 16.82 and 15.62 µA, and the 21:1 floor mirror (29:1 in effect) alone ran band 0 above 500 MHz at 0.3 V. A 12:1 floor with R = 766 Ω still gave 531 MHz at fast_hot and K_V of 1.70 /V at fast, because the V-to-I stage alone adds 188 µA there | The floor is a V_GS over a resistor: xnib in weak inversion on ib, held by the follower xnfollow, and xnmi degenerated by xrfloor, so the floor falls with temperature (160 µA at fast_hot, 332 µA at slow_cold). Bit 2 grew to 220 fF and the fixed load fell to 25 fF. Schematic with wire loads: fmin 436 and 379 MHz (vco bench, 18:10 to 18:40 UTC); extracted ring: 441.5 and 383.0 MHz (vco bench with `--extracted vco`, 19:25 UTC, stopped after bands 0 to 4) |
| With xnfollow's drain on vpd, the ring's operating point with n1 held low found no solution at slow | The follower's current moved with the mirror node that the hold disturbs | The drain goes to vdd, at 17 to 35 µA |
| At fast_hot, band 7 at 0.3 V, out never fell below 0.65 V and the bench read no edges | n3 reached only 0.65 V, and a 4 µm PMOS held out up against a 2 µm NMOS | xno 4 µm and xpo 3 µm: out falls to 0.09 V there |
| A 30 to 90 nA diode from ib to vgs, tried as a convergence aid, worked in one placement of its netlist line only | Not traced | Left out of the block |
| Twice the minimum L on the ring PMOS was not tried | With the 2 pF filter the ring PMOS give only 1 to 8 % of the noise at 1 MHz (44 % in the ring with 8 pF), so 2× L could take at most 0.4 dB off at slow, and the band plan it would refit already misses fmin at the hot crossings | None in this round |
| The ring noise stopped on one run with "a kick moved the edges by more than an eighth of a cycle" | A pulse landed on a falling edge of n1 at mid-level and lifted it back across the level, which read as an extra rising edge | Rising edges counted with a quarter-swing hysteresis; the earlier runs read the same h to four digits |

## bias

| Failure | Cause | Fix |
|---|---|---|
| 41 µA in place of 10 µA | The core runs in moderate inversion, where the current falls roughly as 1/R² | Source resistor lengthened from 11 to 31 µm |
| The output mirrors had no headroom | The cascode-gate sink carried 5 µA against a two-finger diode | Two fingers on the sink |

## fvc

| Failure | Cause | Fix |
|---|---|---|
| T_D of 320 to 430 ns against 40 ns | Sample and reset were squeezed into a fixed 1.5 ns window sized for 5× f_ref, so the hold moved only 28 to 56 % of the way each sample | Reset by a short pulse at the start of the ramp phase and sample for the whole low phase (second cut) |
| One FVC moved the other's output by up to 98 mV | The ramp units' drains swung with the ramp and kicked the shared gate line by 55 to 89 mV p-p | Dump node held near the middle of the ramp swing and local decoupling of the gate line (second cut) |
| A PMOS-input buffer took only 15 % of the error each sample and covered no full ramp range | One input pair cannot follow 0.12 to 0.8 V | Complementary hold buffer |
| The ramp units had 0.05 V of drain headroom | PMOS steering switches held the common node at 0.7 to 0.8 V | NMOS steering switches |
| A second FVC (54 pF at 1.6 mA) with a V/R ramp cell and a 4-bit ramp trim of 1.8:1 met 26.0 µV a sample at slow and put V_F at f_ref within 0.45 to 0.65 V at every corner and crossing, but it was not taken into the core | Its slope at f_ref is 0.74 of V_F/f_ref at slow and 0.38 at slow_cold, where the NMOS steering switch clips the ramp current above about 0.45 V; slow_cold lands on the last trim code; the pair's offset is σ = 1.06 mV against about 0.9 mV left after ota_freq's share; the core needs the ramp cell, a bias output for it and cmp's fifth input | Open: a PMOS beside each steering switch, one more trim code at the top, and the core's new pins |
| The ramp cell's first amplifier did not regulate, and a one-stage amplifier left 3 to 16 % of tap error | An NMOS pair sensing near vdd ran in triode, and a gain of 12 to 20 was too low for the follower's 0.2 V of V_GS change | V/R onto R_set to vss with a PMOS pair, then a second stage (0.5 to 0.9 mV of error) |
| The FVC pair's V_F − V_R at equal frequencies moves with their relative timing, over the 720° of the half-rate clocks from −2.92 to +2.84 mV at typ, −1.92 to +1.96 mV at slow and −4.45 to +4.45 mV at fast (the model bench's pair deck, 45° steps, model benches of 05:04 UTC). Through gm_f it is a second phase detector, 7.3 nA/° against ota_phase's 8.3 nA/° at fast. With it in the model, fll_settle is 4.4, 4.2 and 5.0 µs at typ, slow and fast against 3 µs, and pll_settle does not settle at slow in band 6 at code 7 (same runs, pair_ figures) | Each FVC's ramp units kick the shared ramp gate line (about 22 pF), and the shift lasts for the other FVC's ramp or not, as their timing falls. The kick's charge and not the line's time constant sets it. In scratch pair decks at fast (04:10 and 04:53 UTC, not kept) the bias cell's 2.2 kΩ line resistor at 10 and 20 times its value left the offset within 0.1 mV, while 100 pF and 300 pF more on the line cut it to ±1.0 and ±0.39 mV | Open. The offset must fall about tenfold, by much more decoupling on the line, by separate RC branches from the one diode or by a smaller kick at the unit drains. Until then the loop rows come from the model without the pair, and `--pair` prints the pair's figures beside them on the model and loop benches (pending row fvc-pair) |

## Transconductors and trim

| Failure | Cause | Fix |
|---|---|---|
| Output current changed by 160 nA over V_CTRL 0.3 to 0.8 V | Plain cascodes on a fixed gate line, and the sink drains above the low end of V_CTRL | Regulated cascodes on both output devices |
| PMOS output stuck at vdd | The first PMOS booster was a common-gate stage, so the loop was positive | NMOS level-shift follower into a PMOS common-source booster |
| 4.4 µA sourced with en low | The PMOS mirror gate and the booster output floated | PMOS pull-ups while en is low |
| ota_phase sourced 1.28 µA at zero input | Diode-side cascodes on a fixed line against regulated output cascodes | Identical boosters on every mirror drain |
| ota_phase's common mode reached only 0.34 V at typ and 0.36 V at slow | An NMOS pair alone runs out of tail headroom | Follower nodes forced onto the inputs by an error amplifier with NMOS and PMOS halves, the degeneration between them |
| 7.5 µS in place of 6.0 µS after that change | The followers remove the pair's 1/gm from the degeneration | Ten rppd segments in place of eight |
| ota_freq input noise of 12 nV/√Hz against 6 | The output mirrors behind the 4:1 division and the top sources dominate | 1.5 kΩ under each top source gave 10.9 nV/√Hz; the rest is open |
| A trim monotonicity sweep of 1024 operating points took 1.5 s a point | Every operating point restarted gmin stepping | Each bit's weight measured for both signs, codes built from them |
| ota_phase leaked 162.5 nA with en low at fast_hot | The NMOS output cascode, gate at 0 V, leaked 94 nA below threshold | A PMOS lifts the cascode's source to vdd while en is low (6.8 nA) |
| ota_phase's input noise is 496 nV/√Hz at 1 MHz at slow against 90 | The class-A output branches must carry gm_p·0.3 V each at rest with their mirror drains near 0.18 V, which leaves about 128 nV/√Hz from the output devices alone, and the error amplifiers add 123 | Open. Attempts at slow: five degeneration segments with 10 µA followers (560 nV/√Hz, gm_p 5 % low), a 4 µm × 4 µm PMOS output mirror (503, 22 nA change over V_CTRL), the same with L = 8 µm NMOS units (504, 26 nA), the sink diode at 3 µA (436, gm_p 9 % low). Class-AB prototypes gave 128 to 257 nV/√Hz but peaked between 1 and 10 MHz at some corner whatever the compensation |
| itrim's LSB is 1.20° and not monotonic at fast_hot | The 80-unit diode sits at 51 mV, below saturation, while the array drains sit at 0.10 V | Open. Three boosters that hold the array drains at the diode's voltage failed, because the NMOS cascode cannot pull its source down to 51 mV |
| itrim's noise over gm_p is 98 to 276 nV/√Hz at 1 MHz against 40 | About 1 µA on V_CTRL with 0.2 V of headroom gives at least 56 to 72 nV/√Hz at gm_p of about 5.3 µS | Open |
| xorpd's vlf noise was 53.7 nV/√Hz at 100 kHz at slow against 50 | The thermal noise of 100 kΩ and 100 kΩ in series | R2 60 kΩ and C2 1.83 pF keep R2·C2 at 110 ns: 43.8 nV/√Hz |
| The first ota_phase noise figure was read at 1.12 MHz | A rounding error skipped the 1 MHz grid point | The bench compares against 0.99999 MHz; the first cut read 446 nV/√Hz at typ and 496 at slow at 1 MHz |
| A second cut of ota_freq met the noise (5.70 nV/√Hz at slow) and tracked 1/R (gm_f·R within −11.2 % to +10.3 % of typ on the bias cell), with a pair at 16 times the bias core's K device, boosted fold nodes and a 16.3:1 division, but it was taken out of the core again | Its linear range is only ±3.5 to ±7.5 mV (the first cut's ±15.5 to ±19.5 mV), beyond which its output rises only from 1.2 µA at 10 mV to 1.9 µA at 100 mV, below ota_phase's 3.6 µA at ±0.6 V. The pull-in from the preset puts about 12 mV on its input at typ, so the phase path overran the frequency path: the model's phase step (model bench, 02:48 UTC) slipped without capture at every corner, and hand run J at typ (commit 44f68ac) swung from 219° to 467° and had not held at 4 µs | Open: ota_freq's linear range and output current must exceed what a pull-in and ota_phase ask of it at every gain code while it keeps the noise; the first cut stays in the core meanwhile |
| On its way, the second cut gave 157 µS where 213 µS was expected, and 8.1 nV/√Hz at slow with 1 µA boosters | The pair's drain conductance kept about a quarter of the signal, and the boosters' own noise | Boosters on the fold nodes, 10 µA each |
| The third cut of ota_freq limit-cycled near 7 MHz in common mode, ±3 µA at the output | Its follower nodes are high-impedance for common mode, which gave two integrating poles | 7.4 pF on each error amplifier's output, 500 Ω and 30 pF on each follower node |
| Gain codes gave ×1.28 and ×1.55 where ×1.4 and ×2 were meant | PMOS output units in triode and mismatched cascode densities | Regulated cascodes on every mirror drain |
| The flicker corner was 79 to 224 kHz | At fast the PMOS drains sat only 0.1 V below vdd, so their drain conductance passed the boosters' noise | 6 µm × 4 µm follower devices |
| The phase margin in PLL mode was 24° at slow and the loop rang | f_z = gm_p·V_DD/(2·gm_f·S_F) lay at 0.35 to 0.51 MHz, above or near f_c, because gm_f fell at slow on its fixed bias and the gain code follows K_V alone | ota_freq's gm_f follows 1/R (third cut) and its output division was cut from 38.4 to 27.4 (14 units at code 1), so gm_f/gm_p rose from 33 to 49 and f_z fell to 0.20 MHz: 61° at slow and 70° at typ on the model bench |
| ota_freq's input noise is 11.1 nV/√Hz at slow against 6 | The class-A output needs at least 3 µA of quiescent current per side for its peak current, with 0.2 V of drain headroom, and its error amplifiers give 7.8 nV/√Hz | Open: a class-AB output stage |
| ota_freq lagged its DC value by 18.0°, 21.1° and 16.0° at 1 MHz (typ, slow, fast), and with that lag in the model the margin in PLL mode was 47.6°, 46.6° and 41.6° | Its source path runs through a quarter copy, a second 96-unit diode, 56 units and a 4:1 PMOS mirror of L = 6 µm, whose diode node alone lags 21.7° at typ | A fourth cut with PMOS copies of the follower source straight into the output cascode halved the lag, but its closed loop at fast ran past the XOR's fold and did not lock, in the clean-clone CI run of 3c002be and again with 60 pF on the follower nodes (ota note, attempts 4.1 to 4.13), so it was left out. The third cut took a lead network instead: 200 pF across xrd puts a zero near 3.7 MHz, which leaves 5.6°, 6.8° and 5.5° of lag and ota_pm_pll of 60.4°, 55.1° and 55.6° (model bench, 05:41 UTC runs on 2026-12-24; ota note, Lead network) |
| With 200 pF across xrd a 5 mV step overshot by 41 to 49 % and rang near 4 MHz | The caps put the differential follower loop's second pole near its first, at a loop gain of 6 | 4 kΩ of rppd in series with each 7.4 pF on gp and gn, a zero near 5 MHz: 8 to 28 % overshoot through the lead's zero, settled to 2 % within 104 to 228 ns |
| Both transconductors took 0.5 to 2 µs after their enable to deliver current, and the third cut passed through −6.9 µA on the way | Their inner loops and booster capacitors started from rest at every enable, because en gated the bias | Both stay biased from ib, and en steers only the output currents (sink side into a held dump node, source side to vss): on within 24 to 49 ns at every corner and crossing |
| Wide thin-oxide steering switches on the source side moved the output current by 2 to 4 nA over V_CTRL at slow and fast | Their gate tunnelling current changes with V_CTRL | Thick-oxide sg13_hv_pmos switches (the only thick-oxide devices of the IP), 80/0.45 µm in ota_freq and 40/0.45 µm in ota_phase |
| The loop's settling runs with the third cut of ota_freq ran away after about 1.5 µs at every corner | Its output came up only 1 to 2 µs after en, through −6.9 µA | The steered enable above; the settling runs then held at 374.2° (typ) and 381.6° (fast) |
| The settling run at slow had not held at 4 µs, still moving about 1° every fb/4 period | With f_z near 0.25 MHz the phase path's tail is slower than with the first cut's 0.35 to 0.5 MHz | The settling run at slow runs to 4.8 µs |
| In the sign-off run of commit c4062ea (`bash .ci/run` on a clean clone, from 10:25 UTC), the settling run at typ stopped at 1.075 µs with "timestep too small" at the reference buffer's inner node xref_buf.net1, and the loop bench printed nothing at typ | Trapezoidal ringing on the reference buffer's nets (Loop). The hand run Q_typ of the same blocks, with ten units at ota_freq's gain code 0 in place of nine, passed that point and held at 374.2° | A 15 fF route load on ref (Loop) |
| In the same run the transistor ring at slow started 2.63 % above 1 GHz where the fit and the 6 mV offset predict 0.52 %, and V_CTRL then moved by −34.8 mV | The ring sweep reads each point between 16 and 28 ns after a start from uic, before the 1:1 ring's summing node and 720 µm mirror gates have settled: a 100 ns run of the sweep's own deck at slow, band 5 and 0.62 V read 1.0011 GHz from 16 ns and 1.0233 GHz from 40 ns and from 80 ns (+2.2 %), which is the gap the transistor run showed | Reading each point from 40 ns in a 52 ns run brought the sweep at slow near the vco bench (971 MHz at 0.55 V in band 5) but doubled the fits' CPU (809 CPU-s for the model bench's fit at typ), so it was not taken. Fit points now start from a held operating point and are read once two spans agree within 100 ppm (Ring start), and in the sign-off run of de418a3 the ring at slow started +0.449 % from 1 GHz against +0.448 % predicted |
| In the same run the angle bench's slow sample 6 printed no angle | The comparator's decisions on the phase pair read low, low, high and low at −0.75, −0.25, +0.25 and +0.75 mV, so the search found no single threshold | Traced to the comparator's weak latch (cmp and vctrl). The angle bench now hands the logic the whole vote table, and the latch stays open (pending row cmp-latch) |

## Dividers and output

| Failure | Cause | Fix |
|---|---|---|
| outdiv's ÷1 read 0.997 and a stretched duty | The force-low edge from one inverter on the RC node was several ns long | Two more inverters square up the edge |
| outdiv's own duty error near 1.2 % | A weak NMOS in the gating NAND | 1.0 to 1.3 µm |
| xorpd's V_LF error of −1.85 to −2.5 mV | A weak pull-up gave late rising edges and a D(1−D) error | 24 µm driver PMOS, 2.5 µm AOI PMOS and predriver NMOS |
| xorpd's vlc read 1.02 to 1.15 mV off D·V_DD in 3 µs bench cases | The comparator's 5 pF behind 312 kΩ (τ ≈ 1.6 µs) still held part of its start-up disturbance | Each case runs for 6 µs |
| xorpd's ripple at fast rose from 9.8 to 10.4 mV p-p against 10 mV once cmp's low-pass left vlf | That low-pass had shunted part of the ripple | C2 from 0.94 to 1.1 pF, 9.0 mV p-p at fast |
| benches/counter.sp found no operating point at slow_cold | No DC path for gmin stepping at ss and −40 °C | `rshunt=1e12` in the bench: every N from 10 to 20 counts exactly, up to 2.41 GHz |
| Mixed words in the handshake cell with 0.7 ns fb pulses at slow | A NAND non-overlap generator put six gates between fb and the master phase, leaving a runt phase | A cross-coupled OAI21 generator, one gate from fb |

## cmp and vctrl

| Failure | Cause | Fix |
|---|---|---|
| Wrong decisions near whi | Three inverters a delay stage inverted alternate taps, so the first-stage reset only pulsed | Two inverters a stage |
| Timestep too small on the bias node | A lone cap_cmim with its series resistor on the node | A PMOS decoupling capacitor |
| A test parameter in the product | The comparator carried `skew` for its offset test | Removed; the offset test runs on the kit's mismatch samples |
| The window taps read 0.355 and 0.727 V | The idle preset string, tied at three taps, shunted the window string | The strings are tied at the 0.55 V tap only |
| At slow mismatch sample 6 of the angle bench the phase pair decided low, low, high and low at −0.75, −0.25, +0.25 and +0.75 mV, and three votes repeated each decision | The StrongARM latch keeps too little of its input. At +0.75 mV lp and ln stood 17.7 mV apart at the clock edge, yet x1 and x2 fell to within 0.1 V of ground while oa and ob were still within 0.06 V of each other, so the integrator's error picked the side. From about −0.25 to +0.75 mV the decisions changed with the step cap (0.2 ns to 5 ps) and with reltol (10⁻⁴ to 10⁻⁶), and twice as wide cross-coupled pairs left the threshold moving by two grid steps. The 25 MHz ripple of vlc is not the cause (0.086 mV p-p at the mux) | Open in the circuit: a latch whose outputs part before x1 and x2 collapse, with the cmp-residual row. The angle bench now hands the logic the whole vote table, so the sample trims (1.43° at worst) |

## Loop

| Failure | Cause | Fix |
|---|---|---|
| The behavioural loop settled 19° off with a 0.5 ns step cap | The ramp charge rides on gate edges about 0.3 ns wide that the step control did not see | 0.1 ns step cap |
| The first ring fit read band 7 as 1.01 to 1.16 GHz | Each point was measured in the first nanoseconds, while V_CTRL still charged through its source resistor from the `uic` start | V_CTRL driven directly and the frequency measured after 16 ns |
| The first settling run ran at 0.85 CPU-s per simulated ns | A 50 ps step cap on about 800 PSP devices | 100 ps cap, a preset of 150 ns, and the preset tap nearest the fitted lock point, which shortens the pull-in |
| The whole transistor deck ran at 3.9 CPU-s per simulated ns | About 1100 PSP devices at 11 µs an evaluation and 20 ps steps | The transistor run is kept to the ten reference cycles and their start-up, and the spur is taken from the settling run's control ripple |
| The first transistor run moved V_CTRL by 15 mV in its first 70 ns, and its alignment took a start-up edge at 0.06 ns for the divider's first | The ring and its dividers started from zero, so the counter gave an edge at once and the feedback FVC ramped for a wrong time | An alignment run brings the transistor ring and dividers into their regular state; the transistor run takes their nodes from its end and the settling run's snapshot that meets its next fb/4 edge |
| The transistor run's V_CTRL jumped by 48 mV in its first 5 ns | uic starts the devices' inner nodes at zero, whatever the initial conditions of the circuit nodes | Restarts take an operating point with every node held at its initial condition |
| The 4 µs settling run at typ ended at 408° against 385.7°, wandering by about ±10° around 400° after 2.5 µs, and did not hold within 3°, in the clean-clone sign-off run of this release | Not found yet. The same loop with a 100 ps step cap settled smoothly towards 387° with a 0.6 µs time constant over 2.6 µs, so the 200 ps cap taken to save CPU is the first suspect | The settling run takes a 100 ps cap, and cmp's phase low-pass moved off vlf onto a tap of its own from the XOR driver (vlc). Hand run A at typ (100 ps, 4 µs, `python3 -m fvcpll.loop --corner typ --step 100p --settle-us 4`) then held from 2.2 µs at 374.2°, and `signoff sim signoff/fvcpll.toml loop --corner typ` held at 374.1° |
| The alignment run sat in gmin stepping for over 15 minutes at every corner once restarts took a held operating point | Nothing holds the free ring and its dividers in that run, and a ring oscillator's operating point is a poor start | The alignment run starts with uic, the ring and dividers from zero, as before; only the settling and transistor runs take the held operating point |
| Halving the settling run's step cap did not bring the held angle within 1° at typ. Hand run B (50 ps) ended at 376.5° against 374.2° for run A (100 ps), both with the old xorpd. With the later blocks, hand run E (50 ps) held at 375.4° at 3.16 µs, 1.1° from the sign-off run at 100 ps (374.3°), and hand run F (25 ps) at 378.4°, 3.0° from run E | The differences do not shrink as the cap halves. ngspice's default reltol of 10⁻³ allows about 0.5 mV on the 0.56 V FVC outputs, which is about 10° of angle | At reltol 10⁻⁴ hand runs G (100 ps) and H (50 ps) held at 379.6° and 379.7°, so that tolerance is converged, but they cost 2851 and 3365 CPU-s for about 3.3 µs against 1908 CPU-s for 3.8 µs at the default. The default tolerance at 100 ps held at 374.1° at typ, 5.5° from the converged angle. Since de418a3 the preset and settling runs run at reltol 3e-4 (last row), where the step cap's convergence is open (pending row settle-step) |
| The settling run at slow (hand run C, 100 ps, 4 µs) rang with a period of about 3 µs, the angle swinging between 257° and 615°, and had not held at 4 µs | gm_f on the fixed 10 µA bias falls at slow, so f_z rises against f_c and the phase margin falls to about 41° to 46° (review finding 28) | ota_freq's gm_f follows 1/R (third cut, Transconductors and trim), and in the sign-off run of de418a3 the slow corner held at 383.9° from 3.09 µs |
| The settling run at fast (hand run D, old xorpd) drifted by about 4° per µs after 2 µs and had not held at 4 µs | Not found yet | With xorpd's 1.1 pF the sign-off run at fast held from 1.63 µs at 378.7°; the drift was not looked into further |
| The transistor run at slow (hand run C) started 6.3 % fast, where the 6 mV offset predicts about 0.6 % | The ring is fitted on an ideal 10 µA, while the bias cell gives about 12 µA at slow (review finding 38) | The ring is fitted in its core context (next rows), and the loop prints the predicted start error beside the measured one. At typ the transistor ring of `signoff sim signoff/fvcpll.toml loop --corner typ` had run at 1012.4 MHz over its first 20 ns where the fit predicted 1005.4 MHz (+0.7 %) |
| With the ring fitted in its core context, no band reaches 1 GHz with V_CTRL inside 0.45 to 0.8 V at slow: band 5 tops out at 968 MHz at 0.8 V and band 6 reaches 1 GHz at 0.336 V | The bias cell gives the ring 12.07 µA of floor current at slow against the 10 µA it was designed on, which moves every band up by about 7 %; the band plan had only 5.8 % of overlap at slow | The band plan was refitted on the bias cell's ib_vco (vco). The loop takes the band whose fitted 1 GHz point lies nearest the middle of the window 0.3 to 0.8 V |
| The core-context ring fit costs 267 CPU-s at typ, twice the old one | The counter, outdiv at ÷1, outbuf and the clock load simulate with the ring | Five fit points from 0.3 to 0.8 V, a 28 ns run a point, and fits that stop at the first band within 0.12 V of the window's middle |
| The clean-clone sign-off run at commit dbe3d79 counted 9 fb edges in ten reference cycles at typ, and its correction read as the wrong sign, so lock_typ failed although the run started 0.548 % fast where 0.536 % was predicted and V_CTRL moved down by 10.4 mV | In lock at this angle the fb edges sit within 0.1 ns of the reference edges, so a window that starts at a reference edge counts nine or ten by a few picoseconds; and the frequency error averaged over the window, taken for the sign, was already past the correction (−0.25 %) | The window is placed half a reference period away from the fb edges, and the correction's sign is judged against the frequency error at the start. Read again from that run's waveforms, typ gives 10 edges of 20 ring cycles each and the right sign |
| The loop bench ran every corner at gain code 1, which left f_c at 0.44 MHz at slow | The gain code was a constant of the bench | The bench picks the code by the logic's rule from fb4 counts at vlo and vhi on its ring fit |
| At the release, V_R and V_F sat near 0.04 V and vg_ramp near 0.89 V, so the settling run began with the FVCs starting up | The 150 ns preset run started from uic | The preset run starts from an operating point with the ring model's state and V_CTRL held, and falls back to uic only where none is found (V_R and V_F then near 0.62 V, vg_ramp 0.21 V, at the release at typ, which still settle over about a microsecond) |
| model_error_pct was 29.7 % at slow and 41.2 % at fast in the clean-clone sign-off run of 813f4b2 (review finding 44) | The settling run was released after 150 ns of preset, while V_F − V_R was still 4.4 mV (slow) and about 13 mV (fast) from its settled value, and 1 mV of it is about 21° of angle. The model's FVC transfer comes from a settled FVC | The model starts from the run's XOR filter and FVC holds. A 50-cycle preset gave 39.2 % at slow and 28.9 % at fast in hand runs (37.5 and 16.9 % with the model's filter at the released angle's mean, model note), so the loop presets for 25 reference cycles, the end of V_F − V_R's start-up, because the 50 cycles cost about 600 CPU-s a corner and did not bring the match within 20 %. Open: at slow ota_freq sinks about 400 fC over the 200 ns after its enable, against what its input asks (pending row model_match) |
| The settling run at typ stopped at 1.07538 µs with "timestep too small" at xref_buf.net1, in the sign-off runs of c4062ea and 813f4b2 and again in hand run R1 | Trapezoidal ringing on the reference buffer's nets. Bare, ref carries only the buffer's drains and div2's input, a time constant of about 1.6 ps against the 100 ps step cap, so trap multiplied that mode by about −0.94 a step and net1 and ref alternated by 8.3 mV from step to step (median, up to 33 mV) after every reference edge. At 1075 ns the step control cut the step below its floor of 10⁻²¹ s without accepting a point. Slower source edges do not help, because the buffer makes its own edge | The harness gives ref a 15 fF route load. The ringing fell to 0.43 mV (median, up to 1.8 mV) in hand run R2, which ran on to 1.16 µs, and to 0.1 mV in the short deck. The integration stays pure trap, because xmu = 0.49 left 3.1 mV in the short deck and a stronger damping would act on every node of the loop |
| The loop bench at typ on commit ebc2743 (`python3 -m fvcpll.loop --corner typ`, 4519 CPU-s), the first with the 15 fF load, ran its settling run to 3.96 µs without a numerical stop but did not lock: the angle was still falling by about 10° an fb/4 period at 859.3° against 385.7°, and model_error_pct was 36.9. Its transistor run's clk_out ran at 509 MHz with 10 output cycles a fb cycle while fb ran 1.83 % fast, so start_error read −49.07 % against +1.92 % expected | The ring fit took band 7 (K_V 1.88 /V, preset code 3). The output path was not looked into | Later fits took band 5 at typ, where the sign-off run of de418a3 locked and read its start from the output edges (+0.695 % against +0.648 % predicted) |
| The loop bench took 5303 CPU-s at typ and 5494 at slow in the sign-off run of ec1eddd, against 50 CPU-minutes a corner, and CI over 60 minutes | Each settling run needs about 4 µs at 0.55 to 0.65 CPU-s per simulated ns on about 770 PSP devices, the held-start fit points cost about 50 CPU-s each against 27 from uic, and the transistor part costs 1600 to 1800 CPU-s | The ring model stands in for the output divider in the settling run (a 300 ns restart of the slow settling deck took 151 CPU-s without its 194 static devices against 180 with them), the fit points run two at a time (four since 3fd3bab), and .ci/run starts at least nine sign-off jobs. Open: the settling run's length is set by the loop's phase-path tail, which the noise redesign's higher f_z shortens |
| The settling run at fast wandered between 369.6° and 378.2° over its last 2 µs and did not hold within 3° by 4 µs (sign-off run of ec1eddd), where the run of 813f4b2 held at 381.9° from 3.33 µs | Numerical error (last row): starts that differ in the sixth digit part by up to 4° after 2 µs at fast, where ota_phase turns about 7.9 nA into a degree | The preset and settling runs run at reltol 3e-4 (last row). The step cap's convergence there is open (pending row settle-step) |
| At the release after 25 reference cycles of preset, V_R and V_F still moved by −10 to −21 mV over the preset's last ten cycles, and V_F − V_R by up to 4.8 mV at fast | The ramp gate line settles with about 330 ns, and while preset the ring runs off its lock frequency, so the FVC pair's offset beats with the angle | Recorded; the model starts from the run's FVC holds |
| The vco bench at fast had not finished within its 30 minutes in the sign-off run of ec1eddd (1164 CPU-s in a hand run), so vco_fmin, vco_fmax and vco_overlap printed nothing there, and the run took 123 min 29 s | Eight sign-off jobs, with every loop and model bench running four fit points at a time, put about 27 processes on 8 cores in the first wave, and the loop at fast waited for a free job | The vco bench has 60 minutes and the angle bench 20, the fit runs two points at a time, and .ci/run starts at least nine jobs. In the clean-clone run of de418a3 no vco row failed |
| In the sign-off run of ec1eddd, V_CTRL fell by 23 mV over the first 150 ns after the release at typ, where the ring started 4.7 % slow, and model_error_pct was 33.1 % at typ and 50.5 % at slow against 15.6 % at fast | The release set the ring model's phase while f2 was high at typ and slow (the next f2 edge 7.67 and 9.27 ns later), so the fb FVC ramped for a few nanoseconds and its sample asked for a ring about 2.5 times faster. One such sample saturates ota_freq for one hold period, about −0.4 pC, which is the 20 mV | The preset run writes a snapshot every nanosecond over its last 80 ns, and the release starts from the one where f2 is low before and after the phase is set (loop runs of 22:17 UTC, f2 low 4.4 and 3.7 ns at typ, 19.4 and 18.7 ns at slow, 5.8 and 6.5 ns at fast). V_CTRL at typ still fell, by 30 mV, and model_error_pct came out at 40.4, 60.1 and 44.8 % (next row) |
| In those 22:17 UTC runs V_F − V_R swung to −178 mV 40 ns after the release at typ (a scratch restart of that settling deck for 300 ns with the currents into V_CTRL read through 0 V sources) | The typ release snapshot lay at 445.0 ns, on the preset run's reference rising edge, and the restarted reference pulse starts low until its first edge, so it undid that edge. r4's first edge came at 80.61 ns instead of 60.61 ns, r2 missed one toggle, the reference FVC ramped for two reference periods and the phase error grew by 360°, so ota_freq sank 5.8 to 6.6 µA for about 40 ns. A snapshot taken while the reference was high lost its high phase the same way (slow, 471 ns) | A run that starts while the reference is high starts its pulse high (a test compares the restarted pulse with the preset's over 60 ns from six starting points). No release snapshot may lie within 0.3 ns before or 0.4 ns after a reference edge, nor a transistor run's start within 0.1 ns before or 0.25 ns after a rising one. Rerun at the three corners at 23:18 UTC (below) |
| The alignment run waited for the settling run, 440 to 550 CPU-s a corner on the loop bench's serial path (sign-off run of ec1eddd) | It started from the settling run's last snapshot | It starts from the preset run's end with V_CTRL at the fit's 1 GHz point and both transconductors off, so V_CTRL holds on C_C, and runs beside the settling run in a second ngspice process. In the 22:17 UTC runs it found the ring periodic within 0.01 % of the fit at slow, and the transistor runs started within 0.05 % of the predicted start error at every corner |
| A short deck of both transconductors enabled at the settling run's starting inputs, with their outputs on an ideal source at the starting V_CTRL, read −55 µA and +21 µA on alternate points and a drift over 8 µs | Trap rang on the output node, which the ideal source left with no capacitance | With the gm decks' 1 kΩ and 13 pF between output and source, on the inputs that the ec1eddd runs started from, the deck gave a start-up charge of −20, +49 and −29 fC at typ, slow and fast. Added to the stepped model (a scratch change, not kept), it gave model_error_pct of 32.8, 51.3 and 15.9 % on those runs against 33.1, 50.5 and 15.6 %, so the transconductors' enable does not explain the mismatch, and the model note's earlier reading of about −2 µA for 200 ns at slow is withdrawn |
| The settling run at fast held in the loop run of 22:17 UTC (held from 2.16 µs) and did not hold in the clean-clone sign-off run of 647e73a started at 23:21 UTC (374.8° at 4 µs, its band 5.2° at 3.24 µs), from the same release snapshot (442 ns) and the same deck | The two preset runs' snapshots differed in the sixth digit (en_p 3.9929e-07 against 3.99289e-07), and the two settling runs parted by up to 4° after 2 µs. At fast ota_phase turns about 7.9 nA into a degree, so nanoamperes of numerical error on V_CTRL walk the angle by degrees. A run at reltol 3e-4 (`python3 -m fvcpll.loop --corner fast --reltol 3e-4 --stop-after-match`, 22:25 UTC) held at 373.2° from 1.20 µs against 374.0° at the default | The preset and settling runs run at reltol 3e-4 (commit de418a3). In its clean-clone sign-off run (00:48 UTC) every corner held (doc/notes/loop.md), and the settling run cost 1478 CPU-s at fast, 2241 at typ and 2607 at slow. The step cap's convergence at that tolerance is still open (pending row settle-step) |
| The loop at N = 10 at slow (`make loop-n10`, 22:42 UTC) stopped in its alignment run: the transistor feedback divider gave one fb edge in 60 ns while the ring ran 28 cycles | The 60 ns alignment run holds about 30 ring cycles at 500 MHz, and the transistor counter, started from its operating point, gave its first fb edge only at 58.4 ns, after 26 of them | The alignment run spans about 60 ring cycles at any N (120 ns at N = 10, commit 32d7066). In the rerun (01:31 UTC) the counter divided by 10 at +0.024 % from the fit, and the loop locked at N = 10: held at 382.3° from 3.68 µs, ten fb edges of 10 ring cycles, output 501.75 MHz, ring at the start +0.627 % against +0.587 % predicted, V_CTRL −5.08 mV, spur −74.7 dBc, 6.13 mW, model_error_pct 22.7 %. At typ and fast (03:39 UTC on 2026-12-23, commit 9af2054) it locked too, at 378.8° and 374.8° (datasheet, Output range) |

Hand runs A to D were made by `python3 -m fvcpll.loop --corner CORNER --step STEP --settle-us 4` (A at typ and 100 ps, B at typ and 50 ps, C at slow and D at fast at 100 ps), with xorpd's second capacitor still at 0.94 pF. Hand runs E (50 ps) and F (25 ps) at typ, and G and H (100 and 50 ps with `--reltol 1e-4`), came later, on the blocks of the sign-off runs of their time.

Hand run R1 is the settling deck that `python3 -m fvcpll.loop --corner typ` wrote on a clean export of commit 813f4b2, run by ngspice with the same stops and resumes and with net1, ref_in and ref saved (617 CPU-s to the stop). Hand run R2 is the same deck with the 15 fF load on ref, run to 1.16 µs (689 CPU-s). The short deck is the kit buffer driven by the harness's pulse into div2, 200 ns at the 100 ps cap, with the ringing read 1 to 4 ns after each edge on net1 and ref.

## Model and logic

| Failure | Cause | Fix |
|---|---|---|
| The model's phase step never captured at any angle code when ota_freq's limit was read as 1.5 µA | ota_freq's output current then lies below ota_phase's during a slip, so the phase path overruns the frequency path | With the in-core ota_freq's fitted limit of 7.1 µA at typ the model captures at typ and fast; at slow angle codes 0 and 7 still slipped then. pll_settle is 9.76 µs at slow in the sign-off run of de418a3, and with the FVC pair's offset band 6 does not settle at code 7 (pending row fvc-pair) |
| The model bench spent 376 CPU-s on the ring fit and about 220 CPU-s of ring noise for each band | Every band was swept over several points, and the ring noise ran at both band ends | Bands read at three voltages, and the ring noise taken once a corner for both ends; 440 to 544 CPU-s a corner in the 04:11 UTC runs |
| The model bench read no FVC noise on the first-cut deck | It rewrote the deck's `setplot noiseN` lines for a later deck whose plots were numbered differently | The deck is run as written |
| The ring noise stopped at every corner on the first-cut ring ("a kick moved an edge by more than a quarter cycle") | Kicks of 3 and 20 fC, sized for a three times wider ring, and offsets against a grid of the period that wrap over hundreds of cycles | Kicks of 1.5 and 5 fC, offsets unwrapped, and each fitted step checked against an eighth of a cycle |
| The ring's kicked transient cost 2.6 CPU-s a simulated ns at a 2 ps step, the kick phases bunched, and a 15 ns warm-up left 10 to 20 % errors | About 160 MOSFETs at a fine step, a golden-ratio spacing against a period 0.75 % off the guess, and a period still creeping | One kicked run at a 6 ps cap, whole-cycle spacing with van der Corput fractions, and a joint fit of the kick steps with a cubic drift after 30 ns |
| The logic's phase acquisition and final lock passed at once | A restart of the good-window count took effect one cycle late, so the previous step's four good windows were still seen | The lock flag is ignored in the restart cycle |
| A hop from N = 20 to 18 ran 11 % above the programmed frequency | The counter took the new N in the same cycle as the output was turned off | The output goes off through its handshake first, then the counter takes N |
| An N written during calibration gave one cycle of clk_ok at the old frequency | The write was seen only once the logic was running | Final lock goes straight to the hop |
| FLL acquisition never met its count with more than about 7 mV of FVC offset | The frequency loop settles a few percent fast with such an offset, so the count stays more than one off 64 | Acquisition moves on after eight windows and the window check judges the band |
| A swap of Gray bits 0 and 1 was not caught by the logic bench | 64-edge windows repeat the low bits | The planted logic fault swaps bits 5 and 6, which spoils three windows in four |
| Every start of the logic ended in cal_fail once the logic bench's plant took the comparator's and itrim's senses from the core's cells (13 of 13 start cases failed with the logic of a343963): the band search ended in band 0, and with that decision alone inverted the trim ran to −511 and phase lock was lost | The band search dropped a bit on a high decision of select 0, which cmp gives with vf above vr, that is with the ring too slow. The trim search and the tracking step added to TRIM with V_LF above V_REF, but a positive TRIM sinks from V_CTRL, so ota_phase had to source more and V_LF rose further. The model's comparator (vr − vf on select 0) and trim current (positive for a positive TRIM) held the same two slips, so the bench around the model passed | The band search drops a bit on a low decision, and the trim search and the tracking step step TRIM down on a high one. The model takes the circuit's senses (cmp_senses, itrim_sign), and the logic bench reads them from a transistor deck of cmp and itrim before its cases (rows logic_starts and model_senses) |
| The angle bench left 12.5° to 66.8° after trim, worst at angle code 0 | The FVC pair's kick offset moves by 3.8 to 8.4 mV from code 0 to code 7, up to about 220 LSB of trim, while the short search reached ±31 LSB from the trim at code 4 | The short search starts at 128 LSB and reaches ±255 (96 µs in place of 60 µs a search): 0.59° and 0.69° at typ |
| An OTA servo of the angle bench settled at slow with its inputs tens of kV apart | An unbounded DC servo has a saturated solution, which gmin stepping found | tanh-bounded servos with their residual current checked |
| The comparator's first decision at −0.75 mV read high at slow | The latch had not resolved 2.5 ns after its edge | The bench reads it 18 ns after the edge |
| A chain of ANGLE writes walked the trim to −107 LSB and left code 3 38° off | Each write searched around the present trim | The angle bench restores the trim of code 4 before each write, as at start-up |
| The model's angle trajectory matched the settling runs only to 26 % (typ) and 55 to 68 % (slow, fast) | The transistor runs released the preset with the FVCs still starting up, and both transconductors took 0.5 to 2 µs to deliver current after their enable, which the model does at once | The preset run starts from an operating point, and the transconductors come on within 24 to 49 ns of their enable (Transconductors and trim). The match is still open (pending row model_match) |
| The clean-clone sign-off run of 7d1e7ef (05:26 UTC) ended SIGNOFF FAIL after 110 min 50 s, because the model bench at typ and fast ran past its 30 minutes in the ring noise's kicked run, so bw_fll, bw_pll, pm_fll, pm_pll and jitter printed no value at typ | That commit measured the FVC pair in every model bench (about 160 CPU-s more, the fits 1211 and 1235 CPU-s on the loaded machine) and ran the loop's model-match decks (314 CPU-s a corner with the pair) beside the settling runs, so fifteen processes shared the eight cores in the first half hour. The loop bench at typ took 5683 CPU-s and about 105 minutes | The pair's deck runs only with `--pair`, on the model bench and on the loop bench, and the model-match decks left the settling run's side (beside the transistor run since 3fd3bab) |
| The CI run of 6bffb19, the drawn ring's landing, ended SIGNOFF FAIL after 73 min 50 s, because the model bench at slow stopped in its ring fit ("no two successive spans of 6 cycles in 30 edges agree within 100 ppm"), so every model row at slow printed no value and the planted C_C fault could catch nothing | The sweep deck's check in ngspice accepted band 6 at 0.8 V on a pair of spans 99 ppm apart by its own interpolation, and Python checked the same pair again on the written waveform and read 101.7 ppm | The deck echoes the edge it accepted, and Python takes that pair's frequency, checking only that both count the same edge. The model bench at slow then ran whole (`signoff sim signoff/fvcpll.toml model --corner slow`, 22:07 UTC, 10.3 minutes, and 22:38 UTC, 7.8 minutes, with the same figures): jitter 38.1 ps, ring at −90.8 dBc/Hz, every other model row met |
| With that mended, the next CI run would have taken about 80 minutes against 75 | The model bench at slow runs again whole for its planted fault after the spec group, and the loop bench at slow, fit (7 min), preset (5.7 min), settling run and transistor run in series, is the spec group's longest path, about 69 minutes alone (22:00 UTC) | The settling run stops once the angle has held within 2.5° for 24 reference cycles in place of 40 (the lock needs 20), the loop fit runs four points at a time, the model match runs beside the transistor run, the model bench runs its ring noise beside its block decks and its fit four points at a time, and the model and angle benches run at niceness 5, so that the loop's runs keep their cores. The clean-clone CI run of 94a3f82 (23:50 UTC) was then green in 75 min 56 s, still 56 s over, with the settling run at slow at about 80 % of a core beside the niced benches. The landing CI run of 9af2054, the same benches at N = 20, passed in 68 min 52 s (4132 s) and the clean-clone run of adf7b29 (04:32 UTC) in 72 min 31 s. The clean-clone run of a343963 took 47 min 9 s on another host, whose cores ran the same loop decks in about 37 % less CPU time; the spread between the first three runs is not traced |
| The model's phase margins left out what each transconductor does beyond its DC gm, and with ota_freq's measured response pm_pll is 46.6° at slow | The model took gm_f and gm_p from DC sweeps alone | The model bench measures each transconductor's output current against frequency at every gain code and prints bandwidth and margins with it under ota_ names, as project rows at typ, slow, fast and ss at −40 °C, in every band whose 1 GHz point lies inside the window; the signed-off rows keep the DC gm until a circuit closes the gap |
| The model bench found no operating point for the ring at ss and −40 °C (22:47 UTC) | The held ring's three starts found no path for the bank's plates | A fourth start with 1 TΩ on every node, as the vco bench uses, kept for the later points |
| At ss, 1.14 V and −40 °C the loop misses its bandwidth and its margin in PLL mode in band 6 with the transconductors at their DC gm as well (33.9°, 0.38 MHz, model bench with the fourth cut) | The FVC gives V_F 0.329 V and S_F 0.274 V per f_ref there, because the ramp current follows the bias core's 1/(µ·R²), which lowers ω_c and raises f_z to 0.30 to 0.33 MHz, and band 6's counts (235, 288) sit on the rule's edge to gain code 0 | Open: a ramp reference that does not follow µ (pending rows fvc-crossings and the slow_cold rows) |

## Ring start

Every run that starts the transistor ring (the fit's points and the loop's alignment run) now takes an operating point with one ring node (n1) held, first at V_DD and then at 0 V where that finds none, so the floor filter node, the mirror gates and the floor device's gate start at their DC values, and the ring is released at t = 0. A fit point is read once two successive spans of six ring cycles, after the first four, agree within 100 ppm, and a point that does not agree within 120 cycles fails the fit. The points run side by side with one thread each, four at a time since commit 3fd3bab, because the fit lies on the loop bench's serial path and the model and angle benches now run at niceness 5. Two at a time had been taken after four beside the other benches oversubscribed the machine in the sign-off run of ec1eddd.

| Failure | Cause | Fix |
|---|---|---|
| With the floor filter in the ring, a fit point from uic read 535 MHz where the ring runs at 970 MHz (slow, band 5, 0.55 V), and a 150 ns run at 0.625 V ran at 614 MHz with the filter node at 45 mV after 120 ns | From uic the 2 pF filter node starts at 0 V and charges through 500 kΩ, so the floor stays off for microseconds (review findings 40 and 41) | Points start from the held operating point. The same 150 ns run then sat at 0.468 V on the filter node from the start and ran between 1025.86 and 1026.05 MHz from 11 to 140 ns |
| The held operating point of a fit point cost 21 CPU-s, most of the point | gmin stepping fails on this deck before source stepping finds the point | `option gminsteps=0` takes source stepping at once (5 CPU-s, the same operating point). Where source stepping fails as well (band 4 at 0.675 V, fast), the point is rerun with gmin stepping |
| The alignment run's held operating point was still in dynamic gmin stepping after 9.4 CPU-minutes, when it was stopped (fast, a test run from a preset-run snapshot) | The same as above, on the whole core | The alignment run also goes straight to source stepping, and retries with gmin stepping where that fails |
| The alignment test's ring did not read periodic on its raw edges, its frequency falling 0.17 % in every six cycles | V_CTRL moved by 9 mV in 50 ns, because that test started from a snapshot that was not locked | The alignment run reads the ring's edges on the phase that the fit gives at its own V_CTRL, so only the ring's start shows, and requires two spans to agree within 200 ppm. The divider's phase is taken from either edge of fb/4, and the run is cut from 100 to 60 ns |
| The fit at typ stopped at band 4, 0.3 V, every node NaN after source stepping, gmin stepping and the transient operating point had all failed (model bench, 16:47 UTC) | Not found. The same point converged in 5.4 CPU-s with n1 held at V_DD, while holding n3 as well, node sets on the bias nodes, rshunt = 1e12 and noopiter all left it failing | A point whose operating point fails is rerun with n1 held at V_DD (the ring then starts from an idle supply at V_DD), and then with gmin stepping. The alignment run takes the same order |
| In a test of the alignment run at fast (band 4, from a 250 ns preset-run snapshot), the transistor ring ran 0.67 % above the fit at its own V_CTRL, and its floor filter node sat 1.06 mV above ib_vco at 60 ns | The run held the bias cell's ib_vco branch (xbias.o4) at its settling-run value, where that branch drives the ring model's 50 kΩ and not the ring's diode, so the operating point left a floor current about 1 % high in the 1 µs filter | o4 starts free with the ring's nodes. The same test then ran 0.074 % above the fit, the filter node within 0.08 mV of ib_vco, periodic by 40.2 ns of the 60 ns run (654 CPU-s) |
| The two ring holds (n1 at 0 V and at V_DD) read 970.356 and 969.403 MHz at about 104 ns at slow, band 5, 0.55 V, 983 ppm apart | The switched-off bank plates had no DC path and kept the charge of their start (0.18 V apart between the holds) | A minimum NMOS on the band bit holds each off plate on its own ring node. The same check then read 856.098 and 856.100 MHz, 2.8 ppm apart, and within 20 ppm from 25 ns (18:27 UTC, schematic) |
| The sweep deck's operating point with n1 held low fails at typ, and at slow it turned on a 1 µm change of the output inverter | The point sits at the edge of convergence with an ideal ib | None: the V_DD hold, which the sweep tries first, converges at typ, slow and fast |

## Layout

| Failure | Cause | Fix |
|---|---|---|
| At fast, band 7 at 0.3 V, out stayed above 0.6 V on the first extraction | A 55 µm port route under xcvr put 6.4 fF on out, against a 2 µm output NMOS | The port sits on the drain line (1.7 fF), and xno is 4 µm |
| The middle ring node carried more coupling than the outer two (17.3, 18.6 and 18.4 fF) | Node tracks at a 1 µm pitch | 2 µm pitch: 19.7, 19.9 and 21.1 fF of wiring on n1, n2 and n3, n3 with the output inverter's gate |
| LVS first found ib open | An odd count of filter-resistor segments puts its two ends on opposite sides | ib is taken from the far end |
| DRC pSD.b between the two mirror rows, and CntB where a vertical tie met a tie row, and M1.b at the plate holds' gate line | Gaps and overlaps of drawn shapes next to the kit cells | The gap filled, the ties started above the row, the gate line kept clear of the strip ends |
| In the clean-clone CI run of d2d11ab (18:55 UTC) the model bench timed out at 30 minutes at typ, slow and fast, in the ring noise's kicked run, and the vco bench on the extracted ring took about 50 minutes a corner | Magic extracts every finger as its own device, 233 MOSFETs where the schematic has 38, which made every run of the extracted ring about three times slower, and the two configurations' 18 jobs shared 8 cores | `make extract` merges the parallel fingers of Magic's netlist into the schematic's 38 devices (fvcpll/fingers.py), and the loop, model and vco benches simulate that netlist with all of Magic's capacitors. signoff/vco.toml runs the top band alone, because fvcpll.toml's vco bench sweeps every band of the same extraction. The model bench's time-out is 45 minutes. The clean-clone CI run of 6bffb19 ran with them in 73 min 50 s (Model and logic) |

## Logic flow

| Failure | Cause | Fix |
|---|---|---|
| Detailed routing took 13.5 and 17.6 minutes and the whole flow 983 and 1250 s of wall time (runs of 22:13 and 22:32 UTC), against about 10 minutes that the CI's time allows | At a placement density of 0.65 the router kept 8 violations on Metal2 beside the clock root's net until a late clean-up pass | PLACE_DENSITY 0.58: the router was clean by its fifth iteration (7.4 minutes) and the flow took 595 s, with setup 5.641 ns, hold 0.110 ns and no violation (run of 22:58 UTC) |
| The per-corner slack could not be read with report_worst_slack -corner (STA-0562) | This OpenSTA groups its corners as scenes | corners.tcl reads each scene's worst path with find_timing_paths, after the final report, and the bench checks it against the flow's own worst slack within 1 ps |
