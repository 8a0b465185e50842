* ------------------------------------------------------------------------------
* decayshaper_analog.spice  analog channel, four blocks wired
* ------------------------------------------------------------------------------

.include bias.spice
.include csa.spice
.include shaper.spice
.include follower.spice

.subckt decayshaper_analog IN OUT PD SRST VDD VSS

* blocks
xbias     PD icsan icsap irst irstb ish isf vref VDD VSS          bias
xcsa      IN csa_out SRST icsan icsap irst irstb VDD VSS          csa
xshaper   csa_out shaper_out SRST ish vref VDD VSS                 shaper
xfollower shaper_out OUT isf VDD VSS                               follower

* wire loads between blocks, estimated from the floorplan
xw_csa_out    csa_out    VSS cparasitic c=20f
xw_shaper_out shaper_out VSS cparasitic c=10f
xw_vref       vref       VSS cparasitic c=15f
xw_icsan      icsan      VSS cparasitic c=10f
xw_icsap      icsap      VSS cparasitic c=10f
xw_irst       irst       VSS cparasitic c=10f
xw_ish        ish        VSS cparasitic c=10f
xw_isf        isf        VSS cparasitic c=10f

.ends decayshaper_analog
