Control pulses in mid-flip
==========================

Runs of revision 85264af (mf_cmp extracted, the other blocks schematic), recorded on 2026-12-21 by ``python3 benches/record.py --parallel 3 doc/records/pulses.rst 'Control pulses in mid-flip' fcr_110k:slow_cold:cycles=5 fcr_110k:slow_cold:cycles=5,rstn_low=5.9u,rstn_high=7.9u fcr_110k:slow_cold:cycles=5,flip_en_low=5.9u,flip_en_high=7.9u``.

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
   * - ``fcr_110k:slow_cold:cycles=5``
     - 36.52
     - 2.136
     - 0.7374
     - 0.5981
     - 2
     - 0.5095
     - 1937
     - 
   * - ``fcr_110k:slow_cold:cycles=5,rstn_low=5.9u,rstn_high=7.9u``
     - 21.6
     - 1.643
     - 0.8605
     - 0.6613
     - 1.5
     - 10.28
     - 1476
     - 
   * - ``fcr_110k:slow_cold:cycles=5,flip_en_low=5.9u,flip_en_high=7.9u``
     - 36.52
     - 2.136
     - 0.7373
     - 0.5981
     - 2
     - 0.5084
     - 1932
     - 
