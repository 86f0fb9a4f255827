Mismatch of the bias cores
==========================

Written by benches/design/compose.py (make mismatch) from the schematic: 20 samples of the kit's mismatch models at each corner's own supply (signoff sim design_core_temp --samples 20 --seed 7). Each sample's core sweeps are composed with the nominal ring tables of its corner and trimmed at 0 and 100 C on their own. The rings carry no mismatch here.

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
     - 2.586
     - 0.119
     - 4.58%
     - 2.454
     - 2.954
   * - typical
     - constant current at 27 C (uA)
     - 2.539
     - 0.0665
     - 2.62%
     - 2.422
     - 2.637
   * - typical
     - current ratio at 27 C
     - 1.019
     - 0.0513
     - 5.03%
     - 0.9375
     - 1.124
   * - typical
     - ring ratio slope, 0 to 100 C (LSB/C at N = 11)
     - 18.67
     - 0.164
     - 0.88%
     - 18.19
     - 18.89
   * - typical
     - worst error after own trim (C)
     - 2.209
     - 0.32
     - 14.50%
     - 1.747
     - 2.71
   * - slow
     - PTAT current at 27 C (uA)
     - 2.218
     - 0.105
     - 4.71%
     - 2.104
     - 2.544
   * - slow
     - constant current at 27 C (uA)
     - 2.013
     - 0.0543
     - 2.70%
     - 1.918
     - 2.093
   * - slow
     - current ratio at 27 C
     - 1.102
     - 0.0567
     - 5.14%
     - 1.013
     - 1.218
   * - slow
     - ring ratio slope, 0 to 100 C (LSB/C at N = 11)
     - 17.11
     - 0.188
     - 1.10%
     - 16.62
     - 17.43
   * - slow
     - worst error after own trim (C)
     - 4.759
     - 0.0726
     - 1.53%
     - 4.652
     - 4.923
   * - fast
     - PTAT current at 27 C (uA)
     - 3.095
     - 0.137
     - 4.42%
     - 2.939
     - 3.517
   * - fast
     - constant current at 27 C (uA)
     - 3.289
     - 0.0835
     - 2.54%
     - 3.142
     - 3.412
   * - fast
     - current ratio at 27 C
     - 0.9414
     - 0.046
     - 4.89%
     - 0.8672
     - 1.035
   * - fast
     - ring ratio slope, 0 to 100 C (LSB/C at N = 11)
     - 18.04
     - 0.158
     - 0.87%
     - 17.58
     - 18.26
   * - fast
     - worst error after own trim (C)
     - 4.135
     - 0.685
     - 16.56%
     - 2.983
     - 5.174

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
     - 2.701 uA
     - 2.533 uA
     - 1.0666
     - 18.75 LSB/C
     - 1.94 C
     - 125 C
   * - typical
     - 70002
     - 2.461 uA
     - 2.565 uA
     - 0.9594
     - 18.46 LSB/C
     - 2.53 C
     - 125 C
   * - typical
     - 70003
     - 2.508 uA
     - 2.529 uA
     - 0.9919
     - 18.51 LSB/C
     - 2.37 C
     - 125 C
   * - typical
     - 70004
     - 2.614 uA
     - 2.541 uA
     - 1.0287
     - 18.78 LSB/C
     - 2.18 C
     - 125 C
   * - typical
     - 70005
     - 2.570 uA
     - 2.496 uA
     - 1.0296
     - 18.19 LSB/C
     - 2.05 C
     - 125 C
   * - typical
     - 70006
     - 2.454 uA
     - 2.618 uA
     - 0.9375
     - 18.78 LSB/C
     - 2.66 C
     - 125 C
   * - typical
     - 70007
     - 2.457 uA
     - 2.613 uA
     - 0.9402
     - 18.79 LSB/C
     - 2.71 C
     - 125 C
   * - typical
     - 70008
     - 2.587 uA
     - 2.446 uA
     - 1.0574
     - 18.61 LSB/C
     - 1.80 C
     - 125 C
   * - typical
     - 70009
     - 2.583 uA
     - 2.556 uA
     - 1.0106
     - 18.74 LSB/C
     - 2.25 C
     - 125 C
   * - typical
     - 70010
     - 2.587 uA
     - 2.422 uA
     - 1.0680
     - 18.73 LSB/C
     - 1.86 C
     - 125 C
   * - typical
     - 70011
     - 2.484 uA
     - 2.529 uA
     - 0.9824
     - 18.74 LSB/C
     - 2.39 C
     - 125 C
   * - typical
     - 70012
     - 2.750 uA
     - 2.530 uA
     - 1.0868
     - 18.67 LSB/C
     - 1.81 C
     - 125 C
   * - typical
     - 70013
     - 2.555 uA
     - 2.547 uA
     - 1.0031
     - 18.45 LSB/C
     - 2.22 C
     - 125 C
   * - typical
     - 70014
     - 2.654 uA
     - 2.449 uA
     - 1.0837
     - 18.69 LSB/C
     - 1.75 C
     - 125 C
   * - typical
     - 70015
     - 2.513 uA
     - 2.595 uA
     - 0.9686
     - 18.68 LSB/C
     - 2.62 C
     - 125 C
   * - typical
     - 70016
     - 2.601 uA
     - 2.637 uA
     - 0.9861
     - 18.69 LSB/C
     - 2.60 C
     - 125 C
   * - typical
     - 70017
     - 2.578 uA
     - 2.457 uA
     - 1.0495
     - 18.78 LSB/C
     - 2.04 C
     - 125 C
   * - typical
     - 70018
     - 2.477 uA
     - 2.468 uA
     - 1.0038
     - 18.87 LSB/C
     - 2.05 C
     - 125 C
   * - typical
     - 70019
     - 2.954 uA
     - 2.629 uA
     - 1.1237
     - 18.89 LSB/C
     - 1.85 C
     - 125 C
   * - typical
     - 70020
     - 2.622 uA
     - 2.618 uA
     - 1.0013
     - 18.68 LSB/C
     - 2.50 C
     - 125 C
   * - slow
     - 70001
     - 2.320 uA
     - 2.008 uA
     - 1.1554
     - 17.07 LSB/C
     - 4.79 C
     - 125 C
   * - slow
     - 70002
     - 2.109 uA
     - 2.034 uA
     - 1.0367
     - 17.07 LSB/C
     - 4.76 C
     - 125 C
   * - slow
     - 70003
     - 2.151 uA
     - 2.006 uA
     - 1.0725
     - 17.04 LSB/C
     - 4.78 C
     - 125 C
   * - slow
     - 70004
     - 2.243 uA
     - 2.012 uA
     - 1.1148
     - 17.18 LSB/C
     - 4.69 C
     - 125 C
   * - slow
     - 70005
     - 2.203 uA
     - 1.978 uA
     - 1.1136
     - 16.62 LSB/C
     - 4.92 C
     - 125 C
   * - slow
     - 70006
     - 2.104 uA
     - 2.077 uA
     - 1.0130
     - 17.42 LSB/C
     - 4.67 C
     - 125 C
   * - slow
     - 70007
     - 2.105 uA
     - 2.073 uA
     - 1.0154
     - 17.43 LSB/C
     - 4.67 C
     - 125 C
   * - slow
     - 70008
     - 2.219 uA
     - 1.938 uA
     - 1.1450
     - 16.99 LSB/C
     - 4.74 C
     - 125 C
   * - slow
     - 70009
     - 2.215 uA
     - 2.028 uA
     - 1.0921
     - 17.19 LSB/C
     - 4.72 C
     - 125 C
   * - slow
     - 70010
     - 2.217 uA
     - 1.918 uA
     - 1.1557
     - 17.06 LSB/C
     - 4.89 C
     - 125 C
   * - slow
     - 70011
     - 2.129 uA
     - 2.004 uA
     - 1.0623
     - 17.28 LSB/C
     - 4.73 C
     - 125 C
   * - slow
     - 70012
     - 2.363 uA
     - 2.006 uA
     - 1.1778
     - 16.94 LSB/C
     - 4.66 C
     - 125 C
   * - slow
     - 70013
     - 2.192 uA
     - 2.020 uA
     - 1.0847
     - 16.95 LSB/C
     - 4.79 C
     - 125 C
   * - slow
     - 70014
     - 2.277 uA
     - 1.940 uA
     - 1.1738
     - 16.99 LSB/C
     - 4.82 C
     - 125 C
   * - slow
     - 70015
     - 2.154 uA
     - 2.057 uA
     - 1.0470
     - 17.22 LSB/C
     - 4.78 C
     - 125 C
   * - slow
     - 70016
     - 2.230 uA
     - 2.093 uA
     - 1.0654
     - 17.17 LSB/C
     - 4.77 C
     - 125 C
   * - slow
     - 70017
     - 2.210 uA
     - 1.946 uA
     - 1.1357
     - 17.15 LSB/C
     - 4.82 C
     - 125 C
   * - slow
     - 70018
     - 2.122 uA
     - 1.955 uA
     - 1.0852
     - 17.38 LSB/C
     - 4.78 C
     - 125 C
   * - slow
     - 70019
     - 2.544 uA
     - 2.088 uA
     - 1.2184
     - 17.00 LSB/C
     - 4.65 C
     - 125 C
   * - slow
     - 70020
     - 2.249 uA
     - 2.079 uA
     - 1.0819
     - 17.13 LSB/C
     - 4.78 C
     - 125 C
   * - fast
     - 70001
     - 3.226 uA
     - 3.280 uA
     - 0.9834
     - 18.10 LSB/C
     - 4.62 C
     - 125 C
   * - fast
     - 70002
     - 2.948 uA
     - 3.321 uA
     - 0.8877
     - 17.84 LSB/C
     - 3.49 C
     - 125 C
   * - fast
     - 70003
     - 3.003 uA
     - 3.275 uA
     - 0.9171
     - 17.89 LSB/C
     - 3.83 C
     - 125 C
   * - fast
     - 70004
     - 3.128 uA
     - 3.297 uA
     - 0.9487
     - 18.15 LSB/C
     - 4.06 C
     - 125 C
   * - fast
     - 70005
     - 3.079 uA
     - 3.235 uA
     - 0.9518
     - 17.58 LSB/C
     - 4.70 C
     - 125 C
   * - fast
     - 70006
     - 2.939 uA
     - 3.389 uA
     - 0.8672
     - 18.14 LSB/C
     - 3.11 C
     - 125 C
   * - fast
     - 70007
     - 2.945 uA
     - 3.383 uA
     - 0.8706
     - 18.16 LSB/C
     - 2.98 C
     - 125 C
   * - fast
     - 70008
     - 3.096 uA
     - 3.173 uA
     - 0.9758
     - 17.94 LSB/C
     - 4.97 C
     - 125 C
   * - fast
     - 70009
     - 3.093 uA
     - 3.310 uA
     - 0.9347
     - 18.11 LSB/C
     - 3.97 C
     - 125 C
   * - fast
     - 70010
     - 3.100 uA
     - 3.142 uA
     - 0.9866
     - 18.08 LSB/C
     - 4.98 C
     - 125 C
   * - fast
     - 70011
     - 2.977 uA
     - 3.278 uA
     - 0.9082
     - 18.11 LSB/C
     - 3.71 C
     - 125 C
   * - fast
     - 70012
     - 3.282 uA
     - 3.278 uA
     - 1.0015
     - 18.02 LSB/C
     - 4.90 C
     - 125 C
   * - fast
     - 70013
     - 3.058 uA
     - 3.298 uA
     - 0.9272
     - 17.83 LSB/C
     - 4.16 C
     - 125 C
   * - fast
     - 70014
     - 3.176 uA
     - 3.176 uA
     - 0.9999
     - 18.03 LSB/C
     - 5.17 C
     - 125 C
   * - fast
     - 70015
     - 3.012 uA
     - 3.361 uA
     - 0.8961
     - 18.09 LSB/C
     - 3.32 C
     - 125 C
   * - fast
     - 70016
     - 3.114 uA
     - 3.412 uA
     - 0.9126
     - 18.11 LSB/C
     - 3.39 C
     - 125 C
   * - fast
     - 70017
     - 3.089 uA
     - 3.187 uA
     - 0.9694
     - 18.14 LSB/C
     - 4.54 C
     - 125 C
   * - fast
     - 70018
     - 2.969 uA
     - 3.199 uA
     - 0.9281
     - 18.18 LSB/C
     - 4.38 C
     - 125 C
   * - fast
     - 70019
     - 3.517 uA
     - 3.399 uA
     - 1.0345
     - 18.26 LSB/C
     - 4.80 C
     - 125 C
   * - fast
     - 70020
     - 3.138 uA
     - 3.387 uA
     - 0.9265
     - 18.09 LSB/C
     - 3.59 C
     - 125 C
