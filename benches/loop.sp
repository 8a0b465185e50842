decayshaper loop: CSA, booster and shaper loop gains
* ------------------------------------------------------------------------------
* loop.sp  every feedback loop of the channel, Tian probes
* ------------------------------------------------------------------------------
* Each loop is built from the blocks' own subcircuits with one probe in it,
* and each copy has its own reference, so no copy loads another.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/csa.spice
.include ../circuits/shaper.spice

.param vdd  = 1.2
.param cdet = 5p

* The shaper copies' resistor lines leave the matrix singular in gmin
* stepping at fast_hot, so every node gets a shunt far above any impedance here.
.option rshunt=1e15

.include loop_csa.inc
.include loop_shaper.inc

.end
