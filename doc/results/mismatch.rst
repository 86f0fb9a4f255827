Mismatch of the sensor model
============================

Written by make mismatch-record (mk/model.mk) on 2026-12-27 07:38 UTC from the sample runs of
the bench model in /tmp/ci.Nszj/p/build/signoff/anotherm/spec/model (the trim_error row of signoff run signoff/anotherm.toml in CI of commit 26946aa on a fresh clone, five samples a corner at its own supply; make mismatch with 20 samples a corner was not run, the kit's mismatch
models, fixed seeds), core as drawn and extracted by Magic (capacitance only), level buffers as schematic, circuit sources xschem, spice and layout of commit 26946aa without uncommitted changes there.
Each sample's cores and rings are run as blocks, composed by the model and trimmed at 0 and 100 C on their own.
Currents, ratio and slope are read at 27 C; slope is the code's rise a degree at N = 11; cores and rings
give the largest error after trim of the cores' current ratio alone and the rest, which the rings add.

Slow corner
-----------

============= ====== ====== ========= ====== =======
at 27 C       mean   sigma  sigma (%) least  largest
============= ====== ====== ========= ====== =======
  I PTAT (uA) 2.1447 0.0357     1.664 2.1025  2.1995
 I const (uA) 2.1163  0.104     4.902 1.9554  2.2157
        ratio 1.9835   0.29    14.601 1.7434  2.4403
slope (LSB/C) 20.956   1.05     5.028 19.747  22.429
============= ====== ====== ========= ====== =======

Error after each sample's own trim: worst 4.93 C, mean of the worst 4.42 C, 5 of 5 samples over 3 C and 5 over 1.5 C.

==== =========== ============ ======= ============= ========= ====== ========= =========
seed I PTAT (uA) I const (uA) ratio   slope (LSB/C) error (C) at (C) cores (C) rings (C)
==== =========== ============ ======= ============= ========= ====== ========= =========
   1      2.1535       2.2157 1.84575        21.590    +4.435    125     3.421     1.014
   2      2.1350       2.0800 1.79045        19.747    +4.772    125     3.582     1.190
   3      2.1025       2.1895 1.74339        20.463    +4.934    125     3.632     1.302
   4      2.1330       1.9554 2.44026        22.429    +3.822    125     2.911     1.209
   5      2.1995       2.1410 2.09743        20.553    +4.137    125     3.152     0.985
==== =========== ============ ======= ============= ========= ====== ========= =========

5 of 5 samples ran.

Typical corner
--------------

============= ====== ====== ========= ====== =======
at 27 C       mean   sigma  sigma (%) least  largest
============= ====== ====== ========= ====== =======
  I PTAT (uA) 2.6666 0.0433     1.624 2.6179  2.7331
 I const (uA) 2.6144  0.123     4.686 2.4238  2.7307
        ratio 1.9899  0.304    15.256  1.751  2.4684
slope (LSB/C) 23.388    1.4     5.978 21.796  25.507
============= ====== ====== ========= ====== =======

Error after each sample's own trim: worst 5.32 C, mean of the worst 4.04 C, 4 of 5 samples over 3 C and 5 over 1.5 C.

==== =========== ============ ======= ============= ========= ====== ========= =========
seed I PTAT (uA) I const (uA) ratio   slope (LSB/C) error (C) at (C) cores (C) rings (C)
==== =========== ============ ======= ============= ========= ====== ========= =========
   1      2.6806       2.7307 1.83549        23.836    +4.688    -40     1.995     2.693
   2      2.6507       2.5726 1.78129        21.796    +4.749    -40     1.608     3.169
   3      2.6179       2.7015 1.75102        22.660    +5.319    -40     2.239     3.079
   4      2.6506       2.4238 2.46843        25.507    +1.881    125     0.808     1.208
   5      2.7331       2.6435 2.11333        23.142    +3.566    -40     1.464     2.102
==== =========== ============ ======= ============= ========= ====== ========= =========

5 of 5 samples ran.

Fast corner
-----------

============= ====== ====== ========= ====== =======
at 27 C       mean   sigma  sigma (%) least  largest
============= ====== ====== ========= ====== =======
  I PTAT (uA)  3.475 0.0542     1.560  3.417  3.5575
 I const (uA) 3.3299  0.148     4.436 3.0996  3.4687
        ratio 2.0419  0.305    14.940 1.8064  2.5253
slope (LSB/C) 23.951   1.21     5.052 22.491  25.716
============= ====== ====== ========= ====== =======

Error after each sample's own trim: worst 3.49 C, mean of the worst 2.66 C, 2 of 5 samples over 3 C and 5 over 1.5 C.

==== =========== ============ ======= ============= ========= ====== ========= =========
seed I PTAT (uA) I const (uA) ratio   slope (LSB/C) error (C) at (C) cores (C) rings (C)
==== =========== ============ ======= ============= ========= ====== ========= =========
   1      3.4971       3.4687 1.88939        24.344    +2.814    -40     1.861     3.101
   2      3.4505       3.2801 1.82783        22.491    +3.197    -40     1.936     3.840
   3      3.4170       3.4361 1.80640        23.276    +3.492    -40     1.688     3.459
   4      3.4528       3.0996 2.52528        25.716    +2.240     60     2.694     0.907
   5      3.5575       3.3648 2.16038        23.927    +1.562    -40     2.154     2.433
==== =========== ============ ======= ============= ========= ====== ========= =========

5 of 5 samples ran.

