Mismatch of the bias cores
==========================

Written by benches/design/compose.py (make mismatch) from the schematic of commit 97605df: 20 samples of the kit's mismatch models at each corner's own supply (signoff sim design_core_temp --samples 20 --seed 7). Each sample's core sweeps are composed with the nominal ring tables of its corner and trimmed at 0 and 100 C on their own. The rings carry no mismatch here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Mean
     - Sigma
     - Sigma/mean
     - Lowest
     - Highest
   * - typical
     - PTAT current at 27 C (uA)
     - 2.704
     - 0.0631
     - 2.33%
     - 2.589
     - 2.811
   * - typical
     - constant current at 27 C (uA)
     - 2.667
     - 0.129
     - 4.83%
     - 2.391
     - 2.869
   * - typical
     - current ratio at 27 C
     - 1.016
     - 0.0573
     - 5.64%
     - 0.9339
     - 1.147
   * - typical
     - ring ratio slope, 0 to 100 C (LSB/C at N = 11)
     - 23.49
     - 0.43
     - 1.83%
     - 22.66
     - 24.38
   * - typical
     - worst error after own trim (C)
     - 2.256
     - 0.595
     - 26.36%
     - 0.9353
     - 3.213
   * - slow
     - PTAT current at 27 C (uA)
     - 2.392
     - 0.057
     - 2.38%
     - 2.289
     - 2.496
   * - slow
     - constant current at 27 C (uA)
     - 2.15
     - 0.109
     - 5.06%
     - 1.916
     - 2.319
   * - slow
     - current ratio at 27 C
     - 1.116
     - 0.0664
     - 5.95%
     - 1.021
     - 1.268
   * - slow
     - ring ratio slope, 0 to 100 C (LSB/C at N = 11)
     - 23.2
     - 0.399
     - 1.72%
     - 22.41
     - 24.03
   * - slow
     - worst error after own trim (C)
     - 3.825
     - 0.223
     - 5.84%
     - 3.409
     - 4.158
   * - fast
     - PTAT current at 27 C (uA)
     - 3.091
     - 0.0706
     - 2.28%
     - 2.961
     - 3.215
   * - fast
     - constant current at 27 C (uA)
     - 3.42
     - 0.156
     - 4.57%
     - 3.086
     - 3.666
   * - fast
     - current ratio at 27 C
     - 0.9056
     - 0.048
     - 5.30%
     - 0.836
     - 1.014
   * - fast
     - ring ratio slope, 0 to 100 C (LSB/C at N = 11)
     - 20.83
     - 0.291
     - 1.40%
     - 20.23
     - 21.4
   * - fast
     - worst error after own trim (C)
     - 1.583
     - 0.429
     - 27.09%
     - 1.061
     - 2.532

