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

.include latch_measure.inc

.end
