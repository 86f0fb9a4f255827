Mismatch of the sensor model
============================

Written by make mismatch-record (mk/model.mk) on 2026-12-26 13:52 UTC from the sample runs of
the bench model in /tmp/ci.ubxb/p/build/signoff/anotherm/spec/model (the trim_error row of signoff run signoff/anotherm.toml in CI of commit 0020d8d on a fresh clone, five samples a corner at its own supply; make mismatch with 20 samples a corner was not run, the kit's mismatch
models, fixed seeds), core as drawn and extracted by Magic (capacitance only), level buffers as schematic, circuit sources xschem, spice and layout of commit 95f0fc6 without uncommitted changes there.
Each sample's cores and rings are run as blocks, composed by the model and trimmed at 0 and 100 C on their own.
Currents, ratio and slope are read at 27 C; slope is the code's rise a degree at N = 11; cores and rings
give the largest error after trim of the cores' current ratio alone and the rest, which the rings add.

Slow corner
-----------

============= ====== ====== ========= ====== =======
at 27 C       mean   sigma  sigma (%) least  largest
============= ====== ====== ========= ====== =======
  I PTAT (uA) 2.3402 0.0539     2.304 2.2662  2.4006
 I const (uA) 2.0755 0.0856     4.126 1.9685  2.2054
        ratio 2.4446  0.371    15.183 2.0113  2.8801
slope (LSB/C) 22.288    1.2     5.395 21.019  23.738
============= ====== ====== ========= ====== =======

Error after each sample's own trim: worst 4.42 C, mean of the worst 4.10 C, 5 of 5 samples over 3 C and 5 over 1.5 C.

==== =========== ============ ======= ============= ========= ====== ========= =========
seed I PTAT (uA) I const (uA) ratio   slope (LSB/C) error (C) at (C) cores (C) rings (C)
==== =========== ============ ======= ============= ========= ====== ========= =========
   1      2.3838       1.9685 2.88011        23.395    +3.984    125     2.690     1.293
   2      2.2662       2.0913 2.18640        21.724    +4.423    125     3.253     1.170
   3      2.3338       2.0547 2.76527        23.738    +3.901    125     2.898     1.266
   4      2.4006       2.0574 2.01134        21.019    +4.366    125     2.836     1.530
   5      2.3164       2.2054 2.37984        21.563    +3.842    125     3.398     1.905
==== =========== ============ ======= ============= ========= ====== ========= =========

5 of 5 samples ran.

Typical corner
--------------

============= ====== ====== ========= ====== =======
at 27 C       mean   sigma  sigma (%) least  largest
============= ====== ====== ========= ====== =======
  I PTAT (uA)  2.645 0.0605     2.288  2.562   2.712
 I const (uA) 2.5649  0.101     3.934 2.4388  2.7178
        ratio 2.2729  0.382    16.795 1.8415  2.7338
slope (LSB/C) 23.929    1.9     7.932 21.907  25.994
============= ====== ====== ========= ====== =======

Error after each sample's own trim: worst 4.58 C, mean of the worst 3.43 C, 3 of 5 samples over 3 C and 5 over 1.5 C.

==== =========== ============ ======= ============= ========= ====== ========= =========
seed I PTAT (uA) I const (uA) ratio   slope (LSB/C) error (C) at (C) cores (C) rings (C)
==== =========== ============ ======= ============= ========= ====== ========= =========
   1      2.6947       2.4388 2.73383        25.919    +2.391    125     1.301     1.400
   2      2.5620       2.5845 2.02267        23.043    +3.957    -40     2.172     2.252
   3      2.6391       2.5420 2.60386        25.994    +2.308    125     1.612     0.698
   4      2.7120       2.5416 1.84146        21.907    +4.585    -40     1.620     3.576
   5      2.6174       2.7178 2.16278        22.784    +3.889    125     2.391     1.498
==== =========== ============ ======= ============= ========= ====== ========= =========

5 of 5 samples ran.

Fast corner
-----------

============= ====== ====== ========= ====== =======
at 27 C       mean   sigma  sigma (%) least  largest
============= ====== ====== ========= ====== =======
  I PTAT (uA) 3.0207 0.0683     2.262 2.9267  3.0953
 I const (uA) 3.2686  0.122     3.729 3.1161  3.4529
        ratio 2.0283  0.352    17.334  1.636    2.46
slope (LSB/C) 22.277   1.59     7.154 20.505  24.054
============= ====== ====== ========= ====== =======

Error after each sample's own trim: worst 3.81 C, mean of the worst 2.38 C, 1 of 5 samples over 3 C and 5 over 1.5 C.

==== =========== ============ ======= ============= ========= ====== ========= =========
seed I PTAT (uA) I const (uA) ratio   slope (LSB/C) error (C) at (C) cores (C) rings (C)
==== =========== ============ ======= ============= ========= ====== ========= =========
   1      3.0773       3.1161 2.46003        24.054    +1.536     61     1.782     0.502
   2      2.9267       3.2934 1.80658        21.463    +2.759    -40     0.975     2.059
   3      3.0157       3.2422 2.32978        23.880    +1.557     61     1.467     0.176
   4      3.0953       3.2385 1.63604        20.505    +3.812    -40     1.441     3.990
   5      2.9884       3.4529 1.90930        21.482    +2.212    -40     1.092     1.120
==== =========== ============ ======= ============= ========= ====== ========= =========

5 of 5 samples ran.

