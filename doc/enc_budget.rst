==========================
decayshaper ENC budget
==========================

1 Noise at 5 pF
===============

The channel's equivalent noise charge is set at the CSA input, where a 5 pF
collection electrode meets the PMOS input device. The noise bench
(benches/noise.sp) runs .noise at OUT from 1 Hz to 100 MHz with the channel
awake and divides the integrated output noise by the pulse height of 1 fC.
The channel is not clocked while it is awake, so the .noise figure is exact
for it and no periodic analysis is needed.

The figures below come from the extracted CSA core. They were made by
``signoff sim signoff/csa_core.toml noise --corner C --samples 0`` for each
of the four corners, which simulates the C-only extraction of the drawn core
inside the schematic channel, and were split by ``scripts/enc_budget.py``.
The input device is every PMOS of csa_core whose gate is IN, so its 200
extracted fingers are counted as one device.

2 Budget by source
==================

The table gives the ENC of each group in electrons rms. The groups add in
quadrature to the total. Input white is every part of the input device's
noise other than its flicker noise and its gate current. Parallel is the
input device's gate-current shot noise together with the whole feedback
network (the reset transistor, the SRST switch and its resistor). CSA other
is every other device of the CSA, including its boosters and bias mirrors.
Reference is the beta-multiplier and its mirrors.

+---------------+---------+-----------+----------+----------+
| Group         | typical | slow_cold | fast_hot | slow_hot |
+===============+=========+===========+==========+==========+
| input white   | 41.4    | 36.7      | 46.4     | 38.8     |
+---------------+---------+-----------+----------+----------+
| input flicker | 140.6   | 126.0     | 154.4    | 142.8    |
+---------------+---------+-----------+----------+----------+
| parallel      | 77.7    | 66.9      | 107.8    | 72.8     |
+---------------+---------+-----------+----------+----------+
| csa other     | 77.2    | 66.3      | 92.0     | 73.9     |
+---------------+---------+-----------+----------+----------+
| shaper        | 68.5    | 64.6      | 72.7     | 71.6     |
+---------------+---------+-----------+----------+----------+
| reference     | 30.7    | 22.2      | 45.4     | 31.0     |
+---------------+---------+-----------+----------+----------+
| follower      | 11.2    | 10.8      | 9.5      | 14.6     |
+---------------+---------+-----------+----------+----------+
| total         | 197.8   | 175.4     | 231.2    | 196.8    |
+---------------+---------+-----------+----------+----------+
| margin to 250 | 52.2    | 74.6      | 18.8     | 53.2     |
+---------------+---------+-----------+----------+----------+

The same bench on the schematic core, in the sign-off run of the channel,
reads 201.4, 177.3, 239.3 and 198.8 e- at the same corners, so the
extracted core reads 1 to 3% below the schematic core.

The largest single devices at typical are the reset transistor (64.5 e-),
the rest of the core's devices together (41.5 e-, the fold sink, its
degeneration, the cascode and the loads), the fold booster's input device
(38.8 e-) and the reference core (30.7 e-). In the shaper the four devices
of the differentiator amplifier's first stage give 18.8 to 21.7 e- each, and
the segments of the 20 Mohm VREF filter next. At fast_hot the reset
transistor rises to 75.8 e-, because its channel current follows the gate
current of the input device, which grows with temperature.

The noise shares are plotted below, as ENC squared so that the groups stack.
The dashed line is the specification's 250 e-.

.. image:: plots/noise_shares.png

3 Against the plan
==================

The plan's noise budget (decayshaper architecture, section 4.7) is given at
slow_cold, typical and fast_hot. The table sets it beside the extracted core.

+------------------------------------+-----------------+-----------------+
| Group                              | plan, typ (fh)  | extracted core, |
|                                    |                 | typ (fh)        |
+====================================+=================+=================+
| Input flicker                      | 150 (150)       | 140.6 (154.4)   |
+------------------------------------+-----------------+-----------------+
| Input thermal                      | 25 (28)         | 41.4 (46.4)     |
+------------------------------------+-----------------+-----------------+
| Gate current and reset transistor  | 108 (138)       | 77.7 (107.8)    |
+------------------------------------+-----------------+-----------------+
| Cascode sink and load              | 18 (18)         | 77.2 (92.0)     |
+------------------------------------+-----------------+-----------------+
| Shaper                             | 35 (35)         | 68.5 (72.7)     |
+------------------------------------+-----------------+-----------------+
| Reference                          | not budgeted    | 30.7 (45.4)     |
+------------------------------------+-----------------+-----------------+
| Total                              | 200 (220)       | 197.8 (231.2)   |
+------------------------------------+-----------------+-----------------+

The total lands on the plan at typical and 11 e- above it at fast_hot. The
parallel noise is 20 to 30% under the plan, and that margin is spent on
three sources that the plan underrated. The CSA's own support devices (fold
sink and its degeneration, boosters and bias mirrors) give four times the
planned 18 e-, led by the fold booster's input device. The shaper gives
twice its 35 e-, led by the first stage of the differentiator amplifier,
whose feedback is rppd in place of a divided transconductor that measured
four times noisier. The reference reaches OUT through VREF even after its
20 Mohm filter. The input device's white part is 1.6 times the plan's
thermal figure, because it also holds the device's gate resistance, edge
and junction noise.

4 The stretch figure of 150 e-
==============================

The input device's flicker noise alone is 126 to 154 e- over the corners,
and 154 e- at fast_hot is above 150 e- before any other source is added. At
typical, 150 e- would leave 52 e- in quadrature for every other source,
against 139.5 e- today, so the parallel, support, shaper and reference
groups would all have to fall by a factor of 2.7 while the flicker part
stayed where it is.

The flicker part scales as (Cdet + Cin)/sqrt(Cin) at a fixed gate oxide.
Raising the input gate to about 5 pF, where that is least, gains about 10%
against the present 150 um2, and the gate current, and with it the reset
transistor's noise, rises in proportion to the area. A thin-oxide PMOS input
at 5 pF and 1 us peaking cannot reach 150 e-. The stretch figure would need
a longer peaking time (flicker noise does not depend on it, but the parallel
and shaper parts do in opposite directions), a lower-flicker input device,
or a smaller detector, and it stays a stretch row that gates nothing.
