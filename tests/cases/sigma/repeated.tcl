# The same condition of hold twice

point hold sf 0 1.32 nominal 0.081261 sigma4 0.207133 access0 0.004729 access1 -0.000001 latch0 -0.030259 latch1 -0.004394 tightest 1
point hold sf 0 1.32 nominal 0.039499 sigma4 0.126571 access0 0.004400 access1 0.000002 latch0 -0.031000 latch1 -0.003900 tightest 0
