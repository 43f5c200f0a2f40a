# Made-up four-sigma points of read disturb for the sigma tests, one at each condition of disturb_mismatch, the tightest at the last

point disturb tt 0 1.08 nominal 0.800000 sigma4 0.780000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb tt 85 1.08 nominal 0.802000 sigma4 0.782000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb ss 0 1.08 nominal 0.804000 sigma4 0.784000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb ss 85 1.08 nominal 0.806000 sigma4 0.786000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb ff 0 1.08 nominal 0.808000 sigma4 0.788000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb ff 85 1.08 nominal 0.810000 sigma4 0.790000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb sf 0 1.08 nominal 0.812000 sigma4 0.792000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb sf 85 1.08 nominal 0.814000 sigma4 0.794000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb fs 0 1.08 nominal 0.816000 sigma4 0.796000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 0
point disturb fs 85 1.08 nominal 0.700000 sigma4 0.680000 access0 -0.007407 access1 0.002669 latch0 0.017444 latch1 -0.000256 tightest 1
