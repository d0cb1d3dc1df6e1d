# Control logic (not built yet)

pll_ctrl will be written in SystemVerilog, clocked by the reference, with a reset asserted asynchronously and released synchronously, so that its outputs are known even with no reference. This page fixes the rules that the analog blocks already assume and that the logic must keep. The logic, its self-checking bench around the model, its reset test and its flow are on the pending list.

## Registers

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | enable, mode (0 FLL-only, 1 PLL), start (self-clearing), manual band, manual gain, manual trim |
| 1 | N | 10 to 20; other values are refused and set STATUS.bad_write |
| 2 | OUTDIV | 0 ÷1, 1 ÷2, 2 ÷4, 3 off |
| 3 | BAND | band found, or written in manual mode |
| 4 | ANGLE | code 0 to 7 |
| 5 | GAIN | loop gain code found, or written in manual mode |
| 6, 7 | TRIM | 10-bit trim found, or written in manual mode |
| 8 | STATUS | locked, lost (sticky), cal_fail, trim_limit, bad_write, state |

Reset leaves OUTDIV at off and both transconductors disabled.

## Rules the blocks rely on

| Rule | Reason |
|---|---|
| The gain measurement presets V_CTRL to the 0.45 V and 0.65 V taps (preset codes 2 and 3) and counts fb4 over 1024 reference cycles at each | K_V to about 3 %; the two taps follow V_DD, so their spacing is 0.2·V_DD/1.2 |
| The loss-of-lock window compares V_CTRL with wlo and whi (about 0.3 and 0.8 V) through cmp selects 2 and 3, never with the gain-measurement taps | A correct lock point after an N step from 18 to 20 moves V_CTRL by about 0.13 V and can lie outside 0.45 to 0.65 V |
| Phase lock is judged by the accumulated fb4 count staying within one of its expected value over many windows | A correctly locked loop with a static error of a few degrees gives one-sided comparator decisions, so balanced decisions are no lock criterion |
| The comparator's sign serves the band search and the trim search only | as above |
| The trim is searched at angle code 4 after every band search, in both modes, and kept through restarts | the input ranges of cmp and ota_phase, and FLL-only lock with FVC offset |
| While locked in PLL mode, the trim follows slowly, one LSB at a time | The FVC offset current follows gm_f·V_OS,F while the trim follows gm_p·V_DD, so a trim found cold goes stale as the die warms |
| Each trim step waits for the loop (at least 3 µs at typ, about 11 µs at the slow end) and five time constants of cmp's phase low-pass | A step decided before the loop settles ends tens of degrees off |
| The trim and both transconductors take the same gain code | itrim scales its unit with the code, so the trim's range and setting do not change with it |
| en_f and en_p stay low until the preset is released | the transconductors must not bias the band decisions |
| The first eight cmp decisions after a select change are discarded | the comparator's followers need up to six decisions to settle |
| N and OUTDIV cross to the dividers as whole words by a handshake | a bit-by-bit change passes through a wrong value |
