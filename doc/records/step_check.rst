Maximum time step halved
========================

Runs of revision 37c3d49 (mf_cmp extracted, the other blocks schematic), recorded on 2026-12-21 by ``python3 benches/record.py --reuse --pairs doc/records/step_check.rst 'Maximum time step halved' fcr_110k:typ fcr_110k:typ:maxstep=1n fcr_110k:fast_hot fcr_110k:fast_hot:maxstep=1n``.

.. list-table::
   :header-rows: 1

   * - run
     - pout_uw
     - vrect_v
     - eta_f
     - eta_eff
     - flips_per_cycle
     - vrect_drift_pct
     - cpu_s
     - note
   * - ``fcr_110k:typ``
     - 36.94
     - 2.149
     - 0.7353
     - 0.6123
     - 2
     - 0.4553
     - 1194
     - 
   * - ``fcr_110k:typ:maxstep=1n``
     - 36.95
     - 2.149
     - 0.7353
     - 0.6124
     - 2
     - 0.4542
     - 1376
     - 
   * - ``fcr_110k:fast_hot``
     - 36.31
     - 2.13
     - 0.7324
     - 0.6205
     - 2
     - 0.5428
     - 1240
     - 
   * - ``fcr_110k:fast_hot:maxstep=1n``
     - 36.32
     - 2.131
     - 0.7324
     - 0.6207
     - 2
     - 0.5391
     - 1543
     - 

Each run against its rerun with the maximum step halved:

.. list-table::
   :header-rows: 1

   * - run
     - output power change (%)
     - flips
     - largest flip shift (ns)
     - result
   * - ``fcr_110k:typ``
     - 0.03
     - same
     - 2.0
     - holds
   * - ``fcr_110k:fast_hot``
     - 0.02
     - same
     - 2.0
     - holds
