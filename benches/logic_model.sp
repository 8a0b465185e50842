decayshaper logic: wake-up sequencer driving the channel model
* ------------------------------------------------------------------------------
* logic_model.sp  sequencer and Verilog-A channel model over three PD cycles
* ------------------------------------------------------------------------------
* Run by make logic-bench from build/logic_model, which holds links to the
* compiled sequencer and model. ngspice lowers the case of d_cosim's path, so
* the folder name is lower-case and the path is relative.

.param vdd=1.2
.param charge=1f edge=1n
.param c_test={charge/vdd}

* ------------------------------------------------------------------------------
* PD cycles
* ------------------------------------------------------------------------------
* PD rises from 0 at 10 ns, because d_cosim passes no event for the level of
* the operating point, and the sequencer's flops would stay unknown. Each fall
* lands at another clock phase (13, 47 and 81 ns after a rising edge), and the
* low times are 64, 75 and 61.2 us.

.param t_on=10n
.param fall1=5.013u   rise1=69.013u
.param fall2=71.547u  rise2=146.547u
.param fall3=149.581u rise3=210.781u

vclock  clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {50n-edge} 100n)
vpd     pd_source    0 pwl(0 0 {t_on} 0 {t_on+edge} {vdd}
+                          {fall1} {vdd} {fall1+edge} 0 {rise1} 0 {rise1+edge} {vdd}
+                          {fall2} {vdd} {fall2+edge} 0 {rise2} 0 {rise2+edge} {vdd}
+                          {fall3} {vdd} {fall3+edge} 0 {rise3} 0 {rise3+edge} {vdd})
rclock  clock_source clock 100
rpd     pd_source    pd    100
cclock  clock 0 20f
cpd     pd    0 50f

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* The charge bridge maps READY to an inverted copy with READY's own edge, so
* the test charge is drawn out of IN (an electron signal) exactly when READY
* rises.

.model wake_in     adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)
.model wake_out    dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.model wake_charge dac_bridge(out_low={vdd} out_high=0 t_rise=0.1n t_fall=0.1n)
.model wake_logic  d_cosim simulation="ivlng" sim_args=["wake_sequencer.vvp"]

abridge_in     [clock pd] [clock_digital pd_digital] wake_in
asequencer     [clock_digital pd_digital] [srst_digital ready_digital] wake_logic
abridge_out    [srst_digital ready_digital] [srst_logic ready_logic] wake_out
abridge_charge [ready_digital] [ready_inverse] wake_charge
rsrst   srst_logic    srst          100
rready  ready_logic   ready         100
rcharge ready_inverse charge_source 100
csrst   srst          0 20f
cready  ready         0 20f

* ------------------------------------------------------------------------------
* Channel models
* ------------------------------------------------------------------------------
* quiet and probe are woken by the sequencer, awake and reference stay awake
* from the operating point. probe and awake get the test charge at READY.

.model channel decayshaper_model

nquiet     in_quiet     out_quiet     pd  srst bias_quiet     0 channel
nprobe     in_probe     out_probe     pd  srst bias_probe     0 channel
nawake     in_awake     out_awake     0   0    bias_awake     0 channel
nreference in_reference out_reference 0   0    bias_reference 0 channel

cdet_quiet     in_quiet     0 5p
cdet_probe     in_probe     0 5p
cdet_awake     in_awake     0 5p
cdet_reference in_reference 0 5p
ctest_probe    charge_source in_probe {c_test}
ctest_awake    charge_source in_awake {c_test}
cload_quiet     out_quiet     0 2p
cload_probe     out_probe     0 2p
cload_awake     out_awake     0 2p
cload_reference out_reference 0 2p

.control
pre_osdi decayshaper.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
shell rm -f logic_model.txt

save pd srst ready bias_quiet out_quiet out_probe out_awake out_reference
tran 5n 213u 0 20n
wrdata logic_model.txt pd srst ready bias_quiet out_quiet out_probe out_awake out_reference
.endc

.end
