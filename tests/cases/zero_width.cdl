* ----------------------------------------------------------------------------
* zero_width.cdl  A device of no width
* ----------------------------------------------------------------------------

.SUBCKT tc_inverter Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0 l=130.00n ng=1
.ENDS
