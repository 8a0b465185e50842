decayshaper model noise: output spectrum and ENC from 2 to 8 pF
* ------------------------------------------------------------------------------
* model_noise.sp  model output noise and its 1 fC pulse
* ------------------------------------------------------------------------------
* Run by make model-noise and make model-enc from a folder that links the
* compiled model. Each detector capacitance adds a line to model_enc.txt
* (capacitance in F, integrated output noise in V rms, 1 fC height in mV), and
* the spectrum at 5 pF goes to model_spectrum.txt.

.param cdet=5p
.param charge=1f t_charge=1u edge=1n width=20n

.model channel decayshaper_model

cdet     in  0 {cdet}
idet     in  0 dc 0 ac 1 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
nchannel in  out 0 0 bias 0 channel
cload    out 0 2p

.control
pre_osdi decayshaper.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
shell rm -f model_enc.txt model_spectrum.txt

foreach c 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12
  alterparam cdet=$c
  reset

  * noise, 1 Hz to 100 MHz as in the noise bench
  * The totals plot is current after the analysis and the spectrum's is the
  * one before it. A vector does not outlive its plot, so the total is kept in
  * a variable.
  noise v(out) idet dec 20 1 100meg 1
  set total = "$&onoise_total"
  if abs($c - 5e-12) < 1e-15
    setplot previous
    wrdata model_spectrum.txt onoise_spectrum
  end

  * 1 fC pulse
  tran 2n 4u 0 10n
  let base = -1e30
  let top = -1e30
  meas tran base avg v(out) from=0.5u to=0.99u
  meas tran top max v(out) from=1u to=4u
  if (base > -1e29) & (top > -1e29) & ($total > 0)
    let height_mv = (top - base)*1e3
    echo "$c $total $&height_mv" >> model_enc.txt
  end
end
.endc

.end
