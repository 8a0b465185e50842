* ------------------------------------------------------------------------------
* pulse_measure.inc  pulse heights, peak times and reset decay
* ------------------------------------------------------------------------------
* The peaks go to pulse_peaks.txt in the run folder (charge in C, height in
* mV, peak time in us from the charge's centroid at 1.01 us) for
* scripts/pulse_figures.py. The deck that includes this names its output out
* and its CSA output xdut.csa_out, and takes the charge from {charge}.

.control
save out xdut.csa_out
shell rm -f pulse_peaks.txt
foreach q 1e-16 2e-16 3e-16 4e-16 5e-16 6e-16 7e-16 8e-16 9e-16 1e-15
  alterparam charge=$q
  reset
  unlet base top top_at csa_base csa_early csa_late
  tran 2n 3.6u
  meas tran base avg v(out) from=0.5u to=0.99u
  meas tran top max v(out) from=1u to=3.6u
  meas tran top_at max_at v(out) from=1u to=3.6u
  let height_mv = (top - base)*1e3
  let time_us = (top_at - 1.01u)*1e6
  echo "$q $&height_mv $&time_us" >> pulse_peaks.txt
end

* reset decay constant from the CSA output's tail after 1 fC
meas tran csa_base avg v(xdut.csa_out) from=0.5u to=0.99u
meas tran csa_early find v(xdut.csa_out) at=2.1u
meas tran csa_late find v(xdut.csa_out) at=3.6u
let tau_f_us = 1.5/ln((csa_early - csa_base)/(csa_late - csa_base))
let out_dc_v = base
print out_dc_v tau_f_us
.endc
