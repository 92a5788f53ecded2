Headroom at both supply ends, attempt 1
=======================================

We gave the integrator's second stage a gm_cell of its own with a 1 x 42 um pair unit
(w=5u l=42u ng=5 and w=1u l=42u ng=1), in a scratch copy of the schematic of commit
fce54df with the 1.2 x 100 um mirror and the first start-up path. The other two stages kept the 1 x 28 um unit.

Runs: ``signoff sim signoff/icefall_step.toml headroom response --corner fast_hot --at
vdd=1.08 --schematic`` and ``signoff sim signoff/icefall_step.toml response --corner
typical --schematic`` in that copy, on 25 December 2026.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 x 28 um everywhere
     - 1 x 42 um in stage 2
   * - headroom at ff, 70 C, 1.08 V
     - -32.4 mV
     - -20.3 mV
   * - worst device
     - INT1 stage 2 pair (xa_inp)
     - INT1 stage 2 pair (xa_inn)
   * - untrimmed cutoff at typical
     - 108.0 Hz
     - 105.2 Hz

The row stays missed, and the bank, designed for one cell, no longer fits.
