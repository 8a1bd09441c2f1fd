* ----------------------------------------------------------------------------
* metastability.edge.sp  Reference crossing and loop pair of one tail point
* ----------------------------------------------------------------------------
meas tran ${tag}_reference when v(${reference})=${input_volts} ${reference_edge}=1 td=${reference_since}
let ${tag}_reference_ps = ${tag}_reference * 1e12
echo "tc ${index} ${tag} reference_ps=$$&${tag}_reference_ps"
${outputs}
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
