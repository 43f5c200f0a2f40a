# A point without its latch1 shift

point hold sf 0 1.32 nominal 0.081261 sigma4 0.207133 access0 0.004729 access1 -0.000001 latch0 -0.030259 tightest 1
