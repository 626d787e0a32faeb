Coupling bias study
===================

Design
------

Each core's coupling gates CP and CN are driven from the other core's outputs
through a MIM capacitor of five times their gate capacitance and biased at
0.52 of the supply. Each of the four gates has a divider of its own, two
rppd resistors 4 um wide from VDD and to VSS, whose Thevenin resistance is
the tank budget's coupling resistor of 2.2 kohm. No node is shared between
the gates, so every bias mode is one gate's resistance on its MIM and gate
capacitance, about 2.2 kohm on 4.7 pF.

The earlier network biased the four gates through 20 kohm each from one node
of a 60 kohm divider decoupled by 4 pF. Its slowest mode was the gates' own,
20 kohm on the same 4.7 pF, near 90 ns, and every Monte Carlo sample had to
run about 200 ns before its phase read within 0.05 degree of its end value.

Measurement
-----------

The quadrature phase is read by a DFT over whole periods in successive
windows. Once the faster modes have died, the differences between successive
windows fall as the slowest mode and keep one sign. The time constant is the
least-squares slope of the logarithm of those differences over the later half
of the run of one sign that ends the series. Differences under a floor are
numerical noise of a settled phase and end the series early. On a plain RC of
10 kohm and 1 pF the fit reads 10.0 ns (``tests/quad.test``,
quad-decay-rc-1).

The study below used 5 ns windows and a floor of 0.001 degree. The noise
between 5 ns windows reaches 0.003 degree at ss_hot, so the quad step fits
10 ns windows with the same floor, on runs of 480 cycles at code 15 from the
stated and the reverse start at tt, ss_hot and ff_cold. On the study's runs
the step's fit reads 88 to 92 ns for the earlier network at tt and ss_hot.

Attempts
--------

Runs of 200 ns on the quad step's bench (two cores, spiral model, ideal tank
capacitors at code 15, ideal tails) of the build of 27e4de8, stated and
reverse starts, 8 ps steps. The time constant is the slower of the two starts.
Swing is the differential amplitude of the I core, frequency that of the
stated start. The dividers were rhigh, 0.5 um wide in the rows of 5, 3.5 and
2.5 kohm and 1 um wide in the last. The divider built is rppd (Matching).

.. list-table::
   :header-rows: 1

   * - network
     - tt time constant/ns
     - ss_hot time constant/ns
     - ff_cold time constant/ns
     - tt swing/V
     - tt frequency/GHz
     - divider current/mA
   * - one divider, 20 kohm to each gate
     - 89.1
     - 92.6
     - 3.5
     - 0.905
     - 2.3986
     - 0.02
   * - a divider per gate, 5 kohm
     - 22.1
     - 25.6
     - 3.4
     - 0.895
     - 2.4012
     - 0.23
   * - a divider per gate, 3.5 kohm
     - 16.3
     - 17.3
     - 4.0
     - 0.890
     - 2.4027
     - 0.33
   * - a divider per gate, 2.5 kohm
     - 12.3
     - 13.1
     - 5.6
     - 0.883
     - 2.4048
     - 0.47
   * - a divider per gate, 2.2 kohm
     - 11.1
     - 11.0
     - 5.4
     - 0.879
     - 2.4062
     - 0.53

The time constant follows the resistance at about 4.5 pF to 5.2 pF at tt and
ss_hot, the coupling MIM and gate capacitance. At ff_cold the bias mode
barely moves the phase and the fit finds the coupling's own settling. A first
run with the dividers' ratio inverted biased the gates at 0.42 of the supply
and locked at 71 to 75 degrees at ss_hot, as the earlier study of a low
coupling bias found.

Bias
----

The gate bias sets how much of each cycle the coupling device conducts. A
lower bias shortens that part, so the other core's phase sets more of the
current and the coupling strengthens at the same tail current. Seed
20261223, the worst sample at tt and ff_cold in the montecarlo step at a
bias of 0.58 of the supply, ran again on that step's decks of the build of
552ddef with only the divider lengths changed, at a Thevenin resistance of
2.2 kohm throughout.

.. list-table::
   :header-rows: 1

   * - bias/supply
     - tt phase error/deg
     - ss_hot phase error/deg
     - ff_cold phase error/deg
   * - 0.48
     - 2.40
     - 2.63
     - 1.85
   * - 0.50
     - 2.31
     - not run
     - 1.92
   * - 0.52
     - 2.31
     - 2.22
     - 2.09
   * - 0.55
     - 2.45
     - 2.11
     - 2.39
   * - 0.58
     - 2.75
     - 2.11
     - 2.83

Seed 20261246, the next worst at tt and ff_cold and of the other sign, reads
1.46 and 1.33 degrees at 0.52 against 1.66 and 1.72 at 0.58. At ss_hot,
where the slow threshold and the lower supply leave the gate the least
overdrive, the error grows again below 0.52. The bias is 0.52 of the supply.

Starts and time constants
-------------------------

The quad step of the build of this commit, with the rppd dividers at 0.52 of
the supply, reads the slowest time constant of the phase from its 480-cycle
runs at bank code 15, with each core's tail at the corner's calibrated
current.

.. list-table::
   :header-rows: 1

   * - corner
     - tail current per core/mA
     - slowest time constant/ns
     - from the start
   * - tt
     - 1.065
     - 10.8
     - stated
   * - ss_hot
     - 1.355
     - 10.9
     - stated
   * - ff_cold
     - 0.968
     - 9.1
     - reverse

