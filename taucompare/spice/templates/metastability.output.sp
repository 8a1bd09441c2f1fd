* ----------------------------------------------------------------------------
* metastability.output.sp  Far slew bands of one output after the reference
* ----------------------------------------------------------------------------
meas tran ${tag}_end find v(${output}) at=${until}
meas tran ${tag}_high max v(${output}) from=${since} to=${until}
meas tran ${tag}_low min v(${output}) from=${since} to=${until}
echo "tc ${index} ${tag} end=$$&${tag}_end high=$$&${tag}_high low=$$&${tag}_low"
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
