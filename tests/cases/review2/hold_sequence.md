# Level hold sequence for gcs_dedff_1

gcs_dedff_1 captures D at both clock edges, so D must carry the expected
value across every edge and may only move to the opposite value once the
hold time after that edge has passed. Each clock level is then held for
1 ms with D at the opposite value, which leaves the latch that feeds the
output mux at that level holding against a transparent latch that carries
the wrong value.

## Sequence

CK starts low, D = 0, settled.

For v = 0, then v = 1:

1. D = v, wait the setup time.
2. CK rises. After the hold time, D = !v.
3. Wait 1 ms with CK high. Q must equal v.
4. D = v, wait the setup time.
5. CK falls. After the hold time, D = !v.
6. Wait 1 ms with CK low. Q must equal v.

That gives four checks: both values at both clock levels. Step 3 reads the
latch that is transparent while CK is low; step 6 reads the one that is
transparent while CK is high.

## What the behavioural bench shows

`hold_tb.v` runs the old sequence (D = !v right after the rising edge,
then CK high 1 ms and low 1 ms) and this one on six models: a rising-edge
flop, a correct dual-edge flop, and dual-edge flops whose holding latch
goes X or flips 100 us into the low or the high level.

| model                  | old  | repaired |
|------------------------|------|----------|
| rising-edge flop       | pass | pass     |
| dual-edge, correct     | FAIL | pass     |
| dual-edge, low to X    | FAIL | FAIL     |
| dual-edge, low flips   | pass | FAIL     |
| dual-edge, high to X   | FAIL | FAIL     |
| dual-edge, high flips  | FAIL | FAIL     |

The old sequence fails the correct cell, since the falling edge loads !v,
and passes the cell whose low-level latch flips, because the flip undoes
that wrong capture. The rising-edge flop keeps the old sequence.
