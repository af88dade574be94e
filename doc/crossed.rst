Crossed corners
===============

The short benches were run once at crossings of process, supply, temperature and
passive corner that the specification's ranges allow, outside CI. A crossing whose
process and passive corner match a corner of the sign-off configuration ran through
``signoff sim`` with ``--at``, and the others ran with a model header written from
the PDK's combined models and were held to the rows' bounds by the runner itself.
A bench with no VDD, such as the limiter's, repeats a sign-off corner at a crossing
that differs from it only in supply. Every figure is from the schematic. This file
is generated, and was written by

    python3 benches/crossed.py --benches comp,bias_start,divider,limit --jobs 3 --skip 'leak,sense,vmax_track=not run at the crossings: it depends on the rectifier array, which is being redesigned, so its figures would describe the first-cut array'

1. Crossings
------------

The crossings below were run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
     - Run by
     - Benches
   * - ss_1v62_70c
     - ss
     - 1.62
     - 70
     - high
     - signoff sim, ss_cold
     - comp, bias_start, divider, limit
   * - ff_1v62_70c
     - ff
     - 1.62
     - 70
     - low
     - signoff sim, ff_hot
     - comp, bias_start, divider, limit
   * - ff_1v98_0c
     - ff
     - 1.98
     - 0
     - low
     - signoff sim, ff_hot
     - comp, bias_start, divider, limit
   * - tt_1v62
     - tt
     - 1.62
     - 27
     - typ
     - signoff sim, tt
     - comp, bias_start, divider, limit
   * - tt_1v98
     - tt
     - 1.98
     - 27
     - typ
     - signoff sim, tt
     - comp, bias_start, divider, limit
   * - ss_rc_low
     - ss
     - 1.62
     - 0
     - low
     - own header
     - comp, bias_start, divider, limit
   * - ff_rc_high
     - ff
     - 1.98
     - 70
     - high
     - own header
     - comp, bias_start, divider, limit
   * - sf
     - sf
     - 1.8
     - 27
     - typ
     - own header
     - comp, bias_start
   * - fs
     - fs
     - 1.8
     - 27
     - typ
     - own header
     - comp, bias_start

2. Benches not run
------------------

The benches below were not run at any crossing, so their rows are not shown
beyond the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Reason
   * - leak
     - not run at the crossings: it depends on the rectifier array, which is being redesigned, so its figures would describe the first-cut array
   * - sense
     - not run at the crossings: it depends on the rectifier array, which is being redesigned, so its figures would describe the first-cut array
   * - vmax_track
     - not run at the crossings: it depends on the rectifier array, which is being redesigned, so its figures would describe the first-cut array

3. Results
----------

