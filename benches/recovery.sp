decayshaper recovery: baseline and gain after 10 fC and 100 fC
* ------------------------------------------------------------------------------
* recovery.sp  overload recovery of the awake channel
* ------------------------------------------------------------------------------
* A large charge arrives at 1 us. Its own record gives the time of OUT's
* last return within 2 mV of the baseline. A 1 fC test charge then follows
* it after each delay in a run of its own, and the large charge's own record
* is subtracted at the test pulse's peak, so the gain is read on the moving
* baseline. A 1 fC run alone gives the settled height.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/decayshaper_analog.spice

.param vdd=1.2
.param large=10f test=0 delay=10u
.param t_large=1u edge=1n width=20n

* supply and control pins through kit buffers
vsupply  vdd 0 {vdd}
vlow     low 0 0
xbuf_pd  pd   low vdd 0 sg13g2_buf_1
xbuf_sr  srst low vdd 0 sg13g2_buf_1

* detector, large charge and test charge
cdet    in 0 5p
ilarge  in 0 pulse(0 {large/width} {t_large} {edge} {edge} {width-edge} 1)
itest   in 0 pulse(0 {test/width} {t_large+delay} {edge} {edge} {width-edge} 1)
xdut    in out pd srst vdd 0 decayshaper_analog
cload   out 0 2p

.include recovery_measure.inc

.end
