# Counter bench: clock edges too slow to judge the counter

## Seen

In the first runs of the counter bench at ss with wire_scale = 2.0, N = 8 failed a rung at 5.66 GHz while N = 16 passed 8.4 GHz (`n8_run1`). The FB edge that closed the last period of the 5.66 GHz rung came one clock cycle late. The clock at the counter's CLK pin rose from 20% to 80% of the supply in about 60 ps, and in the 9.5 GHz rung that followed it swung only from 0.1 V to 0.4 V.

## Cause

Two faults of the bench together. The stand-in for pll_buf (3 and 8 fins) was too weak for its 20 fF load at ss, so the counter never saw a clean clock above 9 GHz. The failing FB edge was produced by the first clock edge of the next, faster rung, but the bench counted it with the slower rung.

## Fix

The stand-in was resized to 4 and 16 fins (31 ps edges at ss, 21 ps at tt) until the drawn pll_buf replaced it. Each rung now ends with the cycle that opens at its last FB edge's clock edge, so that the register's capture at that edge is judged at the rung's own frequency. The bench also checks that every source edge reached the CLK pin before a rung can pass.