Each bench's row figures are given below with their verdicts. A run that failed is
listed with its cause. Of 32 runs, 0 failed and 3 rows were not met.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Verdicts or failure
   * - comp
     - ss_1v62_70c
     - delay_rise_ns 257.68, delay_match_ns 37.958
     - comparator_delay, met on the schematic: 257.683 ns (at most 300) at ss_cold temp=70.0; comparator_match, met on the schematic: 37.958 ns (at most 50) at ss_cold temp=70.0
   * - bias_start
     - ss_1v62_70c
     - start_us 0.695
     - bias_startup, met on the schematic: 0.695 us (at most 2) at ss_cold temp=70.0
   * - divider
     - ss_1v62_70c
     - ratio_low 0.90007 to 0.90008, ratio_high 0.80032
     - divider_ratio_low, met on the schematic: 0.9000751 (at least 0.895, at most 0.905) at ss_cold temp=70.0; 2 values from 0.90007 to 0.90008; divider_ratio_high, met on the schematic: 0.800316 (at least 0.795, at most 0.805) at ss_cold temp=70.0; 2 values from 0.80032 to 0.80032
   * - limit
     - ss_1v62_70c
     - vrf_clamp_v 1.7009, vrf_peak_v 1.809, vrf_low_ripple_mv 4.4785, ileak15_na 12.169, ileak12_na 1.0963
     - no VDD in this bench; limiter_clamp_low, met on the schematic: 1.700915 V (at least 1.6) at ss_cold temp=70.0; limiter_clamp_high, met on the schematic: 1.808972 V (at most 1.95) at ss_cold temp=70.0; limiter_stable_low, met on the schematic: 4.47849 mV (at most 10) at ss_cold temp=70.0; limiter_idle, met on the schematic: 12.1693 nA (at most 50) at ss_cold temp=70.0; limiter_leak, met on the schematic: 1.09627 nA (at most 5) at ss_cold temp=70.0
   * - comp
     - ff_1v62_70c
     - delay_rise_ns 208.63, delay_match_ns 45.783
     - comparator_delay, met on the schematic: 208.635 ns (at most 300) at ff_hot vdd=1.62; comparator_match, met on the schematic: 45.7834 ns (at most 50) at ff_hot vdd=1.62
   * - bias_start
     - ff_1v62_70c
     - start_us 0.747
     - bias_startup, met on the schematic: 0.747 us (at most 2) at ff_hot vdd=1.62
   * - divider
     - ff_1v62_70c
     - ratio_low 0.90008, ratio_high 0.80034
     - divider_ratio_low, met on the schematic: 0.900078 (at least 0.895, at most 0.905) at ff_hot vdd=1.62; 2 values from 0.90008 to 0.90008; divider_ratio_high, met on the schematic: 0.8003435 (at least 0.795, at most 0.805) at ff_hot vdd=1.62; 2 values from 0.80034 to 0.80034
   * - limit
     - ff_1v62_70c
     - vrf_clamp_v 1.6714, vrf_peak_v 1.75, vrf_low_ripple_mv 1.1313, ileak15_na 22.985, ileak12_na 2.0481
     - no VDD in this bench; limiter_clamp_low, met on the schematic: 1.6714 V (at least 1.6) at ff_hot; limiter_clamp_high, met on the schematic: 1.75004 V (at most 1.95) at ff_hot; limiter_stable_low, met on the schematic: 1.13127 mV (at most 10) at ff_hot; limiter_idle, met on the schematic: 22.9847 nA (at most 50) at ff_hot; limiter_leak, met on the schematic: 2.04814 nA (at most 5) at ff_hot
   * - comp
     - ff_1v98_0c
     - delay_rise_ns 180.93, delay_match_ns 19.76
     - comparator_delay, met on the schematic: 180.929 ns (at most 300) at ff_hot temp=0.0; comparator_match, met on the schematic: 19.76 ns (at most 50) at ff_hot temp=0.0
   * - bias_start
     - ff_1v98_0c
     - start_us 0.469
     - bias_startup, met on the schematic: 0.469 us (at most 2) at ff_hot temp=0.0
   * - divider
     - ff_1v98_0c
     - ratio_low 0.90007, ratio_high 0.80024
     - divider_ratio_low, met on the schematic: 0.900066 (at least 0.895, at most 0.905) at ff_hot temp=0.0; 2 values from 0.90007 to 0.90007; divider_ratio_high, met on the schematic: 0.800245 (at least 0.795, at most 0.805) at ff_hot temp=0.0; 2 values from 0.80024 to 0.80024
   * - limit
     - ff_1v98_0c
     - vrf_clamp_v 1.8001, vrf_peak_v 1.8808, vrf_low_ripple_mv 0.31478, ileak15_na 6.1286, ileak12_na 0.28408
     - no VDD in this bench; limiter_clamp_low, met on the schematic: 1.800106 V (at least 1.6) at ff_hot temp=0.0; limiter_clamp_high, met on the schematic: 1.88082 V (at most 1.95) at ff_hot temp=0.0; limiter_stable_low, met on the schematic: 0.314785 mV (at most 10) at ff_hot temp=0.0; limiter_idle, met on the schematic: 6.12861 nA (at most 50) at ff_hot temp=0.0; limiter_leak, met on the schematic: 0.284079 nA (at most 5) at ff_hot temp=0.0
   * - comp
     - tt_1v62
     - delay_rise_ns 236.04, delay_match_ns 40.499
     - comparator_delay, met on the schematic: 236.038 ns (at most 300) at tt vdd=1.62; comparator_match, met on the schematic: 40.4989 ns (at most 50) at tt vdd=1.62
   * - bias_start
     - tt_1v62
     - start_us 0.793
     - bias_startup, met on the schematic: 0.793 us (at most 2) at tt vdd=1.62
   * - divider
     - tt_1v62
     - ratio_low 0.90007, ratio_high 0.80029
     - divider_ratio_low, met on the schematic: 0.9000713 (at least 0.895, at most 0.905) at tt vdd=1.62; 2 values from 0.90007 to 0.90007; divider_ratio_high, met on the schematic: 0.800289 (at least 0.795, at most 0.805) at tt vdd=1.62; 2 values from 0.80029 to 0.80029
   * - limit
     - tt_1v62
     - vrf_clamp_v 1.7632, vrf_peak_v 1.8577, vrf_low_ripple_mv 0.69058, ileak15_na 8.2103, ileak12_na 0.51694
     - no VDD in this bench; limiter_clamp_low, met on the schematic: 1.763219 V (at least 1.6) at tt; limiter_clamp_high, met on the schematic: 1.857745 V (at most 1.95) at tt; limiter_stable_low, met on the schematic: 0.690577 mV (at most 10) at tt; limiter_idle, met on the schematic: 8.2103 nA (at most 50) at tt; limiter_leak, met on the schematic: 0.516941 nA (at most 5) at tt
   * - comp
     - tt_1v98
     - delay_rise_ns 204.06, delay_match_ns 18.012
     - comparator_delay, met on the schematic: 204.062 ns (at most 300) at tt vdd=1.98; comparator_match, met on the schematic: 18.0122 ns (at most 50) at tt vdd=1.98
   * - bias_start
     - tt_1v98
     - start_us 0.47417
     - bias_startup, met on the schematic: 0.474167 us (at most 2) at tt vdd=1.98
   * - divider
     - tt_1v98
     - ratio_low 0.90007, ratio_high 0.80025
     - divider_ratio_low, met on the schematic: 0.900067 (at least 0.895, at most 0.905) at tt vdd=1.98; 2 values from 0.90007 to 0.90007; divider_ratio_high, met on the schematic: 0.800252 (at least 0.795, at most 0.805) at tt vdd=1.98; 2 values from 0.80025 to 0.80025
   * - limit
     - tt_1v98
     - vrf_clamp_v 1.7632, vrf_peak_v 1.8577, vrf_low_ripple_mv 0.69058, ileak15_na 8.2103, ileak12_na 0.51694
     - no VDD in this bench; limiter_clamp_low, met on the schematic: 1.763219 V (at least 1.6) at tt; limiter_clamp_high, met on the schematic: 1.857745 V (at most 1.95) at tt; limiter_stable_low, met on the schematic: 0.690577 mV (at most 10) at tt; limiter_idle, met on the schematic: 8.2103 nA (at most 50) at tt; limiter_leak, met on the schematic: 0.516941 nA (at most 5) at tt
   * - comp
     - ss_rc_low
     - delay_rise_ns 209.57, delay_match_ns 34.463
     - comparator_delay, met here: 209.57 ns (at most 300); comparator_match, met here: 34.463 ns (at most 50)
   * - bias_start
     - ss_rc_low
     - start_us 1.631
     - bias_startup, met here: 1.631 us (at most 2)
   * - divider
     - ss_rc_low
     - ratio_low 0.90007, ratio_high 0.80032
     - divider_ratio_low, met here: 0.90007 (at least 0.895, at most 0.905); divider_ratio_high, met here: 0.80032 (at least 0.795, at most 0.805)
   * - limit
     - ss_rc_low
     - vrf_clamp_v 1.8816, vrf_peak_v 1.9629, vrf_low_ripple_mv 0.15822, ileak15_na 4.6509, ileak12_na 0.20715
     - no VDD in this bench; limiter_clamp_low, met here: 1.8816 V (at least 1.6); limiter_clamp_high, NOT met here: 1.9629 V (at most 1.95); limiter_stable_low, met here: 0.15822 mV (at most 10); limiter_idle, met here: 4.6509 nA (at most 50); limiter_leak, met here: 0.20715 nA (at most 5)
   * - comp
     - ff_rc_high
     - delay_rise_ns 222.77, delay_match_ns 22.314
     - comparator_delay, met here: 222.77 ns (at most 300); comparator_match, met here: 22.314 ns (at most 50)
   * - bias_start
     - ff_rc_high
     - start_us 0.50688
     - bias_startup, met here: 0.50688 us (at most 2)
   * - divider
     - ff_rc_high
     - ratio_low 0.90007, ratio_high 0.80025
     - divider_ratio_low, met here: 0.90007 (at least 0.895, at most 0.905); divider_ratio_high, met here: 0.80025 (at least 0.795, at most 0.805)
   * - limit
     - ff_rc_high
     - vrf_clamp_v 1.6162, vrf_peak_v 1.724, vrf_low_ripple_mv 1.6652, ileak15_na 52.711, ileak12_na 2.0506
     - no VDD in this bench; limiter_clamp_low, met here: 1.6162 V (at least 1.6); limiter_clamp_high, met here: 1.724 V (at most 1.95); limiter_stable_low, met here: 1.6652 mV (at most 10); limiter_idle, NOT met here: 52.711 nA (at most 50); limiter_leak, met here: 2.0506 nA (at most 5)
   * - comp
     - sf
     - delay_rise_ns 194.33, delay_match_ns 4.1684
     - comparator_delay, met here: 194.33 ns (at most 300); comparator_match, met here: 4.1684 ns (at most 50)
   * - bias_start
     - sf
     - start_us 0.553
     - bias_startup, met here: 0.553 us (at most 2)
   * - comp
     - fs
     - delay_rise_ns 290.83, delay_match_ns 139.49
     - comparator_delay, met here: 290.83 ns (at most 300); comparator_match, NOT met here: 139.49 ns (at most 50)
   * - bias_start
     - fs
     - start_us 0.591
     - bias_startup, met here: 0.591 us (at most 2)
