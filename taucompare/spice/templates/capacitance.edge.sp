* ----------------------------------------------------------------------------
* capacitance.edge.sp  Charge that one input edge draws
* ----------------------------------------------------------------------------
meas tran ${tag}_integral integ i(${source}) from=${since} to=${until}
meas tran ${tag}_standing find i(${source}) at=${until}
let ${tag}_fc = (${tag}_integral - ${tag}_standing * (${until} - ${since})) * 1e15
echo "tc ${index} ${tag} charge_fc=$$&${tag}_fc"
