* ----------------------------------------------------------------------------
* charge.terminal.sp  Charge through one swung terminal on each ramp
* ----------------------------------------------------------------------------
meas tran ${tag}_rise integ i(${source}) from=${rise_from} to=${rise_to}
meas tran ${tag}_fall integ i(${source}) from=${fall_from} to=${fall_to}
let ${tag}_rise_fc = ${tag}_rise * 1e15
let ${tag}_fall_fc = ${tag}_fall * 1e15
echo "tc ${index} ${tag} rise_fc=$$&${tag}_rise_fc fall_fc=$$&${tag}_fall_fc"
