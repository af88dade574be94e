* ---------------------------------------------------------------------------
* analog_static.inc  whole analog block with the search idle
* ---------------------------------------------------------------------------
* The deck supplies Vdd. EN low: search blocks off, count held by the SEL and PARK levels that the
* logic gives with EN low. The deck sets sel1..sel6 and park2..park6 (V);
* the complements follow. The wide-slice park lines are decoded from those
* levels and range_level as the logic does: a wide slice runs only in the high
* range and at stages up to the selected count.
.include $ROOT/cells/bayrex_analog.spice
Vref    vref   0      {vref}
Vrange  range  0      {range_level}
XANA rf vrf vdd 0 vref range 0 0 0
+ sel1 sel2 sel3 sel4 sel5 sel6 selb1 selb2 selb3 selb4 selb5 selb6
+ park2 park3 park4 park5 park6 parkb2 parkb3 parkb4 parkb5 parkb6
+ parkw1 parkw2 parkw3 parkwb1 parkwb2 parkwb3 cmplo cmphi bayrex_analog
Vs1     sel1   0      {sel1}
Vs2     sel2   0      {sel2}
Vs3     sel3   0      {sel3}
Vs4     sel4   0      {sel4}
Vs5     sel5   0      {sel5}
Vs6     sel6   0      {sel6}
Vp2     park2  0      {park2}
Vp3     park3  0      {park3}
Vp4     park4  0      {park4}
Vp5     park5  0      {park5}
Vp6     park6  0      {park6}
Vsb1    selb1  0      {vdd-sel1}
Vsb2    selb2  0      {vdd-sel2}
Vsb3    selb3  0      {vdd-sel3}
Vsb4    selb4  0      {vdd-sel4}
Vsb5    selb5  0      {vdd-sel5}
Vsb6    selb6  0      {vdd-sel6}
Vpb2    parkb2 0      {vdd-park2}
Vpb3    parkb3 0      {vdd-park3}
Vpb4    parkb4 0      {vdd-park4}
Vpb5    parkb5 0      {vdd-park5}
Vpb6    parkb6 0      {vdd-park6}
Vpw1    parkw1 0      {vdd*(1 - (range_level > vdd/2)*(sel1 + sel2 + sel3 > vdd/2))}
Vpw2    parkw2 0      {vdd*(1 - (range_level > vdd/2)*(sel2 + sel3 > vdd/2))}
Vpw3    parkw3 0      {vdd*(1 - (range_level > vdd/2)*(sel3 > vdd/2))}
Vpwb1   parkwb1 0     {vdd*(range_level > vdd/2)*(sel1 + sel2 + sel3 > vdd/2)}
Vpwb2   parkwb2 0     {vdd*(range_level > vdd/2)*(sel2 + sel3 > vdd/2)}
Vpwb3   parkwb3 0     {vdd*(range_level > vdd/2)*(sel3 > vdd/2)}
