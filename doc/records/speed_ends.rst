Ends of the speed ranges
========================

Runs of revision 37c3d49 (mf_cmp extracted, the other blocks schematic), recorded on 2026-12-21 by ``python3 benches/record.py --reuse doc/records/speed_ends.rst 'Ends of the speed ranges' fcr_80k:typ fcr_80k:typ:freq=110k fcr_110k:typ fcr_110k:typ:freq=130k``.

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
   * - ``fcr_80k:typ``
     - 25.69
     - 1.792
     - 0.7464
     - 0.6215
     - 2
     - 0.2533
     - 1028
     - 
   * - ``fcr_80k:typ:freq=110k``
     - 31.53
     - 1.985
     - 0.7671
     - 0.5346
     - 2
     - 0.6703
     - 893.7
     - 
   * - ``fcr_110k:typ``
     - 36.94
     - 2.149
     - 0.7353
     - 0.6123
     - 2
     - 0.4553
     - 1194
     - 
   * - ``fcr_110k:typ:freq=130k``
     - 40.23
     - 2.242
     - 0.7436
     - 0.5737
     - 2
     - 0.6439
     - 1143
     - 
