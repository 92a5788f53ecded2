Headroom at both supply ends, attempt 3
=======================================

We gave the integrator's second stage a gm_cell of its own with a 1 x 56 um pair unit
(w=5u l=56u ng=5 and w=1u l=56u ng=1), in a scratch copy of the schematic of commit
fce54df with the 1.2 x 100 um mirror and the first start-up path, and then the 1 x 56 um unit in every stage,
which landed for the cutoff's spread over mismatch with the bank designed again.

Runs: as in attempt 1 for the second stage alone. For every stage, ``signoff sim
signoff/icefall_step.toml headroom --corner typical,slow_cold,fast_hot --at
vdd=1.08,1.32 --schematic`` in a scratch copy, and the whole sign-off run of the landed
design (README, Results), on 25 December 2026.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 x 28 um everywhere
     - 1 x 56 um in stage 2
     - 1 x 56 um everywhere, schematic
     - landed design, extracted
   * - headroom at ff, 70 C, 1.08 V
     - -32.4 mV
     - -11.7 mV
     - -11.1 mV
     - -8.2 mV
   * - headroom at slow_cold, 1.08 V
     - 23.2 mV
     - not run
     - 5.5 mV
     - met (README)
   * - untrimmed cutoff at typical
     - 108.0 Hz
     - 101.9 Hz
     - 107.5 Hz at 1.32 V
     - README

A longer unit still would take the stage tails at slow_cold under their bar, since the
tail node sits one pair Vsg above vcm.
