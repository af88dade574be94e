Crossed corners
===============

The short benches were run once at crossings of process, supply, temperature and
passive corner that the specification's ranges allow, outside CI. A crossing whose
process and passive corner match a corner of the sign-off configuration ran through
``signoff sim`` with ``--at``, and the others ran with a model header written from
the PDK's combined models. Every figure is from the schematic. This file was written by

    python3 benches/crossed.py --benches comp,bias_start --crossings ss_1v62_70c,sf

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
   * - ss_1v62_70c
     - ss
     - 1.62
     - 70
     - high
     - signoff sim, ss_cold
   * - sf
     - sf
     - 1.8
     - 27
     - typ
     - own header

2. Results
----------

Each bench's row figures are given below, with the verdicts that ``signoff sim`` printed
where it ran the crossing. A run that failed is listed with its cause.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Verdicts or failure
   * - comp
     - ss_1v62_70c
     - delay_rise_ns 257.22, delay_match_ns 37.961
     - comparator_delay, met on the schematic: 257.219 ns (at most 300) at ss_cold temp=70.0; comparator_match, met on the schematic: 37.9614 ns (at most 50) at ss_cold temp=70.0
   * - bias_start
     - ss_1v62_70c
     - start_us 0.695
     - bias_startup, met on the schematic: 0.695 us (at most 2) at ss_cold temp=70.0
   * - comp
     - sf
     - delay_rise_ns 194.47, delay_match_ns 4.4539
     - no row at this bench
   * - bias_start
     - sf
     - start_us 0.555
     - no row at this bench
