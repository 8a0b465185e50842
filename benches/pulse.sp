decayshaper pulse: gain, peaking time and linearity, 0.1 to 1 fC
* ------------------------------------------------------------------------------
* pulse.sp  awake channel, one transient per charge
* ------------------------------------------------------------------------------
* Each charge gets its own transient from the settled operating point, so a
* pulse never rides on the tail of the one before. The peaks go to
* pulse_peaks.txt in the run folder (charge in C, height in mV, peak time in
* us from the charge's centroid) for scripts/pulse_figures.py.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/decayshaper_analog.spice

.param vdd=1.2
.param charge=1f t_charge=1u edge=1n width=20n

* supply and control pins through kit buffers
vsupply  vdd 0 {vdd}
vlow     low 0 0
xbuf_pd  pd   low vdd 0 sg13g2_buf_1
xbuf_sr  srst low vdd 0 sg13g2_buf_1

* detector and load
cdet   in 0 5p
idet   in 0 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
xdut   in out pd srst vdd 0 decayshaper_analog
cload  out 0 2p

.control
save out
shell rm -f pulse_peaks.txt
foreach q 1e-16 2e-16 3e-16 4e-16 5e-16 6e-16 7e-16 8e-16 9e-16 1e-15
  alterparam charge=$q
  reset
  unlet base top top_at
  tran 2n 3.6u
  meas tran base avg v(out) from=0.5u to=0.99u
  meas tran top max v(out) from=1u to=3.6u
  meas tran top_at max_at v(out) from=1u to=3.6u
  let height_mv = (top - base)*1e3
  let time_us = (top_at - 1.01u)*1e6
  echo "$q $&height_mv $&time_us" >> pulse_peaks.txt
end
let out_dc_v = base
print out_dc_v
.endc

.end
