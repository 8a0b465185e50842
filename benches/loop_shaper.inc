* ------------------------------------------------------------------------------
* loop_shaper.inc  loop gains of the shaper's feedback amplifiers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Shaper with its loops brought out
* ------------------------------------------------------------------------------

* Each copy below closes four loops and opens one through a probe, so every
* stage keeps its real load and DC point.
.subckt shaper_open IN SRST ISH VREF SUM SENSE1 OUT1 SENSE2 OUT2 SENSE3 OUT3 SENSE4 CALM VDD VSS
xbias    ISH   nbias VSS   shaper_bias
xfilter  VREF  quiet SRST  VDD VSS shaper_filter
xbuffer  quiet CALM  SENSE4 nbias ISH VDD VSS shaper_buffer
xdiff    IN    OUT1  SUM   SENSE1 SRST nbias ISH quiet VDD VSS shaper_differentiator
xint1    OUT1  CALM  OUT2  SENSE2 nbias ISH CALM VDD VSS shaper_integrator
xint2    CALM  OUT2  OUT3  SENSE3 nbias ISH CALM VDD VSS shaper_integrator
xw_quiet quiet VSS   cparasitic c=10f
.ends shaper_open

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* Each copy has its own reference, so that no copy loads the ISH or VREF of
* another and the loops stay independent. The control pins come from ideal
* sources for the same reason.
vsupply_sh vdd_sh  0      {vdd}
vin_sh     src     0      dc 0.6
vpd_sh     pd_sh   0      0
vopen      open    0      0
vclosed    closed  0      {vdd}

xbias1  pd_sh n11 p11 r11 r11b ish1 f11 vref1 vdd_sh 0  bias
xbias2  pd_sh n12 p12 r12 r12b ish2 f12 vref2 vdd_sh 0  bias
xbias3  pd_sh n13 p13 r13 r13b ish3 f13 vref3 vdd_sh 0  bias
xbias4  pd_sh n14 p14 r14 r14b ish4 f14 vref4 vdd_sh 0  bias
xbias5  pd_sh n15 p15 r15 r15b ish5 f15 vref5 vdd_sh 0  bias

* unused bias outputs into their usual diode loads
xdn1       n11   n11   0      0      sg13_lv_nmos w=2u   l=1u
xdn2       n12   n12   0      0      sg13_lv_nmos w=2u   l=1u
xdn3       n13   n13   0      0      sg13_lv_nmos w=2u   l=1u
xdn4       n14   n14   0      0      sg13_lv_nmos w=2u   l=1u
xdn5       n15   n15   0      0      sg13_lv_nmos w=2u   l=1u
xdp1       p11   p11   vdd_sh vdd_sh sg13_lv_pmos w=2u   l=1u
xdp2       p12   p12   vdd_sh vdd_sh sg13_lv_pmos w=2u   l=1u
xdp3       p13   p13   vdd_sh vdd_sh sg13_lv_pmos w=2u   l=1u
xdp4       p14   p14   vdd_sh vdd_sh sg13_lv_pmos w=2u   l=1u
xdp5       p15   p15   vdd_sh vdd_sh sg13_lv_pmos w=2u   l=1u
xdr1       r11   r11   0      0      sg13_lv_nmos w=0.5u l=2u
xdr2       r12   r12   0      0      sg13_lv_nmos w=0.5u l=2u
xdr3       r13   r13   0      0      sg13_lv_nmos w=0.5u l=2u
xdr4       r14   r14   0      0      sg13_lv_nmos w=0.5u l=2u
xdr5       r15   r15   0      0      sg13_lv_nmos w=0.5u l=2u
xdf1       f11   f11   0      0      sg13_lv_nmos w=2u   l=1u
xdf2       f12   f12   0      0      sg13_lv_nmos w=2u   l=1u
xdf3       f13   f13   0      0      sg13_lv_nmos w=2u   l=1u
xdf4       f14   f14   0      0      sg13_lv_nmos w=2u   l=1u
xdf5       f15   f15   0      0      sg13_lv_nmos w=2u   l=1u

xw_ish1    ish1  0     cparasitic c=10f
xw_ish2    ish2  0     cparasitic c=10f
xw_ish3    ish3  0     cparasitic c=10f
xw_ish4    ish4  0     cparasitic c=10f
xw_ish5    ish5  0     cparasitic c=10f
xw_ref1    vref1 0     cparasitic c=15f
xw_ref2    vref2 0     cparasitic c=15f
xw_ref3    vref3 0     cparasitic c=15f
xw_ref4    vref4 0     cparasitic c=15f
xw_ref5    vref5 0     cparasitic c=15f

rsrc1      src   in1   2k
rsrc2      src   in2   2k
rsrc3      src   in3   2k
rsrc4      src   in4   2k
rsrc5      src   in5   2k

* ------------------------------------------------------------------------------
* Loops and probes
* ------------------------------------------------------------------------------

* differentiator, SRST low
xdiff      in1 open   ish1 vref1 y1 x1 d1 e1 e1 o1 o1 c1 c1 vdd_sh 0 shaper_open
vinj1      x1  y1     dc 0 ac 0
iinj1      0   x1     dc 0 ac 0

