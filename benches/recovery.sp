decayshaper recovery: baseline and gain after 10 fC and 100 fC
* ------------------------------------------------------------------------------
* recovery.sp  overload recovery of the awake channel
* ------------------------------------------------------------------------------
* A large charge arrives at 1 us. Its own record gives the time until the
* baseline is back within 2 mV for good. A 1 fC test charge then follows it
* after each delay in a run of its own, and the large charge's own record is
* subtracted at the test pulse's peak, so the gain is read on the moving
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

.control
save out

* settled 1 fC height
alterparam large=0
alterparam test=1f
alterparam delay=0
reset
tran 2n 4u
meas tran base avg v(out) from=0.5u to=0.99u
meas tran top max v(out) from=1u to=4u
let settled_mv = (top - base)*1e3
set settled = $&settled_mv
print settled_mv

foreach charge 1e-14 1e-13
  if $charge = 1e-14
    set label = "10fc"
  else
    set label = "100fc"
  end

  * large charge alone
  alterparam large=$charge
  alterparam test=0
  reset
  tran 20n 161u
  set large_plot = $curplot
  let large_time = time
  let large_out = v(out)
  meas tran base avg v(out) from=0.5u to=0.99u
  let excess = abs(v(out) - base)
  let back = 1
  meas tran back when excess=2m cross=last from=1.1u
  if back lt 150e-6
    let recovery = (back - 1e-6)*1e6
    echo "baseline_recovery_{$label}_us = $&recovery"
  end

  * test charge after each delay
  foreach wait 5 10 20 40 80 150
    let delay = $wait*1e-6
    let start = delay + 1e-6
    let stop = delay + 5e-6
    set delay_time = $&delay
    set start_time = $&start
    set stop_time = $&stop
    alterparam test=1f
    alterparam delay=$delay_time
    reset
    tran 2n $stop_time
    meas tran peak max v(out) from=$start_time to=$stop_time
    meas tran peak_at max_at v(out) from=$start_time to=$stop_time
    let index = vector(length({$large_plot}.large_time))
    let below = vecmax(({$large_plot}.large_time lt peak_at)*index)
    let t0 = {$large_plot}.large_time[below]
    let t1 = {$large_plot}.large_time[below + 1]
    let v0 = {$large_plot}.large_out[below]
    let v1 = {$large_plot}.large_out[below + 1]
    let under = v0 + (v1 - v0)*(peak_at - t0)/(t1 - t0)
    let height_mv = (peak - under)*1e3
    let error = 100*(height_mv/$settled - 1)
    echo "gain_error_{$label}_{$wait}us_pct = $&error"
  end
end
.endc

.end
