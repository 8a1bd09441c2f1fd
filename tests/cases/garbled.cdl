* ----------------------------------------------------------------------------
* garbled.cdl  A device line cut short after its gate
* ----------------------------------------------------------------------------

.SUBCKT tc_inverter Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A
.ENDS
