* ----------------------------------------------------------------------------
* unknown_model.cdl  A kit device that the reader does not know
* ----------------------------------------------------------------------------

.SUBCKT tc_inverter Y A VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=740.00n l=450.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
