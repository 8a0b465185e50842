csa loop gains, Tian probes
* ------------------------------------------------------------------------------
* loop_csa.sp  loop gains of the csa and its cascode booster
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/csa.spice

.param vdd  = 1.2
.param cdet = 5p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Three copies of the csa share the ideal supply: A has the probe in the charge
* loop, S the same with SRST closed, B the probe in the booster loop. The charge
* loop is broken at the amplifier input, where it meets the second path from
* the output through the cascode gate and the input replica to the reset gate.

vvdd    VDD     0       {vdd}
vvss    VSS     0       0
vlow    SRSTLOW VSS     0
vhigh   SRSTHI  VSS     {vdd}

* ------------------------------------------------------------------------------
* Bias currents, typical values
* ------------------------------------------------------------------------------

iicsan_a  VDD   ICSAN_A  10u
iicsap_a  ICSAP_A VSS    5u
iirst_a   VDD   IRST_A   0.5n
iicsan_s  VDD   ICSAN_S  10u
iicsap_s  ICSAP_S VSS    5u
iirst_s   VDD   IRST_S   0.5n
iicsan_b  VDD   ICSAN_B  10u
iicsap_b  ICSAP_B VSS    5u
iirst_b   VDD   IRST_B   0.5n

* ------------------------------------------------------------------------------
* Charge loop, SRST open
* ------------------------------------------------------------------------------

xbias_a   ICSAN_A PB_A ICSAP_A VDD VSS                     csa_bias
xamp_a    GATE_A OUT_A CG_A ICSAN_A PB_A ICSAP_A VDD VSS     csa_amp
xrep_a    CG_A ICSAN_A PB_A ICSAP_A VR_A VDD VSS           csa_replica
xfb_a     IN_A OUT_A SRSTLOW VR_A IRST_A VSS               csa_feedback
vprobe_a  IN_A  GATE_A  dc 0 ac 0
iprobe_a  0     IN_A    dc 0 ac 0
cdet_a    IN_A  VSS     {cdet}
xcd_a     OUT_A VIRT_A  cap_cmim w=28.3u l=28.3u
vvirt_a   VIRT_A VSS    0.55
xw_a      OUT_A VSS     cparasitic c=10f

* ------------------------------------------------------------------------------
* Charge loop, SRST closed
* ------------------------------------------------------------------------------

xbias_s   ICSAN_S PB_S ICSAP_S VDD VSS                     csa_bias
xamp_s    GATE_S OUT_S CG_S ICSAN_S PB_S ICSAP_S VDD VSS     csa_amp
xrep_s    CG_S ICSAN_S PB_S ICSAP_S VR_S VDD VSS           csa_replica
xfb_s     IN_S OUT_S SRSTHI VR_S IRST_S VSS                csa_feedback
vprobe_s  IN_S  GATE_S  dc 0 ac 0
iprobe_s  0     IN_S    dc 0 ac 0
cdet_s    IN_S  VSS     {cdet}
xcd_s     OUT_S VIRT_S  cap_cmim w=28.3u l=28.3u
vvirt_s   VIRT_S VSS    0.55
xw_s      OUT_S VSS     cparasitic c=10f

* ------------------------------------------------------------------------------
* Booster loop
* ------------------------------------------------------------------------------

xbias_b   ICSAN_B PB_B ICSAP_B VDD VSS                     csa_bias
xcore_b   IN_B OUT_B FOLD_B CG_B ICSAN_B PB_B ICSAP_B VDD VSS  csa_core
xboost_b  FOLD_B BOOST_B ICSAN_B VDD VSS                   csa_booster
xrep_b    CG_B ICSAN_B PB_B ICSAP_B VR_B VDD VSS           csa_replica
xfb_b     IN_B OUT_B SRSTLOW VR_B IRST_B VSS               csa_feedback
vprobe_b  BOOST_B CG_B  dc 0 ac 0
iprobe_b  0     BOOST_B dc 0 ac 0
cdet_b    IN_B  VSS     {cdet}
xcd_b     OUT_B VIRT_B  cap_cmim w=28.3u l=28.3u
vvirt_b   VIRT_B VSS    0.55
xw_b      OUT_B VSS     cparasitic c=10f

.control
set num_threads=1
save v(in_a) v(gate_a) v(out_a) i(vprobe_a) v(in_s) i(vprobe_s) v(boost_b) i(vprobe_b)

* voltage injection
alter vprobe_a acmag=1
alter vprobe_s acmag=1
alter vprobe_b acmag=1
ac dec 40 1 10g
let gain = db(v(out_a)/v(gate_a))
let gain_db = -1e30
meas ac gain_db find gain at=10

* current injection
alter vprobe_a acmag=0
alter vprobe_s acmag=0
alter vprobe_b acmag=0
alter iprobe_a acmag=1
alter iprobe_s acmag=1
alter iprobe_b acmag=1
ac dec 40 1 10g

* Tian's loop gain, positive at DC for negative feedback
let loop_a = -1/(1 - 1/(2*(ac1.i(vprobe_a)*ac2.v(in_a) - ac1.v(in_a)*ac2.i(vprobe_a)) + ac1.v(in_a) + ac2.i(vprobe_a)))
let loop_s = -1/(1 - 1/(2*(ac1.i(vprobe_s)*ac2.v(in_s) - ac1.v(in_s)*ac2.i(vprobe_s)) + ac1.v(in_s) + ac2.i(vprobe_s)))
let loop_b = -1/(1 - 1/(2*(ac1.i(vprobe_b)*ac2.v(boost_b) - ac1.v(boost_b)*ac2.i(vprobe_b)) + ac1.v(boost_b) + ac2.i(vprobe_b)))
let mag_a = db(loop_a)
let mag_s = db(loop_s)
let mag_b = db(loop_b)
let phase_a = 180 + cph(loop_a)*180/pi
let phase_s = 180 + cph(loop_s)*180/pi
let phase_b = 180 + cph(loop_b)*180/pi

* crossovers and margins
let fc_a = -1e30
let fc_s = -1e30
let fc_b = -1e30
meas ac fc_a when mag_a=0 fall=last
meas ac fc_s when mag_s=0 fall=last
meas ac fc_b when mag_b=0 fall=last
let margin_a = -1e30
let margin_s = -1e30
let margin_b = -1e30
meas ac margin_a find phase_a at=$&fc_a
meas ac margin_s find phase_s at=$&fc_s
meas ac margin_b find phase_b at=$&fc_b

* figures
if margin_a > -1e29
  echo "phase_margin_deg = $&margin_a"
end
if margin_b > -1e29
  echo "booster_margin_deg = $&margin_b"
end
if margin_s > -1e29
  echo "srst_margin_deg = $&margin_s"
end
if ac1.gain_db > -1e29
  let open_loop_db = ac1.gain_db
  echo "csa_gain_db = $&open_loop_db"
end
.endc
.end