Each sample:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - PTAT current at 27 C
     - Constant current at 27 C
     - Current ratio
     - Slope
     - Worst error after trim
     - At
   * - typical
     - 70001
     - 2.811 uA
     - 2.488 uA
     - 1.1299
     - 23.99 LSB/C
     - 1.14 C
     - -40 C
   * - typical
     - 70002
     - 2.638 uA
     - 2.536 uA
     - 1.0404
     - 23.82 LSB/C
     - 1.95 C
     - -40 C
   * - typical
     - 70003
     - 2.647 uA
     - 2.676 uA
     - 0.9890
     - 23.44 LSB/C
     - 2.52 C
     - -40 C
   * - typical
     - 70004
     - 2.679 uA
     - 2.869 uA
     - 0.9339
     - 22.93 LSB/C
     - 3.21 C
     - -40 C
   * - typical
     - 70005
     - 2.669 uA
     - 2.597 uA
     - 1.0277
     - 23.58 LSB/C
     - 1.97 C
     - -40 C
   * - typical
     - 70006
     - 2.613 uA
     - 2.670 uA
     - 0.9785
     - 23.46 LSB/C
     - 2.70 C
     - -40 C
   * - typical
     - 70007
     - 2.589 uA
     - 2.700 uA
     - 0.9592
     - 22.91 LSB/C
     - 2.62 C
     - -40 C
   * - typical
     - 70008
     - 2.766 uA
     - 2.731 uA
     - 1.0127
     - 23.49 LSB/C
     - 2.42 C
     - -40 C
   * - typical
     - 70009
     - 2.704 uA
     - 2.859 uA
     - 0.9456
     - 22.66 LSB/C
     - 2.81 C
     - -40 C
   * - typical
     - 70010
     - 2.720 uA
     - 2.799 uA
     - 0.9716
     - 23.27 LSB/C
     - 2.86 C
     - -40 C
   * - typical
     - 70011
     - 2.632 uA
     - 2.758 uA
     - 0.9540
     - 23.10 LSB/C
     - 2.90 C
     - -40 C
   * - typical
     - 70012
     - 2.792 uA
     - 2.759 uA
     - 1.0122
     - 23.62 LSB/C
     - 2.49 C
     - -40 C
   * - typical
     - 70013
     - 2.743 uA
     - 2.391 uA
     - 1.1469
     - 24.38 LSB/C
     - 0.94 C
     - -40 C
   * - typical
     - 70014
     - 2.729 uA
     - 2.563 uA
     - 1.0649
     - 24.01 LSB/C
     - 1.83 C
     - -40 C
   * - typical
     - 70015
     - 2.678 uA
     - 2.531 uA
     - 1.0583
     - 23.63 LSB/C
     - 1.64 C
     - -40 C
   * - typical
     - 70016
     - 2.696 uA
     - 2.749 uA
     - 0.9806
     - 22.98 LSB/C
     - 2.53 C
     - -40 C
   * - typical
     - 70017
     - 2.732 uA
     - 2.570 uA
     - 1.0630
     - 23.80 LSB/C
     - 1.73 C
     - -40 C
   * - typical
     - 70018
     - 2.701 uA
     - 2.590 uA
     - 1.0430
     - 23.81 LSB/C
     - 1.97 C
     - -40 C
   * - typical
     - 70019
     - 2.811 uA
     - 2.774 uA
     - 1.0132
     - 23.51 LSB/C
     - 2.41 C
     - -40 C
   * - typical
     - 70020
     - 2.740 uA
     - 2.739 uA
     - 1.0006
     - 23.34 LSB/C
     - 2.49 C
     - -40 C
   * - slow
     - 70001
     - 2.496 uA
     - 1.998 uA
     - 1.2490
     - 23.55 LSB/C
     - 3.54 C
     - 125 C
   * - slow
     - 70002
     - 2.331 uA
     - 2.038 uA
     - 1.1437
     - 23.59 LSB/C
     - 3.71 C
     - 125 C
   * - slow
     - 70003
     - 2.342 uA
     - 2.158 uA
     - 1.0853
     - 23.17 LSB/C
     - 4.02 C
     - 125 C
   * - slow
     - 70004
     - 2.368 uA
     - 2.319 uA
     - 1.0212
     - 22.69 LSB/C
     - 4.16 C
     - 125 C
   * - slow
     - 70005
     - 2.360 uA
     - 2.091 uA
     - 1.1287
     - 23.35 LSB/C
     - 3.65 C
     - 125 C
   * - slow
     - 70006
     - 2.310 uA
     - 2.151 uA
     - 1.0738
     - 23.23 LSB/C
     - 4.06 C
     - 125 C
   * - slow
     - 70007
     - 2.289 uA
     - 2.179 uA
     - 1.0506
     - 22.69 LSB/C
     - 4.04 C
     - 125 C
   * - slow
     - 70008
     - 2.446 uA
     - 2.202 uA
     - 1.1108
     - 23.14 LSB/C
     - 3.90 C
     - 125 C
   * - slow
     - 70009
     - 2.389 uA
     - 2.313 uA
     - 1.0327
     - 22.41 LSB/C
     - 4.02 C
     - 125 C
   * - slow
     - 70010
     - 2.404 uA
     - 2.260 uA
     - 1.0634
     - 22.99 LSB/C
     - 4.03 C
     - 125 C
   * - slow
     - 70011
     - 2.327 uA
     - 2.227 uA
     - 1.0449
     - 22.87 LSB/C
     - 4.07 C
     - 125 C
   * - slow
     - 70012
     - 2.470 uA
     - 2.226 uA
     - 1.1095
     - 23.28 LSB/C
     - 3.87 C
     - 125 C
   * - slow
     - 70013
     - 2.429 uA
     - 1.916 uA
     - 1.2678
     - 24.03 LSB/C
     - 3.41 C
     - 125 C
   * - slow
     - 70014
     - 2.415 uA
     - 2.060 uA
     - 1.1724
     - 23.69 LSB/C
     - 3.64 C
     - 125 C
   * - slow
     - 70015
     - 2.369 uA
     - 2.035 uA
     - 1.1643
     - 23.37 LSB/C
     - 3.57 C
     - 125 C
   * - slow
     - 70016
     - 2.384 uA
     - 2.219 uA
     - 1.0744
     - 22.71 LSB/C
     - 3.96 C
     - 125 C
   * - slow
     - 70017
     - 2.415 uA
     - 2.067 uA
     - 1.1686
     - 23.49 LSB/C
     - 3.55 C
     - 125 C
   * - slow
     - 70018
     - 2.389 uA
     - 2.085 uA
     - 1.1457
     - 23.52 LSB/C
     - 3.65 C
     - 125 C
   * - slow
     - 70019
     - 2.484 uA
     - 2.239 uA
     - 1.1092
     - 23.20 LSB/C
     - 3.72 C
     - 125 C
   * - slow
     - 70020
     - 2.424 uA
     - 2.210 uA
     - 1.0967
     - 23.02 LSB/C
     - 3.94 C
     - 125 C
   * - fast
     - 70001
     - 3.201 uA
     - 3.202 uA
     - 0.9996
     - 21.17 LSB/C
     - 2.28 C
     - 60 C
   * - fast
     - 70002
     - 3.019 uA
     - 3.261 uA
     - 0.9258
     - 21.03 LSB/C
     - 1.82 C
     - 61 C
   * - fast
     - 70003
     - 3.024 uA
     - 3.430 uA
     - 0.8815
     - 20.87 LSB/C
     - 1.17 C
     - 63 C
   * - fast
     - 70004
     - 3.064 uA
     - 3.666 uA
     - 0.8360
     - 20.48 LSB/C
     - 1.26 C
     - -40 C
   * - fast
     - 70005
     - 3.052 uA
     - 3.334 uA
     - 0.9155
     - 20.82 LSB/C
     - 1.81 C
     - 61 C
   * - fast
     - 70006
     - 2.988 uA
     - 3.425 uA
     - 0.8724
     - 20.85 LSB/C
     - 1.25 C
     - 64 C
   * - fast
     - 70007
     - 2.961 uA
     - 3.457 uA
     - 0.8568
     - 20.40 LSB/C
     - 1.21 C
     - 63 C
   * - fast
     - 70008
     - 3.160 uA
     - 3.498 uA
     - 0.9032
     - 20.87 LSB/C
     - 1.45 C
     - 62 C
   * - fast
     - 70009
     - 3.092 uA
     - 3.651 uA
     - 0.8469
     - 20.23 LSB/C
     - 1.06 C
     - 63 C
   * - fast
     - 70010
     - 3.111 uA
     - 3.581 uA
     - 0.8688
     - 20.72 LSB/C
     - 1.17 C
     - 64 C
   * - fast
     - 70011
     - 3.008 uA
     - 3.530 uA
     - 0.8520
     - 20.59 LSB/C
     - 1.07 C
     - 64 C
   * - fast
     - 70012
     - 3.190 uA
     - 3.531 uA
     - 0.9034
     - 20.98 LSB/C
     - 1.42 C
     - 62 C
   * - fast
     - 70013
     - 3.130 uA
     - 3.086 uA
     - 1.0142
     - 21.40 LSB/C
     - 2.53 C
     - 60 C
   * - fast
     - 70014
     - 3.117 uA
     - 3.295 uA
     - 0.9462
     - 21.21 LSB/C
     - 1.87 C
     - 61 C
   * - fast
     - 70015
     - 3.061 uA
     - 3.253 uA
     - 0.9407
     - 20.83 LSB/C
     - 2.08 C
     - 61 C
   * - fast
     - 70016
     - 3.081 uA
     - 3.518 uA
     - 0.8758
     - 20.44 LSB/C
     - 1.36 C
     - 63 C
   * - fast
     - 70017
     - 3.122 uA
     - 3.302 uA
     - 0.9457
     - 20.99 LSB/C
     - 2.06 C
     - 61 C
   * - fast
     - 70018
     - 3.088 uA
     - 3.325 uA
     - 0.9287
     - 21.03 LSB/C
     - 1.85 C
     - 61 C
   * - fast
     - 70019
     - 3.215 uA
     - 3.551 uA
     - 0.9055
     - 20.83 LSB/C
     - 1.55 C
     - 62 C
   * - fast
     - 70020
     - 3.131 uA
     - 3.506 uA
     - 0.8931
     - 20.74 LSB/C
     - 1.39 C
     - 62 C

Start-up on mismatch samples
----------------------------

Five samples of the kit's mismatch models on the start-up bench, schematic (``signoff sim signoff/anotherm.toml startup --samples 5``, 2026-12-25). The slowest sample is given with the nominal run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - PTAT core, nominal and slowest sample
     - Constant core, nominal and slowest sample
   * - slow
     - -40 C
     - 1.320 us, 1.328 us
     - 0.922 us, 0.908 us
   * - fast
     - 125 C
     - 0.757 us, 0.763 us
     - 0.757 us, 0.752 us
