* ------------------------------------------------------------------------------
* recovery_measure.inc  baseline return and gain after a large charge
* ------------------------------------------------------------------------------
* The deck that includes this names its output out and takes the large
* charge at 1 us from {large}, and a 1 fC test charge {delay} after it from
* {test}. The baseline figure is the last time at which OUT comes back
* within 2 mV of its baseline. A record that ends outside that band gives no
* figure, and neither does a measure that fails. OUT's distance from its
* baseline at the end of the record, 160 us after the charge, is printed
* either way.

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
  let last = length(time) - 1
  let end_offset = (large_out[last] - base)*1e3
  echo "end_offset_{$label}_mv = $&end_offset"
  if excess[last] < 2m
    let back = -1
    meas tran back when excess=2m fall=last from=1.1u
    if back > 0
      let recovery = (back - 1e-6)*1e6
      echo "baseline_recovery_{$label}_us = $&recovery"
    end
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
