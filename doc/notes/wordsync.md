# Word handshake receiver

wordsync is the divider end of the whole-word handshake that pll_ctrl uses for N and OUTDIV. The logic sets the word in its reference domain, toggles the request one reference cycle later and leaves the word alone until its synchronized copy of the acknowledge equals the request. The cell brings the request into the fb domain through two flops, loads every bit of the word at one fb edge once the synchronized request differs from the acknowledge, and toggles the acknowledge at that same edge. The counter and outdiv then see the word change in one step, never bit by bit. The core uses the cell twice, once with five bits for N and once with two bits for OUTDIV.

## Operation

fb comes from the counter and is high for one prescaler cycle (two VCO periods) once a frame, which is 2 ns of every 20 ns in lock at N = 20. The first synchronizer flop takes req on the rising edge of fb and the second on the falling edge. The word register and the acknowledge flop are loaded on the falling edge.

The falling edge is chosen because of the counter. It reads n0..n4 through its reload mux while its output is high and takes them on the prescaler edge that ends the pulse, a few hundred picoseconds before fb falls. A word loaded on the falling edge of fb therefore moves just after a reload and has the whole low part of the frame to settle before the next one. A word loaded on the rising edge would move at the start of the reload cycle and would have to reach the counter's flops within two VCO periods (0.9 ns with the ring at 2.2 GHz).

With the first flop on the rising edge, it has the high time of fb to settle before the second flop takes it, and the load condition then has a whole period. The acknowledge therefore follows the request within 1.1 to 2.2 fb periods, depending on where the request lands against the rising edge.

The acknowledge flop is fed through the same select as the word bits, so it toggles at exactly the edge that takes the word. pll_ctrl sees the acknowledge only through its own two flops, so the new word has long reached the counter and outdiv before the logic can move the word again.

## Enable low

While en is low every latch in the cell is open and the select is forced to the d inputs. q then follows d and ack follows req with no fb edge, so the word is known at power-up and through reset. en is the bias enable, so the ring and fb are stopped while it is low. When en rises the latches close on the values they pass, and ack already equals req, so no capture is pending.

While en is low the word reaches the counter and outdiv bit by bit. This is harmless because the ring is off. OUTDIV at off (code 3) reaches outdiv this way in reset, before the ring starts.

## Circuit

Every flop is a static master-slave flop of transmission-gate latches with clocked-inverter keepers. The keepers are clocked off while their transmission gate is on, so they are sized like the forward inverters, which keeps the regeneration of a metastable first flop fast. The word bits and the acknowledge each take their input through an AOI22 select (d while the synchronized request differs from ack or while en is low, q otherwise).

One local generator makes both latch phases from fb. It is a cross-coupled pair of OAI21 gates in which each phase rises only after the other has fallen, so the two phases never overlap. The enable enters both gates and holds both phases high while en is low. Each phase is one gate from fb, so the masters of the falling-edge flops stay open for nearly the whole high time of fb. A 2-bit use ties d2..d4 low and leaves q2..q4 open.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| clk | input | fb from the counter |
| en | input | bias enable, low opens every latch |
| req | input | request toggle from pll_ctrl (n_req or div_req) |
| d0..d4 | input | word from pll_ctrl, d0 the LSB |
| ack | output | acknowledge toggle to pll_ctrl (n_ack or div_ack) |
| q0..q4 | output | word to the counter (n0..n4) or to outdiv (s0, s1) |

## In the core

The core is to hold two instances, both clocked by fb and enabled by the core's en. The N instance takes n0..n4 and n_req, returns n_ack, and its q0..q4 drive the counter's n0..n4. The OUTDIV instance takes div0, div1 and div_req, has d2..d4 tied to vss, returns div_ack, and its q0 and q1 drive outdiv's s0 and s1. The two clock inputs add about 7 fF to fb. These lines are not yet in blocks/fvcpll_core.sp, so the loop benches still run without the cell.

## Testbench

benches/wordsync.sp drives the cell's pins through kit buffers, with fb at a high time of a tenth of its period, as the counter gives at N = 20. The q outputs carry 6 fF and ack 5 fF. You run it at one corner with

