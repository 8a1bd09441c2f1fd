* ----------------------------------------------------------------------------
* table.source.sp  Drain and gate sweep at one source voltage
* ----------------------------------------------------------------------------
destroy all
alter vs dc = ${source}
dc vd ${low} ${high} ${step} vg ${low} ${high} ${step}
let id = -i(vd)
let gate = 0
while gate < ${points}
  let first = gate * ${points}
  let last = first + ${points} - 1
  let row = id[first,last]
  echo tc ${index} g$$&gate $$&row
  let gate = gate + 1
end
echo tc ${index} done
