* ----------------------------------------------------------------------------
* constraint.edge.sp  Outcome and crossings of one judged output edge
* ----------------------------------------------------------------------------
meas tran ${tag}_end find v(${output}) at=${until}
meas tran ${tag}_peak ${peak} v(${output}) from=${since} to=${until}
let ${tag}_crossed = 0
if ${tag}_end ${toward} ${band}
  if ${tag}_peak ${toward} ${output_volts}
    let ${tag}_crossed = 1
  end
end
if ${tag}_crossed
  meas tran ${tag}_first when v(${output})=${output_volts} ${output_edge}=1 td=${since}
  meas tran ${tag}_last when v(${output})=${output_volts} ${output_edge}=LAST td=${since}
  meas tran ${tag}_reference when v(${reference})=${input_volts} ${reference_edge}=1 td=${reference_since}
  let ${tag}_first_ps = ${tag}_first * 1e12
  let ${tag}_last_ps = ${tag}_last * 1e12
  let ${tag}_reference_ps = ${tag}_reference * 1e12
  echo "tc ${index} ${tag} end=$$&${tag}_end peak=$$&${tag}_peak first_ps=$$&${tag}_first_ps last_ps=$$&${tag}_last_ps reference_ps=$$&${tag}_reference_ps"
else
  echo "tc ${index} ${tag} end=$$&${tag}_end peak=$$&${tag}_peak"
end
