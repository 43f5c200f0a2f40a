# bitcell4t sizes and word-line level
# Hand-chosen from the schematic sweep in the study (Hand sweep), until the search writes this file.

param vneg      -0.025 V
param access_w     0.30 um
param access_l     2.50 um
param latch_w      0.15 um
param latch_l      0.13 um
