BAYREX search logic through d_cosim on a toy storage node
* ---------------------------------------------------------------------------
* cosim_smoke.sp  Search logic through d_cosim, one low-range search
* ---------------------------------------------------------------------------
* Run from the repository root after make -f rtl/Makefile.inc cosim:
*   ngspice -b tests/cases/cosim_smoke.sp
* The toy node is charged by a current set by the selected count (6: 1.6 uA,
* 5: 2.2 uA, 4: 1.8 uA), so count 5 crosses the 0.4 V to 0.6 V window
* fastest and must be locked.

* ---------------------------------------------------------------------------
* Logic pins, 32 MHz clock, 1 ns edges
* ---------------------------------------------------------------------------
Vclk   clk_a   0  pulse(0 1.8 0    1n 1n 14.625n 31.25n)
Ven    en_a    0  pulse(0 1.8 100n 1n 1n 1      2)
Vrange range_a 0  0

* ---------------------------------------------------------------------------
* Toy storage node
* ---------------------------------------------------------------------------
Cstore store 0     10p
Rload  store 0     2meg
G6     0     store sel6_a 0 {1.6u/1.8}
G5     0     store sel5_a 0 {2.2u/1.8}
G4     0     store sel4_a 0 {1.8u/1.8}
Gdis   store 0     dis_a  0 {20u/1.8}

* ---------------------------------------------------------------------------
* Bridges and comparators
* ---------------------------------------------------------------------------
* The comparators get 20 ns of delay so the discharge undershoots a little,
* as the real ones do.
Ain    [clk_a en_a range_a] [clk en range] pin_in
Alo    [store] [cmp_lo] comp_lo
Ahi    [store] [cmp_hi] comp_hi
Aout   [sel6 sel5 sel4 dis_lo lock code2 code1 code0 ena]
+      [sel6_a sel5_a sel4_a dis_a lock_a code2_a code1_a code0_a ena_a] pin_out
Awide  [parkw3 parkw2 parkw1 parkwb3 parkwb2 parkwb1]
+      [parkw3_a parkw2_a parkw1_a parkwb3_a parkwb2_a parkwb1_a] pin_out

.model pin_in  adc_bridge in_low=0.9 in_high=0.9
.model comp_lo adc_bridge in_low=0.4 in_high=0.4 rise_delay=20n fall_delay=20n
.model comp_hi adc_bridge in_low=0.6 in_high=0.6 rise_delay=20n fall_delay=20n
.model pin_out dac_bridge out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n

* ---------------------------------------------------------------------------
* Search logic
* ---------------------------------------------------------------------------
* d_cosim lists the vectors in port order, each with its most significant bit
* first. The complements (parkb, selb) are left unconnected here.
Asearch [cmp_hi cmp_lo range en clk]
+       [parkb6 parkb5 parkb4 parkb3 parkb2 selb6 selb5 selb4 selb3 selb2 selb1
+        ena dis_hi dis_lo park6 park5 park4 park3 park2
+        sel6 sel5 sel4 sel3 sel2 sel1 lock code2 code1 code0
+        parkwb3 parkwb2 parkwb1 parkw3 parkw2 parkw1] search
.model search d_cosim simulation="ivlng" sim_args=["build/rtl/bayrex_cosim.vvp"]

.control
set num_threads=1
set norefvalue
tran 1n 14u
meas tran lock_time when v(lock_a)=0.9 rise=1
meas tran bit2 find v(code2_a) at=13.9u
meas tran bit1 find v(code1_a) at=13.9u
meas tran bit0 find v(code0_a) at=13.9u
meas tran ena_end find v(ena_a) at=13.9u
meas tran lock_end find v(lock_a) at=13.9u
meas tran wide3 find v(parkw3_a) at=13.9u
meas tran wide2 find v(parkw2_a) at=13.9u
meas tran wide1 find v(parkw1_a) at=13.9u
meas tran wideb3 find v(parkwb3_a) at=13.9u
meas tran wideb2 find v(parkwb2_a) at=13.9u
meas tran wideb1 find v(parkwb1_a) at=13.9u
let code = 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
let lock_us = (lock_time - 100n)*1e6
let ena_after_lock = ena_end gt 0.9
let locked = lock_end gt 0.9
let park_wide = 4*(wide3 gt 0.9) + 2*(wide2 gt 0.9) + (wide1 gt 0.9)
let park_wide_inverse = 4*(wideb3 gt 0.9) + 2*(wideb2 gt 0.9) + (wideb1 gt 0.9)
echo locked = $&locked
echo code = $&code
echo lock_us = $&lock_us
echo ena_after_lock = $&ena_after_lock
echo park_wide = $&park_wide
echo park_wide_inverse = $&park_wide_inverse
.endc
.end
