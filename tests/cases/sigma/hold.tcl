# Four-sigma points for the sigma tests, with unequal shifts so that a swapped role shows

point hold sf 0 1.32 nominal 0.081261 sigma4 0.207133 access0 0.004729 access1 -0.000001 latch0 -0.030259 latch1 -0.004394 tightest 1
point hold sf 0 1.2 nominal 0.039499 sigma4 0.126571 access0 0.004400 access1 0.000002 latch0 -0.031000 latch1 -0.003900 tightest 0
point hold_access sf 0 1.32 nominal 0.156720 sigma4 0.315030 access0 0.003987 access1 -0.000000 latch0 -0.032061 latch1 -0.003127 tightest 1
point hold_access fs 0 1.32 nominal 0.010000 sigma4 lost access0 0.001000 access1 0.002000 latch0 -0.003000 latch1 -0.004000 tightest 0
