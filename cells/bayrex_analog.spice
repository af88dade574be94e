* ---------------------------------------------------------------------------
* bayrex_analog.spice  every analog block of BAYREX wired together
* ---------------------------------------------------------------------------
.subckt bayrex_analog RF VRF VDD VSS VREF RANGE ENA DISLI DISHI
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6
+ PARK2 PARK3 PARK4 PARK5 PARK6 PARKB2 PARKB3 PARKB4 PARKB5 PARKB6
+ PARKW1 PARKW2 PARKW3 PARKWB1 PARKWB2 PARKWB3 CMPLO CMPHI

* ---------------------------------------------------------------- rectifier core
XARRAY RF VRF VMAX VSS TN1 TN2 TN3 TN4 TN5 TN6 TP1 TP2 TP3 TP4 TP5 TP6
+ PK2 PK3 PK4 PK5 PK6 PKB2 PKB3 PKB4 PKB5 PKB6 PW1 PW2 PW3 PWB1 PWB2 PWB3 bayrex_array
XVMAX  VDD VRF VMAX VSS bayrex_vmax
XLIMIT VRF VSS bayrex_limit
XDIS   VRF DISL DISH VSS bayrex_discharge

* ---------------------------------------------------------------- drivers
XDRV SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6
+ PARK2 PARK3 PARK4 PARK5 PARK6 PARKB2 PARKB3 PARKB4 PARKB5 PARKB6
+ DISLI DISHI DISL DISH
+ TN1 TN2 TN3 TN4 TN5 TN6 TP1 TP2 TP3 TP4 TP5 TP6
+ PK2 PK3 PK4 PK5 PK6 PKB2 PKB3 PKB4 PKB5 PKB6
+ VDD VMAX VSS
+ PARKW1 PARKW2 PARKW3 PARKWB1 PARKWB2 PARKWB3 PW1 PW2 PW3 PWB1 PWB2 PWB3 bayrex_driver

* ---------------------------------------------------------------- search front end
XBIAS  ENA PBIAS VDD VSS bayrex_bias
XLAD   VREF ENA V600 V400 VSS bayrex_ladder
XDIV   VRF ENA RANGE TAP VSS bayrex_divider
XCMPLO TAP V400 CMPLO ENA PBIAS VDD VSS bayrex_comp
XCMPHI TAP V600 CMPHI ENA PBIAS VDD VSS bayrex_comp
.ends
