* ----------------------------------------------------------------------------
* nested_subckt.cdl  A second subcircuit opened before the first is closed
* ----------------------------------------------------------------------------

.SUBCKT tc_inverter Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.SUBCKT tc_buffer Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
