* ------------------------------------------------------------------------------
* follower.spice  NMOS source follower driving the output pad
* ------------------------------------------------------------------------------

* Devices are sized from the gm/ID tables that scripts/gmid_tables.py writes
* (make tables), and the gm/ID figures in the comments are typical values.

.subckt follower IN OUT ISF VDD VSS

* The follower runs near 0.7 uA per square, where its VGS moves by 0.1 V over
* the corners. Wider or shorter devices move more, longer ones load the
* shaper's last integrator with more gate capacitance (90 fF here). In
* fingers of 10 um, the widest the kit's model holds, a 20 um device needs
* 17 mV more VGS than as one finger, so the follower is 30 um wide.
xdiode  ISF  ISF  VSS  VSS  sg13_lv_nmos w=4u l=1u        ; 2 uA, moderate inversion
xsink   OUT  ISF  VSS  VSS  sg13_lv_nmos w=4u l=1u m=5    ; 10 uA, output pole near 15 MHz at 2 pF
xfollow VDD  IN   OUT  VSS  sg13_lv_nmos w=30u l=2u ng=3  ; VGS 0.21 to 0.30 V, baseline 0.26 to 0.38 V

xw_isf  ISF  VSS  cparasitic c=10f
xw_out  OUT  VSS  cparasitic c=10f

.ends follower
