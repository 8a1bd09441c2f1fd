* ----------------------------------------------------------------------------
* metastability.edge.sp  Final level and last crossing of the output
* ----------------------------------------------------------------------------
meas tran ${tag}_end find v(${output}) at=${until}
meas tran ${tag}_high max v(${output}) from=${since} to=${until}
meas tran ${tag}_low min v(${output}) from=${since} to=${until}
meas tran ${tag}_reference when v(${reference})=${input_volts} ${reference_edge}=1 td=${reference_since}
let ${tag}_reference_ps = ${tag}_reference * 1e12
let ${tag}_crossed = 0
if ${tag}_high > ${output_volts}
  if ${tag}_low < ${output_volts}
    let ${tag}_crossed = 1
  end
end
if ${tag}_crossed
  meas tran ${tag}_last when v(${output})=${output_volts} cross=LAST td=${since}
  let ${tag}_last_ps = ${tag}_last * 1e12
  echo "tc ${index} ${tag} end=$$&${tag}_end high=$$&${tag}_high low=$$&${tag}_low reference_ps=$$&${tag}_reference_ps last_ps=$$&${tag}_last_ps"
else
  echo "tc ${index} ${tag} end=$$&${tag}_end high=$$&${tag}_high low=$$&${tag}_low reference_ps=$$&${tag}_reference_ps"
end
