# Four-sigma point of read disturb for the sigma tests

point disturb ff 85 1.08 nominal 0.817571 sigma4 0.799294 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 1
