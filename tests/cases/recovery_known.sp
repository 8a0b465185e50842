known overload returns for the recovery measurement
* ------------------------------------------------------------------------------
* recovery_known.sp  ideal overload returns with known times and gains
* ------------------------------------------------------------------------------
* OUT rests at 0.3 V. The large charge lifts it by {swing} per fC, which
* decays with tau_back, and pulls it down by {under} per fC, which decays
* with tau_under. The test charge is a unit CR-RC2 pulse of tau 0.5 us and
* 100 mV/fC, whose gain falls by drop*(large/100 fC)*exp(-delay/tau_gain).

.param large=10f test=0 delay=10u t_large=1u
.param swing=10m tau_back=0.5u under=0 tau_under=100u
.param gain_per_fc=100m tau=0.5u drop=0.4 tau_gain=20u

bout out 0 v = 0.3
+ + (time > t_large ? (large/1f)*(swing*exp(-(time - t_large)/tau_back) - under*exp(-(time - t_large)/tau_under)) : 0)
+ + (time > t_large + delay ? gain_per_fc*(test/1f)*(1 - drop*(large/100f)*exp(-delay/tau_gain))
+     *pow((time - t_large - delay)/tau, 2)*exp(2 - (time - t_large - delay)/tau)/4 : 0)
rout out 0 1meg

.include ../../benches/recovery_measure.inc

.end
