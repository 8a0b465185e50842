* ------------------------------------------------------------------------------
* latch_measure.inc  loop and output settling after the latch release
* ------------------------------------------------------------------------------
* The deck that includes this names its channels xdut and xref, with inputs
* in and in_ref, and takes the input's start from {in_latched}. Each node's
* time is its last crossing of its bound. A node that still lies outside its
* bound at the end of the record gives no time, and then the loop figure is
* not printed. A measure that fails leaves its -1, which counts as unsettled.

.control
set num_threads=1
save in in_ref xdut.csa_out xref.csa_out xdut.xcsa.cg xref.xcsa.cg
+    xdut.xcsa.xamp.fold xref.xcsa.xamp.fold xdut.xcsa.vr xref.xcsa.vr

* input DC level
op
let in_dc = v(in_ref)
let in_start = in_dc - 0.0157
set in_dc_v = "$&in_dc"
alterparam in_latched = $&in_start
reset

* release
tran 50n 1.2m 0 500n
let cg_error = abs(v(xdut.xcsa.cg) - v(xref.xcsa.cg))
let fold_error = abs(v(xdut.xcsa.xamp.fold) - v(xref.xcsa.xamp.fold))
let vr_error = abs(v(xdut.xcsa.vr) - v(xref.xcsa.vr))
let in_error = abs(v(in) - v(in_ref))
let out_error = abs(v(xdut.csa_out) - v(xref.csa_out))

let cg_bound = 2m
let fold_bound = 2m
let vr_bound = 2m
let in_bound = 1m
let last = length(time) - 1
let settled = 1
let loop_settle = 0
foreach node cg fold vr in
  let bound = {$node}_bound
  let error = {$node}_error
  if error[last] >= bound
    let settled = 0
  else
    let crossing = -1
    meas tran crossing when {$node}_error=$&bound cross=last
    if crossing > 0
      let {$node}_settle_us = crossing*1e6
      print {$node}_settle_us
      if crossing > loop_settle
        let loop_settle = crossing
      end
    else
      let settled = 0
    end
  end
end
if settled = 1
  let loop_settle_us = loop_settle*1e6
  print loop_settle_us
end

* output, which keeps the charge left on Cf until the reset has drained it
if out_error[last] < 2m
  let crossing = -1
  meas tran crossing when out_error=2m cross=last
  if crossing > 0
    let out_settle_us = crossing*1e6
    print out_settle_us
  end
end
echo "in_dc_v = $in_dc_v"
.endc
