decayshaper model linearity: peak against charge from 0.1 to 10 fC
* ------------------------------------------------------------------------------
* model_linearity.sp  model pulse heights from 0.1 to 10 fC
* ------------------------------------------------------------------------------
* Run by make model-linearity from a folder that links the compiled model.
* Heights go to model_peaks.txt (charge in C, height in mV) for
* scripts/model_records.py.

.param charge=1f t_charge=1u edge=1n width=20n

.model channel decayshaper_model

cdet     in  0 5p
idet     in  0 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
nchannel in  out 0 0 bias 0 channel
cload    out 0 2p

.control
pre_osdi decayshaper.osdi
set num_threads=1
shell rm -f model_peaks.txt
save out

* one transient per charge from the operating point
foreach q 1e-16 2e-16 3e-16 4e-16 5e-16 6e-16 7e-16 8e-16 9e-16 1e-15 1.5e-15 2e-15 3e-15 4e-15 5e-15 6e-15 7e-15 8e-15 9e-15 1e-14
  alterparam charge=$q
  reset
  tran 2n 4u 0 10n
  let base = -1e30
  let top = -1e30
  meas tran base avg v(out) from=0.5u to=0.99u
  meas tran top max v(out) from=1u to=4u
  if (base > -1e29) & (top > -1e29)
    let height_mv = (top - base)*1e3
    echo "$q $&height_mv" >> model_peaks.txt
  end
end
.endc

.end
