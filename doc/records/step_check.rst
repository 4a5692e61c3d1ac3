Maximum time step halved
========================

Runs of revision 1fe8495 (mf_cmp extracted, the other blocks schematic), recorded on 2026-12-21 by ``python3 benches/record.py --pairs doc/records/step_check.rst 'Maximum time step halved' fcr_110k:typ fcr_110k:typ:maxstep=2.5n fcr_110k:fast_hot fcr_110k:fast_hot:maxstep=2.5n``.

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
     - 0.7355
     - 0.6122
     - 2
     - 0.4657
     - 975.7
     - 
   * - ``fcr_110k:typ:maxstep=2.5n``
     - 36.95
     - 2.149
     - 0.7353
     - 0.6122
     - 2
     - 0.4579
     - 1060
     - 
   * - ``fcr_110k:fast_hot``
     - 36.63
     - 2.14
     - 0.7325
     - 0.6212
     - 2
     - 0.6298
     - 856.1
     - 
   * - ``fcr_110k:fast_hot:maxstep=2.5n``
     - 36.32
     - 2.13
     - 0.7324
     - 0.6206
     - 2
     - 0.5434
     - 1029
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
     - 3.0
     - holds
   * - ``fcr_110k:fast_hot``
     - 0.86
     - same
     - 2.0
     - holds
