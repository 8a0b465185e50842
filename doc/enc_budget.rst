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

The figures below come from the extracted CSA core. They are the noise
bench of the sign-off run that ``bash .ci/run`` made on a clean clone of
commit df67ebd (before the CSA's replica, reset bias and power-down state
were rebuilt; that rebuild gave ENC 167.7 to 226.7 e- in the sign-off run
of commit 6d833eb), at each of the
five corners, which simulates Magic's C-only
extraction of the drawn core (parallel fingers merged) inside the schematic
channel, and were split by ``scripts/enc_budget.py``. The extracted input
device is one instance of 200 fingers, so it is counted as one device.

2 Budget by source
==================

The table gives the ENC of each group in electrons rms. The groups add in
quadrature to the total. Input white is every part of the input device's
noise other than its flicker noise and its gate current. Parallel is the
input device's gate-current shot noise together with the whole feedback
network (the reset transistor, the SRST switch and its resistor). CSA other
is every other device of the CSA, including its boosters and bias mirrors.
Reference is the beta-multiplier and its mirrors.

+---------------+---------+-----------+----------+----------+----------------+
| Group         | typical | slow_cold | fast_hot | slow_hot | slow_cold_high |
+===============+=========+===========+==========+==========+================+
| input white   | 41.1    | 36.5      | 46.2     | 38.7     | 36.2           |
+---------------+---------+-----------+----------+----------+----------------+
| input flicker | 139.8   | 125.5     | 153.8    | 142.2    | 126.9          |
+---------------+---------+-----------+----------+----------+----------------+
| parallel      | 77.6    | 66.9      | 107.8    | 72.8     | 66.9           |
+---------------+---------+-----------+----------+----------+----------------+
| csa other     | 76.9    | 66.2      | 91.7     | 73.7     | 64.7           |
+---------------+---------+-----------+----------+----------+----------------+
| shaper        | 68.4    | 64.7      | 72.7     | 71.7     | 64.6           |
+---------------+---------+-----------+----------+----------+----------------+
| reference     | 30.6    | 22.1      | 45.2     | 30.9     | 21.5           |
+---------------+---------+-----------+----------+----------+----------------+
| follower      | 11.1    | 10.7      | 9.5      | 14.5     | 10.3           |
+---------------+---------+-----------+----------+----------+----------------+
| other         | 0.0     | 0.0       | 0.0      | 0.0      | 0.0            |
+---------------+---------+-----------+----------+----------+----------------+
| total         | 197.0   | 174.9     | 230.5    | 196.3    | 175.2          |
+---------------+---------+-----------+----------+----------+----------------+
| margin to 250 | 53.0    | 75.1      | 19.5     | 53.7     | 74.8           |
+---------------+---------+-----------+----------+----------+----------------+

Merged and per-finger extractions of the core agree within 0.1% in ENC at
typical (196.96 against 197.11 e-, section 5.3 of the design notes).

The largest single devices at typical are the reset transistor (64.4 e-),
the rest of the core's devices together (41.3 e-, the fold sink, its
degeneration, the cascode and the loads), the fold booster's input device
(38.7 e-) and the reference core (30.6 e-). In the shaper the four devices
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
| Input flicker                      | 150 (150)       | 139.8 (153.8)   |
+------------------------------------+-----------------+-----------------+
| Input thermal                      | 25 (28)         | 41.1 (46.2)     |
+------------------------------------+-----------------+-----------------+
| Gate current and reset transistor  | 108 (138)       | 77.6 (107.8)    |
+------------------------------------+-----------------+-----------------+
| Cascode sink and load              | 18 (18)         | 76.9 (91.7)     |
+------------------------------------+-----------------+-----------------+
| Shaper                             | 35 (35)         | 68.4 (72.7)     |
+------------------------------------+-----------------+-----------------+
| Reference                          | not budgeted    | 30.6 (45.2)     |
+------------------------------------+-----------------+-----------------+
| Total                              | 200 (220)       | 197.0 (230.5)   |
+------------------------------------+-----------------+-----------------+

The total lands on the plan at typical and 10.5 e- above it at fast_hot. The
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

The input device's flicker noise alone is 125.5 to 153.8 e- over the
corners, and 153.8 e- at fast_hot is above 150 e- before any other source
is added. At typical, 150 e- would leave 54 e- in quadrature for
every other source, against 138.8 e- today, so the parallel, support,
shaper and reference groups would all have to fall by a factor of
2.6 while the flicker part stayed where it is.

The flicker part scales as (Cdet + Cin)/sqrt(Cin) at a fixed gate oxide.
Raising the input gate to about 5 pF, where that is least, gains about 10%
against the present 150 um2, and the gate current, and with it the reset
transistor's noise, rises in proportion to the area. A thin-oxide PMOS input
at 5 pF and 1 us peaking cannot reach 150 e-. The stretch figure would need
a longer peaking time (flicker noise does not depend on it, but the parallel
and shaper parts do in opposite directions), a lower-flicker input device,
or a smaller detector, and it stays a stretch row that gates nothing.
