decayshaper loop: CSA, booster and shaper loop gains
* ------------------------------------------------------------------------------
* loop.sp  every feedback loop of the channel, Tian probes
* ------------------------------------------------------------------------------
* Each loop is built from the blocks' own subcircuits with one probe in it,
* and each copy has its own reference, so no copy loads another.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/csa.spice
.include ../circuits/shaper.spice

.param vdd  = 1.2
.param cdet = 5p

.include loop_csa.inc
.include loop_shaper.inc

.end
