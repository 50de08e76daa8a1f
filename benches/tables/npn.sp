npn13G2 against collector current
.param vce=1.0

vbe base 0 dc 0.5 ac 1
vce collector 0 {vce}
xq collector base 0 0 npn13G2 Nx=1 selft=0

* one ac run per bias point, appended to the same two files
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let bias = 0.5
while bias < 1.1001
  alter vbe dc = $&bias
  op
  wrdata npn_op.txt v(base) i(vce) i(vbe)
  ac dec 10 1meg 1t
  wrdata npn_ac.txt i(vce) i(vbe)
  let bias = bias + 5m
end
.endc
.end
