* ----------------------------------------------------------------------------
* garbled_number.cdl  A width that is no number
* ----------------------------------------------------------------------------

.SUBCKT tc_inverter Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00x l=130.00n ng=1
.ENDS
