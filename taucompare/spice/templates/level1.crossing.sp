* ----------------------------------------------------------------------------
* level1.crossing.sp  First crossing of one node
* ----------------------------------------------------------------------------
meas tran ${node}_crossing when v(${node})=${volts} cross=1
let ${node}_ps = ${node}_crossing * 1e12
