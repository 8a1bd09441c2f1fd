* ----------------------------------------------------------------------------
* fractional_fingers.cdl  A finger count that is not a whole number
* ----------------------------------------------------------------------------

.SUBCKT tc_inverter Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1.5
.ENDS
