# Stub drawing script that never declares its ranges

box 0 0 1 1
paint metal1
