known CR-RC2 pulses for the pulse measurement
* ------------------------------------------------------------------------------
* pulse_known.sp  ideal pulses with a known gain, peak time and decay
* ------------------------------------------------------------------------------
* xdut stands in for the channel: OUT is 0.3 V plus gain times charge times a
* unit CR-RC2 pulse of tau 0.5 us from 1.01 us, so it peaks 1.00 us after the
* centroid, and csa_out steps by 4.35 mV/fC from 0.6 V, drifting by {drift}
* volts a second, and decays with tau_f 10 us.

.param charge=1f t_charge=1u gain_per_fc=80m tau=0.5u tau_f=10u sign=1 csa_level=0.6 csa_sign=1
.param drift=0 irst_drift=0

.subckt ideal_channel out
bout out 0 v = 0.3 + sign*gain_per_fc*(charge/1f)*(time > t_charge + 10n ? pow((time - t_charge - 10n)/tau, 2)*exp(2 - (time - t_charge - 10n)/tau)/4 : 0)
bcsa csa_out 0 v = csa_level + drift*time + csa_sign*4.35m*(charge/1f)*(time > t_charge + 10n ? exp(-(time - t_charge - 10n)/tau_f) : 0)
birst irst 0 v = 0.9 + irst_drift*time
rirst irst 0 1meg
rcsa csa_out 0 1meg
.ends ideal_channel

xdut out ideal_channel
rout out 0 1meg

.include ../../benches/pulse_measure.inc

.end
