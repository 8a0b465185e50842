=======================
decayshaper datasheet
=======================

1 Description
=============

decayshaper is a duty-cycled charge readout channel in IHP SG13G2 for a
tiled pixel chip that reads drift charge from a gas TPC without avalanche
gain. A PMOS-input regulated-folded-cascode charge-sensitive amplifier (CSA)
integrates the charge of a 2 to 8 pF collection electrode on a cap_cmim
feedback capacitor, and a subthreshold NMOS across it, biased by a replica
at the input's DC level, discharges it with a decay constant of 5 to 20 us.
A CR-RC² shaper turns the CSA step into a unipolar pulse that peaks 1 us
after the charge, and an NMOS source follower drives the next stage. A
weak-inversion beta-multiplier reference on rppd biases every block, so that
the integrators' transconductances follow ln(K)/R and the shaping times
follow R·C. Between drift windows the channel is powered down, and a small
sequencer holds the CSA in reset while the bias wakes up and raises READY
once baseline and gain have settled. Every device is sg13_lv.

The block diagram is shown below.

::

               +----------- reference (rppd beta multiplier, start-up, PD) -----------+
               |                   |                    |               |             |
  IN --+-->[CSA, PMOS input, RFC]--Cd-->[amplifier, Cfb || Rf]-->[gm-C]-->[gm-C]-->[follower]--> OUT
       |    Cf || reset NMOS          differentiator            integrator integrator  2 pF load
     Cdet   || SRST switch + rppd
                          ^
  CLK, PD --> [wake_sequencer] --+ SRST                                   READY -->

The differentiator is an amplifier with Cd into its summing node and a
feedback of Cfb in parallel with 1.66 Mohm of rppd, not a gm-C stage. A
divided feedback transconductor was tried first and gave about four times
the noise of a plain resistor, and its output of 220 e- alone used most of
the noise budget. The rppd resistor tracks the reference's own rppd, so the
differentiator's time constant still follows R·C. The two integrators are
gm-C stages, each a degenerated input transconductor into an NMOS gate
capacitor with a degenerated unity-feedback transconductor.

2 Ports
=======

The ports of the channel top ``decayshaper`` are listed below.

+------------+-------------+-----------------------------------------------------------+
| Port       | Direction   | Description                                               |
+============+=============+===========================================================+
| IN         | analog in   | collection electrode, DC-coupled, 2 to 8 pF               |
+------------+-------------+-----------------------------------------------------------+
| OUT        | analog out  | shaped pulse, positive for electrons, 2 pF load           |
+------------+-------------+-----------------------------------------------------------+
| PD         | digital in  | power-down, high is off; clears the sequencer             |
+------------+-------------+-----------------------------------------------------------+
| CLK        | digital in  | sequencer clock, 10 MHz, may run or stop at any time      |
+------------+-------------+-----------------------------------------------------------+
| READY      | digital out | high once baseline and gain have settled after PD falls   |
+------------+-------------+-----------------------------------------------------------+
| VDD, VSS   | supply      | analog supply                                             |
+------------+-------------+-----------------------------------------------------------+
| DVDD, DVSS | supply      | sequencer supply, at the same voltage as VDD              |
+------------+-------------+-----------------------------------------------------------+

The analog part ``decayshaper_analog`` has the ports IN, OUT, PD, SRST, VDD
and VSS, where SRST high holds the CSA and the differentiator in reset.

3 Operating conditions
======================

The channel is specified over the conditions below. PD must be held high
while VDD and DVDD ramp up, because the sequencer's flops are cleared by PD
alone. A supply ramp with PD low is not supported.

+---------------------------+----------------+-----------------------------------+
| Condition                 | Range          | Note                              |
+===========================+================+===================================+
| VDD, DVDD                 | 1.08 to 1.32 V | equal                             |
+---------------------------+----------------+-----------------------------------+
| Temperature               | -20 to 85 C    |                                   |
+---------------------------+----------------+-----------------------------------+
| Detector capacitance      | 2 to 8 pF      | 5 pF nominal                      |
+---------------------------+----------------+-----------------------------------+
| Load on OUT               | 2 pF           |                                   |
+---------------------------+----------------+-----------------------------------+
| CLK                       | 10 MHz         | may stop at any time              |
+---------------------------+----------------+-----------------------------------+
| PD during a supply ramp   | high           | held until both supplies settle   |
+---------------------------+----------------+-----------------------------------+

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-20 C, wcs passives), fast_hot (ff, 1.32 V, 85 C, bcs passives) and slow_hot
(ss, 1.08 V, 85 C, wcs passives).

4 Electrical characteristics
============================

ELECTRICAL_CHARACTERISTICS

5 Overload recovery
===================

RECOVERY

6 Supply rejection
==================

Ripple on VDD reaches OUT mainly through the detector capacitance. The CSA's
input device has its source at VDD, so the input node follows VDD, while the
electrode's capacitance returns to VSS, and every millivolt of ripple moves
Cdet times that millivolt of charge into the input. The table gives the
charge at IN whose pulse would be as high as the output ripple, per
millivolt of VDD ripple, with a 5 pF detector. The figures are from the
schematic, made by ``signoff sim signoff/decayshaper.toml supply_rejection
--corner typical,slow_cold,fast_hot,slow_hot --samples 0``
(benches/supply_rejection.sp, an AC run with the ripple on VDD beside a
1 fC transient).

+----------------------------+---------+-----------+----------+----------+
| Ripple frequency           | typical | slow_cold | fast_hot | slow_hot |
+============================+=========+===========+==========+==========+
| 100 kHz (e- per mV)        | 21930   | 24320     | 19330    | 22590    |
+----------------------------+---------+-----------+----------+----------+
| 1 MHz (e- per mV)          | 19200   | 15430     | 24360    | 11930    |
+----------------------------+---------+-----------+----------+----------+

One millivolt of ripple is thus worth 2 to 4 fC, or 60 to 120 times the
noise. With the detector capacitance returned to VDD instead of VSS
(``--at vdd_share=1``, typical) the same ripple is worth 718 e- at 100 kHz
and 620 e- at 1 MHz, so the electrode's return and the CSA's supply must be
the same quiet net on the pixel chip, or VDD must be filtered to well below
0.1 mV in the shaper's band.

7 Noise
=======

NOISE

8 Wake-up
=========

WAKEUP

9 Model
=======

MODEL

10 Layout
=========

LAYOUT
