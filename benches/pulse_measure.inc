* ------------------------------------------------------------------------------
* pulse_measure.inc  pulse heights, peak times and reset decay
* ------------------------------------------------------------------------------
* The peaks go to pulse_peaks.txt in the run folder (charge in C, height in
* mV, peak time in us from the charge's centroid at 1.01 us) for
* scripts/pulse_figures.py, and each pulse to pulse_wave_CHARGE.txt for the
* datasheet's plot. The deck that includes this names its output out, its
* CSA output xdut.csa_out and the reset bias xdut.irst, and takes the charge
* and its time from {charge} and {t_charge}.

.control
save out xdut.csa_out xdut.irst
shell rm -f pulse_peaks.txt
* Steps of 5 ns read the peak time within 5 ns and the height within 0.01%.
* Against 2 ns they moved the gain by 0.005% and saved a third of the run.
foreach q 1e-16 2e-16 3e-16 4e-16 5e-16 6e-16 7e-16 8e-16 9e-16 1e-15
  alterparam charge=$q
  reset
  unlet base top top_at
  tran 5n 3.6u
  meas tran base avg v(out) from=0.5u to=0.99u
  meas tran top max v(out) from=1u to=3.6u
  meas tran top_at max_at v(out) from=1u to=3.6u
  let height_mv = (top - base)*1e3
  let time_us = (top_at - 1.01u)*1e6
  echo "$q $&height_mv $&time_us" >> pulse_peaks.txt
  wrdata pulse_wave_{$q}.txt out
end
let out_dc_v = base
print out_dc_v

* rest and reset decay constant
* The 1 fC step of this run comes 100 us after the operating point, which
* must be the rest state: the CSA output, the channel output and IRST may
* not move by more than 0.01 mV before the charge (rest_drift_mv). The step
* is timed from 1 us after the charge, with the baseline from before it,
* until the CSA output has fallen by 1/e, so the figure spans one decay
* constant. The record ends 31 us after the charge, and a tau_f above 30 us
* prints nothing.
alterparam charge=1e-15
alterparam t_charge=101u
reset
unlet csa_base csa_start csa_decayed tau_f_us rest_drift_mv
save out xdut.csa_out xdut.irst
tran 20n 132u
let csa_decayed = 0
let quiet = time lt 100u
let last_quiet = vecmax(quiet*vector(length(time)))
let drift_csa = vecmax(abs(v(xdut.csa_out)[0,last_quiet] - v(xdut.csa_out)[0]))
let drift_out = vecmax(abs(v(out)[0,last_quiet] - v(out)[0]))
let drift_irst = vecmax(abs(v(xdut.irst)[0,last_quiet] - v(xdut.irst)[0]))
let rest_drift = drift_csa
if drift_out > rest_drift
  let rest_drift = drift_out
end
if drift_irst > rest_drift
  let rest_drift = drift_irst
end
let rest_drift_mv = rest_drift*1e3
print rest_drift_mv
meas tran csa_base avg v(xdut.csa_out) from=100.5u to=100.99u
meas tran csa_start find v(xdut.csa_out) at=102u
let csa_excess = (v(xdut.csa_out) - csa_base)/(csa_start - csa_base) - exp(-1)
meas tran csa_decayed when csa_excess=0 cross=1 from=102u
if csa_decayed > 102u
  let tau_f_us = (csa_decayed - 102u)*1e6
  print tau_f_us
end
.endc
