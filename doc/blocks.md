# Blocks and ports

Every analog leaf is one subcircuit in `blocks/`, written by hand on the IHP SG13G2 kit with sg13_lv MOS, rppd and cap_cmim only. `blocks/fvcpll_core.sp` instantiates the leaves and defines none itself. The first two ports of every cell are `vdd vss`. Digital control inputs are full-swing 1.2 V levels.

| Cell | Ports after vdd vss | Function |
|---|---|---|
| bias | en vg_ramp ib_of ib_op ib_tr ib_vco ib_cmp | beta multiplier with start-up, one RC-filtered gate line for both FVC ramps |
| vco | vctrl b0 b1 b2 ib out | three-stage current-starved ring behind a linear V-to-I stage, 3-bit cap_cmim bank |
| prescaler | in mc out | TSPC 2/3, divides by 3 while mc is high |
| counter | clk n0 n1 n2 n3 n4 mc out | program and swallow counter, N = 2P + S with P = N >> 1 and S = N & 1 |
| div2 | in out | divide by 2, used four times |
| fvc | in vg out | short reset as `in` (the ÷2 clock) rises, ramp for the rest of its high phase, buffered sample onto the hold while it is low |
| ota_freq | inp inn en g0 g1 ib out | transconductor, degeneration between input followers with a lead network across it, 4:1 current division, cascoded output |
| ota_phase | inp inn en g0 g1 ib out | rppd-degenerated transconductor, cascoded output |
| xorpd | a b vlf vlc | XOR with a strong output stage, two-pole rppd/cap_cmim averaging to vlf for ota_phase, and a one-pole tap vlc for cmp's phase input |
| vref | c0 c1 c2 vref | 28-unit rppd string, 3-to-8 decoder, transmission gates |
| vctrl | p0 p1 vctrl wlo whi | C_C, preset switches and rppd divider with the window taps |
| itrim | t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 g0 g1 ib out | bipolar current DAC into V_CTRL, unit scaled with the gain code |
| cmp | vr vf vlf vref vctrl wlo whi s0 s1 clk ib out | auto-zeroed preamplifier and latch with a 4-way input mux |
| outdiv | in s0 s1 out | resettable ÷2 ÷2, glitch-free select, static force-low |
| outbuf | in out | tapered inverter chain |

## Conventions

| Signal | Rule |
|---|---|
| ib_* | bias sources 10 µA into each port; the consumer ends it in a diode-connected NMOS to vss |
| vg_ramp | gate line of the PMOS ramp sources of both FVCs, from one diode replica in bias |
| band b2 b1 b0 | code 0 is the lowest band, code 7 the highest |
| gain g1 g0 | code 0 ×0.7, 1 ×1, 2 ×1.4, 3 ×2 on gm_f, gm_p and the trim unit alike |
| ota out | current leaves `out` (into V_CTRL) when inp is above inn |
| ota_freq inputs | inp = vf (feedback FVC), inn = vr (reference FVC) |
| ota_phase inputs | inp = vlf, inn = vref |
| trim t9 | sign: high sources current into V_CTRL, low sinks it; t8..t0 the magnitude |
| preset p1 p0 | 0 released, 1 V_CTRL to 0.55 V, 2 to 0.45 V, 3 to 0.65 V |
| wlo, whi | window taps at about 0.3 V and 0.8 V, the ends of the usable V_CTRL range |
| cmp s1 s0 | 0 compares vf with vr, 1 the low-passed phase tap (xorpd's vlc, on cmp's port vlf) with vref, 2 vctrl with wlo, 3 vctrl with whi; `out` high when the first is higher |
| outdiv s1 s0 | 0 ÷1, 1 ÷2, 2 ÷4, 3 off (low, dividers held in reset) |
| n4..n0 | N in binary, 10 to 20 |

The gain measurement presets V_CTRL to 0.45 V and 0.65 V through the vctrl switches. The loss-of-lock window uses the wider taps wlo and whi, because a correct lock point after an N step can lie outside 0.45 to 0.65 V.

## Device rules

- No MOS finger is wider than 10 µm. Use `ng` for width.
- Every MOS carries its junction areas: `ad = as = W·0.34u` and `pd = ps = 2·W + 2·ng·0.34u`, as if no diffusion were shared.
- Every internal net that runs between devices carries an estimated wire load as a plain capacitor to vss, named `cw…`, about 0.2 fF per µm of the expected route.
- No ideal source, switch, delay or amplifier inside a block, and no `m=` on a subcircuit of the project's own.