```
build/venv/bin/python -m fvcpll.bench benches/wordsync.sp --corner typ
```

The first run holds en low with fb stopped, moves the word from 20 to 11 and back (every bit flips) and toggles req, then raises en and starts fb. The other 15 runs hold en high with fb running and make two handshakes each (20 to 11 and back), with the word moved 20 ns before its request. The request lands 0.1 ns before and after the rising and the falling edge of fb at 25, 50 and 100 MHz, and at a quarter, a half and three quarters of a period at 50 MHz.

| Figure | Meaning | Pass |
|---|---|---|
| mixed_words | fb high phases in which q shows a word that is neither old nor new | 0 |
| word_moves_high | moves of q while fb is high | 0 |
| word_errors | wrong word before the request or after the acknowledge | 0 |
| ack_errors | runs without exactly one ack edge per handshake | 0 |
| stimulus_errors | runs whose fb high time is off by more than 20 % | 0 |
| ack_cycles_max | longest delay from req to ack, in fb periods | at most 3 |
| q_delay_ps_min | shortest delay from the falling edge of fb to the first q edge | above 0 |
| q_skew_ps_max | largest spread of the q and ack edges of one capture | |
| q_follow_ns | longest delay from d to q while en is low | |
| ack_follow_ns | longest delay from req to ack while en is low | |
| start_moves | moves of q or ack after en rises and fb starts | 0 |
| power_uw | supply power with fb at 50 MHz and no handshake open | |
| idle_uw | supply power with en low and fb stopped | |

The bench also prints intermediate measures (tr0, ta0, tq0, vq and others), which you can ignore.

## Results

Each row is one run of the command above at the corner named. CPU is the user time of the whole run.

At every corner all 15 handshake runs passed, and mixed_words, word_moves_high, word_errors, ack_errors, stimulus_errors and start_moves are 0.

| Corner | ack_cycles_max | q_delay_ps_min | q_skew_ps_max | q_follow_ns | ack_follow_ns | power_uw | idle_uw | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typ | 2.15 | 542 | 79 | 0.40 | 0.99 | 5.91 | 0.008 | 274 |
| slow | 2.17 | 735 | 134 | 0.57 | 1.40 | 5.24 | 0.018 | 304 |
| fast | 2.13 | 392 | 72 | 0.29 | 0.72 | 6.74 | 0.007 | 311 |
| slow_cold | 2.17 | 710 | 141 | 0.56 | 1.37 | 5.16 | 0.002 | 317 |
| fast_hot | 2.15 | 487 | 88 | 0.37 | 0.92 | 5.95 | 0.341 | 259 |

The longest acknowledge delay comes at 100 MHz with the request 0.1 ns after a rising edge, where the first flop takes it one period later. A request 0.1 ns before a rising edge was taken at that edge at every corner (1.11 to 1.19 periods). The q edges trail the falling edge of fb by 0.39 to 0.74 ns, so the counter, which takes its inputs a few hundred picoseconds before fb falls, sees the new word only at its next reload.

In one hand run at typ, the prescaler and counter were placed behind the cell and clocked from an ideal 1 GHz source through a kit buffer, with fb from the counter as the cell's clock. N moved seven times between 20 and 11 through the handshake, and each of the 85 frames counted was exactly 20 or 11 input periods.

## Limits

A handshake needs fb edges. While en is high and the ring is not yet running (the first part of the bias wait) or has stopped, a request waits, and pll_ctrl waits with it because it has no timeout. OUTDIV at off then reaches outdiv only when en falls.

The bench drives fb with clean full-swing pulses of at least 1 ns. In one hand run at slow, a copy of the bench with 0.7 ns pulses at 50 MHz passed all seven request phases. A pulse that is too short for the latches, as a ring could give while it starts with a request already open, can leave some bits taken and others not until the next fb edge. Pulses shorter than 0.7 ns were not simulated with this cell.

A deck that ties en high from the start, as the loop harness does through a tie cell, leaves the word register in whatever state the operating point or uic gives it. Such a deck must hold en low for the first few nanoseconds or set the register's nodes with .ic.