Of its 81 starts of 200 cycles and one window, 60 settle in the stated
sequence within 200 cycles. The other 21 settle after 206 to 221 cycles or
still move by 0.12 to 4.99 degrees between the last two windows. They are
twelve reverse starts, seven neutral starts and the stated starts at ss_cold,
codes 0 and 15. Run again to 600 cycles on the same decks, all 21 settle in
the stated sequence, the last after 332 cycles at ss_cold, code 0, where the
lower bias leaves the coupling weakest. Elsewhere most of them are reverse
starts, whose reversal the delayed share of the coupling sets. The 21 are
listed misses.

Matching
--------

Each gate's bias is now the ratio of its own divider, where the shared node
gave all four gates one bias through resistors that carry no current. The
kit gives rhigh a sheet mismatch of 5 % and rppd 1.5 % on a square micron.
Three Monte Carlo samples with the bank and varactor cells and dividers of
rhigh 1 um wide read 91.90, 89.23 and 88.68 degrees at tt and 94.31, 89.27
and 87.71 degrees at ss_hot at 60 ns (seeds 20261223 to 20261225), against a
worst of 1.81 degrees in 30 samples of the shared divider at ss_hot. The
dividers are therefore rppd, 4 um wide and 60 um to 80 um long, about 300
square microns each, which puts the ratio's sigma near 0.1 %, a gate bias
sigma near 0.4 mV. The same samples read within 0.07 degree of their value at
200 ns.

Monte Carlo
-----------

The montecarlo step of the build of this commit ran 30 samples at each locked
corner on the two-core bench with the bank and varactor cells, one instance
per finger, bank code 15, ideal tails at each corner's calibrated current,
seeds 20261223 to 20261252, 12 ps steps. Each sample is a fresh stated start
of 140 cycles, about 58 ns, read over its last 5 ns. The bench capacitor on
each output holds the MIM fill and the wiring budget, 170 fF with no fill on
the default specification. The coupling load on the outputs comes from the
bench's own MIMs and the other core's gates.

.. list-table::
   :header-rows: 1

   * - corner
     - DAC code
     - tail current per core/mA
     - worst/deg
     - rms/deg
     - 30 samples all under 2.5 deg
   * - tt
     - 11
     - 1.065
     - 1.79
     - 0.77
     - 0.964
   * - ss_hot
     - 14
     - 1.355
     - 1.69
     - 0.74
     - 0.979
   * - ff_cold
     - 10
     - 0.968
     - 1.65
     - 0.68
     - 0.992

The phase-error row is met at all three corners. The first three seeds at
each corner ran again to 480 cycles and read within 0.024 degree of their
140-cycle values. The core's pMOS pair has 48 fingers on these sizes, so the
kit draws each seed's mismatch over a different list of instances than at a
bias of 0.58, and the samples do not compare seed by seed with the Bias
section's. There is no DAC mismatch in the samples. The step's 130 runs took
39 minutes of wall time and 267 CPU minutes on eight workers, beside other
work on the same eight cores.

Cost
----

Each output drives one gate through its MIM, and the gate node holds the
divider's Thevenin resistance R. For R well above the gate node's reactance
the tank sees a differential parallel resistance of 2 R ((Cm + Cg) / Cm)^2,
6.3 kohm at 2.2 kohm, against a tank Rp near 350 ohm at ss_hot, a Q loss of
about 5.5 %. The delayed share behind its 2 kohm lag resistor loads the same
node and brings the two to about 3.1 kohm, 11 % of Q.

The sizing holds the devices to half of the tank capacitance at the top code,
and on the default specification they sit within about 1 % of that share at
ss_cold. Counting the bias loss in the loop-gain closure raises the current,
and with it the devices' capacitance, past the share. Each attempt below ran
the plan or size step of the default specification.

.. list-table::
   :header-rows: 1

   * - attempt
     - step
     - devices at ss_cold/fF
     - share/fF
   * - 2.2 kohm, MIM five times the gate, loss counted in plan and size
     - plan
     - 1154
     - 1152
   * - 2.5 kohm, the same
     - plan
     - 1150
     - 1149
   * - 2.8 kohm, MIM four times the gate
     - plan
     - 1140
     - 1146
   * - the same with the cells' wiring counted
     - plan
     - 1167
     - 1122
   * - 2.2 kohm, loss counted in the size step alone
     - size
     - 1173
     - 1149

The sizing therefore leaves the coupling network's loss out, as it did
before, and the report states the sizing's loop gain at the slow points with
the bias loss and with both losses counted. The benches hold the network and
judge the loop gain. The item stays open in the pending list.

The swing at tt falls by 0.25 dB at the same current and the frequency rises
by 0.3 %. The dividers draw 0.54 mA from the supply at 1.2 V, outside the
core-current row, which counts the tails.

The resistors' thermal noise enters the tank as the noise of the loss they
add, so the phase noise rises by about 10 log10(1 + Rp / R_loss), 0.5 dB for
both networks together at ss_hot by hand. The bias's own low-frequency noise
moves the coupling strength. At 6.0 nV/rtHz on a gate and a quadrature offset
of about 23 MHz per volt of common gate bias, it gives about 0.14 Hz/rtHz of
frequency noise, near -140 dBc/Hz at 1 MHz by hand, and the four dividers are
uncorrelated.
