Divider design failures
=======================

TSPC output taken from qb through one inverter
----------------------------------------------

The first div2_tspc drove the 15 fF wire load through a single 1 um / 2 um
inverter on qb. At tt and 6.4 GHz the output fell only to 0.58 V. In this
flip-flop qb rises through the stage-3 PMOS only while y is low, and y is
precharged again as soon as the clock falls, so qb must rise within the high
phase. The inverter gate and the drains on qb made that rise too slow, and
qb stayed high for only about 80 ps of each 312 ps output period. The output
now goes through two inverters, the first one small, and the wide devices in
the y and qb stacks use two fingers to cut their drain capacitance.

Master latch fed from the slave pass-gate node
----------------------------------------------

The first static toggle flop fed its master transmission gate from the slave
storage node s, which is held only by the clocked keeper while the master is
open. When the gate opened, s and the master node shared charge and settled
near 0.6 V, so the NAND never switched and the flop did not toggle at any
frequency. The master is now fed from a separate inverter output (q), which
adds a third inversion to the loop and drives the next stage's clock.

Static first stage in div16
---------------------------

With the static toggle flop as its first stage, div16 divided its 3.65 GHz
input by 3 instead of 2 at ss_hot. Wider pass gates and gates moved the
limit only from 3.0 to 3.1 GHz, because the loop holds five gate delays
(two pass gates, the NAND and two inverters) in one input period. The first
stage is now a TSPC divide-by-2 with a quarter of the widths of div2_tspc,
which divides beyond 4.7 GHz at ss_hot. The later stages run at 1.83 GHz
and below.

div2_tspc speed at ss_hot
-------------------------

The divider chain divided correctly only up to 6.0 GHz at ss_hot (1.14 V,
125 C), so at 6.4 GHz div2_tspc divided by 3. The highest band plus margin
needs about 7.3 GHz. The limit is the high phase of the clock, in which y
must discharge through two stacked NMOS devices and qb must then rise
through one PMOS. At 7.3 GHz the two together took about 70 ps from the
clock's mid-point to qb's, which is the whole half period. A search over
every width of the cell, with the stage-2 stack in both orders and one or
two output inverters, did not raise the limit beyond about 6 GHz. Doubling
every width and splitting the wide devices into four fingers raised it to
6.41 GHz, which is still short of 7.3 GHz. This is not resolved.
