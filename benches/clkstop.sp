BAYREX clock stopped one edge after EN falls during a discharge
* ---------------------------------------------------------------------------
* clkstop.sp  discharge and analog enables must drop with EN alone
* ---------------------------------------------------------------------------
* RF off. V_RF is held at 1.0 V through 20 kohm, above the window, so the
* first trial asserts the discharge. EN falls at 4.60 us, during that
* discharge, and the clock makes one more edge (falling, 4.609 us) and stops.
Vdd     vdd    0      {vdd}
Vref    vrefs  0      {vref}
Rref    vrefs  vref   1k
Vrfoff  rf     0      0
Vhold   vrfs   0      1.0
Rhold   vrfs   vrf    20k
Cstore  vrf    0      22p
XANA rf vrf vdd 0 vref range_a ena_a disl_a dish_a
+ sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a selb1_a selb2_a selb3_a selb4_a selb5_a selb6_a
+ park2_a park3_a park4_a park5_a park6_a parkb2_a parkb3_a parkb4_a parkb5_a parkb6_a
+ parkw1_a parkw2_a parkw3_a parkwb1_a parkwb2_a parkwb3_a
+ cmplo_a cmphi_a bayrex_analog

* ---------------------------------------------------------------- logic pins
Vclkraw clkraw 0      pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
Bclk    clks   0      v = time < 4.615u ? v(clkraw) : 0
Rclk    clks   clk_a  1k
Ven     ens    0      pwl(0 0 200n 0 201n {vdd} 4.6u {vdd} 4.601u 0)
Ren     ens    en_a   1k
Vrange  ranges 0      0
Rrange  ranges range_a 1k
Cclk    clk_a  0      5f
Cen     en_a   0      5f
Crange  range_a 0     5f

Ain [clk_a en_a range_a cmplo_a cmphi_a] [clk en range cmplo cmphi] pin_in
Aout [parkb6 parkb5 parkb4 parkb3 parkb2 selb6 selb5 selb4 selb3 selb2 selb1 ena dish disl park6
+ park5 park4 park3 park2 sel6 sel5 sel4 sel3 sel2 sel1 lock code2 code1 code0
+ parkwb3 parkwb2 parkwb1 parkw3 parkw2 parkw1]
+ [parkb6_d parkb5_d parkb4_d parkb3_d parkb2_d selb6_d selb5_d selb4_d selb3_d selb2_d selb1_d ena_d dish_d disl_d park6_d
+ park5_d park4_d park3_d park2_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d lock_d code2_d code1_d code0_d
+ parkwb3_d parkwb2_d parkwb1_d parkw3_d parkw2_d parkw1_d] pin_out
* standard-cell output resistance between the bridges and the drivers
Rparkb6 parkb6_d parkb6_a 1k
Rparkb5 parkb5_d parkb5_a 1k
Rparkb4 parkb4_d parkb4_a 1k
Rparkb3 parkb3_d parkb3_a 1k
Rparkb2 parkb2_d parkb2_a 1k
Rselb6  selb6_d selb6_a 1k
Rselb5  selb5_d selb5_a 1k
Rselb4  selb4_d selb4_a 1k
Rselb3  selb3_d selb3_a 1k
Rselb2  selb2_d selb2_a 1k
Rselb1  selb1_d selb1_a 1k
Rena    ena_d ena_a 1k
Rdish   dish_d dish_a 1k
Rdisl   disl_d disl_a 1k
Rpark6  park6_d park6_a 1k
Rpark5  park5_d park5_a 1k
Rpark4  park4_d park4_a 1k
Rpark3  park3_d park3_a 1k
Rpark2  park2_d park2_a 1k
Rsel6   sel6_d sel6_a 1k
Rsel5   sel5_d sel5_a 1k
Rsel4   sel4_d sel4_a 1k
Rsel3   sel3_d sel3_a 1k
Rsel2   sel2_d sel2_a 1k
Rsel1   sel1_d sel1_a 1k
Rlock   lock_d lock_a 1k
Rcode2  code2_d code2_a 1k
Rcode1  code1_d code1_a 1k
Rcode0  code0_d code0_a 1k
Rparkwb3 parkwb3_d parkwb3_a 1k
Rparkwb2 parkwb2_d parkwb2_a 1k
Rparkwb1 parkwb1_d parkwb1_a 1k
Rparkw3 parkw3_d parkw3_a 1k
Rparkw2 parkw2_d parkw2_a 1k
Rparkw1 parkw1_d parkw1_a 1k
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
Asearch [cmphi cmplo range en clk]
+ [parkb6 parkb5 parkb4 parkb3 parkb2 selb6 selb5 selb4 selb3 selb2 selb1 ena dish disl park6
+ park5 park4 park3 park2 sel6 sel5 sel4 sel3 sel2 sel1 lock code2 code1 code0
+ parkwb3 parkwb2 parkwb1 parkw3 parkw2 parkw1] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bayrex_cosim.vvp"]

.control
set num_threads=1
option xtrtol=7
tran 2n 5u 0 2n
meas tran dis_on_v max v(xana.disl) from=4.45u to=4.6u
meas tran dis_off_v max v(xana.disl) from=4.7u to=5u
meas tran ena_off_v max v(ena_a) from=4.7u to=5u
meas tran idd_off avg i(Vdd) from=4.8u to=5u
meas tran iref_off avg i(Vref) from=4.8u to=5u
let ictl_off_na = -(idd_off + iref_off)*1e9
echo "ictl_off_na = $&ictl_off_na"
.endc
.end