* differentiator, SRST high
xreset     in2 closed ish2 vref2 y2 x2 d2 e2 e2 o2 o2 c2 c2 vdd_sh 0 shaper_open
vinj2      x2  y2     dc 0 ac 0
iinj2      0   x2     dc 0 ac 0

* first integrator
xint1      in3 open   ish3 vref3 s3 s3 d3 x3 y3 o3 o3 c3 c3 vdd_sh 0 shaper_open
vinj3      x3  y3     dc 0 ac 0
iinj3      0   x3     dc 0 ac 0

* second integrator
xint2      in4 open   ish4 vref4 s4 s4 d4 e4 e4 x4 y4 c4 c4 vdd_sh 0 shaper_open
vinj4      x4  y4     dc 0 ac 0
iinj4      0   x4     dc 0 ac 0

* reference buffer
xbuffer    in5 open   ish5 vref5 s5 s5 d5 e5 e5 o5 o5 x5 y5 vdd_sh 0 shaper_open
vinj5      x5  y5     dc 0 ac 0
iinj5      0   x5     dc 0 ac 0

.control
save v(x1) v(y1) v(x2) v(y2) v(x3) v(y3) v(x4) v(y4) v(x5) v(y5) i(vinj1) i(vinj2) i(vinj3) i(vinj4) i(vinj5)

* ------------------------------------------------------------------------------
* Voltage injection, then current injection (Tian's method)
* ------------------------------------------------------------------------------

alter vinj1 ac = 1
alter vinj2 ac = 1
alter vinj3 ac = 1
alter vinj4 ac = 1
alter vinj5 ac = 1
ac dec 20 1k 1g
set shaper_voltage = $curplot
let tv1 = -v(y1)/v(x1)
let tv2 = -v(y2)/v(x2)
let tv3 = -v(y3)/v(x3)
let tv4 = -v(y4)/v(x4)
let tv5 = -v(y5)/v(x5)

alter vinj1 ac = 0
alter vinj2 ac = 0
alter vinj3 ac = 0
alter vinj4 ac = 0
alter vinj5 ac = 0
alter iinj1 ac = 1
alter iinj2 ac = 1
alter iinj3 ac = 1
alter iinj4 ac = 1
alter iinj5 ac = 1
ac dec 20 1k 1g

* ------------------------------------------------------------------------------
* Phase margins
* ------------------------------------------------------------------------------

let ti1 = i(vinj1)/(1 - i(vinj1))
let ti2 = i(vinj2)/(1 - i(vinj2))
let ti3 = i(vinj3)/(1 - i(vinj3))
let ti4 = i(vinj4)/(1 - i(vinj4))
let ti5 = i(vinj5)/(1 - i(vinj5))
let t1 = ({$shaper_voltage}.tv1*ti1 - 1)/({$shaper_voltage}.tv1 + ti1 + 2)
let t2 = ({$shaper_voltage}.tv2*ti2 - 1)/({$shaper_voltage}.tv2 + ti2 + 2)
let t3 = ({$shaper_voltage}.tv3*ti3 - 1)/({$shaper_voltage}.tv3 + ti3 + 2)
let t4 = ({$shaper_voltage}.tv4*ti4 - 1)/({$shaper_voltage}.tv4 + ti4 + 2)
let t5 = ({$shaper_voltage}.tv5*ti5 - 1)/({$shaper_voltage}.tv5 + ti5 + 2)
let mag1 = mag(t1)
let mag2 = mag(t2)
let mag3 = mag(t3)
let mag4 = mag(t4)
let mag5 = mag(t5)
let phase1 = 180 + 180/pi*cph(t1)
let phase2 = 180 + 180/pi*cph(t2)
let phase3 = 180 + 180/pi*cph(t3)
let phase4 = 180 + 180/pi*cph(t4)
let phase5 = 180 + 180/pi*cph(t5)

* A measure that finds nothing keeps the value set before it, so each margin
* starts far out of range and only the margins found are printed. The least
* is printed only when all five were found.
let differentiator_margin_deg = 1e9
let srst_shaper_margin_deg    = 1e9
let integrator1_margin_deg    = 1e9
let integrator2_margin_deg    = 1e9
let buffer_margin_deg         = 1e9
meas ac differentiator_margin_deg find phase1 when mag1=1 fall=1
meas ac srst_shaper_margin_deg    find phase2 when mag2=1 fall=1
meas ac integrator1_margin_deg    find phase3 when mag3=1 fall=1
meas ac integrator2_margin_deg    find phase4 when mag4=1 fall=1
meas ac buffer_margin_deg         find phase5 when mag5=1 fall=1

let margins = vector(5)
let margins[0] = differentiator_margin_deg
let margins[1] = srst_shaper_margin_deg
let margins[2] = integrator1_margin_deg
let margins[3] = integrator2_margin_deg
let margins[4] = buffer_margin_deg
let shaper_margin_deg = minimum(margins)
if differentiator_margin_deg lt 1e8
  print differentiator_margin_deg
end
if srst_shaper_margin_deg lt 1e8
  print srst_shaper_margin_deg
end
if integrator1_margin_deg lt 1e8
  print integrator1_margin_deg
end
if integrator2_margin_deg lt 1e8
  print integrator2_margin_deg
end
if buffer_margin_deg lt 1e8
  print buffer_margin_deg
end
if vecmax(margins) lt 1e8
  print shaper_margin_deg
end
.endc
