* ----------------------------------------------------------------------------
* metastability.edge.sp  Loop pair and output of one tail point
* ----------------------------------------------------------------------------
meas tran ${tag}_end find v(${output}) at=${until}
meas tran ${tag}_high max v(${output}) from=${since} to=${until}
meas tran ${tag}_low min v(${output}) from=${since} to=${until}
meas tran ${tag}_reference when v(${reference})=${input_volts} ${reference_edge}=1 td=${reference_since}
let ${tag}_reference_ps = ${tag}_reference * 1e12
echo "tc ${index} ${tag} end=$$&${tag}_end high=$$&${tag}_high low=$$&${tag}_low reference_ps=$$&${tag}_reference_ps"

* Last crossings of Q at the output threshold and at both far slew thresholds
if ${tag}_high > ${output_volts}
  if ${tag}_low < ${output_volts}
    meas tran ${tag}_last when v(${output})=${output_volts} cross=LAST td=${since}
    let ${tag}_last_ps = ${tag}_last * 1e12
    echo "tc ${index} ${tag}_last at_ps=$$&${tag}_last_ps"
  end
end
if ${tag}_high > ${upper_volts}
  if ${tag}_low < ${upper_volts}
    meas tran ${tag}_upper when v(${output})=${upper_volts} cross=LAST td=${since}
    let ${tag}_upper_ps = ${tag}_upper * 1e12
    echo "tc ${index} ${tag}_upper at_ps=$$&${tag}_upper_ps"
  end
end
if ${tag}_high > ${lower_volts}
  if ${tag}_low < ${lower_volts}
    meas tran ${tag}_lower when v(${output})=${lower_volts} cross=LAST td=${since}
    let ${tag}_lower_ps = ${tag}_lower * 1e12
    echo "tc ${index} ${tag}_lower at_ps=$$&${tag}_lower_ps"
  end
end

* Loop pair before the loop opens again
let ${tag}_pair_volts = ${first} - ${second}
meas tran ${tag}_pair_end find ${tag}_pair_volts at=${loop_until}
meas tran ${tag}_pair_high max ${tag}_pair_volts from=0 to=${loop_until}
meas tran ${tag}_pair_low min ${tag}_pair_volts from=0 to=${loop_until}
echo "tc ${index} ${tag}_pair end=$$&${tag}_pair_end high=$$&${tag}_pair_high low=$$&${tag}_pair_low"
if ${tag}_pair_end > ${half_volts}
  if ${tag}_pair_low < ${half_volts}
    meas tran ${tag}_pair_last when ${tag}_pair_volts=${half_volts} cross=LAST from=0 to=${loop_until}
    let ${tag}_pair_last_ps = ${tag}_pair_last * 1e12
    echo "tc ${index} ${tag}_pair_last at_ps=$$&${tag}_pair_last_ps"
  end
end
if ${tag}_pair_end < ${negative_half_volts}
  if ${tag}_pair_high > ${negative_half_volts}
    meas tran ${tag}_pair_last when ${tag}_pair_volts=${negative_half_volts} cross=LAST from=0 to=${loop_until}
    let ${tag}_pair_last_ps = ${tag}_pair_last * 1e12
    echo "tc ${index} ${tag}_pair_last at_ps=$$&${tag}_pair_last_ps"
  end
end
