* ----------------------------------------------------------------------------
* delay.edge.sp  Delay and slew of one output edge
* ----------------------------------------------------------------------------
meas tran ${tag}_end find v(${output}) at=${until}
meas tran ${tag}_peak ${peak} v(${output}) from=${since} to=${until}
if ${tag}_end ${toward} ${band}
  meas tran ${tag}_delay trig v(${reference}) val=${input_volts} ${reference_edge}=1 td=${since} targ v(${output}) val=${output_volts} ${output_edge}=1 td=${since}
  meas tran ${tag}_slew trig v(${output}) val=${first_volts} ${output_edge}=1 td=${since} targ v(${output}) val=${second_volts} ${output_edge}=1 td=${since}
  let ${tag}_delay_ps = ${tag}_delay * 1e12
  let ${tag}_slew_ps = ${tag}_slew * 1e12
  echo "tc ${index} ${tag} end=$$&${tag}_end peak=$$&${tag}_peak delay_ps=$$&${tag}_delay_ps slew_ps=$$&${tag}_slew_ps"
else
  echo "tc ${index} ${tag} end=$$&${tag}_end peak=$$&${tag}_peak"
end
