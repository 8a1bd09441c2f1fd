* ----------------------------------------------------------------------------
* metastability.growth.sp  Differential voltage of two internal nodes
* ----------------------------------------------------------------------------
let ${tag}_volts = ${first} - ${second}
${samples}
