* ----------------------------------------------------------------------------
* point.sp  One point, altered in place and run
* ----------------------------------------------------------------------------
destroy all
${alters}
tran 1p ${stop} 0 5p
${measures}
echo "tc ${index} done"
