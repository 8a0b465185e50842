decayshaper latch release: the CSA started from its former latched state
* ------------------------------------------------------------------------------
* latch_release.sp  CSA released from the latched node values
* ------------------------------------------------------------------------------
* The first channel's CSA starts from the node values of the latched state
* that the earlier CSA held at slow_hot: output and replica output at the
* rail, cascode gate collapsed, fold node 0.584 V under VDD and the input
* 15.7 mV under its own DC level. The .ic is taken without uic, so the rest
* of the channel finds its operating point around those values and every
* node goes free at 0 s. The second channel is the same circuit at rest, and
* gives each node's rest value at every time step. The input's DC level comes
* from a first operating point, because it moves by 0.4 V over the corners.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/decayshaper_analog.spice

.param vdd=1.2
.param in_latched=0.6

* ------------------------------------------------------------------------------
* Supply, control pins and channels
* ------------------------------------------------------------------------------

vsupply  vdd     0 {vdd}
vlow     low     0 0
xbuf_pd  pd      low vdd 0 sg13g2_buf_1
xbuf_sr  srst    low vdd 0 sg13g2_buf_1

cdet     in      0 5p
xdut     in out pd srst vdd 0 decayshaper_analog
cload    out     0 2p

cdet_ref in_ref  0 5p
xref     in_ref out_ref pd srst vdd 0 decayshaper_analog
cload_ref out_ref 0 2p

.ic v(xdut.csa_out)={vdd-0.001} v(xdut.xcsa.vr)={vdd-0.003} v(xdut.xcsa.cg)=0.084
+   v(xdut.xcsa.xamp.fold)={vdd-0.584} v(in)={in_latched}

.control
set num_threads=1
save in in_ref xdut.csa_out xref.csa_out xdut.xcsa.cg xref.xcsa.cg
+    xdut.xcsa.xamp.fold xref.xcsa.xamp.fold xdut.xcsa.vr xref.xcsa.vr

* input DC level
op
let in_dc = v(in_ref)
let in_start = in_dc - 0.0157
alterparam in_latched = $&in_start
reset

* release
tran 50n 1.2m 0 500n
let cg_error = abs(v(xdut.xcsa.cg) - v(xref.xcsa.cg))
let fold_error = abs(v(xdut.xcsa.xamp.fold) - v(xref.xcsa.xamp.fold))
let vr_error = abs(v(xdut.xcsa.vr) - v(xref.xcsa.vr))
let in_error = abs(v(in) - v(in_ref))
let out_error = abs(v(xdut.csa_out) - v(xref.csa_out))

* Each node's time is its last crossing of its bound. A node that still lies
* outside its bound at the end of the record gives no time, and then the
* loop figure is not printed.
let last = length(time) - 1
let settled = 1
let loop_settle = 0
foreach node cg fold vr in
  if $node = in
    let bound = 1m
  else
    let bound = 2m
  end
  let error = {$node}_error
  if error[last] >= bound
    let settled = 0
  else
    let crossing = 0
    meas tran crossing when {$node}_error=$&bound cross=last
    let {$node}_settle_us = crossing*1e6
    print {$node}_settle_us
    if crossing > loop_settle
      let loop_settle = crossing
    end
  end
end
if settled = 1
  let loop_settle_us = loop_settle*1e6
  print loop_settle_us
end

* output, which keeps the charge left on Cf until the reset has drained it
if out_error[last] < 2m
  let crossing = 0
  meas tran crossing when out_error=2m cross=last
  let out_settle_us = crossing*1e6
  print out_settle_us
end
print in_dc
.endc

.end
