Mismatch of the sensor model
============================

Written by make mismatch (mk/model.mk) on 2026-12-26 04:34 UTC from the bench model
(signoff sim model --samples 20, the kit's mismatch models, fixed seeds), each corner at its
own supply, core as drawn and extracted by Magic (capacitance only), level buffers as schematic, circuit sources xschem, spice and layout of commit 95f0fc6 without uncommitted changes there.
Each sample's cores and rings are run as blocks, composed by the model and trimmed at 0 and 100 C on their own.
Currents, ratio and slope are read at 27 C; slope is the code's rise a degree at N = 11; cores and rings
give the largest error after trim of the cores' current ratio alone and the rest, which the rings add.

anotherm mismatch: error: the following arguments are required: runs

0 of 20 samples ran (run folders build/sim_records/mismatch_slow/spec/model, log build/sim_records/mismatch_slow.log).

anotherm mismatch: error: the following arguments are required: runs

0 of 20 samples ran (run folders build/sim_records/mismatch_typical/spec/model, log build/sim_records/mismatch_typical.log).

anotherm mismatch: error: the following arguments are required: runs

0 of 20 samples ran (run folders build/sim_records/mismatch_fast/spec/model, log build/sim_records/mismatch_fast.log).

